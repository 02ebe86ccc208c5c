# wrdata reader tests

import numpy as np
import pytest

from ibf.waveform import WaveformError, read_table, require_span

# Copy the header layout of ngspice 45
# With wr_singlescale and wr_vecnames, an AC vector is two columns under one name.
AC_TEXT = (
    " frequency       v(out)          v(out)          v(mid)          v(mid)         \n"
    " 1.00000000e+00  9.99802661e-01 -1.25631468e-02  9.99684258e-01 -1.88443483e-02 \n"
    " 1.58489319e+00  9.99504508e-01 -1.99035264e-02  9.99207218e-01 -2.98538093e-02 \n"
    " 2.51188643e+00  9.98756646e-01 -3.15142755e-02  9.98010671e-01 -4.72655266e-02 \n"
)
TRAN_TEXT = (
    " time            v(out)          v(mid)         \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 3.00000000e-06  5.62119004e-08  1.68131307e-10 \n"
    " 3.25300499e-06  6.13521300e-08  1.83607249e-10 \n"
)


def write(folder, text, name="table.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_reads_complex_pairs(tmp_path):
    table = read_table(write(tmp_path, AC_TEXT))
    assert list(table) == ["frequency", "v(out)", "v(mid)"]
    assert np.iscomplexobj(table["v(out)"])
    assert table["v(out)"][1] == pytest.approx(9.99504508e-01 - 1.99035264e-02j)
    assert table["v(mid)"][2] == pytest.approx(9.98010671e-01 - 4.72655266e-02j)
    assert table["frequency"][2] == pytest.approx(2.51188643)


def test_reads_real_columns(tmp_path):
    table = read_table(write(tmp_path, TRAN_TEXT))
    assert list(table) == ["time", "v(out)", "v(mid)"]
    assert not np.iscomplexobj(table["v(mid)"])
    assert table["v(mid)"][1] == pytest.approx(1.68131307e-10)


def test_reads_committed_ngspice_files(cases):
    ac = read_table(cases / "ladder_ac.txt")
    assert list(ac) == ["frequency", "v(n2)"] and ac["frequency"].size == 201
    assert np.iscomplexobj(ac["v(n2)"])
    assert abs(ac["v(n2)"][0]) == pytest.approx(0.5, rel=1e-4)
    noise = read_table(cases / "ladder_noise.txt")
    assert not np.iscomplexobj(noise["onoise_spectrum"])
    tones = read_table(cases / "ladder_tones.txt", columns=["v(n2)"])
    assert tones["time"][-1] == pytest.approx(0.15)


def test_selects_columns(tmp_path):
    table = read_table(write(tmp_path, AC_TEXT), columns=["v(mid)"])
    assert list(table) == ["frequency", "v(mid)"]
    table = read_table(write(tmp_path, AC_TEXT), columns="v(out)")
    assert list(table) == ["frequency", "v(out)"]


def test_absent_column_fails(tmp_path):
    with pytest.raises(WaveformError, match=r"table.txt:1: no column v\(in\)"):
        read_table(write(tmp_path, AC_TEXT), columns=["v(out)", "v(in)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"], ids=["empty", "blank lines", "spaces"])
def test_empty_file_fails(tmp_path, text):
    with pytest.raises(WaveformError, match="empty file"):
        read_table(write(tmp_path, text))


def test_header_alone_fails(tmp_path):
    with pytest.raises(WaveformError, match="0 data rows"):
        read_table(write(tmp_path, TRAN_TEXT.splitlines(keepends=True)[0]))


def test_single_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="1 data rows"):
        read_table(write(tmp_path, "".join(TRAN_TEXT.splitlines(keepends=True)[:2])))


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveformError, match="no header"):
        read_table(write(tmp_path, "".join(TRAN_TEXT.splitlines(keepends=True)[1:])))


def test_garbled_number_fails_with_line(cases):
    with pytest.raises(WaveformError, match=r"ladder_ac_garbled.txt:40: garbled number"):
        read_table(cases / "ladder_ac_garbled.txt")


def test_non_finite_value_fails(tmp_path):
    text = TRAN_TEXT.replace("5.62119004e-08", "nan", 1)
    with pytest.raises(WaveformError, match=r"table.txt:3: non-finite"):
        read_table(write(tmp_path, text))


def test_ragged_row_fails_with_line(tmp_path):
    lines = TRAN_TEXT.splitlines(keepends=True)
    lines[2] = " 3.00000000e-06  5.62119004e-08 \n"
    with pytest.raises(WaveformError, match=r"table.txt:3: 2 fields where the header has 3"):
        read_table(write(tmp_path, "".join(lines)))


@pytest.mark.parametrize("name", [
    "ladder_ac_cut.txt", "ladder_noise_cut.txt", "ladder_tones_cut.txt",
    "ladder_distortion_cut.txt"])
def test_row_cut_short_fails(cases, name):
    with pytest.raises(WaveformError, match="partial last row"):
        read_table(cases / name)


def test_row_cut_inside_last_number_fails(cases):
    # Check the case: its last row still has two numbers
    last = (cases / "ladder_tones_cut.txt").read_text().split("\n")[-1].split()
    assert len(last) == 2 and float(last[1]) == pytest.approx(-1.05)
    with pytest.raises(WaveformError, match="ladder_tones_cut.txt:910: partial last row"):
        read_table(cases / "ladder_tones_cut.txt")


@pytest.mark.parametrize("repeat", [2, 3], ids=["equal", "falling"])
def test_scale_not_increasing_fails(tmp_path, repeat):
    lines = TRAN_TEXT.splitlines(keepends=True)
    lines[3] = lines[3].replace("3.25300499e-06", "3.00000000e-06" if repeat == 2 else "1.0e-06")
    with pytest.raises(WaveformError, match=r"table.txt:4: scale time not strictly increasing"):
        read_table(write(tmp_path, "".join(lines)))


def test_repeated_time_dropped_when_allowed(tmp_path):
    lines = TRAN_TEXT.splitlines(keepends=True)
    lines[3] = lines[3].replace("3.25300499e-06", "3.00000000e-06")
    table = read_table(write(tmp_path, "".join(lines)), repeated_times=True)
    assert len(table["time"]) == len(lines) - 2
    assert all(step > 0 for step in table["time"][1:] - table["time"][:-1])
    lines[3] = lines[3].replace("3.00000000e-06", "1.0e-06")
    with pytest.raises(WaveformError, match=r"table.txt:\d+: scale time not strictly increasing"):
        read_table(write(tmp_path, "".join(lines)), repeated_times=True)


def test_repeated_scale_fails(tmp_path):
    # Copy what wrdata writes without wr_singlescale
    text = (
        " frequency       v(out)          v(out)          frequency       v(in)           v(in)  \n"
        " 1.00000000e+00  9.99960523e-01 -6.28293727e-03  1.00000000e+00  1.00000000e+00  0.0e+00\n"
        " 3.16227766e+00  9.99605372e-01 -1.98613356e-02  3.16227766e+00  1.00000000e+00  0.0e+00\n"
    )
    with pytest.raises(WaveformError, match="set wr_singlescale"):
        read_table(write(tmp_path, text))


def test_repeated_real_column_fails(tmp_path):
    text = TRAN_TEXT.replace("v(mid)", "v(out)", 1)
    with pytest.raises(WaveformError, match="repeated in a real time plot"):
        read_table(write(tmp_path, text))


def test_span_covered_passes():
    scale = np.array([0.0, 0.1, 0.2, 0.25])
    require_span(scale, 0.05, 0.25)
    require_span(scale, 0.0, 0.25 * (1 + 1e-10))


def test_span_ending_early_fails():
    with pytest.raises(WaveformError, match="before the needed 0.3: record truncated"):
        require_span(np.array([0.0, 0.1, 0.2, 0.25]), 0.1, 0.3, source="transient")


def test_span_a_step_short_fails():
    with pytest.raises(WaveformError, match="record truncated"):
        require_span(np.array([0.0, 0.1, 0.2, 0.2499]), 0.1, 0.25)


def test_span_starting_late_fails():
    with pytest.raises(WaveformError, match="after the needed"):
        require_span(np.array([1.0, 10.0, 100.0]), 0.5, 100.0)


@pytest.mark.parametrize("start, stop", [(0.2, 0.1), (0.1, 0.1), (float("nan"), 0.1)])
def test_empty_span_fails(start, stop):
    with pytest.raises(WaveformError, match="is empty"):
        require_span(np.array([0.0, 1.0]), start, stop)
