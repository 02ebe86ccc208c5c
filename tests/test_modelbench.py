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
