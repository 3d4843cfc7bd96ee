"""Missed-wake bench on the chain model: 12 mV wake frames in one long stream, at either sign of the comparator offset."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import model
import model_params
import spicerun
import wake_frames

CARRIER_MV = 12.0
OFFSET_MV = 0.4
FRAMES = 10000
SEEDS = {"pos": 1, "neg": 2}


def worst(rates):
    """(name, rate) of the highest rate."""
    if not rates:
        raise manchester.Garbled("no miss rates to compare")
    name = max(rates, key=lambda key: rates[key])
    return name, rates[name]


def link(parameters, folder, frames=FRAMES):
    """Miss rates of both offset signs under both reading rules, keyed rule_sign."""
    for name in wake_frames.PARAMETERS:
        value = parameters.get(name)
        if value is None or not math.isfinite(value) or value < 0 or (value == 0 and name != "noise_flicker_hz"):
            raise spicerun.SimulationFailed(f"model parameter {name} is {value}")
    settings = {name: parameters[name] for name in wake_frames.PARAMETERS}
    # The high-pass starts at the preamble's mean, half the detector step, and the preamble still runs first.
    settings["mean_mv"] = model_params.detector_law(CARRIER_MV, parameters["n"], parameters["ut_mv"]) / 2
    segments = wake_frames.stream(frames, CARRIER_MV)

    rates = {}
    for sign, offset in (("pos", OFFSET_MV), ("neg", -OFFSET_MV)):
        made = model.run(segments, {**settings, "offset_mv": offset, "seed": SEEDS[sign]}, "verilator",
                         "decisions", folder, f"model_link_{sign}")
        for rule in (wake_frames.middle, wake_frames.majority):
            rates[f"{rule.__name__}_{sign}"] = wake_frames.missed_frames(made, frames, rule) / frames
    return rates


def band_noise_uvrms(white_nv, corner_hz, low_hz=200.0, high_hz=10e3):
    """RMS of S(f) = white^2 (1 + corner / f) over the band."""
    return white_nv * 1e-3 * math.sqrt(high_hz - low_hz + corner_hz * math.log(high_hz / low_hz))


def main():
    # --typical runs the model alone on its typical parameters, into the folder given or the current one.
    if sys.argv[1:2] == ["--typical"]:
        parameters, folder = dict(model.TYPICAL), sys.argv[2] if len(sys.argv) > 2 else "."
    else:
        parameters, folder = model_params.measure(CARRIER_MV), spicerun.folder()

    rates = link(parameters, folder)
    _, judged = worst({sign: rates[f"middle_{sign}"] for sign in SEEDS})
    _, majority_rate = worst({sign: rates[f"majority_{sign}"] for sign in SEEDS})
    print(f"miss_rate = {judged:.6g}")
    for name in ("middle_pos", "middle_neg", "majority_pos", "majority_neg"):
        print(f"miss_rate_{name} = {rates[name]:.6g}")
    print(f"miss_rate_majority = {majority_rate:.6g}")
    print(f"frames = {FRAMES}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"model_step_12_mv = {model_params.detector_law(CARRIER_MV, parameters['n'], parameters['ut_mv']):.6g}")
    print(f"model_noise_uvrms = {band_noise_uvrms(parameters['noise_white_nv'], parameters['noise_flicker_hz']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, model.ModelFailed, manchester.Garbled, OSError) as error:
        print(f"model_link: {error}", file=sys.stderr)
        sys.exit(1)
