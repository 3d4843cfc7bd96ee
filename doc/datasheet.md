# Lugwake wake-up receiver

Lugwake listens for a 13.56 MHz on-off-keyed carrier while the rest of the radio sleeps. It recovers a 10 kb/s Manchester wake pattern from a 10 mV peak carrier at its detector pins and draws about 22 uW (power bench at tt in the CI run named below, schematic with lw_bba extracted) from one 1.7 to 1.9 V supply, at -40 to 85 C. It is built in SKY130 from pfet_01v8, nfet_01v8, res_xhigh_po and cap_mim_m3_1, with a test-mode controller in sky130_fd_sc_hd.

```
  rfp, rfn --> lw_det --> lw_tmux --> lw_bba -----> lw_cmp --> cmp_out --> lw_ctrl --> count, done
  (tank)      det_p/n    ^  in_p/n    out_p/n      ^              |   ^
                         |               ^         |              |   phase, rst_n
                  tp, tn, tmode          |        clk             v
                                         +------ settle <----- lw_settle <-- settle_enable
```

## How it works

- A pair of NMOS source followers in isolated p-wells, one on the carrier and one replica, turns the carrier's envelope into a differential step. A follower at constant current in subthreshold rises by n U_T ln I0(A / n U_T), close to A^2 / (4 n U_T) at small A.
- A capacitively coupled, fully differential amplifier (Cin/Cf = 100) gains the step by 100 between a low corner of 10 to 200 Hz and a high corner above 10 kHz. NMOS pseudo-resistors set its input bias. Each pair's gate is held vpr - vcm above the pair's own middle node, so the pair is odd and passes a few picoamps at most whatever the voltage across it: a large swing moves no charge onto the amplifier inputs, and the outputs may rail without pulling the inputs with them.
- A PMOS-input StrongARM comparator with a NOR latch slices out_p - out_n at each rising edge of clk (100 kHz). cmp_out changes a few ns after the edge and holds for the period.
- Carrier on makes det_p - det_n and out_p - out_n rise, and the next decision sets cmp_out to 1. Because the amplifier is AC coupled, the comparator slices at the mean of the detector output, so the wake frame must follow at least 50 ms of Manchester preamble (a run of 0 bits).
- A beta-multiplier reference biases the chain. Its power-on reset ties each amplifier input to its own output for 4 to 10 ms after a supply ramp from 0 V of at most 1 ms (powerup bench at every corner), so that the amplifier inputs settle with the detector.
- Because the pseudo-resistors' current is limited, the step of a steady strong carrier would stay on the amplifier for minutes. lw_settle watches the decisions, and after 20 equal ones (two bit times, which no valid frame holds) it raises settle for two clocks, which joins the two amplifier inputs and the two outputs. In silence, where the comparator follows its offset, it does so every 22 clocks, which does no harm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfp, rfn | analog in | detector pins across the tank; rfn is held at RF ground by a 91 pF bypass and carries the followers' gate bias |
| tp, tn | analog in | tester's pins, put on the amplifier input in place of the detector while tmode is high |
| tmode | digital in | test mode |
| clk | digital in | comparator and controller clock, 100 kHz |
| cmp_out | digital out | comparator decision |
| settle | digital in | lw_settle's pulse to the amplifier's equalizing switches |
| settle_enable | digital in | lw_settle's enable; low in test mode, because the tester's square holds 50 equal decisions |
| rst_n | digital in | controller reset, active low |
| phase | digital in | controller's count window, asynchronous |
| count[7:0] | digital out | comparator ones over 200 clocks |
| done | digital out | count is valid |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply | 1.7 | 1.8 | 1.9 | V |
| supply ramp from 0 V (powerup bench, every corner) | | | 1 | ms |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 13.56 | | MHz |
| carrier at rfp - rfn, peak, for the wake rows | 10 (tt), 20 (all corners) | | | mV |
| carrier that the whole chain decodes (make wake-range at tt, ss_cold, ff_hot) | 5 | | 20 | mV |
| bit rate, Manchester | | 10 | | kb/s |
| preamble before the pattern | 50 | | | ms |
| clk | | 100 | | kHz |
| tester's pin level in test mode | | detector DC level, 0.429 V at tt (tester bench, schematic) | | V |

The bench drives the carrier from 50 ohm through a 1 nF coupling capacitor into a parallel tank of Q = 20 across rfp and rfn, trimmed to resonance with the pins.

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/lugwake.toml`, named below, at the corners tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). Min and max are taken over the corners and samples that the row runs at, and Typ is the tt value where the row has one. The From column says whether a figure comes from a simulation of the schematics (with lw_bba from its extracted layout, capacitance only, wherever the bench holds it, and the other blocks with estimated wire loads), from the model, or from the logic.

The run is the CI run on a clean clone of commit 0469f57 on 2026-12-26 (20.9 min on 8 cores, SIGNOFF PASS for both configurations). The drawn amplifier alone, in its own configuration in the same run, reads 40.02 to 40.18 dB at 1 kHz over the corners, extracted, and the drawn cell covers 43,541 um2 (signoff's lw_bba.area_um2).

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

Notes on the table:

- Noise is .noise of the front end with the comparator's clock held, because ngspice has no periodic noise analysis. It is an estimate, and the kit's poly resistors make no noise in ngspice's .noise.
- The trip threshold is untrimmed, referred to the amplifier input, from 30 fixed-seed mismatch samples at tt.
- The stretch rows that are missed are explained under Limits below. Rows on the test path (swing, overload, steady, frame_pulses) drive tp alone with the detector's step, as the detector drives det_p alone, and read vg's common mode in a carrier-off half-bit against its rest at the same input level.

## Wake range

The wake bench runs the whole chain through the RF link from the preamble's settled point: the detector's mean level up to 20 mV, and from 50 mV up the carrier-off level, where the limited pseudo-resistors leave the slicing level when the steps are ideal (`make -j 6 wake-range` on 2026-12-26, the circuit of commit 0469f57, lw_bba extracted, lw_settle in Icarus). The whole chain decodes from 5 to 20 mV at tt, ss_cold and ff_hot, which is the wake range that these runs show. From 50 mV up every frame that ran reads 2 to 4 bit errors: after a strong carrier-on half-bit the detector's output falls at its sink's rate and the railed amplifier takes about 40 us to return, so the middle decision of a lone carrier-off half-bit reads high, and after 20 such decisions the fast-settle pulse fires inside the frame. On the test path, where the steps on tp are ideal and 20 ms of preamble come first, the word decodes at the steps of 50 and 300 mV carriers at tt and ff_hot (overload rows), and at the step of a 1 V carrier reads 0 bit errors at tt, 5 at ss_cold, 0 at ss_hot and 0 at ff_hot (overload bench in the same sweep). A detector that pulls its output down faster after a strong carrier is the next step for the strong end. Bit errors of the wake bench:

| Peak carrier (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 | 0 | 0 | 0 |
| 7 | 0 | 0 | 0 |
| 10 | 0 | 0 | 0 |
| 20 | 0 | 0 | 0 |
| 50 | 4 | 4 | 2 |
| 100 | 4 | 4 | 3 |
| 300 | 4 | 4 | 4 |
| 1000 | 4 | 4 | 4 |

![bit errors against the carrier](wake_range.png)

A steady strong carrier is recovered by the fast-settle pulse. In the steady bench (tt, test path) a 300 mV carrier's step comes on for 3 ms and stops, lw_settle fires twice while it is on and twice times within 0.6 ms after it stops, and a 10 mV preamble that starts 0.5 ms after the carrier stops, and its word, decode with 0 bit errors. A weak wake is therefore missed only while the amplifier is railed, which ends with the first pulse, 20 decisions (0.2 ms) after the strong carrier stops, plus the 50 ms preamble that every wake needs.

## Test mode

While tmode is high, lw_tmux connects tp and tn to the amplifier input in place of the detector. The tester holds both pins at the detector's DC level and then puts a 1 kHz square of differential amplitude A on them. The trip threshold is the amplitude at which the decisions start to follow the square. With the pins at 0.40 V, entering and leaving test mode kept out_p - out_n within a 5 mV band on nominal devices (make tmode at tt, schematic with lw_bba extracted, made on the design before the limited pseudo-resistors and not repeated). On mismatch samples, entry and exit were seen to move out_p - out_n by tens of millivolts, and on one sample it had not settled hundreds of milliseconds after entry, so the trip threshold in the table is that of a chain settled in test mode (the threshold bench starts from its operating point), and a count taken soon after entry can differ from it. A common-mode error on the pins moves the amplifier inputs by about as much and recovers only at the pseudo-resistors' rate, so the level must be held.

lw_ctrl counts the comparator's ones for the tester. It synchronises phase with two flip-flops, samples cmp_out on the falling clk edge, and at each rise of phase in test mode clears count and counts over the next 200 rising clk edges. done is then asserted and count is held until the next rise of phase, tmode going low or reset. If phase falls before the end, the count is abandoned (count 0, done low). done follows exactly 203 clocks after the rise of phase. A square well above the threshold gives about 100 ones (two periods of the square), and a square well below it gives 0 or 200, by the sign of the offset.

The figures below come from the same CI run as the table above; the tester bench is the schematic with lw_bba extracted and lw_ctrl's RTL in Icarus, controller_tb is the RTL with the model, and controller_flow is the routed netlist.

| Test-mode figure | Value | Run |
|---|---|---|
| tester's pin level, the detector's DC level | 0.4288 V | tester bench, tt |
| count over 200 clocks, square of 0.17 mV, transistor chain with lw_ctrl in Icarus | 100, done = 1 | tester bench, tt |
| the comparator's own ones over the same 200 decisions | 100 | tester bench, tt |
| self-checking bench failures, Icarus and Verilator, offsets of +0.3 and -0.3 mV | 0 of 32 checks a run | controller_tb |
| unknown count or done after reset, Icarus | 0 | controller_tb |
| worst setup slack at a 20 ns clock, slow corner (ss, -40 C, 1.60 V) | 3.93 ns | controller_flow |
| worst hold slack, fast corner (ff, -40 C, 1.95 V) | 0.099 ns | controller_flow |
| routing violations | 0 | controller_flow |

The controller is constrained at 20 ns, far above the 100 kHz of clk, and timed with a 5% derate at each corner on its own, on sky130_fd_sc_hd. The flow's slow Liberty is ss_n40C_1v60, which timed this block slower than ss_100C_1v60.

## Real-number model

The model in `model/` is the chain in SystemVerilog reals, for records too long for transistors. It runs in Icarus and in Verilator, and the two give identical output on the same stimulus and seed (unit test). It advances at 1 us steps:

- detector: step = n U_T ln I0(A / n U_T), with n fitted at each corner to the transistor step at the amplitude of the run;
- amplifier: a first-order high-pass at f_low and a first-order low-pass at f_high around the mid-band gain, each stepped exactly for an input held over the step;
- noise at the amplifier input with S(f) = w^2 (1 + f_c / f), from a seeded xorshift generator, the flicker part made by nine first-order sections two a decade from 10 Hz to 100 kHz;
- comparator: cmp = out_p - out_n > gain x offset at each rising clk edge.

Its parameters come, at each corner, from block runs of the transistors in the same bench: a carrier step on the whole chain for n, and .ac and .noise of the front end as connected, probed at the detector output, for the gain, the corners and the noise fit. The front end's high corner is lower than the amplifier's alone, because it takes in the detector's output pole.

The model's parameters at each corner (model_check in the CI run named above, detector law fitted at 20 mV), and its comparator-input amplitude against the transistor chain's (schematic with lw_bba extracted) on the 20 mV burst modulated at 5 kHz:

| Corner | n | Gain | f_low (Hz) | f_high (Hz) | White noise (nV/sqrt(Hz)) | Flicker corner (Hz) | .noise, 200 Hz to 10 kHz (uVrms) | Chain (mV) | Model (mV) | err_db |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.618 | 99.9 | 35.3 | 18258 | 141.2 | 651 | 14.96 | 145.73 | 144.51 | -0.073 |
| ss_cold | 1.652 | 99.9 | 16.4 | 13768 | 128.9 | 623 | 13.62 | 180.31 | 176.27 | -0.197 |
| ss_hot | 1.630 | 100.5 | 25.9 | 14347 | 165.9 | 577 | 17.39 | 120.96 | 118.92 | -0.148 |
| ff_hot | 1.615 | 100.7 | 66.1 | 24330 | 145.3 | 766 | 15.67 | 124.10 | 124.83 | 0.051 |

The amplitude is the 5 kHz line of out_p - out_n over one whole modulation period after a quarter period off, and not a peak reading, which would take in the comparator's kickback at each clock edge. The model has no kickback.

model_link reads each wake frame by the middle decision of each half-bit, as the wake bench does, and that rule is the one judged. It also prints the rate for a majority of the five decisions of each half-bit. Over 10000 frames a sign of a 0.4 mV offset, the missed-wake rate at 12 mV by the middle decision was 0.9985 at tt, 0.660 at ss_cold and 1 at ss_hot and ff_hot.

## Plots

The plots are drawn by `make plots` (tools/datasheet_plots.py) from the same run as the table.

The front end's response and noise at the four corners, from model_check's .ac and .noise of detector, switches, extracted amplifier and comparator load, probed at the detector output:

![front-end response and input noise](bba_response.png)

The wake frame at 10 mV and tt (wake bench, extracted amplifier): the detector's step, the comparator input and the decisions, which decode to 0 0 1 0 1 1:

![wake frame at 10 mV](wake_10mv.png)

The untrimmed trip threshold of the 30 mismatch samples at tt (threshold bench):

![threshold histogram](threshold_histogram.png)

Missed wakes against the peak carrier on the model at tt, with the parameters of model_link's tt run, noise on, for no offset and for 0.4 mV of either sign at the amplifier input. A point with no miss in its 2000 frames is drawn at 1/4000:

![missed wakes against carrier](miss_rate.png)

The drawn amplifier lw_bba (`make layout-plot`):

![lw_bba layout](lw_bba_layout.png)

## Limits

- **Stretch rows.** At 12 mV with a comparator offset of 0.4 mV at the amplifier input, model_link misses 66% of frames at ss_cold and nearly every frame at the other corners. The middle decision of a lone carrier-on half-bit sees about 0.37 mV at tt, under the offset before any noise. On the model at tt (the plot above, 2000 frames a point), a 13 mV carrier still misses 14% of frames and 14 mV none. The detector's own stretch row, a 12 mV step of at least 0.8 mV, is missed at the hot corners (0.74 mV at ff_hot).
- **Strong carriers on the whole chain.** From about 50 mV up, a frame that starts from the carrier-off level reads errors on the whole chain (wake_300mv reads 4 bit errors at tt, a stretch row): after a strong carrier-on half-bit the detector's output falls at its sink's rate and the railed amplifier needs about 40 us to come back, so the middle decision of a lone carrier-off half-bit still reads high. On the test path, with ideal steps, words at the steps of 50 and 300 mV carriers decode with margins over 200 mV after 20 ms of preamble (overload bench, tt and ff_hot).
- **Common mode at fast and hot.** Under a one-sided swing (the detector moves det_p alone) the amplifier inputs' common mode follows the output common mode that the CMFB leaves, and at ff_hot the pseudo-resistors' 30 mV gate step makes them slightly stronger one way: -12.6 mV after 50 ms of the 3.4 mV square (swing bench) and -21.4 and -24.0 mV after 20 ms of a strong preamble (overload bench), against 10 and 20 mV. The words still decode. Both are stretch rows.
- **Mismatch at the hot corners.** The mismatch rows run at tt. At ss_hot and ff_hot, mismatch was seen to move the low -3 dB point outside 10 to 200 Hz in many samples and the 1 kHz gain below 38.5 dB in one, because the pseudo-resistors' gate step is a small difference of nanoamp currents.
- **After a railed strong half-bit.** A weak half-bit that follows a railed strong one directly is read wrong (make recovery: 1 bit error, the frame's first half-bit).
- **Test-pin level.** A common-mode error on tp/tn in test mode moves the amplifier inputs by about as much and recovers only at the pseudo-resistors' limited rate (about 0.4 mV/ms), so the tester must hold the pins at the detector's DC level.
- **Slow supply ramps.** The power-on timer runs only while the supply rises quickly. Slower ramps (10 ms at fast and hot, 100 ms at every corner tried) were seen to end the reset before the supply is up, which leaves the amplifier inputs far above their outputs and the chain without its gain for seconds.
- **Brown-outs.** Supply dips of 1 ms to 0.5 V and below restart the power-on reset, and a dip to 0.8 V does not, while the amplifier holds within 2 mV of its outputs through it (brownout runs outside CI at tt, ss_cold and ff_hot, listed in the crossing notes; they were made on the design before the limited pseudo-resistors and the tie switches, and have not been repeated on this one).
