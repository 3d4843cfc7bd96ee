import pytest

import manchester
import wake_range

TEXT = """wake tt carrier_mv=5.0: carrier_mv=5.0984, det_step_mv=0.1463, pulses=0, bit_errors=0
wake tt carrier_mv=10.0: carrier_mv=10.088, pulses=0, bit_errors=0
wake tt carrier_mv=50.0: carrier_mv=49.964, pulses=2, bit_errors=4
wake tt carrier_mv=20.0: carrier_mv=20.066, pulses=0, bit_errors=0
wake ss_cold carrier_mv=1000.0: the command of bench wake exited with 1: wake: half-bit 3 holds 4 decisions
overload ff_hot carrier_mv=1000.0: det_step_mv=720.1, bit_errors=1, vg_cm_mv=-30.2, hold_mv=5.1, pulses=0
"""


def test_every_line_with_its_errors():
    runs = wake_range.parse(TEXT)
    assert runs[0] == ("wake", "tt", 5.0, 0)
    assert runs[2] == ("wake", "tt", 50.0, 4)
    assert runs[4] == ("wake", "ss_cold", 1000.0, None)
    assert runs[5] == ("overload", "ff_hot", 1000.0, 1)


def test_range_stops_at_the_first_failure_above_the_lowest_pass():
    runs = wake_range.parse(TEXT)
    assert wake_range.decoding_range(runs, "wake", "tt") == (5.0, 20.0)
    assert wake_range.decoding_range(runs, "wake", "ss_cold") is None


def test_range_starts_at_the_lowest_pass():
    runs = wake_range.parse("wake tt carrier_mv=5.0: bit_errors=2\nwake tt carrier_mv=7.0: bit_errors=0\n"
                            "wake tt carrier_mv=10.0: bit_errors=0\n")
    assert wake_range.decoding_range(runs, "wake", "tt") == (7.0, 10.0)


def test_garbled_or_empty_input_fails():
    with pytest.raises(manchester.Garbled):
        wake_range.parse("wake tt 10 mV: bit_errors=0\n")
    with pytest.raises(manchester.Garbled):
        wake_range.parse("\n")
