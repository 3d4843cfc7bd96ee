"""Model check: the model's parameters from block runs, then a 20 mV burst at 5 kHz on the transistors and on the model."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import manchester
import model
import model_params
import receiver
import spectrum
import spicerun

CARRIER_MV = 20.0
MODULATION_HZ = 5e3
PERIODS = 1
MODEL_STEP_NS = 1000.0
MODEL_SETTLE = 50
MODEL_PERIODS = 4


def chain_amplitude(parameters):
    """5 kHz line of out_p - out_n of the transistor chain, from the detector's mean level under the burst."""
    period = 1 / MODULATION_HZ
    link = parameters["link_gain"]
    mean_p = (parameters["det_p_off_v"] + parameters["det_p_on_v"]) / 2
    mean_n = (parameters["det_n_off_v"] + parameters["det_n_on_v"]) / 2
    # The carrier starts off for a quarter period, about ten detector time constants, so that the detector has
    # left its mean level for the off one before the line is taken over whole periods.
    settle = period / 4
    end = settle + PERIODS * period
    envelope = f"PULSE(0 1 {settle:.9g} {receiver.EDGE:g} {receiver.EDGE:g} {period / 2 - receiver.EDGE:.9g} {period:.9g})"
    # The burst's halves hold ten decisions, half the run that fires the fast-settle logic, so its pin is held low.
    burst = receiver.PINS + receiver.HOLD + receiver.generator(CARRIER_MV * 1e-3 / link, envelope)
    spicerun.run("model_burst", burst + f"""
.ic v(xafe.det_p)={mean_p:.6f} v(xafe.det_n)={mean_n:.6f}
.save v(xafe.out_p) v(xafe.out_n)
.control
tran 8n {end:.9g} 0 8n
let swing = v(xafe.out_p) - v(xafe.out_n)
wrdata model_burst.txt swing
.endc
""")
    times, swing = model_params.columns(spicerun.folder() / "model_burst.txt")
    return spectrum.fundamental(times, swing, MODULATION_HZ, settle, PERIODS)


def model_amplitude(parameters):
    """The same line of the model's comparator input, noise off, from the settled high-pass after many periods."""
    half = round(0.5e9 / MODULATION_HZ / MODEL_STEP_NS)
    step_mv = model_params.detector_law(CARRIER_MV, parameters["n"], parameters["ut_mv"])
    settings = {name: parameters[name] for name in model.TYPICAL}
    settings.update(dt_ns=MODEL_STEP_NS, noise=0, offset_mv=0.0, mean_mv=step_mv / 2)
    segments = [(half, CARRIER_MV, 0.0, 0), (half, 0.0, 0.0, 0)] * (MODEL_SETTLE + MODEL_PERIODS)
    swing, _ = model.run(segments, settings, simulator="verilator", folder=spicerun.folder(), name="model_burst")
    times = [index * MODEL_STEP_NS * 1e-9 for index in range(1, len(swing) + 1)]
    start = MODEL_SETTLE * 2 * half * MODEL_STEP_NS * 1e-9
    return spectrum.fundamental(times, [value * 1e-3 for value in swing], MODULATION_HZ, start, MODEL_PERIODS)


def main():
    parameters = model_params.measure(CARRIER_MV)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    chain = chain_amplitude(parameters)
    print(f"chain_mv = {chain * 1e3:.5f}")
    model = model_amplitude(parameters)
    print(f"model_mv = {model * 1e3:.5f}")
    print(f"err_db = {20 * math.log10(model / chain):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationFailed, model.ModelFailed, manchester.Garbled, spectrum.Unreadable, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
