import recovery

HALF = 50e-6
PERIOD = 10e-6
VDD = 1.8
RIGHT = [0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0]


def write_frame(folder, halves, start=50e-3, delay=8e-6, clocked=True):
    """recovery.txt as the deck writes it: the clock starts 5 us into the frame and each level lands delay later."""
    rows, step = [], 0.5e-6
    for index in range(int((start + len(halves) * HALF + 2 * PERIOD - start + 40e-6) / step)):
        time = start - 40e-6 + index * step
        phase = (time - start - 5e-6) % PERIOD
        clock = VDD if clocked and time >= start + 5e-6 and phase < PERIOD / 2 else 0.0
        slot = int((time - start - delay) // HALF)
        output = VDD * halves[slot] if 0 <= slot < len(halves) else 0.0
        rows.append(f"{time:.9e} {clock:.6f} {time:.9e} {output:.6f}")
    (folder / "recovery.txt").write_text("\n".join(rows) + "\n")


def run(folder, capsys):
    code = recovery.main(["recovery", str(folder)])
    return code, capsys.readouterr()


def test_correct_frame_reads_no_error(tmp_path, capsys):
    write_frame(tmp_path, RIGHT)
    code, out = run(tmp_path, capsys)
    assert code == 0 and "bit_errors = 0" in out.out


def test_inverted_frame_fails_every_bit(tmp_path, capsys):
    write_frame(tmp_path, [1 - half for half in RIGHT])
    code, out = run(tmp_path, capsys)
    assert code == 0 and "bit_errors = 6" in out.out


def test_late_frame_is_not_read_as_right(tmp_path, capsys):
    write_frame(tmp_path, [0] + RIGHT[:-1])
    code, out = run(tmp_path, capsys)
    assert code == 0 and "bit_errors = 0" not in out.out


def test_clock_that_never_rises_fails(tmp_path, capsys):
    write_frame(tmp_path, RIGHT, clocked=False)
    code, out = run(tmp_path, capsys)
    assert code == 1 and "bit_errors" not in out.out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 1 and "recovery:" in out.err


def test_garbled_file_fails(tmp_path, capsys):
    write_frame(tmp_path, RIGHT)
    text = (tmp_path / "recovery.txt").read_text().splitlines()
    text[len(text) // 2] = "0.05 not-a-number"
    (tmp_path / "recovery.txt").write_text("\n".join(text) + "\n")
    code, out = run(tmp_path, capsys)
    assert code == 1 and "bit_errors" not in out.out
