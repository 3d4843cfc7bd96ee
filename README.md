# Lugwake

Lugwake is an always-on 13.56 MHz on-off-keyed wake-up receiver IP for a low-power radio chip on SKY130. It recovers a 10 kb/s Manchester wake pattern from a 10 mV peak carrier on about 22 uW (power bench at tt, extracted amplifier), so that the main radio can sleep until it is called. It runs from one supply of 1.7 to 1.9 V at -40 to 85 C.

```
  rfp, rfn --> lw_det --> lw_tmux --> lw_bba -----> lw_cmp --> cmp_out --> lw_settle --> settle
  (tank)      det_p/n    ^  in_p/n    out_p/n      ^
                         |                         |
                  tp, tn, tmode                   clk (100 kHz)

  lw_bias   --> ib_det, ib_ota, vcm, vpr, and por, rst, rst_b to lw_bba's tie switches (settle joins the two sides)
  lw_prgate --> g_p, g_n, each a fixed step above its pseudo-resistor pair's middle node
```

A square-law detector of two NMOS source followers in isolated p-wells turns the carrier's envelope into a step of about 0.61 mV at 10 mV (det bench at tt, schematic). A capacitively coupled, fully differential amplifier (Cin/Cf = 100, biased by NMOS pseudo-resistors whose current stays limited at large voltages) gains it by 100, and a PMOS-input StrongARM comparator with a NOR latch slices it at 100 kHz. A beta-multiplier reference biases the chain, and its power-on reset ties each amplifier input to its output for 4 to 10 ms after a supply ramp from 0 V of at most 1 ms (powerup bench, every corner), so that the amplifier inputs settle with the chain. The same tie, pulsed by the fast-settle logic lw_settle, brings the amplifier back after a steady strong carrier. In test mode, transmission gates put the tester's pins tp/tn on the amplifier input in place of the detector. On the whole chain the wake bench decodes carriers from 5 to 20 mV at tt, ss_cold and ff_hot (make wake-range); from 50 mV up only the test path, with ideal steps, decodes, and the whole chain's strong end is open (signoff/pending, datasheet Wake range).

## Status

Every analog block is transistors. The baseband amplifier lw_bba is drawn in Magic as one cell, clean in DRC and LVS, and every bench that holds it simulates its extracted netlist (capacitance only) at every corner. The other leaf cells are hand-drawn xschem schematics with estimated wire loads. The test-mode controller lw_ctrl is synthesisable SystemVerilog, checked by a self-checking bench around the real-number model in Icarus and Verilator, routed on sky130_fd_sc_hd by the stock OpenROAD flow, and run in ngspice through d_cosim beside the transistor chain. The fast-settle logic lw_settle is synthesisable SystemVerilog as well, with its own self-checking bench around the model, its own routing by the stock flow and a planted fault, and it runs through d_cosim in the benches where it acts (wake, overload, steady, frame_pulses). The gate-step cell lw_prgate is a hand-drawn schematic. The real-number model of the chain takes its parameters from block runs at each corner and is compared with the transistors on a 20 mV burst; it has no fast-settle path. The datasheet is `doc/datasheet.md`. Open items and unmet rows are listed in `signoff/pending`, which CI prints.

## Results

Figures from `signoff run signoff/lugwake.toml` in the CI run on a clean clone of commit 0469f57 on 2026-12-26, which ended in SIGNOFF PASS for both configurations and took 20.9 min on 8 cores, at tt, ss_cold, ss_hot and ff_hot, with 30 mismatch samples for the threshold and 10 for the rows that say so. The table is the datasheet's (`make plots` writes both from a run's spec/values.csv), and its From column says where each figure comes from. lw_bba is its extracted layout (capacitance only) in every bench that holds it, and the other blocks are schematics with estimated wire loads. The model's rows compare the real-number model with the transistor chain, and the logic's rows come from its RTL and its routed netlists. The noise is .noise of the front end with the comparator's clock held, since ngspice has no periodic noise analysis, and the kit's poly resistors are silent in it (a run with plain resistors in their place read the same, see the design review, F4). The drawn amplifier alone (signoff/lw_bba.toml) reads 40.02 to 40.18 dB at 1 kHz over the corners, extracted, on 43,541 um2. The stretch rows that are missed are listed in signoff/pending with their causes: the 12 mV rows, the common mode at ff_hot under a one-sided swing, and the whole chain at 300 mV.

<!-- characteristics: written by tools/datasheet_table.py from the spec/values.csv of the run that the text names -->
| Characteristic | Min | Typ (tt) | Max | Limit | Unit | Status | Run | From |
|---|---|---|---|---|---|---|---|---|
| wake pattern errors at 10 mV peak carrier, typical | 0 | 0 | 0 | at most 0 |  | met | wake | schematic, lw_bba extracted, lw_settle RTL |
| wake pattern errors at 20 mV peak carrier | 0 | 0 | 0 | at most 0 |  | met | wake | schematic, lw_bba extracted, lw_settle RTL |
| closed-loop gain at 1 kHz | 39.98 | 39.99 | 40.07 | at least 38.5, at most 41.5 | dB | met | bba_ac | schematic, lw_bba extracted |
| low -3 dB frequency | 16.48 | 35.47 | 66.38 | at least 10, at most 200 | Hz | met | bba_ac | schematic, lw_bba extracted |
| high -3 dB frequency | 17729 | 23378 | 31019 | at least 10000 | Hz | met | bba_ac | schematic, lw_bba extracted |
| differential loop phase margin, comparator as load | 89.47 | 89.85 | 90.15 | at least 55 | deg | met | bba_loop | schematic, lw_bba extracted |
| common-mode feedback loop phase margin, comparator as load | 56.48 | 61.9 | 66.28 | at least 45 | deg | met | bba_loop | schematic, lw_bba extracted |
| input-referred noise, 200 Hz to 10 kHz | 13.62 | 14.96 | 17.39 | at most 20 | uVrms | met | bba_noise | schematic, lw_bba extracted |
| untrimmed trip threshold at the amplifier input, mean and 3 sigma | -0.1447 |  | 0.156 | at least -0.4, at most 0.4 | mV | met | threshold, 30 samples | schematic, lw_bba extracted |
| supply power, idle, comparator clocked | 22.2 | 22.2 | 22.2 | at most 40 | uW | met | power | schematic, lw_bba extracted |
| reference current after a supply ramp, over its started operating point | 1 |  | 1 | at least 0.95, at most 1.05 |  | met | startup | schematic |
| comparator-input amplitude, 20 mV burst at 5 kHz, model against transistors | -0.197 | -0.073 | 0.0506 | at least -1.5, at most 1.5 | dB | met | model_check | model against schematic, lw_bba extracted |
| missed wakes at 12 mV peak, comparator offset 0.4 mV, noise from .noise | 0.6598 | 0.9985 | 1 | at most 0.001 |  | missed (stretch) | model_link | model |
| self-checking controller bench failures | 0 | 0 | 0 | at most 0 |  | met | controller_tb | lw_ctrl RTL with the model |
| unknown controller outputs after reset, Icarus | 0 | 0 | 0 | at most 0 |  | met | controller_tb | lw_ctrl RTL with the model |
| routing violations after detailed routing | 0 | 0 | 0 | at most 0 |  | met | controller_flow | lw_ctrl routed on sky130_fd_sc_hd |
| worst setup slack of the slow and fast corners, 5% derate | 3.932 | 3.932 | 3.932 | at least 0 | ns | met | controller_flow | lw_ctrl routed on sky130_fd_sc_hd |
| worst hold slack of the slow and fast corners, 5% derate | 0.0993 | 0.0993 | 0.0993 | at least 0 | ns | met | controller_flow | lw_ctrl routed on sky130_fd_sc_hd |
| controller's count of ones over 200 clocks, transistor chain, square at four times the trip's sigma | 100 | 100 | 100 | at least 95, at most 105 |  | met | tester | schematic, lw_bba extracted, lw_ctrl RTL |
| controller's done flag after the count, transistor chain | 1 | 1 | 1 | at least 1 |  | met | tester | schematic, lw_bba extracted, lw_ctrl RTL |
| detector step at 10 mV peak carrier, typical | 0.6124 | 0.6124 | 0.6124 | at least 0.6 | mV | met | det | schematic |
| detector step at 12 mV, so that its half clears the stretch case's 0.4 mV offset | 0.7357 | 0.8825 | 1.128 | at least 0.8 | mV | missed (stretch) | det | schematic |
| detector step at 20 mV peak carrier; a follower body on vss gives about 1/n of it | 2.028 | 2.424 | 3.072 | at least 1.5 | mV | met | det | schematic |
| carrier left on rfn, over the carrier on rfp | 0.6385 | 0.7235 | 0.8277 | at most 5 | % | met | det | schematic |
| input pair tail source-drain voltage | 0.2389 | 0.3571 | 0.4611 | at least 0.15 | V | met | bba_ac | schematic, lw_bba extracted |
| DC difference between each OTA input and its output, within 2 U_T | 0.08994 |  | 2.926 | at least -50, at most 50 | mV | met | bba_ac | schematic, lw_bba extracted |
| each OTA input against its output after a supply ramp and the power-on reset | -4.686 |  | -1.46 | at least -5, at most 5 | mV | met | powerup | schematic, lw_bba extracted |
| comparator output swing from 20 ns after the rising clock edge to the next one | 0.0001061 |  | 0.0005216 | at most 0.1 | V | met | cmp_hold | schematic |
| comparator output for +1 mV at its input | 1.7 | 1.8 | 1.9 | at least 1.5 | V | met | cmp_hold | schematic |
| comparator output for -1 mV at its input | 6.24e-10 | 4.669e-07 | 8.233e-05 | at most 0.2 | V | met | cmp_hold | schematic |
| vg's common mode in a carrier-off half-bit after 50 ms of a 3.4 mV Manchester square on the test pins, against its rest | -5.299 | -5.299 | -1.825 | at least -10, at most 10 | mV | met | swing | schematic, lw_bba extracted |
| vg's common mode after 50 ms of the 3.4 mV square, fast and hot | -12.56 |  | -12.56 | at least -10, at most 10 | mV | missed (stretch) | swing | schematic, lw_bba extracted |
| word errors on the test path at a 50 and a 300 mV carrier's detector step, after 20 ms of preamble | 0 |  | 0 | at most 0 |  | met | overload | schematic, lw_bba extracted, lw_settle RTL |
| vg's common mode in the word's last carrier-off half-bit, against its rest before the preamble | -2.865 |  | -2.702 | at least -20, at most 20 | mV | met | overload | schematic, lw_bba extracted, lw_settle RTL |
| vg's common mode at the word's end after a strong preamble, fast and hot | -23.98 |  | -21.43 | at least -20, at most 20 | mV | missed (stretch) | overload | schematic, lw_bba extracted, lw_settle RTL |
| smallest out_p - out_n on the sent side at the middle decision of a second equal half-bit, three times the comparator's offset sigma | 204.9 |  | 559.9 | at least 11 | mV | met | overload | schematic, lw_bba extracted, lw_settle RTL |
| fast-settle pulses from the preamble's first edge to the word's end | 0 |  | 0 | at most 0 |  | met | overload | schematic, lw_bba extracted, lw_settle RTL |
| word errors at 10 mV, 0.5 ms after a 3 ms steady 300 mV carrier's step | 0 | 0 | 0 | at most 0 |  | met | steady | schematic, lw_bba extracted, lw_settle RTL |
| vg's common mode in the word's last carrier-off half-bit, against its rest before the steady carrier | 3.056 | 3.056 | 3.056 | at least -20, at most 20 | mV | met | steady | schematic, lw_bba extracted, lw_settle RTL |
| fast-settle pulses during two 10 mV words on the test path of the threshold run's far-offset sample | 0 | 0 | 0 | at most 0 |  | met | frame_pulses | schematic, lw_bba extracted, lw_settle RTL |
| wake pattern errors at 300 mV peak carrier, from the carrier-off level that the preamble leaves | 4 | 4 | 4 | at most 0 |  | missed (stretch) | wake | schematic, lw_bba extracted, lw_settle RTL |
| self-checking fast-settle bench failures | 0 | 0 | 0 | at most 0 |  | met | settle_tb | lw_settle RTL with the model |
| unknown fast-settle output after reset, Icarus | 0 | 0 | 0 | at most 0 |  | met | settle_tb | lw_settle RTL with the model |
| fast-settle logic routing violations after detailed routing | 0 | 0 | 0 | at most 0 |  | met | settle_flow | lw_settle routed on sky130_fd_sc_hd |
| fast-settle logic worst setup slack of the slow and fast corners, 5% derate | 3.908 | 3.908 | 3.908 | at least 0 | ns | met | settle_flow | lw_settle routed on sky130_fd_sc_hd |
| fast-settle logic worst hold slack of the slow and fast corners, 5% derate | 0.1079 | 0.1079 | 0.1079 | at least 0 | ns | met | settle_flow | lw_settle routed on sky130_fd_sc_hd |
| closed-loop gain at 1 kHz, every mismatch sample at tt | 39.98 |  | 40.07 | at least 38.5, at most 41.5 | dB | met | bba_ac, 10 samples | schematic, lw_bba extracted |
| low -3 dB frequency, every mismatch sample at tt | 23.14 |  | 76.14 | at least 10, at most 200 | Hz | met | bba_ac, 10 samples | schematic, lw_bba extracted |
| each OTA input against its output, every mismatch sample | -0.03647 |  | 0.3525 | at least -50, at most 50 | mV | met | bba_ac, 10 samples | schematic, lw_bba extracted |
| detector step at 10 mV peak carrier, every mismatch sample | 0.6121 |  | 0.6126 | at least 0.6 | mV | met | det, 10 samples | schematic |
<!-- end of characteristics -->

## Blocks

| Cell | Ports | Source |
|---|---|---|
| lw_bias | vdd vss settle ib_det ib_ota ib_pr vcm vpr rst rst_b por | xschem/lw_bias.sch |
| lw_prgate | vdd vss vcm vpr ib_pr mid_p mid_n g_p g_n | xschem/lw_prgate.sch |
| lw_det | vdd vss rfp rfn ib_det det_p det_n | xschem/lw_det.sch |
| lw_tmux | vdd vss tmode det_p det_n tp tn in_p in_n | xschem/lw_tmux.sch |
| lw_bbafb | vdd vss in_p in_n vg_p vg_n out_p out_n g_p g_n mid_p mid_n vcm rst rst_b por eq | xschem/lw_bbafb.sch |
| lw_ota | vdd vss vg_p vg_n out_p out_n cms_p cms_n vcm ib_ota | xschem/lw_ota.sch |
| lw_cmp | vdd vss in_p in_n clk out | xschem/lw_cmp.sch |
| lw_bba | vdd vss in_p in_n out_p out_n fb_p fb_n vcm g_p g_n mid_p mid_n rst rst_b por eq ib_ota | spice/lw_bba.spice (hand-written), drawn by layout/lw_bba.tcl |
| lw_afe | vdd vss rfp rfn tp tn tmode clk settle cmp_out | spice/lw_afe.spice (hand-written) |
| lw_settle | clk rst_n enable cmp settle | rtl/lw_settle.sv, flow in flow/lw_settle |
| lw_ctrl | clk rst_n tmode phase cmp count[7:0] done | rtl/lw_ctrl.sv, flow in flow/lw_ctrl |
| lw_model | sample clk tmode carrier_mv test_mv cmp out_mv | model/lw_model.sv and one file a block (real-number model) |

The leaf schematics are drawn by hand and placed by topology, with the reason for each size in the note beside the device. lw_bba joins lw_bbafb and lw_ota and is drawn as one cell by one Magic Tcl script (`make layout` writes build/layout/lw_bba.gds). Its OTA outputs (out_p, out_n) and its fed-back side (fb_p, fb_n: Cf, the pseudo-resistors and the CMFB sense) are separate ports, which lw_afe ties together, so that the loop bench can break both loops on the extracted cell.

The layout places the input pair as a common-centroid array of twelve fingers with dummies, all Cin and Cf units in one capacitor array with a ring of dummies, the rest of the OTA in mirror symmetry, and each pseudo-resistor pair in its own isolated p-well, whose deep n-well is tied to vcm. The tie switches sit under the capacitor array's bottom row of dummies, the device on each vg in a p-well of its own inside a deep n-well on vdd. `make layout-plot` writes doc/lw_bba_layout.png from the built GDS.

Each pseudo-resistor pair is odd and limited. lw_prgate holds its gate vpr - vcm above its own middle node, so that for any large voltage across the pair the device whose source is the middle node runs saturated and the pair passes a few picoamps either way. A swing that is symmetric about vg then moves no charge, whatever its size. Because the same limit would hold the step of a steady strong carrier for minutes, lw_settle watches the decisions: after twenty equal ones (two bit times, which no valid frame holds) it pulses settle for two clocks, which joins the two amplifier inputs to each other and the two outputs to each other, so that no difference is left on either. The power-on reset instead ties each input to its own output. Both use T switches whose middle node sits at vcm while they are open. The logic's enable is its own pin, so the tester, whose 1 kHz square holds fifty equal decisions, keeps it low.

Carrier on makes det_p - det_n, in_p - in_n and out_p - out_n rise, and the next decision sets cmp_out to 1. The tester holds tp/tn at the detector's DC level (about 0.43 V at tt), which the threshold bench reads from the operating point. A CM error on the pins moves vg's common mode by about as much and recovers only at the pseudo-resistors' rate, so the level matters (`make tmode`).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| wake | lw_afe and lw_settle through the 50 ohm generator and the Q = 20 tank, frame 00 1011 from the preamble's settled point (the carrier-off level from 50 mV up), at 10, 20 and 300 mV | bit_errors, carrier at rfp and rfn, detector step, settle pulses |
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
| model_check | the model's parameters from a 20 mV carrier step on lw_afe and .ac and .noise of the front end, then a 20 mV burst at 5 kHz on lw_afe and on the model | err_db, chain_mv, model_mv, the parameters |
| model_link | the model's parameters at 12 mV, then 10000 seeded 12 mV frames a sign of a 0.4 mV offset on the model | miss rates by both reading rules |
| tester | lw_afe in test mode with lw_ctrl in Icarus through d_cosim, 0.17 mV square on tp/tn, 200 clocks at tt | count, done, the comparator's own ones |
| controller_tb | lw_ctrl_tb around lw_ctrl and the model, in Icarus and Verilator | failures, unknown_after_reset |
| controller_flow | the stock OpenROAD flow on lw_ctrl, slow and fast corners with a 5% derate, 20 ns clock | route_violations, setup and hold slack |
| swing | lw_afe in test mode, 50 ms of a 3.4 mV Manchester square on tp alone, clock held | vg's common mode in the last carrier-off half-bit against its rest |
| overload | lw_afe and lw_settle in test mode, the detector step of a 50 and a 300 mV carrier on tp alone, 20 ms of preamble from the carrier-off level and the word, clocked over the last 0.3 ms and the word | bit_errors, vg's common mode, hold margin of second equal half-bits, settle pulses |
| steady | lw_afe and lw_settle in test mode, a 300 mV carrier's step on for 3 ms, then a 10 mV preamble of 50 ms and the word | bit_errors, vg's common mode, settle pulses |
| frame_pulses | lw_afe and lw_settle in test mode on the threshold run's far-offset mismatch sample, two 10 mV words at a half-bit a twelfth of a clock long, so the decisions cross the whole clock period | settle pulses, longest run of equal decisions |
| settle_tb | lw_settle_tb around lw_settle and the model, in Icarus and Verilator | failures, unknown_after_reset |
| settle_flow | the stock OpenROAD flow on lw_settle, as for lw_ctrl | route_violations, setup and hold slack |

The command benches are Python scripts in `benches/` that write ngspice decks around the netlist and corner that the sign-off hands them, or run the model and the logic. The code that they share is kept in `tools/`. Their measurement code (Manchester decoding, bisection, phase margin, the 5 kHz line, the model's fits and listings, miss counting, the flow's reports, the tester's readout) has unit tests in `tests/`. The runs outside CI are in `sweeps/`, each a make target listed below.

## Building and checking

Tools: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list.

| Command | What it does |
|---|---|
| `make netlists` | schematics to netlists in build/netlist, and the drawn amplifier's LVS netlist |
| `make layout` | the drawn amplifier's GDS from layout/lw_bba.tcl |
| `make model` | the model's Icarus image and Verilator binary in build/model |
| `make test` | unit tests of the measurement code and the model |
| `make check` | netlists, layout, unit tests, then `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |
| `make demo` | the wake bench at tt and 10 mV, and the recovered half-bits |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md) |
| `make model-fault` | model_check at tt as built and with the detector's follower-body fault applied to a copy |
| `make plots` | the datasheet's plots and table from the run in build/signoff/lugwake (needs matplotlib) |
| `make review-runs` | the review's runs outside CI: gmin, plain resistors, nulling device, well leakage, test-mode entry, brown-outs, large swing, strong-carrier recovery |
| `make -j 6 wake-range` | the wake bench from 5 mV to 1 V at tt, ss_cold and ff_hot, and the overload bench at a 1 V carrier's step at every corner |
| `signoff sim signoff/lugwake.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` checks for the tools, installs pytest in a virtual environment and runs `make check`, which runs signoff/lugwake.toml (the receiver, kind models) and signoff/lw_bba.toml (the drawn amplifier, kind analog).

## Documents

- `doc/datasheet.md`: the receiver's datasheet, with its plots.
- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
- `doc/crossings.md`: the crossing runs and their figures.
