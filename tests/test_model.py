# Model fit tests

import math
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ibf import measure, model
from ibf.model import ModelFitError
from ibf.waveform import read_table

MODEL_SOURCE = Path(__file__).resolve().parent.parent / "model" / "ibf_filter.va"

# A synthetic OTA with known parameters
GM = 24.3e-9
FP = 4.3e3
C0 = 46.5
VL = 0.09
M = 0.5
VOS = 0.4e-3
SW = 2.5e-12
KF = 9.7e-12
CIN_D, CIN_P, CIN_N, COUT, GOUT = 104e-15, 1.7e-15, 3.9e-15, 8.6e-15, 4.3e-12


def sweep():
    return np.geomspace(0.01, 1e4, 121)


def gm_response(f, gm=GM, fp=FP):
    return gm / (1 + 1j * f / fp)


def admittances(f):
    s = 2j * math.pi * f
    return {"y_pp": s * (CIN_P + CIN_D), "y_np": -s * CIN_D, "y_pn": -s * CIN_D, "y_nn": s * (CIN_N + CIN_D),
            "y_oo": GOUT + s * COUT}


def dc_transfer(vl=VL, m=M, vos=VOS):
    vd = np.arange(-0.15, 0.1501, 0.002)
    return vd, GM * vl * model._kink(np.tanh((vd - vos) / vl), m)


DAC_CODES = np.array([0, 8, 16, 24, 31])


def test_dac_offset_recovered():
    c0, residual = model.dac_offset(DAC_CODES, 1e-11 * (C0 + DAC_CODES))
    assert c0 == pytest.approx(C0, abs=1e-6)
    assert residual < 1e-6


def test_dac_offset_reports_a_bent_line():
    currents = 1e-11 * (C0 + DAC_CODES)
    currents[2] += 0.5e-11
    c0, residual = model.dac_offset(DAC_CODES, currents)
    assert 0.2 < residual < 0.5


@pytest.mark.parametrize("codes, currents, message", [
    (DAC_CODES, 1e-11 * (46.5 + DAC_CODES[:-1]), "4 values against 5 codes"),
    (DAC_CODES, 1e-11 * (46.5 - DAC_CODES), "not monotonic"),
    (DAC_CODES, np.r_[1e-11 * (46.5 + DAC_CODES[:-1]), np.nan], "not finite"),
    (DAC_CODES, np.zeros(5), "zero or negative"),
    (np.array([0, 8, 16, 24, 32]), 1e-11 * (46.5 + DAC_CODES), "increasing integers"),
])
def test_dac_offset_refuses_garbled_currents(codes, currents, message):
    with pytest.raises(ModelFitError, match=message):
        model.dac_offset(codes, currents)


def test_transconductance_recovered():
    f = sweep()
    gm, fp, worst = model.transconductance(f, gm_response(f), gm_response(f) * 1.001)
    assert gm == pytest.approx(GM * 1.0005, rel=1e-6)
    assert fp == pytest.approx(FP, rel=0.01)
    assert worst < 0.05


def test_transconductance_refuses_a_lead():
    f = sweep()
    lead = GM * (1 + 1j * f / FP)
    with pytest.raises(ModelFitError, match="not a lag"):
        model.transconductance(f, lead, lead)


def test_transconductance_refuses_a_short_sweep():
    f = np.geomspace(1, 300, 40)
    with pytest.raises(ModelFitError, match="does not cover"):
        model.transconductance(f, gm_response(f), gm_response(f))


def test_transconductance_refuses_mismatched_lengths():
    f = sweep()
    with pytest.raises(ModelFitError, match="against"):
        model.transconductance(f, gm_response(f)[:-1], gm_response(f))


def test_capacitances_recovered():
    f = sweep()
    result = model.capacitances(f, **admittances(f))
    assert result["cin_d"] == pytest.approx(CIN_D, rel=1e-6)
    assert result["cin_p"] == pytest.approx(CIN_P, rel=1e-6)
    assert result["cin_n"] == pytest.approx(CIN_N, rel=1e-6)
    assert result["cout"] == pytest.approx(COUT, rel=1e-6)
    assert result["gout"] == pytest.approx(GOUT, rel=1e-6)


def test_capacitances_refuse_a_swapped_sign():
    f = sweep()
    y = admittances(f)
    y["y_oo"] = -y["y_oo"]
    with pytest.raises(ModelFitError, match="cout"):
        model.capacitances(f, **y)


def test_transfer_recovered():
    vd, current = dc_transfer()
    vl, m, vos, residual, ratio = model.transfer(vd, current, GM)
    assert vl == pytest.approx(VL, rel=0.02)
    assert m == pytest.approx(M, abs=0.01)
    assert vos == pytest.approx(VOS, abs=1e-5)
    assert residual < 0.01
    assert ratio == pytest.approx(1, abs=0.01)


def test_transfer_refuses_a_second_zero_crossing():
    vd, current = dc_transfer()
    current[-5:] = -current[-5:]
    with pytest.raises(ModelFitError, match="crosses zero"):
        model.transfer(vd, current, GM)


def test_transfer_refuses_a_disagreeing_gm():
    vd, current = dc_transfer()
    with pytest.raises(ModelFitError, match="disagree"):
        model.transfer(vd, current, GM * 1.2)


def test_transfer_refuses_a_cut_sweep():
    vd, current = dc_transfer()
    with pytest.raises(ModelFitError, match="at least 21"):
        model.transfer(vd[:10], current[:10], GM)


def test_noise_recovered():
    f = np.geomspace(0.1, 2000, 44)
    sw, kf, worst = model.noise(f, np.sqrt(SW + KF / f))
    assert sw == pytest.approx(SW, rel=0.01)
    assert kf == pytest.approx(KF, rel=0.01)
    assert worst < 0.01


@pytest.mark.parametrize("density, message", [
    (lambda f: -np.sqrt(SW + KF / f), "zero or negative"),
    (lambda f: np.where(f > 10, np.nan, 1e-6), "not finite"),
])
def test_noise_refuses_garbled_densities(density, message):
    f = np.geomspace(0.1, 2000, 44)
    with pytest.raises(ModelFitError, match=message):
        model.noise(f, density(f))


def test_noise_refuses_a_short_sweep():
    f = np.geomspace(10, 2000, 30)
    with pytest.raises(ModelFitError, match="does not cover"):
        model.noise(f, np.sqrt(SW + KF / f))


def test_temperature_law_is_a_straight_line():
    at_ref, slope = model.temperature_law([0, 70], [24.0e-9, 24.7e-9], tref=27)
    assert at_ref == pytest.approx(24.27e-9)
    assert slope == pytest.approx(0.01e-9 / 24.27e-9)


def test_temperature_law_refuses_close_temperatures():
    with pytest.raises(ModelFitError, match="too close"):
        model.temperature_law([27, 30], [1.0, 1.1])


# The EEG range of the synthetic OTA: current over 3.2, gm / I up 7 %
KI, KGM, KGOUT, KFP, KSW, KKF = 1 / 3.2, 1.07, 0.96, 1.12, 0.9, 1.05
CURRENT = 3.2e-9


def ranges():
    """The synthetic OTA's quantities in ECG and in EEG."""
    ecg = {"current": CURRENT, "gm": GM, "gout": GOUT, "fp": FP, "sw": SW, "kf": KF}
    eeg = {"current": CURRENT * KI, "gm": GM * KI * KGM, "gout": GOUT * KI * KGOUT, "fp": FP * KI * KFP,
           "sw": SW * KSW / KI, "kf": KF * KKF}
    return ecg, eeg


def parameters():
    return model.Parameters(gm16=GM, c0=C0, tc_gm=1e-4, gout16=GOUT, tc_gout=0, fp16=FP, tc_fp=0, vl=VL, m=M,
                            cin_d=CIN_D, cin_p=CIN_P, cin_n=CIN_N, cout=COUT, c1=27e-12, c2=54e-12, c3=27e-12,
                            sw16=SW, kf=KF, ki_eeg=KI, kgm_eeg=KGM, kgout_eeg=KGOUT, kfp_eeg=KFP, ksw_eeg=KSW,
                            kkf_eeg=KKF)


def test_range_factors_recovered():
    factors = model.range_factors(*ranges())
    expected = {"ki_eeg": KI, "kgm_eeg": KGM, "kgout_eeg": KGOUT, "kfp_eeg": KFP, "ksw_eeg": KSW, "kkf_eeg": KKF}
    assert set(factors) == set(expected)
    for name, value in expected.items():
        assert factors[name] == pytest.approx(value, rel=1e-9), name


def test_range_factors_from_the_fitted_sweeps():
    # Fit gm, pole and noise in each range from sweeps, then the factors
    f = sweep()
    noise_f = np.geomspace(0.1, 2000, 44)
    fitted = []
    for quantities in ranges():
        gm, fp, _ = model.transconductance(f, gm_response(f, quantities["gm"], quantities["fp"]),
                                           gm_response(f, quantities["gm"], quantities["fp"]))
        sw, kf, _ = model.noise(noise_f, np.sqrt(quantities["sw"] + quantities["kf"] / noise_f))
        fitted.append({"current": quantities["current"], "gm": gm, "gout": quantities["gout"], "fp": fp,
                       "sw": sw, "kf": kf})
    factors = model.range_factors(*fitted)
    assert factors["ki_eeg"] == pytest.approx(KI, rel=1e-9)
    assert factors["kgm_eeg"] == pytest.approx(KGM, rel=1e-6)
    assert factors["kfp_eeg"] == pytest.approx(KFP, rel=0.02)
    assert factors["ksw_eeg"] == pytest.approx(KSW, rel=0.02)
    assert factors["kkf_eeg"] == pytest.approx(KKF, rel=0.02)


def test_range_factors_refuse_a_range_that_did_not_switch():
    ecg, eeg = ranges()
    with pytest.raises(ModelFitError, match="did not switch"):
        model.range_factors(ecg, dict(ecg))
    with pytest.raises(ModelFitError, match="did not switch"):
        model.range_factors(eeg, ecg)


@pytest.mark.parametrize("change, message", [
    (lambda eeg: eeg.pop("gout"), "EEG run lacks gout"),
    (lambda eeg: eeg.update(sw=float("nan")), "not a positive number"),
    (lambda eeg: eeg.update(fp=-1.0), "not a positive number"),
    (lambda eeg: eeg.update(kf="1e-12x"), "not a number"),
    (lambda eeg: eeg.update(gm=GM), "one range factor cannot stand for it"),
])
def test_range_factors_refuse_garbled_runs(change, message):
    ecg, eeg = ranges()
    change(eeg)
    with pytest.raises(ModelFitError, match=message):
        model.range_factors(ecg, eeg)


def test_card_names_every_parameter():
    card = parameters().card("ibfm")
    assert card.startswith(".model ibfm ibf_filter ")
    for name in ("gm16", "c0", "tc_gm", "fp16", "vl", "m", "cin_d", "c2", "sw16", "kf", "tref", "ki_eeg",
                 "kgm_eeg", "kgout_eeg", "kfp_eeg", "ksw_eeg", "kkf_eeg"):
        assert f" {name}=" in card


def test_card_reads_back():
    assert model.Parameters.from_card(parameters().card()) == parameters()
    with pytest.raises(ModelFitError, match="lacks"):
        model.Parameters.from_card(parameters().card().replace(" kf=", " kq="))
    with pytest.raises(ModelFitError, match="ki_eeg"):
        model.Parameters.from_card(parameters().card().replace(" ki_eeg=0.3125", ""))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The Verilog-A model compiled by OpenVAF into a folder of the tests' own."""
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "ibf_filter.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ibf_filter.osdi"


def run_model(osdi, parameters, ranges, folder):
    """An ngspice AC sweep of the compiled model at code 16 in each range asked for; returns its messages."""
    lines = ["* ibf_filter in both ranges", parameters.card(), "Vsig vin 0 0.45 ac 1", "Vcm vcm 0 0.45"]
    for index, eeg in enumerate(ranges):
        lines.append(f"N{index} vin out{index} vcm ibfm code=16 eeg={eeg}")
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames", "ac dec 200 1 2k"]
    lines += [f"let g{index} = abs(v(out{index}))" for index in range(len(ranges))]
    lines += ["wrdata cutoffs.txt " + " ".join(f"g{index}" for index in range(len(ranges))), ".endc", ".end", ""]
    (folder / "ranges.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "ranges.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def test_compiled_model_divides_the_cutoff_by_the_range(compiled, tmp_path):
    # Without excess phase or OTA capacitances the cutoff is gm / (2 pi C) in each range
    ideal = replace(parameters(), fp16=1e9, gout16=0.0, cin_d=0.0, cin_p=0.0, cin_n=0.0, cout=0.0)
    run_model(compiled, ideal, (0, 1), tmp_path)
    table = read_table(tmp_path / "cutoffs.txt")
    ecg, eeg = (measure.cutoff_hz(table["frequency"].real, np.abs(table[name])) for name in ("g0", "g1"))
    assert ecg == pytest.approx(GM / (2 * math.pi * 27e-12), rel=1e-3)
    assert eeg / ecg == pytest.approx(KI * KGM, rel=1e-3)


def test_compiled_model_refuses_a_third_range(compiled, tmp_path):
    log = run_model(compiled, parameters(), (2,), tmp_path)
    assert "Parameter eeg is out of bounds" in log
