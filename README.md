# Lugwake

Lugwake is an always-on 13.56 MHz on-off-keyed wake-up receiver IP for a low-power radio chip on SKY130. It recovers a 10 kb/s Manchester wake pattern from a 10 mV peak carrier on about 22 uW (power bench at tt, extracted amplifier), so that the main radio can sleep until it is called. It runs from one supply of 1.7 to 1.9 V at -40 to 85 C.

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

Figures from `signoff run signoff/lugwake.toml` in the CI run on a clean clone on 2026-12-25 (tt, ss_cold, ss_hot and ff_hot; 30 mismatch samples for the threshold and 10 for the rows that say so). The whole CI run, with the drawn amplifier's own configuration beside it, took 21.0 min on 8 cores; the run before it, with the same circuits and decks, gave the same figures in 24.0 min. lw_bba is its extracted layout (capacitance only) in every bench that holds it, and the other blocks are schematics with estimated wire loads. None comes from the model, which is not built. The noise is .noise of the front end with the comparator's clock held, since ngspice has no periodic noise analysis, and the kit's poly resistors are silent in it (a run with plain resistors in their place read the same, see the design review, F4). The drawn amplifier alone (signoff/lw_bba.toml) reads 40.04 to 40.31 dB at 1 kHz over the corners, extracted.

| Row | Limit | Worst | At | Range | Status | Netlist |
|---|---|---|---|---|---|---|
| wake pattern errors at 10 mV peak carrier, typical | at most 0  | 0 | tt carrier_mv=10 |  | met | lw_bba extracted, rest schematic |
| wake pattern errors at 20 mV peak carrier | at most 0  | 0 | tt carrier_mv=20 |  | met | lw_bba extracted, rest schematic |
| closed-loop gain at 1 kHz | at least 38.5, at most 41.5 dB | 40.27 | ff_hot | 40.06 to 40.27 | met | lw_bba extracted, rest schematic |
| low -3 dB frequency | at least 10, at most 200 Hz | 23.59 | ss_cold | 23.59 to 104.1 | met | lw_bba extracted, rest schematic |
| high -3 dB frequency | at least 10000 Hz | 16980 | ss_cold | 16980 to 29608 | met | lw_bba extracted, rest schematic |
| differential loop phase margin, comparator as load | at least 55 deg | 89.54 | ss_cold | 89.54 to 90.27 | met | lw_bba extracted, rest schematic |
| common-mode feedback loop phase margin, comparator as load | at least 45 deg | 54.26 | ss_cold | 54.26 to 62.61 | met | lw_bba extracted, rest schematic |
| input-referred noise, 200 Hz to 10 kHz | at most 20 uVrms | 17.34 | ss_hot | 13.62 to 17.34 | met | lw_bba extracted, rest schematic |
| untrimmed trip threshold at the amplifier input, mean and 3 sigma | at least -0.4, at most 0.4 mV | -0.1389 | tt, 3sigma of 30 samples | -0.1389 to 0.1176 | met | lw_bba extracted, rest schematic |
| supply power, idle, comparator clocked | at most 40 uW | 22.05 | tt |  | met | lw_bba extracted, rest schematic |
| reference current after a supply ramp, over its started operating point | at least 0.95, at most 1.05  | 1 | tt ramp_us=1 |  | met | schematic |
| comparator-input amplitude, 20 mV burst at 5 kHz, model against transistors | at least -1.5, at most 1.5 dB |  |  |  | not measured |  |
| missed wakes at 12 mV peak, comparator offset 0.4 mV, noise from .noise | at most 0.001  |  |  |  | not measured (stretch) |  |
| self-checking controller bench failures | at most 0  |  |  |  | not measured |  |
| unknown controller outputs after reset, Icarus | at most 0  |  |  |  | not measured |  |
| routing violations after detailed routing | at most 0  |  |  |  | not measured |  |
| worst setup slack of the slow and fast corners, 5% derate | at least 0 ns |  |  |  | not measured |  |
| worst hold slack of the slow and fast corners, 5% derate | at least 0 ns |  |  |  | not measured |  |
| detector step at 10 mV peak carrier, typical | at least 0.6 mV | 0.6124 | tt |  | met | schematic |
| detector step at 12 mV, so that its half clears the stretch case's 0.4 mV offset | at least 0.8 mV | 0.7357 | ff_hot | 0.7357 to 1.128 | missed (stretch) | schematic |
| detector step at 20 mV peak carrier; a follower body on vss gives about 1/n of it | at least 1.5 mV | 2.028 | ff_hot | 2.028 to 3.072 | met | schematic |
| carrier left on rfn, over the carrier on rfp | at most 5 % | 0.8277 | ff_hot | 0.6385 to 0.8277 | met | schematic |
| input pair tail source-drain voltage | at least 0.15 V | 0.239 | ss_cold | 0.239 to 0.4638 | met | lw_bba extracted, rest schematic |
| DC difference between each OTA input and its output, within 2 U_T | at least -50, at most 50 mV | 0.04605 | tt | -0.02463 to 0.04605 | met | lw_bba extracted, rest schematic |
| each OTA input against its output after a supply ramp and the power-on reset | at least -5, at most 5 mV | -1.14 | ff_hot ramp_us=1 | -1.14 to -0.4559 | met | lw_bba extracted, rest schematic |
| comparator output swing from 20 ns after the rising clock edge to the next one | at most 0.1 V | 0.0005216 | ff_hot | 0.0001061 to 0.0005216 | met | schematic |
| comparator output for +1 mV at its input | at least 1.5 V | 1.7 | ss_cold | 1.7 to 1.9 | met | schematic |
| comparator output for -1 mV at its input | at most 0.2 V | 8.234e-05 | ff_hot | 2.608e-09 to 8.234e-05 | met | schematic |
| closed-loop gain at 1 kHz, every mismatch sample | at least 38.5, at most 41.5 dB | 40.21 | tt sample 7 | 40.14 to 40.21 | met | lw_bba extracted, rest schematic |
| low -3 dB frequency, every mismatch sample | at least 10, at most 200 Hz | 32.92 | tt sample 4 | 32.92 to 81.11 | met | lw_bba extracted, rest schematic |
| each OTA input against its output, every mismatch sample | at least -50, at most 50 mV | -0.0898 | tt sample 3 | -0.0898 to 0.07202 | met | lw_bba extracted, rest schematic |
| detector step at 10 mV peak carrier, every mismatch sample | at least 0.6 mV | 0.6122 | tt sample 6 | 0.6122 to 0.6127 | met | schematic |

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
| powerup | lw_afe after a supply ramp, 15 ms later | vg - out, output CM, reset release time |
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
