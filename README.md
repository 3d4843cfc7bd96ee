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

This is the first cut: every analog block is transistors on its schematic, nothing is drawn yet, and the real-number model and the test-mode controller are not built. The figures below come from the sign-off's specification check on the schematics (with estimated wire loads), not from an extracted layout. Open items and unmet rows are listed in `signoff/pending`, which CI prints.

## Results

Figures from `signoff run signoff/lugwake.toml` on 2026-12-25 (whole run, tt, ss_cold, ss_hot and ff_hot, 30 mismatch samples for the threshold), all on the schematics with estimated wire loads. None comes from an extracted layout or from the model yet.

| Row | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Wake errors, 10 mV carrier | 0 | 0 | tt | 0 | met, schematic |
| Wake errors, 20 mV carrier | 0 | 0 | every corner | 0 | met, schematic |
| Gain at 1 kHz | 38.5 to 41.5 dB | 40.23 dB | ff_hot | 40.03 to 40.23 | met, schematic |
| Low -3 dB point | 10 to 200 Hz | 22.6 Hz | ss_cold | 22.6 to 113 | met, schematic |
| High -3 dB point | above 10 kHz | 18.4 kHz | ss_cold | 18.4 to 31.7 k | met, schematic |
| DM phase margin, comparator load | at least 55 deg | 89.5 deg | ss_cold | 89.5 to 90.3 | met, schematic |
| CM phase margin, comparator load | at least 45 deg | 56.4 deg | ss_cold | 56.4 to 64.5 | met, schematic |
| Input noise, 200 Hz to 10 kHz (.noise) | at most 20 uVrms | 17.3 uVrms | ss_hot | 13.6 to 17.3 | met, schematic |
| Trip threshold, mean and 3 sigma | within 0.4 mV | 0.129 mV | tt, 30 samples | -0.115 to 0.129 | met, schematic |
| Power, idle, clocked | at most 40 uW | 22.0 uW | tt | | met, schematic |
| Reference after supply ramp | 0.95 to 1.05 | 1.000 | ramps of 1 and 1000 us | 1.000 | met, schematic |
| Detector step, 10 mV (own row) | at least 0.6 mV | 0.612 mV | tt | | met, schematic |
| Detector step, 20 mV (own row) | at least 1.5 mV | 2.03 mV | ff_hot | 2.03 to 3.07 | met, schematic |
| rfn carrier over rfp (own row) | at most 5% | 0.83% | ff_hot | 0.64 to 0.83 | met, schematic |
| vg - out after power-up (own row) | within 5 mV | -1.05 mV | ff_hot | -1.05 to -0.41 | met, schematic |
| Model and controller rows | | | | | not built |

The noise is .noise of the front end with the comparator's clock held, since ngspice has no periodic noise analysis, and the kit's poly resistors are silent in it (see the design notes). The stretch row on the detector step at 12 mV (at least 0.8 mV) reads 0.74 mV at ff_hot.

## Blocks

| Cell | Ports | Source |
|---|---|---|
| lw_bias | vdd vss ib_det ib_ota vcm vpr | xschem/lw_bias.sch |
| lw_det | vdd vss rfp rfn ib_det det_p det_n | xschem/lw_det.sch |
| lw_tmux | vdd vss tmode det_p det_n tp tn in_p in_n | xschem/lw_tmux.sch |
| lw_bbafb | vdd vss in_p in_n vg_p vg_n out_p out_n vpr | xschem/lw_bbafb.sch |
| lw_ota | vdd vss vg_p vg_n out_p out_n cms_p cms_n vcm ib_ota | xschem/lw_ota.sch |
| lw_cmp | vdd vss in_p in_n clk out | xschem/lw_cmp.sch |
| lw_bba | vdd vss in_p in_n out_p out_n vcm vpr ib_ota | spice/lw_bba.spice (hand-written) |
| lw_afe | vdd vss rfp rfn tp tn tmode clk cmp_out | spice/lw_afe.spice (hand-written) |

Each leaf schematic is typed out by the short script beside it (`xschem/lw_*.py`, using `tools/schgen.py`), and says so on its sheet. Edit the script and run `make schematics`. The reason for each device's size is the note beside it.

Carrier on makes det_p - det_n, in_p - in_n and out_p - out_n rise, and the next decision sets cmp_out to 1. The tester holds tp/tn at the detector's DC level (about 0.40 V at tt), which the threshold bench reads from the operating point.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| wake | lw_afe through the 50 ohm generator and the Q = 20 tank, frame 00 1011 from the preamble's settled point | bit_errors, carrier at rfp and rfn, detector step |
| det | lw_det and lw_bias through the same link, carrier off, 10, 12 and 20 mV | steps, rfn carrier ratio |
| bba_ac | lw_bba through lw_tmux, lw_cmp as load | gain at 1 kHz, -3 dB points, tail V_SD, pair V_SG, gm1, vg - out |
| bba_loop | lw_bbafb and lw_ota with a double-injection probe at the OTA outputs | DM and CM phase margins |
| bba_noise | .noise on the front end as connected, then the amplifier alone | input-referred noise, amplifier share |
| threshold | test-mode path of lw_afe, 30 mismatch samples, bisection on the square's amplitude | trip threshold at the amplifier input |
| power | lw_afe idle with the clock running, transient | supply power |
| startup | lw_bias after supply ramps of 1 and 1000 us | reference current ratio |
| powerup | lw_afe after a supply ramp, 10 ms later | vg - out, output CM, tail V_SD |
| cmp_hold | lw_cmp with +-1 mV inputs, 100 kHz | hold swing, decision levels |

The command benches (wake, threshold) are Python scripts in `tools/` that write ngspice decks around the netlist and corner that the sign-off hands them. Their measurement code (Manchester decoding, bisection, phase margin) has unit tests in `tests/`.

## Building and checking

Tools: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list.

| Command | What it does |
|---|---|
| `make netlists` | schematics to netlists in build/netlist |
| `make test` | unit tests of the measurement code |
| `make check` | netlists, unit tests, then `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |
| `make demo` | the wake bench at tt and 10 mV, and the recovered half-bits |
| `signoff sim signoff/lugwake.toml BENCH --corner tt` | one bench at one corner, while designing |

`.ci/run` installs pytest in a virtual environment and runs `make check`.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
