Design review
=============

The plan was reviewed before design work against the requirements alone, and a second set of cases came from a later reading of the plan, in which nothing was simulated. Each finding is kept here with the case that showed it, its fix and the test or run that covers it. "Pending" names the part of the work that will bring the test, and every such item is on the sign-off's open list.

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
     - Row bba_f_high at every corner (ss_cold included); bba_ac prints gm1_us; bba_loop gives pm_cm_deg at ff_hot. On the schematic only until the amplifier is drawn.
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
     - bba_ac prints vg_out_mv (row bba_vg_offset, within 2 U_T) at every corner. The gmin comparison at 1e-12 and 1e-15 is pending (runs outside CI).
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
     - The balanced pair of R5, whose I-V is odd.
     - Pending: 50 ms of a 3.4 mV Manchester square on tp/tn at ss_cold, vg to move under 10 mV (run outside CI).
   * - R9
     - tp/tn at another DC level than the detector step Cin by hundreds of mV on entry to test mode.
     - medium
     - The tester holds tp/tn at the detector's DC level, which the threshold bench reads from the operating point.
     - Pending: tmode entry and exit at tt, recovery time to be stated in the datasheet (run outside CI).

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
     - Pending: the drawn lw_bba; until then every bba row is listed as measured on the schematic.
