# Bench and post-processing helpers

import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from ibf import bench, post
from ibf.waveform import WaveformError


class FakeCorner:
    vdd = 1.2


def test_bits_are_msb_first():
    assert bench.bits(0) == [0, 0, 0, 0, 0]
    assert bench.bits(16) == [1, 0, 0, 0, 0]
    assert bench.bits(1) == [0, 0, 0, 0, 1]
    assert bench.bits(22) == [1, 0, 1, 1, 0]


@pytest.mark.parametrize("code", [-1, 32])
def test_bits_refuse_codes_outside_the_dac(code):
    with pytest.raises(ValueError):
        bench.bits(code)


def test_alter_code_drives_each_bit_source():
    lines = bench.alter_code(FakeCorner(), 5)
    assert lines == ["alter vb4 dc=0", "alter vb3 dc=0", "alter vb2 dc=1.2", "alter vb1 dc=0", "alter vb0 dc=1.2"]


def test_pd_pulse_from_power_on_releases_once():
    assert bench.pd_pulse(FakeCorner(), 0, 1e-3) == "pwl(0 1.2 0.001 1.2 0.001001 0)"


def test_settle_time_reads_the_last_exit_from_the_band():
    time = np.linspace(0, 0.08, 8001)
    value = 0.45 + 0.01 * np.exp(-(time - 0.001).clip(0) / 0.004) * (time > 0.001)
    settle = bench.settle_time(time, value, 0.001, 1e-3)
    # 10 mV decaying with 4 ms falls below 1 mV after 4 ms * ln(10)
    assert settle == pytest.approx(0.004 * math.log(10), rel=0.01)


def test_settle_time_refuses_a_record_that_never_settles():
    time = np.linspace(0, 0.08, 801)
    value = 0.45 + 0.01 * np.sin(2 * np.pi * 50 * time)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, value, 0.001, 1e-3)


def test_check_log_fails_on_a_transient_op():
    with pytest.raises(bench.BenchError):
        bench.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "run.log")
    bench.check_log("Note: Dynamic gmin stepping completed\n", "run.log")


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Corner.from_environment()


def write_ladder_ranges(cases, tmp_path, eeg_scale=3.0, ecg="ladder_ac.txt"):
    """The 150 Hz ladder as filter_ac.txt and, its frequencies divided by eeg_scale, as filter_ac_eeg.txt."""
    text = (cases / ecg).read_text().replace("v(n2)", "gain")
    (tmp_path / "filter_ac.txt").write_text(text)
    lines = text.splitlines()
    rows = [" ".join([f"{float(line.split()[0]) / eeg_scale:.8e}"] + line.split()[1:]) for line in lines[1:]]
    (tmp_path / "filter_ac_eeg.txt").write_text("\n".join([lines[0]] + rows) + "\n")


def test_filter_ac_post_on_the_ladder_case(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    write_ladder_ranges(cases, tmp_path)
    figures = post.filter_ac(tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["fc_hz"] == pytest.approx(150.0, rel=0.005)
    assert figures["peaking_db"] < 0.01

    # Read EEG from its own file: the same ladder at a third of the frequency
    assert figures["fc_eeg_hz"] == pytest.approx(50.0, rel=0.005)
    assert figures["dc_gain_eeg_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["peaking_eeg_db"] < 0.01


def test_filter_ac_post_keeps_the_ranges_apart(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    write_ladder_ranges(cases, tmp_path, eeg_scale=2.0)
    figures = post.filter_ac(tmp_path)
    assert figures["fc_hz"] == pytest.approx(150.0, rel=0.005)
    assert figures["fc_eeg_hz"] == pytest.approx(75.0, rel=0.005)


def test_filter_ac_post_fails_on_a_cut_file(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    write_ladder_ranges(cases, tmp_path, ecg="ladder_ac_cut.txt")
    with pytest.raises(WaveformError):
        post.filter_ac(tmp_path)


def test_filter_ac_post_fails_without_the_eeg_file(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    write_ladder_ranges(cases, tmp_path)
    (tmp_path / "filter_ac_eeg.txt").unlink()
    with pytest.raises(WaveformError):
        post.filter_ac(tmp_path)


def write_transfer(path, vd, current):
    rows = ["v-sweep iout"] + [f"{x:.8e} {y:.8e}" for x, y in zip(vd, current)]
    path.write_text("\n".join(rows) + "\n")


def test_ota_dc_post_finds_gm_and_the_kink(tmp_path):
    # tanh pair with gm = 25 nS whose branch empties at |tanh| = 0.5
    vd = np.arange(-0.08, 0.0801, 0.002)
    n_ut = 0.036
    full = 2 * n_ut * 25e-9
    shape = np.tanh(vd / (2 * n_ut))
    current = full * np.where(np.abs(shape) < 0.5, shape, np.sign(shape) * (0.5 + 0.5 * (np.abs(shape) - 0.5)))
    write_transfer(tmp_path / "ota_dc.txt", vd, current)
    figures = post.ota_dc(tmp_path)
    assert figures["gm_ns"] == pytest.approx(25.0, rel=0.01)
    kink_mv = 1e3 * 2 * n_ut * math.atanh(0.5)
    assert abs(figures["vlin_mv"] - kink_mv) <= 2.5


def test_ota_dc_post_fails_without_a_kink(tmp_path):
    vd = np.arange(-0.08, 0.0801, 0.002)
    write_transfer(tmp_path / "ota_dc.txt", vd, 25e-9 * vd)
    with pytest.raises(WaveformError):
        post.ota_dc(tmp_path)


def test_noise_contributions_need_device_rows(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text("onoise_total = 2.2e-05\n")
    with pytest.raises(WaveformError):
        post.noise_contributions(tmp_path)
    (tmp_path / "noise_contributions.txt").write_text(
        "onoise_total = 2.2e-05\n"
        "onoise_total.m.xdut.xa.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-06\n"
        "onoise_total.m.xdut.xa.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.9e-06\n"
        "onoise_total.m.xdut.xd.xm9b1.msky130_fd_pr__nfet_01v8_lvt = 4.0e-06\n")
    rows = post.noise_contributions(tmp_path)
    assert [name for _, name in rows] == ["m.xdut.xd.xm9b1.msky130_fd_pr__nfet_01v8_lvt",
                                          "m.xdut.xa.xm1.msky130_fd_pr__pfet_01v8_lvt"]


def vbp_release(time, vdd, release, tau):
    """vbp pulled to vdd until release, then falling to vdd - 0.35 V with one time constant."""
    drive = 0.35 * (1 - np.exp(-(time - release).clip(0) / tau))
    return vdd - drive


def test_vbp_settle_time_reads_99_percent_of_the_gate_drive():
    time = np.linspace(0, 0.08, 8001)
    vbp = vbp_release(time, 1.2, 0.01, 0.003)
    settle = bench.vbp_settle_time(time, vbp, 1.2, 0.01, 0.08)
    # a step with 3 ms reaches 99 % after 3 ms * ln(100)
    assert settle == pytest.approx(0.003 * math.log(100), rel=0.01)


def test_vbp_settle_time_refuses_a_cut_record():
    time = np.linspace(0, 0.03, 3001)
    vbp = vbp_release(time, 1.2, 0.01, 0.003)
    with pytest.raises(bench.BenchError):
        bench.vbp_settle_time(time, vbp, 1.2, 0.01, 0.08)


def test_vbp_settle_time_refuses_a_garbled_record():
    time = np.linspace(0, 0.08, 8001)
    vbp = vbp_release(time, 1.2, 0.01, 0.003)
    vbp[4000] = np.nan
    with pytest.raises(bench.BenchError):
        bench.vbp_settle_time(time, vbp, 1.2, 0.01, 0.08)
    with pytest.raises(bench.BenchError):
        bench.vbp_settle_time(time[::-1], vbp_release(time, 1.2, 0.01, 0.003), 1.2, 0.01, 0.08)


def test_vbp_settle_time_refuses_a_bias_that_never_starts():
    time = np.linspace(0, 0.08, 8001)
    with pytest.raises(bench.BenchError):
        bench.vbp_settle_time(time, np.full_like(time, 1.2), 1.2, 0.01, 0.08)


BOLTZMANN = 1.380649e-23


def thermal_uvrms(ohms, f_lo, f_hi, kelvin=300.15):
    return 1e6 * math.sqrt(4 * BOLTZMANN * kelvin * ohms * (f_hi - f_lo))


def noise_run(cases, folder, eeg="noise_bands_eeg.txt"):
    """A run folder with the resistor tables under the names that benches/noise.sp writes."""
    shutil.copy(cases / "noise_bands_ecg.txt", folder / "noise.txt")
    if eeg is not None:
        shutil.copy(cases / eeg, folder / "noise_eeg.txt")
    return folder


def test_noise_post_integrates_each_range_over_its_band(cases, tmp_path):
    figures = post.noise(noise_run(cases, tmp_path))
    # 10 kOhm over 0.5 to 150 Hz; 2.5 kOhm over 0.5 to 50 Hz
    assert figures["vn_uvrms"] == pytest.approx(thermal_uvrms(10e3, 0.5, 150), rel=1e-3)
    assert figures["vn_eeg_uvrms"] == pytest.approx(thermal_uvrms(2.5e3, 0.5, 50), rel=1e-3)
    assert figures["vn_1hz_nv"] == pytest.approx(12.872, rel=1e-3)


@pytest.mark.parametrize("eeg", [None, "noise_bands_eeg_cut.txt", "noise_bands_eeg_short.txt"])
def test_noise_post_fails_without_a_whole_eeg_table(cases, tmp_path, eeg):
    with pytest.raises(WaveformError):
        post.noise(noise_run(cases, tmp_path, eeg))


def test_noise_contributions_read_the_range_asked_for(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text(
        "onoise_total.m.xdut.xa.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-06\n")
    (tmp_path / "noise_contributions_eeg.txt").write_text(
        "onoise_total.m.xdut.xb.xm2.msky130_fd_pr__nfet_01v8_lvt = 5.0e-06\n")
    assert post.noise_contributions(tmp_path) == [(3.0e-06, "m.xdut.xa.xm1.msky130_fd_pr__pfet_01v8_lvt")]
    assert post.noise_contributions(tmp_path, tag="_eeg") == [(5.0e-06, "m.xdut.xb.xm2.msky130_fd_pr__nfet_01v8_lvt")]
    (tmp_path / "noise_contributions_eeg.txt").unlink()
    with pytest.raises(OSError):
        post.noise_contributions(tmp_path, tag="_eeg")


def test_eeg_toggle_rises_then_falls_with_1_us_edges():
    assert bench.eeg_toggle(FakeCorner()) == "pwl(0 0 0.05 0 0.050001 1.2 0.25 1.2 0.250001 0)"


def toggle_record(step_eeg, tau_eeg, step_ecg, tau_ecg, phase_eeg=0.4):
    """vout: a 15 mV tone at the tone frequency, shifted by phase_eeg in EEG, with a decaying step
    after each edge."""
    time = np.linspace(0, bench.EEG_STOP_S, 45001)
    raise_s, drop_s = bench.EEG_RAISE_S, bench.EEG_DROP_S
    into = (time > raise_s) & (time < drop_s)
    back = time >= drop_s
    phase = np.where(into, phase_eeg, 0.0)
    vout = 0.45 + 15e-3 * np.sin(2 * math.pi * bench.EEG_TONE_HZ * time + phase)
    vout[into] += step_eeg * np.exp(-(time[into] - raise_s) / tau_eeg)
    vout[back] += step_ecg * np.exp(-(time[back] - drop_s) / tau_ecg)
    return time, vout


def test_toggle_settling_times_each_edge():
    # 10 mV with 4 ms into EEG, -5 mV with 12 ms back: 1 mV after 4 ms ln 10 and 12 ms ln 5
    time, vout = toggle_record(10e-3, 4e-3, -5e-3, 12e-3)
    result = bench.toggle_settling(time, vout)
    assert result["settle_to_eeg_s"] == pytest.approx(4e-3 * math.log(10), rel=0.02)
    assert result["settle_to_ecg_s"] == pytest.approx(12e-3 * math.log(5), rel=0.02)
    assert result["excursion_v"] == pytest.approx(10e-3, rel=0.05)


def test_toggle_settling_takes_each_range_against_its_own_response():
    # Swap the steps: the slower edge moves with them
    time, vout = toggle_record(-5e-3, 12e-3, 10e-3, 4e-3)
    result = bench.toggle_settling(time, vout)
    assert result["settle_to_eeg_s"] == pytest.approx(12e-3 * math.log(5), rel=0.02)
    assert result["settle_to_ecg_s"] == pytest.approx(4e-3 * math.log(10), rel=0.02)


def test_toggle_settling_reads_zero_inside_the_band():
    # A phase step of the tone alone is the new response at once
    time, vout = toggle_record(0.3e-3, 4e-3, -0.2e-3, 12e-3)
    result = bench.toggle_settling(time, vout)
    assert result["settle_to_eeg_s"] == 0 and result["settle_to_ecg_s"] == 0
    assert result["excursion_v"] == pytest.approx(0.3e-3, rel=0.05)


def test_toggle_settling_refuses_a_cut_record():
    time, vout = toggle_record(10e-3, 4e-3, -5e-3, 12e-3)
    keep = time <= 0.4
    with pytest.raises(bench.BenchError):
        bench.toggle_settling(time[keep], vout[keep])


def test_toggle_settling_refuses_a_garbled_record():
    time, vout = toggle_record(10e-3, 4e-3, -5e-3, 12e-3)
    vout[20000] = np.nan
    with pytest.raises(bench.BenchError):
        bench.toggle_settling(time, vout)
    with pytest.raises(bench.BenchError):
        bench.toggle_settling(time, vout[:-1])


def test_toggle_settling_refuses_a_record_still_moving():
    # 100 mV back into ECG with 50 ms: its last two periods still differ by about 2 mV
    time, vout = toggle_record(10e-3, 4e-3, -100e-3, 50e-3)
    with pytest.raises(bench.BenchError, match="still moving"):
        bench.toggle_settling(time, vout)


def test_toggle_settling_refuses_a_level_held_under_two_periods():
    time, vout = toggle_record(10e-3, 4e-3, -5e-3, 12e-3)
    with pytest.raises(bench.BenchError, match="two periods"):
        bench.toggle_settling(time, vout, drop_s=bench.EEG_RAISE_S + 0.08)


def supply_record(ecg, eeg):
    """Supply current (negative, as i(vdd) reads) at ecg before the raise and after the drop, eeg between."""
    time = np.linspace(0, bench.EEG_STOP_S, 3051)
    inside = (time > bench.EEG_RAISE_S) & (time < bench.EEG_DROP_S)
    return time, -np.where(inside, eeg, ecg)


def test_range_current_ratio_reads_ecg_over_eeg():
    time, idd = supply_record(22e-9, 7e-9)
    assert bench.range_current_ratio(time, idd) == pytest.approx(22 / 7)


@pytest.mark.parametrize("ecg, eeg", [(22e-9, 22e-9), (7e-9, 22e-9), (22e-9, 12e-9)])
def test_range_current_ratio_fails_where_the_range_did_not_change(ecg, eeg):
    # the same current, the ranges swapped, and a cut of 1.8 only
    time, idd = supply_record(ecg, eeg)
    with pytest.raises(bench.BenchError):
        bench.range_current_ratio(time, idd)


def test_range_current_ratio_refuses_a_cut_or_garbled_record():
    time, idd = supply_record(22e-9, 7e-9)
    with pytest.raises(bench.BenchError):
        bench.range_current_ratio(time[:2000], idd[:2000])
    idd[2500] = np.inf
    with pytest.raises(bench.BenchError):
        bench.range_current_ratio(time, idd)


def fake_eeg_bench(monkeypatch, temp, settle):
    """bench_eeg on a fake die: each sweep reads a cutoff from its temperature."""
    corner = SimpleNamespace(vdd=1.2, temp=temp)
    trimmed = bench.Trim(code=12, fc_hz=150.3, fc_tone_hz=150.1, fc_untrimmed_hz=144.0, search=None,
                         out_of_range=True)
    sweeps = []

    def sweep(corner, code, temp, name):
        sweeps.append((code, temp))
        fc = 50.0 if temp == bench.TRIM_TEMP else 53.0
        return {"fc_hz": fc, "peaking_db": 0.2, "dc_gain_db": -6.03}

    monkeypatch.setattr(bench, "production_trim", lambda corner: trimmed)
    monkeypatch.setattr(bench, "eeg_sweep", sweep)
    monkeypatch.setattr(bench, "eeg_toggle_record", lambda corner, code: {
        "settle_to_eeg_s": settle[0], "settle_to_ecg_s": settle[1], "excursion_v": 2e-3, "current_ratio": 3.1})
    return bench.bench_eeg(corner), sweeps


@pytest.mark.parametrize("settle", [(0.030, 0.012), (0.012, 0.030)])
def test_bench_eeg_takes_the_slower_edge(monkeypatch, settle):
    figures, _ = fake_eeg_bench(monkeypatch, 70.0, settle)
    assert figures["settle_ms"] == pytest.approx(30.0)
    assert (figures["settle_to_eeg_ms"], figures["settle_to_ecg_ms"]) == pytest.approx(
        (1e3 * settle[0], 1e3 * settle[1]))


def test_bench_eeg_reads_the_cutoff_at_27_c_and_the_rest_at_the_corner(monkeypatch):
    figures, sweeps = fake_eeg_bench(monkeypatch, 70.0, (0.01, 0.02))
    assert sweeps == [(12, None), (12, bench.TRIM_TEMP)]
    assert figures["fc_hz"] == 50.0 and figures["fc_corner_hz"] == 53.0
    assert figures["code"] == 12 and figures["out_of_range"] == 1 and figures["fc_ecg_hz"] == 150.3
    assert figures["current_ratio"] == 3.1 and figures["excursion_mv"] == pytest.approx(2.0)


def test_bench_eeg_sweeps_once_at_27_c(monkeypatch):
    figures, sweeps = fake_eeg_bench(monkeypatch, 27.0, (0.01, 0.02))
    assert sweeps == [(12, None)]
    assert figures["fc_hz"] == figures["fc_corner_hz"]


def test_bench_eeg_cutoff_reads_one_sweep_at_27_c(monkeypatch):
    fake_eeg_bench(monkeypatch, 0.0, (0.01, 0.02))
    sweeps = []
    monkeypatch.setattr(bench, "eeg_sweep", lambda corner, code, temp, name: sweeps.append((code, temp)) or {
        "fc_hz": 50.4, "peaking_db": 0.1, "dc_gain_db": -6.02})
    figures = bench.bench_eeg_cutoff(SimpleNamespace(vdd=1.1, temp=0.0))
    assert sweeps == [(12, bench.TRIM_TEMP)]
    assert figures == {"fc_hz": 50.4, "code": 12, "out_of_range": 1, "fc_ecg_hz": 150.3}


def write_tone(path, second):
    """A 10 Hz tone of 15 mV with a second harmonic of the given share, as ngspice's wrdata writes it."""
    time = np.linspace(0, 0.25, 25001)
    vout = 0.45 + 15e-3 * (np.sin(2 * math.pi * 10 * time) + second * np.sin(2 * math.pi * 20 * time))
    rows = [" time v(vout)"] + [f" {t:.8e} {v:.8e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(rows) + "\n")


def test_thd_post_reads_the_30_mv_record_alone(tmp_path):
    write_tone(tmp_path / "thd.txt", 0.004)
    assert post.thd(tmp_path) == {"thd_pct": pytest.approx(0.4, rel=1e-3)}


def test_thd_floor_post_takes_the_ratio_of_the_two_records(tmp_path):
    write_tone(tmp_path / "thd.txt", 0.004)
    write_tone(tmp_path / "thd_3mv.txt", 0.0002)
    figures = post.thd_floor(tmp_path)
    assert figures["thd_ratio"] == pytest.approx(20.0, rel=1e-3)


def test_thd_floor_post_fails_without_the_3_mv_record(tmp_path):
    write_tone(tmp_path / "thd.txt", 0.004)
    with pytest.raises(WaveformError):
        post.thd_floor(tmp_path)


def test_check_log_tolerates_a_short_cosimulation_reversal(capsys):
    bench.check_log("Error: time reversal (0.000509808494->0.0005098076634) in Icarus Shim VPI!\n", "deck")
    assert "at most 0.831 ns" in capsys.readouterr().out


def test_check_log_fails_a_long_cosimulation_reversal():
    with pytest.raises(bench.BenchError, match="time reversal"):
        bench.check_log("Error: time reversal (0.0005->0.0004) in Icarus Shim VPI!\n", "deck")


def capture_deck(monkeypatch):
    """Make run_deck keep the deck's body and stop the bench there."""
    captured = {}

    def run_deck(corner, name, body, control, temp=None):
        captured["body"] = body
        raise bench.BenchError("captured")

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return captured


def test_standin_drives_the_filter_inputs(monkeypatch, tmp_path):
    # Capture the deck of the start-up bench's release after a stand-in search
    from ibf import railbench
    captured = capture_deck(monkeypatch)
    corner = SimpleNamespace(vdd=1.2, name="tt", step=20e-6, folder=tmp_path)
    with pytest.raises(bench.BenchError, match="captured"):
        bench.startup_after_standin(corner, "startup_search")
    lines = captured["body"].splitlines()
    instance = " ".join(line.lstrip("+") for line in lines if line.startswith(("XDUT", "+")))
    for signal in railbench.LOGIC:
        assert any(line.startswith(f"R{signal} ") and line.split()[2] == signal for line in lines)
        assert f" {signal} " in instance
    assert not any(line.startswith("A") and line.endswith(" edge") for line in lines)


def test_search_record_timer_has_a_dc_path(monkeypatch, tmp_path):
    # Capture the deck of a search followed by a pd pulse
    captured = capture_deck(monkeypatch)
    (tmp_path / "build/logic").mkdir(parents=True)
    (tmp_path / "build/logic/ibf_trim_ctrl_wrap.vvp").write_text("")
    corner = SimpleNamespace(vdd=1.2, name="tt", step=20e-6, folder=tmp_path, root=tmp_path)
    with pytest.raises(bench.BenchError, match="captured"):
        bench.startup_after_search(corner, "search", t_code=313)
    timer = [line.split() for line in captured["body"].splitlines() if " timer " in f" {line} "]
    assert any(fields[0].startswith("R") and "0" in fields[1:3] for fields in timer)
