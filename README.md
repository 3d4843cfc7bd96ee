# Lugwake

Lugwake is an always-on 13.56 MHz on-off-keyed wake-up receiver IP for a low-power radio chip on SKY130. It recovers a 10 kb/s Manchester wake pattern from a 10 mV peak carrier on about 22 uW (power bench at tt, schematic), so that the main radio can sleep until it is called. It runs from one supply of 1.7 to 1.9 V at -40 to 85 C.

```
  rfp, rfn --> lw_det --> lw_tmux --> lw_bba -----> lw_cmp --> cmp_out
  (tank)      det_p/n    ^  in_p/n    out_p/n      ^
                         |                         |
                  tp, tn, tmode                   clk (100 kHz)

  lw_bias --> ib_det, ib_ota, vcm, vpr
```

A square-law detector of two NMOS source followers in isolated p-wells turns the carrier's envelope into a step of about 0.61 mV at 10 mV (det bench at tt). A capacitively coupled, fully differential amplifier (Cin/Cf = 100, NMOS pseudo-resistor bias) gains it by 100, and a PMOS-input StrongARM comparator with a NOR latch slices it at 100 kHz. A beta-multiplier reference biases the chain, and its power-on reset holds the pseudo-resistors on for 4 to 10 ms after the supply comes up (powerup bench, every corner), so that the amplifier inputs settle with the chain. In test mode, transmission gates put the tester's pins tp/tn on the amplifier input in place of the detector.

## Status

Every analog block is transistors. The baseband amplifier lw_bba is drawn in Magic as one cell, clean in DRC and LVS, and every bench that holds it simulates its extracted netlist (capacitance only) at every corner. The other leaf cells are hand-drawn xschem schematics with estimated wire loads. The real-number model and the test-mode controller are not built yet. Open items and unmet rows are listed in `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

## Blocks

| Cell | Ports | Source |
|---|---|---|
| lw_bias | vdd vss ib_det ib_ota vcm vpr | xschem/lw_bias.sch |
| lw_det | vdd vss rfp rfn ib_det det_p det_n | xschem/lw_det.sch |
| lw_tmux | vdd vss tmode det_p det_n tp tn in_p in_n | xschem/lw_tmux.sch |
| lw_bbafb | vdd vss in_p in_n vg_p vg_n out_p out_n vpr | xschem/lw_bbafb.sch |
| lw_ota | vdd vss vg_p vg_n out_p out_n cms_p cms_n vcm ib_ota | xschem/lw_ota.sch |
| lw_cmp | vdd vss in_p in_n clk out | xschem/lw_cmp.sch |
| lw_bba | vdd vss in_p in_n out_p out_n fb_p fb_n vcm vpr ib_ota | spice/lw_bba.spice (hand-written), drawn by layout/lw_bba.tcl |
| lw_afe | vdd vss rfp rfn tp tn tmode clk cmp_out | spice/lw_afe.spice (hand-written) |

The leaf schematics are drawn by hand and placed by topology, with the reason for each size in the note beside the device. lw_bba joins lw_bbafb and lw_ota and is drawn as one cell by one Magic Tcl script (`make layout` writes build/layout/lw_bba.gds). Its OTA outputs (out_p, out_n) and its fed-back side (fb_p, fb_n: Cf, the pseudo-resistors and the CMFB sense) are separate ports, which lw_afe ties together, so that the loop bench can break both loops on the extracted cell.

The layout places the input pair as a common-centroid array of twelve fingers with dummies, all Cin and Cf units in one capacitor array with a ring of dummies, the rest of the OTA in mirror symmetry, and each pseudo-resistor pair in its own isolated p-well, whose deep n-well is tied to vcm. `make layout-plot` writes doc/lw_bba_layout.png from the built GDS.

Carrier on makes det_p - det_n, in_p - in_n and out_p - out_n rise, and the next decision sets cmp_out to 1. The tester holds tp/tn at the detector's DC level (about 0.43 V at tt), which the threshold bench reads from the operating point. A CM error on the pins moves vg's common mode by about as much and recovers only at the pseudo-resistors' rate, so the level matters (`make tmode`).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| wake | lw_afe through the 50 ohm generator and the Q = 20 tank, frame 00 1011 from the preamble's settled point, at 10 and 20 mV | bit_errors, carrier at rfp and rfn, detector step |
| det | lw_det and lw_bias through the same link, carrier off, 10, 12 and 20 mV | steps, rfn carrier ratio |
| bba_ac | lw_bba through lw_tmux, lw_cmp as load | gain at 1 kHz, -3 dB points, tail V_SD, pair V_SG, vg - out, vcm, vpr |
| bba_loop | lw_bba with a double-injection probe between its OTA outputs and its fed-back side | DM and CM phase margins |
| bba_noise | .noise on the front end as connected, then the amplifier alone | input-referred noise, amplifier share |
| threshold | test-mode path of lw_afe, 30 mismatch samples, bisection on the square's amplitude | trip threshold at the amplifier input |
| power | lw_afe idle with the clock running, transient | supply power |
| startup | lw_bias after supply ramps of 1 and 1000 us | reference current ratio |
| powerup | lw_afe after a supply ramp, 10 ms later | vg - out, output CM, tail V_SD |
| cmp_hold | lw_cmp with +-1 mV inputs, 100 kHz | hold swing, decision levels |
| bba_alone | lw_bba alone, biased from kit devices (signoff/lw_bba.toml) | gain at 1 kHz |

The command benches (wake, threshold) are Python scripts in `tools/` that write ngspice decks around the netlist and corner that the sign-off hands them. Their measurement code (Manchester decoding, bisection, phase margin, the recovery run's decoding) has unit tests in `tests/`. The runs outside CI are in `sweeps/`, each a make target listed below.

## Building and checking

Tools: ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list.

| Command | What it does |
|---|---|
| `make netlists` | schematics to netlists in build/netlist, and the drawn amplifier's LVS netlist |
| `make layout` | the drawn amplifier's GDS from layout/lw_bba.tcl |
| `make test` | unit tests of the measurement code |
| `make check` | netlists, layout, unit tests, then `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |
| `make demo` | the wake bench at tt and 10 mV, and the recovered half-bits |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md) |
| `make review-runs` | the review's runs outside CI: gmin, plain resistors, nulling device, well leakage, test-mode entry, brown-outs, large swing, strong-carrier recovery |
| `signoff sim signoff/lugwake.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` checks for the tools, installs pytest in a virtual environment and runs `make check`, which runs signoff/lugwake.toml (the receiver, kind models) and signoff/lw_bba.toml (the drawn amplifier, kind analog).

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
- `doc/crossings.md`: the crossing runs and their figures.
