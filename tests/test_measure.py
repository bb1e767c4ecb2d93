import pytest

from gemrail import measure, post
from gemrail.measure import LSB_MV, MeasureError

VDD = 1.2
EDGES_US = [10.3125, 20.3125, 30.3125]


def waveform(path, codes, edges_us=EDGES_US, step_ns=5.0, end_us=30.45):
    """wrdata-style file: DONE pulses of one clock at EDGES_US, CODE changing at each."""
    lines = []
    t = 0.0
    while t <= end_us * 1e3:
        done = any(e * 1e3 <= t < e * 1e3 + 125 for e in edges_us)
        settled = [c for e, c in zip(edges_us, codes) if t >= e * 1e3 + 2]
        code = settled[-1] if settled else 0
        lines.append(f"{t * 1e-9:.9e} {code:.6e} {t * 1e-9:.9e} {VDD if done else 0.0:.6e}")
        t += step_ns
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS
def test_ideal_codes_give_zero_error_and_80_clocks(tmp_path):
    lines = post.figures("convert", waveform(tmp_path / "c.dat", [64, 448, 256]), VDD)
    assert "error_lsb = 0.000" in lines
    assert "clocks_per_conversion = 80" in lines


def test_code_error_is_the_largest_magnitude(tmp_path):
    lines = post.figures("convert", waveform(tmp_path / "c.dat", [66, 445, 256]), VDD)
    assert "error_lsb = 3.000" in lines


def test_largest_error_keeps_its_sign_in_both_orders():
    assert measure.largest_error([66, 445], [2.5, 17.5]) == -3
    assert measure.largest_error([445, 66], [17.5, 2.5]) == -3
    assert measure.largest_error([61, 450], [2.5, 17.5]) == -3
    assert measure.largest_error([450, 61], [17.5, 2.5]) == -3


def test_double_spacing_reads_160_clocks(tmp_path):
    path = waveform(tmp_path / "c.dat", [64, 448, 256], edges_us=[10.3125, 30.3125, 50.3125], end_us=50.5)
    assert "clocks_per_conversion = 160" in post.figures("convert", path, VDD)


def test_spacing_off_the_clock_edges_fails():
    with pytest.raises(MeasureError):
        measure.clocks_per_conversion([10.3125e-6, 20.3625e-6])
    assert measure.clocks_per_conversion([10.3125e-6, 20.31262e-6]) == 80


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.figures("convert", tmp_path / "absent.dat", VDD)


def test_garbled_line_fails(tmp_path):
    path = waveform(tmp_path / "c.dat", [64, 448, 256])
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        post.figures("convert", path, VDD)


def test_cut_line_fails(tmp_path):
    path = waveform(tmp_path / "c.dat", [64, 448, 256])
    path.write_text(path.read_text() + "3.1e-05 256\n")
    with pytest.raises(MeasureError):
        post.figures("convert", path, VDD)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "c.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        post.figures("convert", path, VDD)


def test_missing_result_fails(tmp_path):
    path = waveform(tmp_path / "c.dat", [64, 448], edges_us=EDGES_US[:2])
    with pytest.raises(MeasureError):
        post.figures("convert", path, VDD)


def test_code_between_levels_fails(tmp_path):
    path = waveform(tmp_path / "c.dat", [64, 448.5, 256])
    with pytest.raises(MeasureError):
        post.figures("convert", path, VDD)


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "convert"]) == 1
    assert "error_lsb" not in capsys.readouterr().out


# LOGIC LEVELS REDRAWN AS EDGES
def test_logic_edges_redraw_each_crossing_as_a_one_nanosecond_edge():
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    level = [0.0, 0.2, 1.1, 1.2, 0.1]
    points = measure.logic_edges(time, level, VDD / 2, VDD)
    assert points == [(0.0, 0.0), (2e-6, 0.0), (2e-6 + 1e-9, VDD), (4e-6, VDD), (4e-6 + 1e-9, 0.0)]


def test_logic_edges_start_high_and_fall():
    points = measure.logic_edges([0.0, 1e-6, 2e-6], [1.2, 1.2, 0.0], VDD / 2, VDD)
    assert points == [(0.0, VDD), (2e-6, VDD), (2e-6 + 1e-9, 0.0)]


def test_logic_edges_of_no_samples_fail():
    with pytest.raises(MeasureError):
        measure.logic_edges([], [], VDD / 2, VDD)


def test_garbled_decision_record_fails(tmp_path):
    path = tmp_path / "cmp.dat"
    path.write_text("0.0 0.0\n1e-6 garbled\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 1)
