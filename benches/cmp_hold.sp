lw_cmp decision and hold at 100 kHz with +-1 mV inputs
.param vdd=1.8
.option method=gear

* SUPPLY
Vdd vdd_src 0 {vdd}
Vsense vdd_src vdd 0

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
Rclk clk_src clk 1k

* Breakpoints every 100 ps for 8 ns from each rising clk edge, then every 200 ps to 20 ns, hold
* the step below the latch time constant. Longer implicit steps damp the regeneration and can leave the StrongARM
* balanced, or let trapezoidal integration ring it into the wrong decision.
Vguide guide 0 pwl(0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0
+ 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0
+ 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0
+ 3.6n 0 3.7n 0 3.8n 0 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0
+ 4.8n 0 4.9n 0 5.0n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0
+ 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0 8.0n 0 8.2n 0 8.4n 0 8.6n 0
+ 8.8n 0 9.0n 0 9.2n 0 9.4n 0 9.6n 0 9.8n 0 10.0n 0 10.2n 0 10.4n 0 10.6n 0 10.8n 0 11.0n 0
+ 11.2n 0 11.4n 0 11.6n 0 11.8n 0 12.0n 0 12.2n 0 12.4n 0 12.6n 0 12.8n 0 13.0n 0 13.2n 0 13.4n 0
+ 13.6n 0 13.8n 0 14.0n 0 14.2n 0 14.4n 0 14.6n 0 14.8n 0 15.0n 0 15.2n 0 15.4n 0 15.6n 0 15.8n 0
+ 16.0n 0 16.2n 0 16.4n 0 16.6n 0 16.8n 0 17.0n 0 17.2n 0 17.4n 0 17.6n 0 17.8n 0 18.0n 0 18.2n 0
+ 18.4n 0 18.6n 0 18.8n 0 19.0n 0 19.2n 0 19.4n 0 19.6n 0 19.8n 0 20.0n 0
+ 10u 0) td=1u r=0

* INPUTS
* Periods 1 to 8 carry -1 +1 +1 -1 +1 -1 -1 +1 mV, each set halfway through the low half before its edge
Vinp inp_src 0 pwl(0 0.3995 8.5u 0.3995 8.6u 0.4005 28.5u 0.4005 28.6u 0.3995 38.5u 0.3995 38.6u 0.4005
+ 48.5u 0.4005 48.6u 0.3995 68.5u 0.3995 68.6u 0.4005)
Vinn inn_src 0 pwl(0 0.4005 8.5u 0.4005 8.6u 0.3995 28.5u 0.3995 28.6u 0.4005 38.5u 0.4005 38.6u 0.3995
+ 48.5u 0.3995 48.6u 0.4005 68.5u 0.4005 68.6u 0.3995)

* Amplifier outputs seen from the comparator, closed-loop output resistance and Cf with wiring
Rinp inp_src in_p 25k
Rinn inn_src in_n 25k
Cinp in_p 0 100f
Cinn in_n 0 100f

* DEVICE AND LOAD
xdut vdd 0 in_p in_n clk out lw_cmp
* Controller input, about one sky130_fd_sc_hd inv_1 gate
Xload_n out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xload_p out_b out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire out 0 5f

* The operating point leaves the SR latch metastable, so it starts at 1 and period 1 must clear it
.ic v(xdut.q)={vdd} v(xdut.q_b)=0

.control
set num_threads=1
save v(clk) v(out) i(Vsense)
tran 0.1n 81u 0 20n

* CLK TO OUT WHERE OUT CHANGES
* A comparator that misses an edge prints -1 here and fails on its levels below.
let delay1 = -1
let delay2 = -1
let delay4 = -1
let delay5 = -1
let delay6 = -1
let delay8 = -1
meas tran delay1 trig v(clk) val=0.9 td=0.9u rise=1 targ v(out) val=0.9 td=0.9u fall=1
meas tran delay2 trig v(clk) val=0.9 td=10.9u rise=1 targ v(out) val=0.9 td=10.9u rise=1
meas tran delay4 trig v(clk) val=0.9 td=30.9u rise=1 targ v(out) val=0.9 td=30.9u fall=1
meas tran delay5 trig v(clk) val=0.9 td=40.9u rise=1 targ v(out) val=0.9 td=40.9u rise=1
meas tran delay6 trig v(clk) val=0.9 td=50.9u rise=1 targ v(out) val=0.9 td=50.9u fall=1
meas tran delay8 trig v(clk) val=0.9 td=70.9u rise=1 targ v(out) val=0.9 td=70.9u rise=1
echo "delay_s = $&delay1"
echo "delay_s = $&delay2"
echo "delay_s = $&delay4"
echo "delay_s = $&delay5"
echo "delay_s = $&delay6"
echo "delay_s = $&delay8"

* HOLD FROM 20 NS AFTER EACH RISING EDGE
meas tran hold1 pp v(out) from=1.02u to=11u
meas tran hold2 pp v(out) from=11.02u to=21u
meas tran hold3 pp v(out) from=21.02u to=31u
meas tran hold4 pp v(out) from=31.02u to=41u
meas tran hold5 pp v(out) from=41.02u to=51u
meas tran hold6 pp v(out) from=51.02u to=61u
meas tran hold7 pp v(out) from=61.02u to=71u
meas tran hold8 pp v(out) from=71.02u to=81u
echo "hold_pp_v = $&hold1"
echo "hold_pp_v = $&hold2"
echo "hold_pp_v = $&hold3"
echo "hold_pp_v = $&hold4"
echo "hold_pp_v = $&hold5"
echo "hold_pp_v = $&hold6"
echo "hold_pp_v = $&hold7"
echo "hold_pp_v = $&hold8"

* LEVELS AT MID-PERIOD
meas tran one2 find v(out) at=16u
meas tran one3 find v(out) at=26u
meas tran one5 find v(out) at=46u
meas tran one8 find v(out) at=76u
meas tran zero1 find v(out) at=6u
meas tran zero4 find v(out) at=36u
meas tran zero6 find v(out) at=56u
meas tran zero7 find v(out) at=66u
echo "one_v = $&one2"
echo "one_v = $&one3"
echo "one_v = $&one5"
echo "one_v = $&one8"
echo "zero_v = $&zero1"
echo "zero_v = $&zero4"
echo "zero_v = $&zero6"
echo "zero_v = $&zero7"

* SUPPLY CURRENT OVER SEVEN PERIODS
meas tran idd_a avg i(Vsense) from=11u to=81u
echo "idd_a = $&idd_a"
.endc

.end
