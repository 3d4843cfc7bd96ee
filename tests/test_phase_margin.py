import cmath
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import phase_margin  # noqa: E402

SCRIPT = ROOT / "tools" / "phase_margin.py"
FREQUENCIES = [10 ** (1 + index / 40) for index in range(281)]  # 10 Hz to 100 MHz
LOAD = 1e4  # ohm on each side of the probe


def write_probe(folder, loop, gain):
    """Probe files of a bilateral loop: a transconductance between two equal loads."""
    voltage_rows, current_rows = [], []
    for frequency in FREQUENCIES:
        loop_gain = gain(frequency)
        conductance = 2 * loop_gain / LOAD
        voltage_ratio = LOAD * conductance + 1
        vy = 1 / (1 + voltage_ratio)
        vx = -voltage_ratio * vy
        iy = 1 / (conductance + 2 / LOAD) / LOAD
        voltage_rows.append(f"{frequency:.10e} {vx.real:.10e} {vx.imag:.10e} {frequency:.10e} {vy.real:.10e} {vy.imag:.10e}")
        current_rows.append(f"{frequency:.10e} {iy.real:.10e} {iy.imag:.10e}")
    (folder / f"loop_{loop}_v.txt").write_text("\n".join(voltage_rows) + "\n")
    (folder / f"loop_{loop}_i.txt").write_text("\n".join(current_rows) + "\n")


def integrator_with_pole(unity, pole):
    return lambda f: unity / (1j * f) / (1 + 1j * f / pole)


def analytic(unity, pole):
    """Crossover and margin of unity / (s (1 + s / pole)), in hertz."""
    crossover = pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    return crossover, 90 - math.degrees(math.atan(crossover / pole))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_integrator_with_pole(tmp_path):
    write_probe(tmp_path, "dm", integrator_with_pole(30e3, 1e6))
    write_probe(tmp_path, "cm", integrator_with_pole(2e6, 3e6))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for loop, (unity, pole) in (("dm", (30e3, 1e6)), ("cm", (2e6, 3e6))):
        crossover, margin = analytic(unity, pole)
        assert values[f"fc_{loop}_hz"] == pytest.approx(crossover, rel=0.01)
        assert values[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.3)


def test_swapped_sign_is_not_stable(tmp_path):
    write_probe(tmp_path, "dm", lambda f: -integrator_with_pole(30e3, 1e6)(f))
    write_probe(tmp_path, "cm", integrator_with_pole(2e6, 3e6))
    values = figures(run(tmp_path).stdout)
    assert values["pm_dm_deg"] == pytest.approx(analytic(30e3, 1e6)[1] - 180, abs=0.5)


def peaked(first_margin, last_margin):
    """|T| falls through 1 at 1 kHz, rises above it near 18 kHz and falls again at 1 MHz."""
    corners = [(1, 2), (3, 0), (4, -0.5), (4.5, 0.5), (5, 0.5), (6, 0), (8, -2)]

    def gain(f):
        decade = math.log10(f)
        for (d0, l0), (d1, l1) in zip(corners, corners[1:]):
            if d0 <= decade <= d1:
                level = l0 + (decade - d0) * (l1 - l0) / (d1 - d0)
        phase = -180 + (first_margin if decade < 4.75 else last_margin)
        return 10 ** level * cmath.exp(1j * math.radians(phase))
    return gain


def test_two_crossovers_in_either_order(tmp_path):
    for first, last in ((70, 35), (35, 70)):
        gain = peaked(first, last)
        crossings = [f for f, g in zip(FREQUENCIES, FREQUENCIES[1:]) if (abs(gain(f)) > 1) != (abs(gain(g)) > 1)]
        assert len(crossings) >= 3
        write_probe(tmp_path, "dm", gain)
        write_probe(tmp_path, "cm", integrator_with_pole(2e6, 3e6))
        values = figures(run(tmp_path).stdout)
        assert values["pm_dm_deg"] == pytest.approx(35, abs=0.5)


def test_no_crossover_fails(tmp_path):
    write_probe(tmp_path, "dm", lambda f: 1e9 + 0j)
    write_probe(tmp_path, "cm", integrator_with_pole(2e6, 3e6))
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    write_probe(tmp_path, "dm", integrator_with_pole(30e3, 1e6))
    assert run(tmp_path).returncode != 0
    assert run(tmp_path / "absent").returncode != 0
    assert subprocess.run([sys.executable, str(SCRIPT)], env={}, capture_output=True).returncode != 0


@pytest.mark.parametrize("damage", ["text", "columns", "nan", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    write_probe(tmp_path, "dm", integrator_with_pole(30e3, 1e6))
    write_probe(tmp_path, "cm", integrator_with_pole(2e6, 3e6))
    path = tmp_path / "loop_cm_i.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "columns":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif damage == "nan":
        lines[5] = " ".join(lines[5].split()[:1] + ["nan", "0"])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0
