"""The receiver chain's pins, clock and RF generator, as the benches and the model's parameters drive them."""

import spicerun

CARRIER_HZ = 13.56e6
CLOCK_PERIOD = 10e-6
EDGE = 20e-9

LINK = """
Vsupply vdd 0 {vdd}
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
xlink gen rfp rfn rf_link
Vtest tester 0 0.4
Rtp tester tp 10k
Rtn tester tn 10k
Vmode mode 0 0
Rmode mode tmode 10k
Rclock clock clk 1k
"""
# The fast-settle pin as its logic holds it with its enable low, for runs that leave the logic out.
HOLD = "Vhold hold 0 0\nRsettle hold settle 10k\n"
PINS = LINK + "Vclock clock 0 PULSE(0 {vdd} 5u 2n 2n 4.998u 10u)\n" + spicerun.guide(5e-6, 10e-6)


def generator(amplitude, envelope):
    return (f"Venv env 0 {envelope}\n"
            f"Bgen gen 0 V = {amplitude:.6g} * v(env) * sin(2 * 3.14159265358979 * {CARRIER_HZ:g} * time)\n")


def detector(carrier, prefix):
    """The RF link's gain and the detector's levels with the carrier off and at this peak carrier (V)."""
    # RF LINK GAIN AND IDLE DETECTOR LEVELS
    idle = spicerun.run(f"{prefix}_idle", PINS + HOLD + "Vgen gen 0 dc 0 ac 1\n" + f"""
.control
op
let dp = v(xafe.det_p)
let dn = v(xafe.det_n)
echo "det_p_off = $&dp"
echo "det_n_off = $&dn"
ac lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}
let link = mag(v(rfp) - v(rfn))
echo "link_gain = $&link"
.endc
""")
    det_p_off, det_n_off, link = spicerun.need(idle, "det_p_off", "det_n_off", "link_gain")
    if not link > 0:
        raise spicerun.SimulationFailed("the RF link passes no carrier")
    amplitude = carrier / link

    # DETECTOR LEVELS UNDER A STEADY CARRIER
    steady = spicerun.run(f"{prefix}_steady", PINS + HOLD + generator(amplitude, "dc 1") + f"""
.control
tran 8n 25u 0 8n
meas tran det_p_on avg v(xafe.det_p) from=18u to=25u
meas tran det_n_on avg v(xafe.det_n) from=18u to=25u
let carrier = v(rfp) - v(rfn)
meas tran carrier_pp pp carrier from=18u to=25u
.endc
""")
    det_p_on, det_n_on, _ = spicerun.need(steady, "det_p_on", "det_n_on", "carrier_pp")
    return {"amplitude": amplitude, "link": link, "det_p_off": det_p_off, "det_n_off": det_n_off,
            "det_p_on": det_p_on, "det_n_on": det_n_on,
            "step": (det_p_on - det_n_on) - (det_p_off - det_n_off)}
