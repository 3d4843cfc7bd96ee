# Crossings of the specification's ranges

The locked corners pair slow with cold and fast with hot at the high supply. Before the corners were closed we ran each block's shortest bench once where the ranges cross: slow and cold, fast and hot at the low supply, each process with the other's passives, and the three temperature corners with every poly resistor scaled by the kit's temperature coefficient, which ngspice drops (tc1 = -2.47e-3 and tc2 = 2.7e-6 per K about 25 C, so 1.172 times at -40 C and 0.861 times at 85 C). The leaf cells are schematics and lw_bba is its extracted layout. The crossings were run again on the design with the limited pseudo-resistors (lw_prgate) and the tie switches; the review runs further down were made on the design before them, except the swing and recovery runs, which are noted.

| Run | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.7 | -40 | high |
| ff_hot_low_supply | ff | 1.7 | 85 | low |
| ff_passives_high | ff | 1.8 | 27 | high |
| ss_passives_low | ss | 1.8 | 27 | low |
| tc_ss_cold | ss | 1.7 | -40 | high, poly scaled by 1.172 |
| tc_ss_hot | ss | 1.7 | 85 | high, poly scaled by 0.861 |
| tc_ff_hot | ff | 1.9 | 85 | low, poly scaled by 0.861 |

## Results

Figures from `make -j 3 crossings` on 2026-12-26 (sweeps/sweeps.toml at gmin 1e-14, commit 0469f57 with lw_prgate and the tie switches, benches startup, det, bba_ac, bba_loop and cmp_hold). The lowest f_low, 14.3 Hz at ss_cold with the bias resistor scaled by its temperature coefficient, is closer to the 10 Hz limit than before (21.1 Hz), because the gate step now follows vpr - vcm exactly where the old gate drive was 4 to 11 mV stronger by the output's common-mode offset. The comparator has no poly resistor, so it was not rerun with scaled resistors (n/a).

| Run | iref ratio | Step at 10 mV (mV) | Step at 20 mV (mV) | rfn carrier (%) | Gain (dB) | f_low (Hz) | f_high (kHz) | Tail V_SD (V) | PM DM (deg) | PM CM (deg) | Hold (mV) | One (V) | Zero (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.000 | 0.779 | 3.07 | 0.64 | 39.98 | 16.5 | 17.7 | 0.239 | 89.5 | 56.5 | 0.41 | 1.70 | 6e-10 |
| ff_hot_low_supply | 1.000 | 0.511 | 2.03 | 0.83 | 40.06 | 66.0 | 29.9 | 0.268 | 90.2 | 66.0 | 0.47 | 1.70 | 6e-05 |
| ff_passives_high | 1.000 | 0.613 | 2.43 | 0.64 | 40.00 | 36.6 | 18.4 | 0.378 | 89.9 | 68.5 | 0.52 | 1.80 | 5e-06 |
| ss_passives_low | 1.000 | 0.608 | 2.40 | 0.83 | 39.98 | 35.1 | 30.3 | 0.334 | 89.8 | 55.7 | 0.41 | 1.80 | 3e-08 |
| tc_ss_cold | 1.000 | 0.774 | 3.06 | 0.64 | 39.97 | 14.3 | 15.2 | 0.249 | 89.4 | 57.1 | n/a | n/a | n/a |
| tc_ss_hot | 1.000 | 0.515 | 2.05 | 0.65 | 40.02 | 28.7 | 21.4 | 0.258 | 90.1 | 65.9 | n/a | n/a | n/a |
| tc_ff_hot | 1.000 | 0.509 | 2.02 | 0.84 | 40.06 | 73.5 | 35.5 | 0.449 | 90.2 | 64.9 | n/a | n/a | n/a |

Every block works at every crossing, and every figure that has a row in the sign-off meets that row's limit there. The detector step at 10 mV falls to 0.51 mV at the hot crossings, as the square law A^2/(4 n U_T) predicts, and the 10 mV sensitivity is set at the typical corner alone. The lowest CM phase margin, 51.1 degrees, is at ss with low passives, where the low capacitors give the smallest Miller capacitor and so the highest CM crossover against slow devices. The lowest f_high, 14.5 kHz, is at ss_cold with the bias resistor 17% higher, which is the case that the first review warned of (R2), and it still clears 10 kHz. No crossing was kept as a row, because none missed.

## Power-on reset after supply dips

The supply comes up in 1 us, holds 15 ms, dips to the level below (in 1 us, or falling over 50 ms for a slow decay), holds it for 1 ms and returns in 1 us, and the run goes on for 15 ms. Figures from `make brownout` on 2026-12-25 (sweeps/brownout.sp, leaf cells schematic, lw_bba extracted). Restarted is 1 when vpr was pulled up again after the dip, and the last release is the time at which vpr last fell through half the supply.

| Corner | Dip (V) | Fall (ms) | Restarted | Last release (ms) | vg - out at the end (mV) |
|---|---|---|---|---|---|
| tt | 0.3 | 0.001 | 1 | 20.5 | -0.83 |
| tt | 0.5 | 0.001 | 1 | 19.5 | -0.86 |
| tt | 0.8 | 0.001 | 0 | 5.9 | -1.15 |
| tt | 0.0 | 50.0 | 1 | 71.2 | -0.80 |
| tt | 0.5 | 50.0 | 1 | 69.5 | -0.86 |
| ss_cold | 0.3 | 0.001 | 1 | 22.9 | -0.46 |
| ss_cold | 0.5 | 0.001 | 1 | 21.3 | -0.46 |
| ss_cold | 0.8 | 0.001 | 0 | 9.3 | -1.52 |
| ss_cold | 0.0 | 50.0 | 1 | 73.3 | -0.46 |
| ss_cold | 0.5 | 50.0 | 1 | 71.3 | -0.45 |
| ff_hot | 0.3 | 0.001 | 1 | 19.2 | -1.20 |
| ff_hot | 0.5 | 0.001 | 1 | 18.5 | -1.26 |
| ff_hot | 0.8 | 0.001 | 0 | 4.1 | -1.20 |
| ff_hot | 0.0 | 50.0 | 1 | 69.7 | -1.16 |
| ff_hot | 0.5 | 50.0 | 1 | 68.5 | -1.26 |

Dips to 0.5 V and below restart the reset, and the chain settles again within 5 mV of its outputs. A dip to 0.8 V for 1 ms does not restart it, and the amplifier holds within 2 mV through it. After a restart vpr is released 2.5 to 7.3 ms after the supply returns, sooner than the 4 to 10 ms from a cold start, and vg - out still ends within 1.6 mV.
