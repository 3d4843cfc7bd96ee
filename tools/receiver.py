"""The receiver chain's pins, clock and RF generator, as the benches and the model's parameters drive them."""

import spicerun

CARRIER_HZ = 13.56e6
CLOCK_PERIOD = 10e-6
EDGE = 20e-9

LINK = """
Vsupply vdd 0 {vdd}
xafe vdd 0 rfp rfn tp tn tmode clk cmp_out lw_afe
xlink gen rfp rfn rf_link
Vtest tester 0 0.4
Rtp tester tp 10k
Rtn tester tn 10k
Vmode mode 0 0
Rmode mode tmode 10k
Rclock clock clk 1k
"""
PINS = LINK + "Vclock clock 0 PULSE(0 {vdd} 5u 2n 2n 4.998u 10u)\n" + spicerun.guide(5e-6, 10e-6)


def generator(amplitude, envelope):
    return (f"Venv env 0 {envelope}\n"
            f"Bgen gen 0 V = {amplitude:.6g} * v(env) * sin(2 * 3.14159265358979 * {CARRIER_HZ:g} * time)\n")
