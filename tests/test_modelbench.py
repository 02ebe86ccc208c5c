# Model bench and record helper tests

import math

import numpy as np
import pytest

from ibf import modelbench, records
from ibf.bench import BenchError


def test_amplitude_at_thd_interpolates_in_log_log():
    # THD rising with the square of the amplitude crosses 1 % at 100 mV
    thd = {a: (a / 100.0) ** 2 for a in (10, 30, 60, 150, 300)}
    assert modelbench.amplitude_at_thd(thd) == pytest.approx(100.0, rel=1e-9)


def test_amplitude_at_thd_fails_without_a_crossing():
    with pytest.raises(BenchError, match="does not cross"):
        modelbench.amplitude_at_thd({10: 0.001, 100: 0.1, 400: 0.9})


def test_wire_loads_sum_the_top_level_capacitors(tmp_path):
    netlist = tmp_path / "filter.spice"
    netlist.write_text("* test\n.subckt f vin vout vcm vss\nCw_v1 v1 vss 50f\nCw_v2 v2 vss 0.1p\n"
                       "Cw_v3 vout vss 50f\nCw_v3b vss vout 25f\nCw_vcm vcm vss 50f\n.ends f\n")
    loads = modelbench.wire_loads(netlist)
    assert loads["c1"] == pytest.approx(50e-15)
    assert loads["c2"] == pytest.approx(100e-15)
    assert loads["c3"] == pytest.approx(75e-15)


def test_wire_loads_refuse_an_unread_value(tmp_path):
    netlist = tmp_path / "filter.spice"
    netlist.write_text("Cw_v1 v1 vss {cwire}\n")
    with pytest.raises(BenchError, match="cannot read"):
        modelbench.wire_loads(netlist)


def test_butterworth_is_3_db_down_at_its_cutoff():
    step = 1e-4
    time = np.arange(0, 1.0, step)
    tone = np.sin(2 * math.pi * 150.0 * time)
    out = records.butterworth(time, tone, 0.5)
    assert np.max(np.abs(out[2000:])) == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)


def test_ecg_peaks_at_its_r_wave():
    time = np.arange(0, 1.0, 1e-4)
    wave = records.ecg(time)
    assert time[np.argmax(wave)] == pytest.approx(records.ECG_FIRST_R_S, abs=1e-3)
    assert np.max(wave) == pytest.approx(records.ECG_R_MV * 1e-3, rel=0.01)


# ---- The EEG range of the characterisation ----------------------------------------------------

# A synthetic OTA in each range: supply current, gm, pole, g_out, white and 1/f noise
OTA = {"ecg": {"current": 3.2e-9, "gm": 24.3e-9, "fp": 4.3e3, "gout": 4.3e-12, "sw": 2.5e-12, "kf": 9.7e-12},
       "eeg": {"current": 1e-9, "gm": 24.3e-9 / 3.2 * 1.07, "fp": 4.3e3 / 3.2 * 1.12, "gout": 4.3e-12 / 3.2 * 0.96,
               "sw": 2.5e-12 * 3.2 * 0.9, "kf": 9.7e-12 * 1.05}}
CIN_D, CIN_P, CIN_N, COUT = 104e-15, 1.7e-15, 3.9e-15, 8.6e-15
AC_F = np.geomspace(0.01, 1e4, 121)
NOISE_F = np.geomspace(0.1, 2000, 34)


def write_table(path, scale, columns):
    """A wrdata table as ngspice writes it: a header, complex vectors as two columns."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns.items():
        names += [name, name]
        data += [np.real(values), np.imag(values)]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(data)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_range(folder, prefix, ota):
    s = 2j * math.pi * AC_F
    gm = ota["gm"] / (1 + 1j * AC_F / ota["fp"])
    cell = s * 27e-12
    write_table(folder / f"{prefix}_p.txt", ("frequency", AC_F),
                {"gm_p": gm, "y_pp": s * (CIN_P + CIN_D), "y_np": -s * CIN_D, "c1": cell, "c2": 2 * cell,
                 "c3": cell})
    write_table(folder / f"{prefix}_n.txt", ("frequency", AC_F), {"gm_n": gm, "y_pn": -s * CIN_D,
                                                                  "y_nn": s * (CIN_N + CIN_D)})
    write_table(folder / f"{prefix}_o.txt", ("frequency", AC_F), {"y_oo": ota["gout"] + s * COUT})
    write_table(folder / f"{prefix}_noise.txt", ("frequency", NOISE_F),
                {"inoise_spectrum": np.sqrt(ota["sw"] + ota["kf"] / NOISE_F) + 0j})


def characterisation(folder):
    """The tables of a full characterisation run at the corner, in both ranges."""
    for name, prefix in modelbench.RANGES.items():
        write_range(folder, prefix, OTA[name])
    time = np.linspace(0, modelbench.DC_RAMP_S[1], 701)
    vd = np.interp(time, [0, modelbench.DC_RAMP_S[0], modelbench.DC_RAMP_S[1]],
                   [0, -modelbench.DC_SPAN_V, modelbench.DC_SPAN_V])
    lines = ["time vd iout"] + [f"{t:.9e} {v:.9e} {24.3e-9 * 0.09 * math.tanh(v / 0.09):.9e}"
                                for t, v in zip(time, vd)]
    (folder / "char_dc.txt").write_text("\n".join(lines) + "\n")


def test_fit_range_recovers_the_eeg_factors(tmp_path):
    characterisation(tmp_path)
    run = modelbench.read_characterisation(tmp_path, full=True)
    for name in ("ecg", "eeg"):
        run["ranges"][name]["current"] = OTA[name]["current"]
    factors, info = modelbench.fit_range(run)
    assert factors["ki_eeg"] == pytest.approx(1 / 3.2, rel=1e-6)
    assert factors["kgm_eeg"] == pytest.approx(1.07, rel=1e-4)
    assert factors["kgout_eeg"] == pytest.approx(0.96, rel=1e-4)
    assert factors["kfp_eeg"] == pytest.approx(1.12, rel=0.02)
    assert factors["ksw_eeg"] == pytest.approx(0.9, rel=0.02)
    assert factors["kkf_eeg"] == pytest.approx(1.05, rel=0.02)
    assert info["gm_ratio"] == pytest.approx(3.2 / 1.07, rel=1e-4)
    assert info["cap_change_eeg_share"] < 1e-6


def test_characterisation_without_its_eeg_tables_fails(tmp_path):
    characterisation(tmp_path)
    (tmp_path / "char_eeg_o.txt").unlink()
    with pytest.raises(BenchError, match="char_eeg_o.txt: no such file"):
        modelbench.read_characterisation(tmp_path, full=True)


def test_characterisation_with_a_cut_eeg_table_fails(tmp_path):
    characterisation(tmp_path)
    path = tmp_path / "char_eeg_noise.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(BenchError, match="truncated"):
        modelbench.read_characterisation(tmp_path, full=True)


def test_characterisation_with_a_garbled_eeg_sweep_fails(tmp_path):
    characterisation(tmp_path)
    path = tmp_path / "char_eeg_p.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(BenchError, match="garbled number"):
        modelbench.read_characterisation(tmp_path, full=True)


def test_characterisation_with_its_eeg_sweep_on_other_frequencies_fails(tmp_path):
    characterisation(tmp_path)
    write_table(tmp_path / "char_eeg_n.txt", ("frequency", AC_F * 1.01), {"gm_n": np.ones(AC_F.size) + 0j,
                                                                          "y_pn": np.ones(AC_F.size) + 0j,
                                                                          "y_nn": np.ones(AC_F.size) + 0j})
    with pytest.raises(BenchError, match="do not share their frequencies"):
        modelbench.read_characterisation(tmp_path, full=True)


def test_second_temperature_reads_ecg_alone(tmp_path):
    characterisation(tmp_path)
    for path in tmp_path.glob("char_eeg_*.txt"):
        path.unlink()
    run = modelbench.read_characterisation(tmp_path, full=False)
    assert set(run["ranges"]) == {"ecg"}
    assert run["dc"] is None
