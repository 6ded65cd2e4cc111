# nunloop: make demo, make test, make bands, make ends, make budget, make crossed, make model-study, make loop-plots, make ripple-sweep, make doc-plots RUN=..., make sim BENCH=... CORNER=...

PYTHON  := build/venv/bin/python
CONFIG  := signoff/nunloop.toml
BENCH   ?= lock
CORNER  ?= tt
AT      ?=
JOBS    ?= $(shell nproc)

.PHONY: demo test pytest signoff bands ends budget crossed crossings sim venv clean layout extracted layout-png model-study \
	loop-plots ripple-sweep doc-plots lock-plot edge-plot

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

# the lock at tt, 1.00 GHz, and its plot in build/demo (the committed doc/lock_tt.png is make lock-plot's)
demo: venv layout extracted
	signoff sim $(CONFIG) lock --corner tt --at fref=1.00e9 --samples 0 -j 1 --out build/demo
	$(PYTHON) -m nunloop.plot demo build/demo build/demo/lock_tt.png

pytest: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with all the jobs, so that one's last long runs (supply_step,
# the mismatch locks) share the machine with the other's instead of leaving cores idle: about 156 CPU
# minutes in all (sig4; `make budget` splits it by bench). Each run's output goes to build/signoff-NAME.log and is printed whole, in order.
signoff: venv layout extracted
	@pids=""; names=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) > build/signoff-$$name.log 2>&1 & \
	  pids="$$pids $$!"; names="$$names $$name"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$names; do cat build/signoff-$$name.log; echo; done; \
	exit $$status

test: pytest signoff

# the band table from its population (design/crossed.toml): 37 parts, each one call of the part bench that counts
# it once and runs it free at every code and tabled point; the outer thresholds are the end codes' reach, and
# each end's reach is printed as an inequality (run and CPU minutes in doc/runs.md)
BAND_JOBS ?= 3
bands: venv layout extracted
	$(PYTHON) -m nunloop.makebands --jobs $(BAND_JOBS)

# the free-running error of every mismatch sample at both ends' worst edges, each on the code the host
# gives it (a record, not a row: the datasheet states its worst)
END_SAMPLES ?= 30
ends: venv layout extracted
	signoff sim signoff/ends.toml band_fit --corner slow_edge,fast_edge --samples $(END_SAMPLES) -j $(JOBS) \
	  --out build/ends || echo "ends: runs exited non-zero (a sample with no code does); the summary reads each run"
	$(PYTHON) -m nunloop.ends build/ends

# each bench's runs and CPU minutes in the last `make signoff` (doc/runs.md's budget table)
budget: venv
	$(PYTHON) -m nunloop.budget $(foreach c,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)),build/signoff/$(basename $(notdir $(c))) $(c))

# passives crossed against transistors, a design study outside sign-off: each crossed part counted,
# its code looked up, and locked at 1.00 GHz
crossed: venv layout extracted
	signoff sim design/crossed.toml f_free lock --corner tt_rchi,tt_rclo,ss_rclo,ff_rchi \
	  --at fref=1.00e9 --samples 0 -j $(JOBS) --out build/crossed

# each block's shortest bench once at the crossings of design/crossings.toml (recorded in doc/runs.md)
crossings: venv layout extracted
	signoff sim design/crossings.toml startup vi_headroom ring_free bias pd_gain filter_ac \
	  --corner ss_cold_rnom,ff_hot_low,ss_rclo,ff_rchi,tt_rchi,tt_rclo --samples 0 -j $(JOBS) \
	  --out build/crossings

# Records too long for CI (doc/runs.md): the loop bench at the three corners and the model bench at tt
# and ss_cold, then the model's acquisition from +-10 % at each corner's lowest K, the phase-noise
# estimate from 100 kHz to 100 MHz and the reference spur from the control ripple
LOOPS := build/study-loop/spec/loop
MODELS := build/study-model/spec/model
model-study: venv layout extracted
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/study-loop
	signoff sim $(CONFIG) model --corner tt,ss_cold --at fref=1.00e9 --samples 0 -j $(JOBS) --out build/study-model
	$(PYTHON) -m nunloop.modelstudy offsets $(LOOPS)/tt $(LOOPS)/ss_cold $(LOOPS)/ff_hot
	$(PYTHON) -m nunloop.modelstudy noise $(LOOPS)/tt $(LOOPS)/ss_cold $(LOOPS)/ff_hot
	$(PYTHON) -m nunloop.modelstudy spur $(MODELS)/tt_fref_1000000000.0 $(MODELS)/ss_cold_fref_1000000000.0

# the datasheet's loop plots from the model-study folders (RUN names the run in each plot)
RUN ?= model-study
loop-plots:
	$(PYTHON) -m nunloop.plotloop lock $(RUN) doc/lock_transient.png \
	  $(MODELS)/tt_fref_1000000000.0 $(MODELS)/ss_cold_fref_1000000000.0
	$(PYTHON) -m nunloop.plotloop vco $(RUN) doc/vco_curves.png $(LOOPS)/tt
	$(PYTHON) -m nunloop.plotloop noise $(RUN) doc/phase_noise.png $(LOOPS)/tt

sim: venv layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT),) --samples 0

# 50 mV of supply ripple while locked at 1.00 GHz, one supply_ripple run a corner and frequency (a record,
# no row: signoff run leaves the bench out), then the table of peak deviations and each corner's worst
RIPPLE_CORNERS ?= tt,ss_cold,ff_hot
RIPPLE_MHZ ?= 10,20,30,40,50,70,100
ripple-sweep: venv layout extracted
	signoff sim $(CONFIG) supply_ripple --corner $(RIPPLE_CORNERS) --at ripple_mhz=$(RIPPLE_MHZ) \
	  --samples 0 -j $(JOBS) --out build/ripple-sweep
	$(PYTHON) -m nunloop.ripple build/ripple-sweep $(RIPPLE_CORNERS) $(RIPPLE_MHZ)

# The committed plots, each drawn from the run folder build/RUN, whose name it prints in the title: a
# signoff run or signoff sim that ran lock at tt, 1.00 GHz (lock-plot) and supply_step at tt (edge-plot),
# e.g. make doc-plots RUN=signoff/nunloop after make test, or make edge-plot RUN=edge1 after
# signoff sim signoff/nunloop.toml supply_step --corner tt --samples 0 --out build/edge1
RUN_GIVEN = $(filter command line environment,$(origin RUN))
doc-plots: lock-plot edge-plot

lock-plot: venv
	@test -n "$(RUN_GIVEN)" -a -d "build/$(RUN)" || { echo "lock-plot: give RUN=, a run folder in build/" >&2; exit 1; }
	$(PYTHON) -m nunloop.plot $(RUN) build/$(RUN) doc/lock_tt.png

edge-plot: venv
	@test -n "$(RUN_GIVEN)" -a -d "build/$(RUN)" || { echo "edge-plot: give RUN=, a run folder in build/" >&2; exit 1; }
	$(PYTHON) -m nunloop.edgeplot $(RUN) build/$(RUN) doc/supply_step.png

# the drawn blocks, each by its own script layout/BLOCK.tcl with the kit's device generators in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := csa_ring pd_gilbert loop_filter vi_conv bias_gen csa_buf

layout: $(DRAWN:%=build/layout/%.gds)

# magic exits 0 after a script error, so its log is read too
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@if grep -q '^Error' build/layout/$*.log || ! test -s $@; then \
	  grep '^Error' build/layout/$*.log; echo "layout: $@ not written" >&2; rm -f $@; exit 1; fi

# Each drawn block's netlist for the loop's benches: signoff's extraction (signoff extract, in the block's
# own configuration), each transistor's fingers merged into one device by nunloop/extracted.py; the
# configurations name it as the block's `extracted` netlist, which signoff checks against the schematic
# (the ring, the one block the whole-circuit configurations simulate extracted so far)
LOOP_DRAWN := csa_ring
EXTRACTED := $(LOOP_DRAWN:%=build/extracted/%.merged.spice)
extracted: $(EXTRACTED)

# (the merge needs only the standard library, so a fault's rebuild in a copy needs no venv)
build/extracted/%.merged.spice: build/layout/%.gds signoff/%.toml ip/%.spice nunloop/extracted.py
	mkdir -p build/extracted
	rm -f $@ build/extracted/$*.spice
	signoff extract signoff/$*.toml $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	python3 -m nunloop.extracted build/extracted/$*.spice $@

# doc/BLOCK_layout.png for each drawn block, generated by layout/png.py from the built GDS
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

clean:
	rm -rf build
