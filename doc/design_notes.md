# Design notes

Failures met while building the receiver, with their cause and fix. Figures name the bench and corner that showed them.

## Bias and detector

- **Finger scaling without hsa.** A replica of W = 693 um in 1650 fingers carried 0.43 times the current of 1650 single fingers in a plain ngspice run. ngspice scales multi-finger devices wrongly unless `set ngbehavior=hsa` is given, which the sign-off's start-up file sets. Every scratch run now copies that file, and the pseudo-resistor replica was resized after it.
- **Gate capacitance on the follower output.** With the body on the source, the whole gate capacitance of a follower lands on its own output. Followers of 1500 um2 (5.7 pF) on a 1.8 pF filter gave a 10 mV step of 0.30 mV. We went to 240 um2 followers and about 20 pF filters.
- **rfn bypass set by the tank.** Before the tank was tuned, it looked inductive (about 3 kOhm) at 13.56 MHz, so holding the rfn carrier under 5% needed about 80 pF. The bypass is 91 pF, and the filter capacitors return to rfn, so at baseband their coupling through rfn is common mode.
- **Tank tuning.** With Ctune at 10 pF the rfn carrier was 3.7% of rfp (AC run of the whole receiver at tt). Trimming Ctune to 13 pF for resonance with the pins brought it to 0.8%, and the det bench to 0.72%.
- **Numerical rectification error.** The detector step is a DC shift of under a millivolt on a node near 0.43 V. With ngspice's default reltol of 1e-3 the step in the wake bench's steady run scattered from 0.46 to 0.57 mV as the time step changed. With reltol = 1e-4 it settled within 1% of the 1e-5 value (0.57 mV), for maximum steps from 2 to 8 ns. Every run now uses reltol = 1e-4.
- **Detector step short of 0.6 mV.** With 120/2 um followers the det bench read 0.583 mV at 10 mV (tt), against 0.65 mV for the ideal law at the kit's n of about 1.49. At the same current the step fell with longer channels and with larger gates: 0.551 mV at 120/4, 0.575 at 240/2, 0.583 at 120/2, 0.590 at 30/1, 0.604 at 60/1, 0.613 at 120/1 and 0.612 at 240/1 (det bench at tt, scratch copies). Smaller gates raised the detector's flicker noise, so 60/1 read 20.05 uVrms at ss_hot in bba_noise, over the limit. We took 240/1 in 24 fingers, which keeps the 240 um2 of gate and reads 17.3 uVrms at ss_hot.
- **Trapezoidal ringing** showed on the sensed currents of the start-up bench, which uses gear integration.
- **An operating point finds the started state by itself.** Even with the start-up device removed, .op converged to the running core, so it cannot show start-up. The start-up bench takes its reference from an .op with a nodeset near the running core and refuses a reference drop under 10 mV, and its transient starts from a ramp at 0 V.
- **res_xhigh_po is slow.** It took about three quarters of the det bench's CPU time. Fewer, longer resistor units were used.

## Amplifier

- **PMOS fingers.** In a scratch run, a pfet_01v8 of W = 10 um in four fingers carried 0.182 uA where four separate W = 2.5 um devices carried 0.236 uA at the same V_SG. The mirrors built with fingers then gave 0.31 uA in place of 0.25 uA, the sinks ran at 2.42 uA, the output CM sat at 0.467 V and f_low fell to 6.9 Hz. Every PMOS ratio is now built from repeated identical instances. A later check with the kit expressions that the schematics use (W = 10 um in four fingers against one 2.5 um device, V_SG = 0.9 V, V_SD = 1.0 V) gave exactly four times the current with and without hsa, so the cause of the first reading is not known.
- **Loop probe sign.** The first orientation of the current injection gave pm_cm = -68 deg at 22 MHz. Middlebrook's combination was derived again and checked against a toy loop with a known gain, and the script now matches the analytic result (157.35 kHz, 98.63 deg).
- **Phase unwrapping.** A phase unwrapped from low frequency reads a loop of swapped sign as +268 deg, which would pass. The margin is folded into (-180, 180], so such a loop reads about -92 deg and fails. A test covers it.
- **f_low follows the CM match.** The CMFB leaves the output CM 4 to 11 mV below vcm. The pseudo-resistor gate drive was taken against the middle node, which sits at the output CM, so every 10 mV moved f_low by about 1.3 times. Since the gate is held vpr - vcm above the middle node (Wake range, below) the CM match no longer enters, and f_low at tt fell from 48 to 35 Hz (bba_ac, extracted).

## Comparator and switches

- **Wrong decisions from the integrator.** In the first cmp_hold runs the decisions alternated, or the StrongARM stayed balanced near 0.73 V. Large steps during regeneration let trapezoidal integration ring, and large gear steps damped the latch's unstable mode. The benches now use gear integration where decisions are small, plus a source whose breakpoints hold the step at 0.1 ns for 8 ns after each rising clock edge and 0.2 ns up to 20 ns. Delays then agreed within 0.2% with a 2 ps fixed-step reference (scratch runs at tt).
- **Buffers that were not needed.** The state-dependent load of the NOR latch was first blamed and buffered. Once the stepping was right, the unbuffered latch showed no hysteresis (within 0.05 mV at tt and ss_cold), and the buffers were removed.
- **First decision at ss_cold.** The operating point leaves the SR latch metastable, and it resolved at the first clock edge while disturbing the StrongARM outputs. The cmp_hold bench starts the latch at 1 with .ic, so the first period must clear it to 0.
- **Offset.** A 4 um2 input pair with 1/0.3 latch PMOS gave an offset sigma of 5.5 mV, of which the latch PMOS gave about 2.4 mV. With 8 um2 pair devices and 2/0.5 latch PMOS it is 3.6 mV (32 seeds at tt, scratch offset ramp), against the 3 mV of the budget.
- **Leakage of the tmux inverter.** At L = 0.15 um it leaked 32 nA at ff_hot with tmode high. L = 0.5 um removed it.

## Power-up

- **vg left far from the outputs after power-up.** The powerup bench (tt, supply ramp of 1 us) found each OTA input 102 mV below its output 10 ms after the ramp, and a longer scratch run had vg settling 250 mV above the outputs by 60 ms, while the .op of the same circuit had vg equal to out. The detector's gate bias on rfn took about 40 ms to settle, because the coil ties rfn to the bench's 1 nF coupling capacitor, which the 0.05 uA gate-bias branch charged at about 45 V/s. det_p and det_n rose with rfn and lifted vg through Cin, and the pseudo-resistors, which pass at most about 0.65 pA, slew vg's 11.5 pF at only about 57 mV/s. Two fixes: rfn is now driven by a source follower with a 0.1 uA sink, which settles within 2.8 ms at every corner, and a power-on reset in lw_bias holds vpr about one threshold below vdd for 4 to 10 ms, so the pseudo-resistors tie vg to out while everything settles. The bench then reads -1.0 to -0.4 mV at every corner and ramp (scratch runs with signoff sim).
- **Overshoot of the first rfn follower.** rfn went to 0.93 to 1.02 V against 0.81 V and then took milliseconds to come down. The PMOS mirror gate started at 0 V during the ramp, so its branch dumped microamps into the follower's gate node, and a large follower bootstrapped that node through its Cgs. A MIM from vdd to the mirror gate, a smaller follower and level shifter (L = 0.5 um) and a capacitor on the gate node removed it.
- **Operating points that would not converge.** With a PMOS pull-up on vpr, and in a first version where a low timer node meant reset, the .op of bba_ac failed in gmin and source stepping and fell back to a transient operating point with vg 576 mV off and a gain of 5.9 dB. It converged once every node that asserts the reset rests high: the timer capacitor hangs from vdd and is drained by a 1.3 nA sink, and the pull-up is an NMOS with its body on vss.
- **Timer spread.** A timer sink made of a stack of 1 um NMOS fingers released at 3.8 to 13.4 ms over the corners. Copying the bias core's PMOS unit stack through an NMOS mirror narrowed it to 4.0 to 10.0 ms.

## Benches

- **Threshold bench time.** The first threshold bench read 20 decisions a probe and then counted 200 clocks at the amplitude found. One probe of 250 us took about a minute, because a maximum step of 20 ns set most time points, and the 200-clock count would have taken about ten. With a 200 ns maximum step and two decisions a probe, read 40 us after the square's edge, a sample takes about two minutes. The tester's 200-clock count is left to the test-mode controller's bench. On the extracted amplifier a sample took about 5 CPU-min in the CI run, most of it in the comparator's regeneration: each rising clock edge cost about 640 time points, and each probe simulated nine edges to read two decisions. The comparator is now clocked from one period before the two decisions it reads, and the range starts at 0.15 mV and doubles up to 0.6 mV before it is halved, which ends on the same 9.4 uV cells as halving the whole range. A probe then took 10.7 s in place of 22.7 s alone, a sample 6 runs in place of 9, and eight samples at tt gave the same trip to the last digit as the CI run's (signoff sim threshold --corner tt --samples 8, extracted amplifier). In the next whole CI run 29 of the 30 samples gave the same trip, sample 22 moved by one cell (-0.0422 to -0.0328 mV), and the row's lower 3-sigma bound moved from -0.1398 to -0.1389 mV.
- **Wake bench time.** The wake bench takes about 5.5 minutes at one corner (tt, 10 mV), over the 3 minutes planned. Most of it is the 610 us frame at an 8 ns maximum step with 160 transistors. With the drawn amplifier it took 11.4 min alone at tt and 10 mV (signoff sim wake) and about 22 min with the machine full. Of its 174,420 time points, 36,196 lie within 25 ns after a rising clock edge, 96,950 in carrier-on half-bits at a median step of 2.9 ns, and 41,274 in carrier-off half-bits at the 8 ns maximum. With a 40 ns maximum step the same frame took 150,996 points and gave the same half-bits (010110011010), with the carrier at rfp - rfn 20.167 mV against 20.174 mV. The wake bench now runs at 40 ns. The model check's burst read 1.2% more chain amplitude at 40 ns (186.76 against 184.46 mV at ss_cold), so it stays at 8 ns.
- **Netlist expansion in every run.** Reading and expanding the receiver's netlist took 4.9 s of each ngspice run (3.1 s of it subcircuit and parameter expansion, ngspice's rusage) and the operating point 2.6 s, against about 2 s for a threshold probe's transient. The threshold bench now keeps one ngspice in its process as a library, reads the circuit once a sample, and alters the pins' level and the square's amplitude between probes. Over the 30 samples at tt, 28 gave the same trip as the bench with one run a probe and two moved down by one 9.4 uV cell (samples 4 and 28), in 51 CPU-min against 66 (signoff sim threshold --corner tt, with two other simulations beside it). The search then started at 0.075 mV in place of 0.15 mV, on the same cells, which took the 30 samples from 180 probes to 151 with every trip the same.

## Model and controller

- **Model check time.** The first model_check took the detector law from a three-window carrier run of the whole chain (10, 12 and 20 mV, 95 us) and compared three modulation periods. At tt the detector run took 2.4 min and the 600 us burst had not finished when the bench's 10 minutes ran out. Each bench now fits n at its own amplitude from one 35 us window (20 mV for model_check, 12 mV for model_link), and model_check compares one modulation period after a quarter period off. The detector run takes about a minute and the bench 5.3 min at tt alone (signoff sim model_check --corner tt), most of it the 250 us of carrier with the comparator clocked.
- **The front end's high corner is below the amplifier's.** The .ac of the front end as connected, probed at the detector output, gives f_high = 17.1 kHz at tt, against 22.2 kHz from bba_ac, which drives the amplifier from the tester's 1 kOhm. The detector's output resistance into its filter and the input capacitors adds a pole. The model takes the front end's corners, since that is the path the carrier takes.
- **The detector fault moves the model.** `make model-fault` ran model_check at tt on the receiver as built and on a copy with both followers' bodies on vss. The fitted n rose from 1.62 to 1.83, the detector level fell from 0.429 to 0.345 V, the 20 mV step from 2.35 to 2.09 mV, and the model's amplitude from 148.60 to 132.76 mV (-1.0 dB), with the chain's from 147.12 to 130.45 mV (err_db 0.09 and 0.15 dB). At 20 mV the body effect costs only 11% of the step, so the det bench's 10 mV row is the one that catches the fault in CI.
- **Verilator and Icarus rounding.** Verilator moves a constant to the front of a product and folds constants, and gcc fuses a multiply and an add, so the two simulators first differed in the last bits. The model groups each product of variables away from its constant, keeps each noise section's scale in a variable, and the Verilator build passes -ffp-contract=off. A 98,000-sample listing with noise on is then byte-identical between the two.
- **Missed wakes at 12 mV.** model_link misses every frame at tt as well as at the hot corners, with noise off too. The 12 mV step at tt is 0.853 mV (model_link's detector run), so each half-bit lies 0.43 mV from the mean, but the middle decision of a lone carrier-on half-bit sees only 0.37 mV referred to the input, because the high corner (17 kHz) and the previous half-bit hold it back. A 0.4 mV offset is then never cleared. The row would need a 12 mV step of about 1.1 mV at every corner, 1.5 times the det bench's 0.74 mV at ff_hot: on the model with tt's parameters and noise, 1000 frames a sign missed 27 to 30% with a 1.00 mV step (13 mV carrier) and none with 1.16 mV (14 mV). An offset trimmed well under 0.4 mV, or a reader that weighs the whole half-bit, would also do.
- **Icarus and $isunknown.** In Icarus 13, $isunknown of a concatenation of count and done returned 1 on correct logic, so the controller bench's first reset test counted 2182 unknowns. The bench checks each output on its own.
- **A controller image that ngspice could not open.** The first clean-clone run failed the tester rows: ngspice lowercases the strings of a model card, so d_cosim asked Icarus for a path under /tmp/tmp.ONfBkmyU06 with its capitals lost, and the transient ran to its end with no controller. The image is now named relative to the run folder, where ngspice runs. Runs under /work/main had not shown it, because that path has no capitals.
- **XSPICE and trtol.** With any XSPICE device in the deck ngspice drops trtol to 1 for the whole circuit. The tester bench took 14.5 CPU-min and 176,194 time points that way, and 9.9 min and 156,306 points with `set xtrtol=7`, which restores the default that the threshold bench runs with. Both gave a count of 100.

## Simulation limits

- **Poly resistors are silent in .noise.** A lone res_xhigh_po (W = 0.69 um, L = 50 um) into 1 MOhm gave 1.75 uVrms from 100 Hz to 10 kHz, which is about the 1 MOhm load alone. The kit's model writes the body as a voltage-dependent resistor, which ngspice treats as noiseless. In this design the poly resistors sit in the bias core, the vcm branch and the detector's gate bias, whose noise reaches both detector branches alike, so bba_noise leaves out only their differential remainder. That remainder was not simulated.

## Schematics drawn by hand

- **Fingers in place of repeated units.** The first cut's sheets were grids of devices typed out by scripts, with about 100 repeated 2.5/2 PMOS units in lw_ota. They are now drawn by hand, each ratio device one instance with fingers of the unit's width, each MIM array one instance with the symbol's multiplier, and each series stack an instance array. netgen with the kit's setup matched every redrawn cell with its first cut uniquely, after the amplifier's estimated wire loads were taken out of the first cut. The figures at tt (signoff sim, schematics) moved by about 1% at most:

  | Bench and figure | Redrawn | First cut |
  |---|---|---|
  | det step at 10, 12 and 20 mV | 0.612, 0.883, 2.424 mV | the same |
  | bba_ac gain at 1 kHz | 40.16 dB | 40.18 dB |
  | bba_ac f_low, f_high | 50.2 Hz, 23.8 kHz | 50.2 Hz, 23.7 kHz |
  | bba_loop margins, DM and CM | 90.0, 60.2 deg | 90.0, 60.0 deg |
  | bba_noise, input referred | 14.89 uVrms | 14.89 uVrms |
  | power | 22.05 uW | 22.05 uW |
  | startup iref_ratio, both ramps | 1.000 | 1.000 |

  The small amplifier shifts come from the removed wire loads and the shared junctions of fingered devices. Fingers take one mismatch draw a device where the units took one each, and the 10-sample bba_ac rows read 40.04 to 40.18 dB, 20.6 to 69.2 Hz and -0.03 to 0.01 mV against 40.10 to 40.20 dB, 23.2 to 91.6 Hz and -0.04 to 0.00 mV for the first cut.
- **The wake bench did not get much faster.** Both versions take about 174,000 time points for the frame, so the fingers saved little. Run side by side on a shared machine, the redrawn schematic took 8.8 min and the first cut 11.9 min (wake, tt, 10 mV, 0 errors each). With the extracted amplifier the same run took 12.0 min, because Magic extracts every finger as a device (114 transistors and 288 MIM units in lw_bba against 37 and 5 instances in its schematics).

## Drawn amplifier

- **Amplifier-alone bias.** A poly divider for vpr gave the gain row 27.3 dB at ff_hot, because its 0.2 V above vcm turned the pseudo-resistors far on and pushed f_low into the kilohertz. bba_alone now takes vpr from a diode of 1040 pseudo-resistor fingers at about 1 nA, as lw_bias does, and reads 40.04 to 40.31 dB over the corners on the extraction.
- **MIM plates counted twice as wiring.** Magic reports the M4-over-M3 overlap of every MIM unit (4.4 fF on a 7 um unit) as wiring capacitance on top of the device. Each Cin unit and the Cf unit carry the same amount, so Cin/Cf is unchanged, and the extraction shows no capacitance between vg and out (vg to its own fb is 4.6 fF, almost all of it the Cf unit's own overlap).

- **CI time.** The whole CI run on a clean clone took 39.9 min on 8 cores, against the 30-minute aim. Most of it was the 30 threshold samples, about 5 CPU-min each on the extracted amplifier, and the five wake runs, 8 to 12 CPU-min each alone. With the threshold bench's shorter probes (Benches, Threshold bench time) and the two configurations run side by side, the next clean-clone run with an empty HOME took 24.0 min (180 CPU-min in the receiver's benches: wake 98, threshold 61, det 14). The five wake runs, 18.7 to 20.9 min each with the machine full, now set the length of the run. A second clean-clone run, after the measurement code was tidied without a change to any deck, gave the same figures in 21.0 min. The model, the controller and the tester added about 55 CPU-min, and the first clean-clone run with them took 29.95 min (198 CPU-min in the receiver's benches: wake 80, threshold 52, model_check 27, det 13, tester 9, model_link 8), with the tester's single 9-minute run last, from minute 19 to 29. With the tester's rows first among the own rows and the threshold search starting at eight cells, the next clean-clone run took 27.5 min, and every figure but the threshold's was the same as in a local whole run before these changes. The run after the read-through's mends (commit 5d4d243) gave the same figures in 29.2 min, so the spread between runs is about two minutes and the margin to 30 minutes is small.

## Runs outside CI

- **The pseudo-resistor node defeats ngspice's operating point.** With the kit's p-well diode on the middle node, bba_ac's .op put vg 120 to 170 mV off its output, even with the diode's two terminals shorted together, and even at abstol = 1e-17. A lone diode's .op reported no current in its sources while it carried 0.49 pA. The well leakage is therefore shown by a transient of one pseudo-resistor pair with vg's 10 pF, and by the lone diode solved as one point of a DC sweep. With the well at vcm the diode sits at a few millivolts, where the kit's model stops ngspice's transient (time step too small), so that case is bounded by the diode's current and by the vcm to output offset.
- **An inverted comparator voided cmp_hold.** The bench's clock-to-output measures found no edge and took the run with them, so a swapped input pair read as not measured, not as failed. The delays now start at -1 and may fail, and the levels decide.

## Strong carrier

- **A railed output drags vg down.** The wake bench at tt with a 100 mV carrier read 3 bit errors (half-bits 010100110010 against 010110011010). The detector step was 43.7 mV, the low output sat near 0 V, and vg_p and vg_n fell together from 0.39 to 0.20 V over the 610 us frame. At 300 mV vg fell to about 0.02 V within the frame. A DC sweep of one pseudo-resistor pair with its gate on vpr (vcm + 0.197 V) showed why: the pair's current is set by its lower terminal, 3.0 pA with the output 25 mV below vcm, 35 pA at 100 mV, 1.45 nA at 250 mV and 33.6 nA railed. With the output high the lower terminal is vg, and the pair passes picoamps. Each railed output therefore pulls its own vg towards the rail, the two sides in turn, and the same nanoamps act as a high-pass of a few kHz, which flipped the long runs at 100 mV. A short bench on the test path (lw_bias, lw_tmux, lw_bba, lw_cmp, Manchester zeros on tp/tn, clock held) showed vg's CM falling 335 mV in 1 ms at a 44 mV step.
- **First attempt, output trackers of 220/1 um.** An NMOS diode from the replica node vrep to each output, body on vss, takes the replica current once that output falls about 0.1 V below vcm, so vpr follows the lower output. vg's CM moved -1.2 mV over 2 ms at a 44 mV step and +4.1 mV at 214 mV, but the recovery run read 1 bit error, because vpr came down slowly after the first railed edge and left a 12 mV offset on Cf.
- **Second attempt, a gate for each side.** Each side's pseudo-resistors took their gate from the other side's tracker, which split vpr in the drawn cell. The amplifier came back from a strong carrier within 1 ms, but the recovery run read 6 errors and a CM shift of -29.7 mV, because the first railed half-bit conducted fully and left vg_p - vg_n at -44 mV for the frame. We dropped it.
- **Third attempt, trackers of 440/0.5 um in 40 fingers.** The short bench read +2.0 mV over 2 ms at a 214 mV step, and the wake bench read 0 errors at 100 and 300 mV at tt and at 300 mV at ff_hot (scratch runs with the amplifier's schematic). The trackers load each output with their junctions, which lowers the CM loop's crossover, so the CM margin rose from 60.0 to 68.7 deg at tt, and f_low fell from 50.2 to 43.2 Hz.
- **What the trackers cost.** After a 300 mV carrier stops, the output stays railed while vg_p - vg_n falls from about 87 mV at 0.12 mV/ms, about 0.7 s in which a carrier under about half the last one is missed (scratch runs). The recovery run, which centres both the strong and the weak squares on the tester's level, read 1 bit error (the first half-bit of the frame) and a CM shift of -3.7 mV with the extracted amplifier (make recovery, tt).
- **The whole run refused them.** The trackers close a DC loop from the outputs through vpr to the pseudo-resistors, and with it the operating point can settle in a false state. In the whole sign-off run (clean clone, 42.8 min) two of the ten bba_ac mismatch samples fell back to ngspice's transient operating point with vg 1 V off its output and vpr at 0.29 V, the threshold bench found no trip within 0.6 mV in 18 of its 30 samples, bba_noise at ff_hot overflowed, and brown-out runs at ss_cold did not finish in 30 minutes. The trackers were taken out, and the strong-carrier fault is listed as open with these three attempts.
- **Fourth attempt, a current-limited pseudo-resistor (scratch study, not landed).** Each pair's gate was held a fixed battery above its own middle node (g = m + vpr - vcm), so that for any large voltage across the pair the device whose source is m runs saturated and the pair passes at most about 1.5 pA either way, with no DC loop through the outputs. The battery per side was a PMOS follower from m (0.42/8) and a PMOS diode (10/1 in 4 fingers) down to g, fed by 24 nA at tt from a stack on ib_ota and sunk by an NMOS 1/8 whose gate came from a replica of the same chain between vcm and vpr (about 72 nA more in all). On one pair at tt, -0.5 V across it passed -2.4 pA against -78 nA for the present pair (DC sweep, schematic). With it the swing run moved vg's CM by -2.3 mV at tt and -0.9 mV at ss_cold, against -38 mV, the recovery run read 0 bit errors at tt (vg's CM -6.1 mV after the strong input), and bba_ac kept f_low at 18 to 81 Hz over the corners (scratch runs, lw_bba schematic). It failed where the third attempt did: vg's only DC path now saturates, so the operating point did not converge until a weak clamp from each vg to vcm (8 + 8 NMOS 0.42/16 in series, gate on vpr) was added, and even then one of two mismatch samples at ss_cold fell back to a transient operating point with vg 300 to 450 mV off its output. The power-up bench read -11.5 mV at tt against -0.8 mV, probably from the clamp's charge when vpr falls and from g floating during reset (not simulated apart). It was not taken into the drawn cell. A landing version needs an operating point that converges in every sample without the clamp, or a clamp that is off during reset, with the whole mismatch run behind it.
- **Where the present design stands.** Without the trackers the recovery run reads 5 bit errors at tt (extracted amplifier), with vg's CM 356 mV down after 50 ms of a 300 mV carrier's step and 264 mV down after the frame. A repair has to give the pseudo-resistors a gate drive that follows their own terminals, or keep the outputs off the rails, without a DC loop that the operating point can settle into wrongly.

## Wake range

The repair that landed holds each pseudo-resistor pair's gate a fixed step above the pair's own middle node, so that the pair is odd and its current stays limited, and adds T switches in the drawn amplifier: the power-on reset ties each input to its own output, and a counted fast-settle pulse joins the two inputs and the two outputs. The attempts that led to it follow in the order they were made (scratch runs with signoff sim or plain ngspice on copies of the netlists; amplifier schematic unless the extraction is named).

- **The released design fails the new benches.** On the released netlists with the extracted amplifier, the swing bench read vg's common mode 39.9 mV below its rest at tt and 51.6 mV below at ff_hot. The overload bench read, at tt, 6 bit errors at a 50 mV carrier's step (vg's common mode -295 mV, hold margin -217 mV) and 1 bit error at 300 mV (-391 mV, -181 mV). The steady bench decoded its word but left vg's common mode 81 mV below its rest.
- **Fifth attempt, the gate step from a replica, and a pull-up on the gates.** Each pair's gate g sits at its middle node m plus vpr - vcm: a PMOS follower (0.42/8) from m and a PMOS diode (4/0.5) down to g share an n-well on their source, and the diode's sink current is copied from a replica of the same two devices that runs between vcm and vpr (lw_prgate). The step follows vpr - vcm to within 2 mV at tt and ss_cold and 12 mV at ff_hot (0.148 V at tt, 0.285 V at ss_cold, 0.029 V at ff_hot). Its range over the corners moves the current split between follower and diode exponentially, so the diode is made the stronger device, which keeps the sink at ss_cold at 0.19 nA. A DC sweep of one element at tt passed 4 to 5 pA either way from 0.1 to 0.5 V across it, where the fixed-gate pair passed 166 nA. With ngspice's default gmin of 1e-12 S across every junction the operating point of bba_ac failed at ss_cold, ss_hot and ff_hot and fell back to a transient one with vg 500 to 650 mV off its output (see gmin below). The swing run then read -1.5 mV at tt and -1.0 mV at ss_cold. Pulling both gates to vdd for the fast-settle pulse failed: the 40 kOhm pair and vg's 11.5 pF put a pole under the tied loop's crossover, so a 20 us pulse left it ringing (vg_p - vg_n -5.9 mV at release, outputs railed), and at release the pair's channel charge kicked m to -0.32 V.
- **Sixth attempt, one tie switch in the pair's well.** A separate NMOS (2/1) from each vg to its output, gate on the reset and body on m, tied the loop (out_p - out_n 0.8 mV after the pulse). With its gate at 0 V it leaked as much as the pair carries at the hot corners (f_low rose from 27 to 43 Hz at ss_hot and from 69 to 92 Hz at ff_hot), and with an output railed at 0 V it became a fixed-gate pseudo-resistor again.
- **Seventh attempt, a T tie switch.** Two NMOS (4/1 in two fingers) in series from vg to the output, their middle node held at vcm by a 0.42/1 NMOS while open. The device on vg then has its source at vg or vcm and its gate at 0 V, so it stays off by about 0.4 V with the output railed. In the substrate its vg diffusion leaked at ss_hot as much as the pair carries (vg 141 mV below its output in the operating point); in a p-well of its own on the middle node it reads vg - out of +2.8 mV at ff_hot and +2.9 mV at ss_hot (bba_ac, extracted). That p-well first shared the pair's deep n-well on vcm, where an output railed high during a tie would forward-bias it into vcm, so it has a deep n-well of its own on vdd. On the schematic a 20 us tie brought out_p - out_n within 1 mV after a steady 214 mV step, but on the extracted amplifier the tied loop oscillated from railed outputs (vg_p - vg_n +-100 mV through a 1 ms tie, steady bench 5 bit errors), because the output stage's 1.5 uA pull-up slews vg's 11.5 pF through the tie.
- **Eighth attempt, the equalizing pulse that landed.** The fast-settle pulse now joins the two inputs (through both vg switches and a switch between the T middle nodes) and the two outputs, with no loop through the OTA. From a steady 214 mV step a 20 us pulse leaves out_p - out_n at 2 to 7 mV at tt, ss_cold, ss_hot and ff_hot on the extracted amplifier, with no ringing. Any OTA offset left after the release appears at the output times Ctot/Cf and is taken out by the pairs at up to 50 mV/ms. The power-on reset keeps the unity tie, which settles from power-up (powerup bench, every corner).
- **gmin.** With the limited pairs on the whole receiver (30 mismatch samples at tt, operating point only), gmin = 1e-15 left sample 16 on a transient operating point, while 1e-14 and 1e-16 converged in all 30 and at every corner with seven samples each. The receiver's configuration runs at gmin = 1e-14, and a fall-back to a transient operating point now fails a command bench, because it leaves picoamp nodes wherever the ramp left them. After the equalizing switches were added, the whole run found two more cases at 1e-14: two of bba_ac's ten mismatch samples solved the bias core into a false state (vcm at -1.3 V, no warning from ngspice), and bba_noise at tt fell back to a transient operating point. Both decks solve at 1e-13 at every corner and sample and set it themselves; at 1e-13 the receiver's operating point for the threshold run lost sample 26, so the configuration stays at 1e-14. The operating point with the limited pairs is sensitive to the simulator's path, which a circuit with a DC path that is not limited at the operating point would remove (for example a follower input coupled to the middle node by a capacitor and held at vcm through a slow path); that was not tried.
- **A threshold sample at zero.** In the first whole run one of the 30 threshold samples split its two decisions with no input. Its trip lies within one 9.4 uV cell of zero; the bench now checks that one cell either way decides the decisions and then reads the trip as 0.
- **The logic's first state.** Icarus sees no edge in a reset that is low from time zero, so lw_settle's output stayed unknown until the first clock edge, and the output bridge drove settle at half the supply: the equalizing switches were half on through the overload bench's 20 ms of preamble and the first microseconds of every wake frame. The reset now falls 1 ns into the run. The whole run before this fix read frame_pulses at 6 pulses (sample 14 decided 1 for 152 clocks from the start).
- **Power-up step.** The powerup bench's 50 us maximum step let the vcm divider's poly resistors jump to a false solution (vcm at 2.98 V) at tt with the 1 ms ramp. At a 10 us maximum step every corner and ramp reads -2.3 to -4.0 mV, the charge the tie switches leave on vg at release, common to both sides.
- **vg_drift and the overload's common mode at ff_hot.** The swing bench drives tp alone, as the detector drives det_p alone, so half of each step is common mode at the input, and each output swings one way (out_n by -269 mV and out_p by +67 mV at the first edge, ff_hot). vg's common mode then follows (swing -12.6 mV, overload -21.4 and -24.0 mV at 50 and 300 mV, extracted), while vg's difference moves 0.05 mV, so the pairs do not rectify the signal itself. Two causes were seen and not simulated apart. The CMFB settles the output common mode 40 to 50 mV under vcm under these swings, and the pairs bring vg after it. At ff_hot the gate step is only about 30 mV, so the step depends on the middle node's level by about 2 mV per 100 mV (DC sweep of one element), because the follower's share of the branch current is a small difference of two large ones and, with an output railed at 0 V, the sink under g leaves saturation; the pairs are then a few percent stronger one way than the other. Four attempts on the CMFB side, which also settles the output common mode 40 to 50 mV under vcm under these swings, each on the schematic: sense devices 8 um long (swing -10.9 mV, CM margin 52.9 deg), a quarter of the width (-11.0 mV, 75.3 deg), 500 kOhm degeneration (-3.0 mV, but the output common mode 100 mV under vcm and no CM crossover at ss_cold), and a resistive common-mode average of 2 x 2 MOhm with 0.5 pF (-8.4 mV swing and -20.2 mV overload at 300 mV, against -12.1 and -24.1; CM margin 58.7 to 68.1 deg). None was drawn. The rows stay as stretch rows at ff_hot. A floor on the outputs (the second stage's pull-down current limited) or a gate step whose devices each carry their own current is the next step.
- **wake_300mv.** The whole chain at 300 mV from the carrier-off level read 2 bit errors at tt in the first whole run and 4 in the clean-clone run, after the logic's reset fix (make wake-range reads 2 to 4 errors from 50 mV up at every corner). det_p falls from its 216 mV step at the sink's rate and the railed amplifier needs about 40 us to come back, so the middle decision of a lone carrier-off half-bit still reads high, and once 20 decisions have stayed high the fast-settle pulse fires inside the frame. The overload bench, whose steps on tp are ideal, reads 0 errors at 300 mV. The same shows at 50 mV from the carrier-off level (make wake-range). A detector that pulls its output down faster after a strong carrier, or a start from the state that a whole-chain preamble leaves, is the next step; the row stays a stretch row.
- **make recovery.** 50 ms of a 214 mV square centred on the tester's level, then the weak frame, reads 1 bit error (the frame's first half-bit), with vg's common mode 8.8 mV down after the frame, against 5 errors and 264 mV before. The first half-bit follows a railed strong half directly, and the amplifier needs about 40 us to leave the rail.
- **CI time with the wake-range work.** In scratch runs at tt on this machine, with other runs beside them, the new benches took: swing 80 s a corner, overload about 4 min a run (its detector runs included), steady about 5 min, frame_pulses about 3.5 min, settle_tb 11 s and settle_flow about a minute; the wake bench with lw_settle through d_cosim took about the time it took before (4.9 min at tt and 10 mV on the schematic). The clean-clone run of commit 0469f57 with an empty HOME (`.ci/run`, 8 cores, nothing else running) took 20.9 min wall (1251 s) and 142.5 CPU-min in all (user 8456 s, sys 92 s, from /usr/bin/time around .ci/run, both configurations, the flows and the unit tests included), with SIGNOFF PASS on both configurations. That CPU sum covers the whole of .ci/run; the receiver's benches alone were not summed in this run. A second clean-clone run of commit 32c36f0 (documents and a docstring changed after 0469f57) took 20.7 min (1239 s) and 140.7 CPU-min, with SIGNOFF PASS on both configurations and a spec/values.csv identical to the first. A clean-clone run of commit 0e43a30 (documents and the about text of two mismatch rows changed, no lock copy beside the clone, so the lock check was not applicable) took 21.3 min (1279 s) and 146.4 CPU-min. The clean-clone run of commit 4e74af8, with the locked files beside the clone and an empty HOME, took 21.1 min wall (1265 s) and 143.2 CPU-min in all (user 8532 s, sys 60 s), with the lock check passed and SIGNOFF PASS on both configurations. Its receiver configuration took at least 142.1 CPU-min, read once a second from /proc as the CPU time of its signoff process and the children it had reaped, so children reaped in its last second are missed. Its spec/values.csv is identical to that of the 0e43a30 run, and tools/datasheet_table.py writes from it the tables that the README and the datasheet hold. The 30-minute aim therefore holds on this machine, and about 72 minutes on 2 cores.
- **Wake range.** `make -j 6 wake-range` (the circuit of commit 0469f57, 2026-12-26, run after the clean-clone CI run) read 0 bit errors from 5 to 20 mV at tt, ss_cold and ff_hot, and 2 to 4 from 50 mV to 1 V at every corner, starting from the carrier-off level; the overload bench at a 1 V carrier's step read 0 errors at tt, ss_hot and ff_hot and 5 at ss_cold. The table and plot are in the datasheet.
