# nunloop: make demo, make test, make bands, make crossed, make sim BENCH=... CORNER=...

PYTHON  := build/venv/bin/python
CONFIG  := signoff/nunloop.toml
BENCH   ?= lock
CORNER  ?= tt
AT      ?=
JOBS    ?= $(shell nproc)

.PHONY: demo test pytest signoff bands crossed sim venv clean

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

demo: venv
	signoff sim $(CONFIG) lock --corner tt --at fref=1.00e9 --out build/demo
	$(PYTHON) -m nunloop.plot build/demo doc/lock_tt.png

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

# the band table from its population (design/crossed.toml): 55 CPU minutes, 20 minutes on 3 jobs
BAND_JOBS ?= 3
bands: venv
	$(PYTHON) -m nunloop.makebands --jobs $(BAND_JOBS)

# passives crossed against transistors, a design study outside sign-off: each crossed part counted,
# its code looked up, and locked at 1.00 GHz
crossed: venv
	signoff sim design/crossed.toml f_free lock --corner tt_rchi,tt_rclo,ss_rclo,ff_rchi \
	  --at fref=1.00e9 --samples 0 -j $(JOBS) --out build/crossed

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT),)

clean:
	rm -rf build
