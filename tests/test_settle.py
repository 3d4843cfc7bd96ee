import pathlib

import pytest

import manchester
import settle

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8

# Three pulses with 1 ns edges (10 to 30 us, 50 to 70 us and 80 to 90 us) and a 0.6 V runt at 40 us. The window
# from 20 to 100 us opens inside the first pulse, so two pulses rise in it while three fall in it.
PULSES = CASES / "settle_pulses.txt"


def test_pulses_rising_in_the_window():
    assert settle.count_pulses(PULSES, VDD, 20e-6, 100e-6) == 2


def test_every_pulse_in_the_whole_run():
    assert settle.count_pulses(PULSES, VDD, 0.0, 120e-6) == 3


def test_window_that_ends_inside_a_pulse_keeps_it():
    assert settle.count_pulses(PULSES, VDD, 40e-6, 85e-6) == 2
    assert settle.count_pulses(PULSES, VDD, 40e-6, 60e-6) == 1


def test_rise_times_are_the_mid_supply_crossings():
    rows = manchester.read_columns(PULSES, 2)
    times, levels = [row[0] for row in rows], [row[1] for row in rows]
    assert settle.pulse_starts(times, levels, VDD / 2, 20e-6, 100e-6) == pytest.approx([50.0005e-6, 80.0005e-6],
                                                                                       abs=1e-12)


def test_window_outside_the_run_fails():
    with pytest.raises(manchester.Garbled):
        settle.count_pulses(PULSES, VDD, 20e-6, 130e-6)
    with pytest.raises(manchester.Garbled):
        settle.count_pulses(PULSES, VDD, 60e-6, 60e-6)


def test_time_running_backwards_fails():
    with pytest.raises(manchester.Garbled):
        settle.pulse_starts([0.0, 2e-6, 1e-6, 3e-6], [0.0, 1.8, 0.0, 1.8], VDD / 2, 0.0, 3e-6)


def test_garbled_file_fails():
    with pytest.raises(manchester.Garbled):
        settle.count_pulses(CASES / "settle_pulses_garbled.txt", VDD, 20e-6, 100e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settle.count_pulses(tmp_path / "settle.txt", VDD, 20e-6, 100e-6)


def test_instance_names_its_nodes_and_the_image_by_its_name(tmp_path):
    text = settle.cosim(tmp_path / "lw_settle.vvp", 1.8, clock="clock", reset="reset", enable="hold_off",
                        decision="cmp_out", settle="vg_reset")
    assert "[clock reset hold_off cmp_out]" in text
    assert "[settle_d_out] [vg_reset]" in text
    assert 'sim_args=["lw_settle.vvp"]' in text
    assert "in_low=0.9 in_high=0.9" in text
    assert "out_low=0 out_high=1.8" in text and "t_rise=1e-09 t_fall=1e-09" in text
