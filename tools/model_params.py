"""Parameters of the real-number model, from block simulations at the corner that signoff hands over."""

import math

import manchester
import receiver
import spectrum
import spicerun

BOLTZMANN_OVER_Q = 8.617333e-5
CARRIER_HZ = 13.56e6
NOISE_BAND = (200.0, 10e3)

# The carrier window is about six detector time constants, and its last 4 us are averaged.
DETECTOR = receiver.LINK + receiver.HOLD + """Vclock clock 0 0
Vamplitude amplitude 0 dc 0
Venvelope envelope 0 pwl(5u 0 5.5u 1)
Bgen g0 0 V = v(amplitude) * v(envelope) * sin(2 * 3.14159265358979 * 13.56e6 * time)
Vac gen g0 dc 0 ac 1
.save v(rfp) v(rfn) v(xafe.det_p) v(xafe.det_n)
.control
ac lin 1 13.56meg 13.56meg
let link = abs(v(rfp) - v(rfn))
echo "link_gain = $&link"
alter @Vamplitude[dc] = {carrier} / link
tran 8n 35u 0 8n
let rfd = v(rfp) - v(rfn)
meas tran det_p_off avg v(xafe.det_p) from=1u to=5u
meas tran det_n_off avg v(xafe.det_n) from=1u to=5u
meas tran det_p_on avg v(xafe.det_p) from=31u to=35u
meas tran det_n_on avg v(xafe.det_n) from=31u to=35u
meas tran carrier_pp pp rfd from=31u to=35u
.endc
"""

# The detector's output is probed in series, so the .ac and .noise of the amplifier are referred to its input
# with the detector, the switches and the comparator's load in place.
FRONT_END = """
Vsupply vdd 0 {vdd}
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
xdet vdd 0 rfp rfn ib_det det_p det_n lw_det
xlink 0 rfp rfn rf_link
Vprobe det_p det_probe dc 0 ac 1
xtmux vdd 0 mode_low det_probe det_n tester tester in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp
Vtester tester_src 0 0.4
Rtester tester_src tester 10k
Vlow low 0 0
Rlow low mode_low 10k
Rclock low clock_low 1k
.control
ac dec 20 1 1meg
let gain = abs(v(out_p) - v(out_n))
wrdata model_ac.txt gain
noise v(out_p,out_n) Vprobe dec 20 200 10k
setplot noise1
wrdata model_noise.txt inoise_spectrum
setplot noise2
let band = inoise_total * 1e6
echo "in_uvrms = $&band"
.endc
"""


def detector_law(amplitude, n, thermal):
    """Rise of a follower held at constant current in subthreshold: n U_T ln I0(A / n U_T)."""
    x = amplitude / (n * thermal)
    term, total, k = 1.0, 1.0, 0
    while term > 1e-16 * total:
        k += 1
        term *= (x / 2) ** 2 / k ** 2
        total += term
    return n * thermal * math.log(total)


def fit_slope_factor(amplitude, step, thermal):
    """n whose detector law gives the measured step at the amplitude; the law falls as n rises."""
    low, high = 0.5, 4.0
    if not detector_law(amplitude, high, thermal) < step < detector_law(amplitude, low, thermal):
        raise spectrum.Unreadable(f"a step of {step * 1e3:.4g} mV at {amplitude * 1e3:.4g} mV fits no slope factor "
                                  f"from {low} to {high}")
    for _ in range(60):
        middle = (low + high) / 2
        if detector_law(amplitude, middle, thermal) > step:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def columns(path):
    rows = manchester.read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def measure(carrier_mv):
    """Model parameters at this corner, the detector law fitted at the carrier's peak amplitude, with the raw
    detector levels that a transistor run starts from."""
    vdd = spicerun.parameter("vdd")
    thermal = BOLTZMANN_OVER_Q * (spicerun.parameter("temp") + 273.15)

    # DETECTOR LAW
    det = spicerun.run("model_detector", DETECTOR.replace("{carrier}", f"{carrier_mv * 1e-3:g}"))
    p_off, n_off, p_on, n_on, carrier_pp, link = spicerun.need(det, "det_p_off", "det_n_off", "det_p_on", "det_n_on",
                                                               "carrier_pp", "link_gain")
    if not link > 0:
        raise spicerun.SimulationFailed("the RF link passes no carrier")
    step = (p_on - n_on) - (p_off - n_off)
    n = fit_slope_factor(carrier_pp / 2, step, thermal)

    # AMPLIFIER RESPONSE AND NOISE
    front = spicerun.run("model_front_end", FRONT_END)
    in_uvrms, = spicerun.need(front, "in_uvrms")
    frequencies, gains = columns(spicerun.folder() / "model_ac.txt")
    peak = max(gains)
    f_low = spectrum.crossing(frequencies, gains, peak / math.sqrt(2), rising=True)
    f_high = spectrum.crossing(frequencies, gains, peak / math.sqrt(2), rising=False)
    noise_f, noise_density = columns(spicerun.folder() / "model_noise.txt")
    inside = [(f, d) for f, d in zip(noise_f, noise_density) if NOISE_BAND[0] <= f <= NOISE_BAND[1]]
    white, corner = spectrum.flicker_fit([f for f, _ in inside], [d for _, d in inside])

    return {
        "n": n,
        "ut_mv": thermal * 1e3,
        "gain": peak,
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "noise_white_nv": white * 1e9,
        "noise_flicker_hz": corner,
        "in_uvrms": in_uvrms,
        "det_level_v": (p_off + n_off) / 2,
        "det_p_off_v": p_off,
        "det_n_off_v": n_off,
        "det_p_on_v": p_on,
        "det_n_on_v": n_on,
        "step_mv": step * 1e3,
        "carrier_mv": carrier_pp / 2 * 1e3,
        "link_gain": link,
    }
