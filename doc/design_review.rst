Design review
=============

The plan was reviewed before design work against the requirements alone, and a second set of cases came from a later reading of the plan, in which nothing was simulated. The plan for the drawn amplifier was reviewed against the landed first cut (P1 to P6), and the first cut's netlists and waveforms gave F1 to F5. Each finding is kept here with the case that showed it, its fix and the test or run that covers it. "Pending" names the part of the work that will bring the test, and every such item is on the sign-off's open list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - vcm = 0.6 V at ss, -40 C, 1.7 V leaves the PMOS tail 0.05 to 0.1 V, out of saturation.
     - high
     - vcm of about 0.4 V from the bias; CMFB and comparator inputs sized for it.
     - bba_ac prints tail_vsd_v and pair_vsg_v at every corner; row bba_tail_headroom holds tail_vsd_v at 0.15 V or more.
   * - R2
     - The pair's gm/I_D is 18 to 21 /V, not 27.6, so f_H falls to about 10 kHz at ss_cold with Cc = 2.3 pF.
     - high
     - Cc of 1.47 pF, sized from the ss_cold gm1.
     - Row bba_f_high at every corner on the extracted amplifier; bba_loop gives pm_cm_deg at ff_hot; ``make nulling`` prints gm1 on the schematic; ``make crossings`` gives 14.5 kHz at ss_cold with the bias resistor scaled by its temperature coefficient.
   * - R3
     - A PMOS StrongARM into a NAND latch sets cmp_out to 1 in every reset half.
     - high
     - NOR SR latch.
     - cmp_hold bench with its own rows at every corner: hold_pp_v, one_v, zero_v.
   * - R4
     - Without a bypass, rfn is no RF ground and the replica rectifies up to 40% of the carrier.
     - high
     - 91 pF MIM bypass on rfn inside lw_det; the bench's tank is tuned to the pins.
     - wake prints rfp_carrier_mv and rfn_carrier_mv; det prints rfn_ratio_pct with row det_rfn_ratio (under 5%).
   * - R5
     - Junctions on vg outweigh the pseudo-resistor's 0.65 pA and move vg by volts.
     - high
     - Balanced NMOS pseudo-resistor pairs with their p-well on the middle node.
     - bba_ac prints vg_out_mv (row bba_vg_offset, within 2 U_T) at every corner. ``make gmin`` (extracted amplifier): f_low 48.5 and 47.9 Hz at tt, 104.1 and 103.1 Hz at ff_hot, for gmin of 1e-12 and 1e-15.
   * - R6
     - With the body on vss the follower rises by only U_T ln I0(A/nU_T), 0.49 mV at 10 mV.
     - medium
     - Followers in isolated p-wells with body tied to source.
     - det bench prints step_10_mv, step_12_mv and step_20_mv at every corner, with rows.
   * - R7
     - An inverted word decodes as 0100 with every pair valid, so counting invalid pairs alone passes it.
     - medium
     - bit_errors counts every pair that differs from the expected one, over the last two preamble bits and the pattern.
     - Decoder tests: correct, inverted, shifted by a half-bit either way, each single flipped half-bit, missing decisions and garbled files.
   * - R8
     - A one-sided pseudo-resistor rectifies large swings and moves vg by about 70 mV at 1 mV/ms.
     - medium
     - The balanced pair of R5 was odd in its body but not in its gate drive. Each pair's gate is now held vpr - vcm above its own middle node (lw_prgate), so the pair is odd in both and passes a few picoamps at most.
     - swing (in CI, every corner; 50 ms of a 3.4 mV Manchester square on tp alone): vg's common mode in the last carrier-off half-bit against its rest. The released design read -39.9 mV at tt and -51.6 mV at ff_hot (a run of the same bench on the released netlists); the figures of this design are in the datasheet. Met at tt, ss_cold and ss_hot; at ff_hot a stretch row, vg_drift_ff_hot, listed in signoff/pending with its four recorded attempts.
   * - R9
     - tp/tn at another DC level than the detector step Cin by hundreds of mV on entry to test mode.
     - medium
     - The tester holds tp/tn at the detector's DC level, which the threshold and tester benches read from the operating point. The datasheet (Test mode) states the level, and that on mismatch samples a count taken soon after entry can differ from the settled threshold.
     - ``make tmode`` at tt on nominal devices, made before the limited pseudo-resistors: with the pins at 0.40 V (detector level 0.429 V) out_p - out_n never leaves a 5 mV band at entry or exit (0.13 and 0.14 mV peak). The pins' CM error steps vg's common mode by about the same amount (-28 mV here, +169 mV with the pins at 0.6 V), which recovers only at the pseudo-resistors' rate, so the pins must be held at the detector level. The recovery on mismatch samples is open (signoff/pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A 2 pF bypass beside a 3.6 pF follower gate splits a floating tank's carrier 61/39 between rfp and rfn, which cuts the step to about a fifth.
     - high
     - Followers of 240 um2 (about 0.8 pF) and a 91 pF bypass, about 110 times one follower's gate; the bench's tank is tuned to the pins.
     - det bench at every corner: row det_rfn_ratio (under 5%) and row det_step_10mv (at least 0.6 mV at tt).
   * - S2
     - At power-up the input pair can sit off while both outputs rail, and vg recovers only at the pseudo-resistor's pA.
     - high
     - NMOS pseudo-resistors; CMFB acting on the first-stage loads with authority from 0.5 to about 2.5 uA a side; the detector's gate bias driven by a follower so that it settles in under 3 ms; a power-on reset that holds vpr high for 4 to 10 ms, so that the pseudo-resistors tie vg to out while the chain settles.
     - powerup bench with row bba_powerup: vg - out within 5 mV after supply ramps of 1 and 1000 us at every corner. Before the fixes it read -102 mV at tt.
   * - S3
     - The bba rows are judged on the schematic in a configuration of kind models, so 20 fF of layout between an output and its vg would miss the gain limit unseen.
     - high
     - The amplifier is to be drawn as one lw_bba layout with its own configuration of kind analog (DRC, LVS, and every bba row on its extracted netlist).
     - lw_bba is drawn and every bba row runs on its extracted netlist; signoff/lw_bba.toml holds the gain on the amplifier alone.

Review of the plan for the drawn amplifier
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - bba_loop placed lw_bbafb and lw_ota apart, and bba_ac read the input pair's gm by a device probe, so both would void on the extracted cell.
     - high
     - lw_bba brings out the OTA outputs (out_p, out_n) and the fed-back side (fb_p, fb_n) as separate ports, which lw_afe ties. No CI bench has a device probe, and device figures come from schematic runs outside CI.
     - bba_loop injects between out and fb of the extracted cell at every corner; the nulling run (``make nulling``) prints gm2 and the nulling resistance on the schematic.
   * - P2
     - A circuit fault in the drawn amplifier's schematic reaches no bench, because the benches simulate its layout.
     - high
     - The circuit faults sit in lw_det and lw_cmp, which stay schematic. The layout fault patches the layout script.
     - Faults det_follower_body_on_vss (row det_step_10mv), cmp_inputs_swapped (row cmp_one) and lw_bba_cc_unit_swapped (LVS).
   * - P3
     - A kind-analog configuration cannot include the receiver's limits file.
     - high
     - signoff/lw_bba.toml includes the locked lw_bba limits, with the gain row on the amplifier alone.
     - The lock check of both configurations; bba_alone at every corner.
   * - P4
     - Magic extracts no p-well to deep n-well diode, so the leak cannot sit in the LVS schematic.
     - high
     - The pseudo-resistors' deep n-well is tied to vcm in the layout, and the leak is shown outside CI.
     - ``make well-leak`` (see F2 below).
   * - P5
     - CI would pass 30 minutes with the extracted amplifier, the mismatch rows and the faults.
     - medium
     - Every bench has a CPU budget in its minutes, and the whole run was timed on a clean clone.
     - The CI run's time is recorded in the design notes (CI time): 27.5 and 29.2 min in two clean-clone runs with the model, controller and tester benches in them.
   * - P6
     - The model's two figures have no stated measuring point.
     - medium
     - err_db on the 5 kHz fundamental over whole periods; the stretch offset referred to the amplifier input.
     - model_check prints err_db from the 5 kHz line of out_p - out_n over one whole modulation period; model_link takes the offset at the amplifier input, times the gain at the comparator. ``make model-fault`` shows the detector fault moving the model's amplitude at tt, from 148.60 to 132.76 mV (the chain's from 147.12 to 130.45 mV).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The leaf schematics were device grids typed out by scripts (385 instances in lw_ota), which showed no circuit in xschem.
     - medium
     - Every leaf cell redrawn by hand and placed by topology, ratio devices as one instance with fingers, MIM arrays with the symbol's multiplier, series stacks as instance arrays. The scripts are gone.
     - netgen matches each redrawn cell with its first cut uniquely; the whole sign-off run after the redraw, set beside the first cut in the design notes.
   * - F2
     - The isolated p-well under each pseudo-resistor pair leaks into its middle node, about 0.5 pA at 85 C against the pair's 0.65 pA, and no view showed it.
     - high
     - The deep n-well of the pseudo-resistors is tied to vcm, so the junction sits at the few millivolts between vcm and the output CM.
     - ``make well-leak`` at ff_hot and ss_hot, gmin 1e-15, with the drawn well (34.6 um2, 27.6 um). With the well on vdd the diode passes 0.80 pA at both corners, and one pair alone carries vg 600 mV above its output in 4 s, still rising 2.6 mV/s. With the well on vcm the junction sits at 9.4 mV (ff_hot) and 6.6 mV (ss_hot) and passes 0.20 and 0.14 pA, which stops once the middle node has risen by that much, so vg - out is bounded by the vcm to output offset.
   * - F3
     - The nulling device's tracking was not shown, and the DM loop alone does not exercise it.
     - medium
     - None needed in the circuit. The run below states what the device buys.
     - ``make nulling`` on the schematic: R_z gm2 is 1.82 at tt, 1.04 at ss_cold, 1.90 at ss_hot and 2.57 at ff_hot. With the nulling device shorted by a wide switch the CM margin falls from 60.2 to 40.1 deg at tt, 57.1 to 44.7 at ss_cold, 64.9 to 43.8 at ss_hot and 62.5 to 35.3 at ff_hot, so the device buys 12 to 27 degrees.
   * - F4
     - The kit's poly resistors make no noise in ngspice's .noise.
     - low
     - None needed in the circuit.
     - ``make plain-resistors``: bba_noise at ss_hot with every poly resistor replaced by a plain resistor of the kit's value reads 17.339 uVrms against 17.338 uVrms with the kit's resistors. The resistors' noise reaches both branches alike.
   * - F5
     - A 100 mV carrier railed the outputs, and the pseudo-resistor of the low output pulled both vg nodes down by about 200 mV over one frame (3 bit errors at tt).
     - high
     - Mended after eight recorded attempts (design notes, Strong carrier and Wake range): limited pseudo-resistors whose gate follows their own middle node, T switches in the drawn amplifier, and a fast-settle pulse from lw_settle after twenty equal decisions that joins the two inputs and the two outputs.
     - overload (0 errors and hold margins above 11 mV at 50 and 300 mV, tt and ff_hot), steady (0 errors after a 300 mV carrier's step), frame_pulses and the pulse counts, all in CI. ``make recovery`` reads 1 bit error (the first half-bit after a railed strong half) with vg's CM 8.8 mV down, against 5 errors and 264 mV before; wake_300mv on the whole chain reads 4 errors and stays a stretch row, both listed in signoff/pending with their causes.


Review of the plan after the first release
------------------------------------------

One reviewer read the specification, the released design and the plan for the work after it (no drift of vg under large swings, the carrier on the followers' wells, the pattern correlator, the rest of the chain drawn, the CI budget), then read the rewritten wake-range section again (W1 to W5). N3, N4 and N5 concern the later drawings and the correlator, which are not built yet, so their tests are pending with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - Output clamps cannot hold the outputs near vcm: the second stage sinks about 0.47 mA at 150 mV below vcm.
     - high
     - No clamps. The pseudo-resistors are made odd and limited instead.
     - overload at tt and ff_hot: the outputs rail in both halves of a 50 and a 300 mV carrier's step and the word still decodes with 0 errors.
   * - N2
     - No output limit stops vg's common-mode walk while the pseudo-resistor's current is set by its lower terminal.
     - high
     - Each pair's gate is held vpr - vcm above its own middle node (lw_prgate), so the pair is odd and passes a few picoamps at most.
     - swing at every corner (row vg_drift at tt, ss_cold and ss_hot; stretch row vg_drift_ff_hot); overload_vg_cm at tt, with a stretch row at ff_hot. At ff_hot vg's common mode still follows the output common mode that the CMFB leaves under a one-sided swing (design notes, Wake range).
   * - N3
     - Drawing lw_det and lw_cmp would strand both planted circuit faults in their schematics.
     - high
     - Each circuit fault becomes one patch to the schematic and the layout script alike, when those cells are drawn.
     - Pending with the drawn detector and comparator. Both faults are still caught on the schematics in this run.
   * - N4
     - Drawing lw_bias would add about 7 minutes to each wake run.
     - high
     - lw_bias stays schematic. The new gate-step cell lw_prgate also stays schematic (20 devices).
     - Pending with the rest of the chain drawn. The CI times of this run are in the design notes.
   * - N5
     - A false-wake figure that assumes random decisions undercounts silence, where the comparator follows its offset.
     - medium
     - For the pattern correlator, which is not built yet.
     - Pending with lw_corr.
   * - W1
     - A fast-settle trigger at ten or eleven equal decisions fires inside valid frames.
     - high
     - lw_settle fires at 20 equal decisions, for two clocks.
     - settle_tb (runs of 19 and 20, frames with runs of 10 and 11, the model's 20 mV frame); the planted fault lw_settle_short_run (a run of 10) fails settle_bench; frame_pulses reads 0 pulses on the threshold run's farthest sample with the frame's phase moved across the clock period; wake and overload count pulses.
   * - W2
     - The limited element never centres a strong Manchester signal, and a steady carrier leaves up to 186 mV on vg.
     - high
     - Strong wake runs start from the carrier-off level; after a steady carrier the fast-settle pulse joins the two amplifier inputs and the two outputs.
     - steady at tt (a 300 mV carrier's step for 3 ms, then a 10 mV preamble and word); wake_300mv (stretch) and ``make wake-range``.
   * - W3
     - No row could see the pulse: it was off in test mode, where the strong benches run.
     - high
     - The pulse has its own enable, apart from tmode; the test-path benches run with it on, and the comparator is clocked only around the events.
     - overload_pulses, steady's pulse counts, frame_pulses, and the wake bench's pulse count.
   * - W4
     - The common-mode rows counted the input's own common-mode step as drift.
     - medium
     - vg's common mode is read in a carrier-off half-bit against its rest at the same input level.
     - swing, overload and steady read it that way.
   * - W5
     - An NMOS pair beside a PMOS pair cannot be biased.
     - low
     - Candidate struck.
     - None needed.
