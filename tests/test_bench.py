# Bench and post-processing helpers

import math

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


def test_filter_ac_post_on_the_ladder_case(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    text = (cases / "ladder_ac.txt").read_text().replace("v(n2)", "gain")
    (tmp_path / "filter_ac.txt").write_text(text)
    figures = post.filter_ac(tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["fc_hz"] == pytest.approx(150.0, rel=0.005)
    assert figures["peaking_db"] < 0.01


def test_filter_ac_post_fails_on_a_cut_file(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(post, "AC_SPAN", (1.0, 1000.0))
    text = (cases / "ladder_ac_cut.txt").read_text().replace("v(n2)", "gain")
    (tmp_path / "filter_ac.txt").write_text(text)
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
