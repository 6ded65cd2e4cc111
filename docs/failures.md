# Design failures

Each failure met while designing nunloop, with its cause and its fix or its state. All were seen on the
schematic in ngspice at the corner named.

## csa_ring

- **Master drain too low at ss_cold.** A 40/0.25 self-cascode PMOS master left the ICTL node at 0.33 V at
  ss_cold, where the V-I output needs about 0.35 V. Cause: pfet_01v8's |Vt| rises steeply with L. Fix:
  master widened to 80/0.25, now 0.41 V. Still short of the 0.5 V aimed for; open with the corners.
- **Supply sensitivity 0.17 with ICTL held.** Cause: the self-cascode master's output resistance (about
  30 kohm), so the stage currents move about 10 %/V with VDD. Open: a true cascode with a resistor between
  the gates fixes it but costs ICTL headroom.
- **Free-running spread over process at fixed ICTL is -13 % (ss_cold) to +39 % (ff_hot),** wider than the
  +-20 % the band plan assumes. Open with the corners.

## csa_buf

- **LON stuck between 1.09 and 1.81 V.** Cause: a 0.5/1 first inverter drove the pass gate, the next inverter
  and a cross-coupled keeper that fought it. Fix: the chain was upsized and the keeper removed.
- **LOP duty 40 % while CLK was 51 %.** Cause: the starved front end copies the ring's slow rising edge, so
  the next inverter's ratio and load set the duty. Fix: first LO inverter 3.2/1.5, giving 50.4 % at tt.
- **Bench duty read 47.1 % against 49.2 % settled.** Cause: the self-bias settles with a time constant of
  about 4 ns. Fix: the ring_free bench measures from 20 ns.
- **ring_free supply sensitivity read 0.26.** Cause: the bench's plain NMOS mirror let ICTL move 2.3 % as its
  drain went from 0.55 to 0.91 V. Fix: a wide-swing cascode bench mirror (0.4 %).

## bias_gen

- **Start-up deadlock.** Injecting from PG into N1 let the operating point settle at PG = N1 = 0.19 V with the
  cascode bias also dead. Fix: the injector is fed from VDD.
- **Start-up took 500 ns.** Cause: a weak always-on pull-up and injection into N1 alone. Fix: an inverter on N1
  pulls PG and the cascode gate down directly; 10-12 ns at tt.
- **Output compliance 6 % and supply sensitivity 0.58.** Cause: L 0.15 cascodes over L 0.35 mirrors and the
  PMOS mirror ratio. Fix: L 0.5 mirrors and K = 8 in the core.
- **Wide-swing cascode near triode at ss_cold** (0.09-0.12 V across the mirror device). Cause: I RC shrinks
  with the lower current. Fix: RC raised to 12 kohm; still tight at 1.46 V, which is why the 10 us ramp at
  ss_cold settles only after 167 ns.
- **Output current +40 % from -40 to 85 C at tt** (40.6 to 57.4 uA), which carries the whole circuit's
  free-running frequency from 0.73 to 1.07 GHz at one code, while the ring alone at fixed ICTL moves 3 %.
  Cause: a constant-gm reference gives I ~ 1/(mu R^2), and res_high_po rises 0.05 %/K.

## pd_gilbert

- **Tail in triode** (0.19-0.23 V, 0.278 mA). Cause: the REF gate bias was too low for the pair's Vgs. Fix: a
  6 kohm level shift with the REF bias taken at IBIAS, and a W40/L2 diode and tail.
- **Systematic offset of 22 deg past quadrature.** Cause: the REF pair's drain charge reaches the quad source
  nodes, which move 0.26 V at each REF edge and shift the effective edge by about 60 ps. Attempts: quad area
  0.3 to 8 um2, a 25 uA bleed on the quad sources, LO low level 0, 0.6 and 0.9 V, 20 ps edges and REF
  amplitude 0.1 to 0.4 V per pin all left it at 20-28 deg; a smaller REF pair brought it to 14 deg
  (W10/L0.3) and 12 deg (W10/L0.2). Open.

## vi_conv

- **PMOS-diode fold left the pair in triode** (fold nodes at 0.27-0.30 V, gain 9 uS/V). Cause: pfet_01v8 needs
  a Vsg of 1.3-1.4 V at 25 uA for W 8 um, L 0.5-1 um, so a PMOS diode node lands below the pair's source.
  Fix: a folded cascode into an NMOS output diode.
- **BSIM4 fatal error at ff, 85 C** with 2.88 um fingers at L 0.15 (nshort_model.16, negative u0). Fix: one
  5.76 um finger.
- **First sizing low** (ICTL 237 uA, 0.33 mA/V at tt). Cause: channel-length modulation in the fold source,
  the output mirror ratio, and body effect multiplying the degeneration by about 1.25. Fix: fold source
  3.3x, 0.45 V across RB, degeneration 5.8 to 3.9 kohm.
- **ICTL rises 3.8 % from 1.62 to 1.98 V** at tt. Cause: two NMOS mirrors whose drains follow the supply.

## Whole loop

- **No lock at 0.97 GHz at tt.** The table gives code 0 for 0.97 GHz in the hot range, chosen for its
  worst error over 20-85 C; at 27 C and 1.8 V that code runs free at 0.83 GHz, 14 % low, and the loop beats
  at 140 MHz with the control's mean near zero (no pull-in). Cause: the bias current's temperature drift
  above, which makes the table's worst errors 17-31 % at tt and ss.
