# Always-on cells bench helpers

from pathlib import Path

import numpy as np
import pytest

from ibf import railbench
from ibf.bench import BenchError


def corner(tmp_path=Path(".")):
    return railbench.Corner("tt", 1.2, tmp_path, tmp_path / "header.spice", Path("."))


def checks(time, **signals):
    """Checks on a made-up table; signals are given as named arrays (volts)."""
    table = {"time": np.asarray(time, dtype=float)}
    table.update({f"v({name})": np.asarray(values, dtype=float) for name, values in signals.items()})
    run = railbench.Run("made_up")
    return railbench.Checks(corner(), run, table)


def held(time, **overrides):
    """Every held output at 0 V unless overridden."""
    signals = {name: np.zeros_like(time) for name in railbench.HELD}
    signals.update(overrides)
    return checks(time, **signals)


def test_wave_renders_one_microsecond_edges():
    wave = railbench.Wave(0)
    wave.set(10e-6, 1)
    wave.set(20e-6, 0)
    assert wave.pwl(1.2) == "pwl(0 0 1e-05 0 1.1e-05 1.2 2e-05 1.2 2.1e-05 0)"


def test_wave_refuses_an_event_inside_the_last_edge():
    wave = railbench.Wave(0)
    wave.set(10e-6, 1)
    with pytest.raises(ValueError):
        wave.set(10.5e-6, 0)


def test_code_bits_are_lsb_first_and_bounded():
    assert railbench.code_bits(9) == [1, 0, 0, 1, 0]
    assert railbench.code_bits(16) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        railbench.code_bits(32)


def test_search_script_ends_with_done_then_trim_en_a_clock_apart():
    run = railbench.Run("script")
    search = run.search(100e-6, [31, 0], final=9)
    assert search.done_at == pytest.approx(100e-6 + 2 * railbench.CODE_CYCLES * railbench.TCK + railbench.TCK)
    assert search.end == pytest.approx(search.done_at + railbench.TCK)
    assert run.script["l_trim_en"].events[-1] == (search.end, 0) or run.script["l_trim_en"].events[-1][1] == 0
    assert [code for _, code in search.slots] == [31, 0, 9]


def test_faulted_script_raises_done_and_fault_together():
    run = railbench.Run("script")
    search = run.search(100e-6, [31], fault=True)
    done = [t for t, level in run.script["l_done"].events if level == 1]
    fault = [t for t, level in run.script["l_fault"].events if level == 1]
    assert done == fault == [search.done_at]
    assert search.end == pytest.approx(search.done_at + railbench.TCK)


def test_monotonic_passes_a_clean_edge_and_a_held_level():
    time = np.linspace(0, 10e-6, 101)
    ramp = np.clip((time - 2e-6) / 1e-6, 0, 1) * 1.2
    result = held(time, dac0=ramp)
    result.monotonic(0, 10e-6, "made up")
    assert result.failures == 0


def test_monotonic_catches_a_glitch_of_a_held_output():
    time = np.linspace(0, 10e-6, 101)
    # A 200 mV dip of a held high output, over the 120 mV threshold at 1.2 V
    dip = 1.2 - 0.2 * ((time > 4e-6) & (time < 5e-6))
    result = held(time, trim_en=dip)
    result.monotonic(0, 10e-6, "made up")
    assert result.failures == 1


def test_monotonic_lets_a_small_dip_pass():
    time = np.linspace(0, 10e-6, 101)
    dip = 1.2 - 0.05 * ((time > 4e-6) & (time < 5e-6))
    result = held(time, range=dip)
    result.monotonic(0, 10e-6, "made up")
    assert result.failures == 0


def test_monotonic_catches_an_edge_that_turns_back():
    time = np.linspace(0, 10e-6, 101)
    up_and_back = 1.2 * ((time > 3e-6) & (time < 6e-6))
    result = held(time, dac4=up_and_back)
    result.monotonic(0, 10e-6, "made up")
    assert result.failures == 1


def test_level_and_code_read_each_bit():
    time = np.linspace(0, 1e-3, 11)
    bits = {f"dac{k}": np.full_like(time, 1.2 * bit) for k, bit in enumerate(railbench.code_bits(9))}
    result = checks(time, **bits)
    assert result.code(9, 0, 1e-3, "made up")
    assert result.failures == 0
    assert not result.code(22, 0, 1e-3, "made up")
    # 9 and 22 differ in every bit
    assert result.failures == 5


def test_crossing_interpolates_between_samples():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    result = checks(time, x=[0, 0, 1.2, 1.2])
    assert result.crossing("x", 0, rising=True) == pytest.approx(1.5e-6)
    assert result.crossing("x", 0, rising=False) is None


def test_average_of_a_constant_current():
    time = np.linspace(0, 1e-3, 101)
    result = checks(time)
    result.table["i(vcell)"] = np.full_like(time, -20e-12)
    assert 1e12 * result.average("i(vcell)", 0.2e-3, 0.8e-3) == pytest.approx(-20)


def test_a_missing_vector_is_an_error():
    result = checks(np.linspace(0, 1e-3, 11))
    with pytest.raises(BenchError):
        result.v("lrst_n")


def test_a_garbled_table_fails_the_run(tmp_path, monkeypatch):
    here = corner(tmp_path)
    run = railbench.Run("garbled")
    run.stop = 1e-3
    (tmp_path / "garbled.txt").write_text("time v(dac0)\n0 0\n1e-3 zero\n")
    monkeypatch.setattr(railbench, "run_batch", lambda deck, log: {})
    with pytest.raises(BenchError):
        railbench.run_once(here, run, lambda checks, figures: None, railbench.Figures())


def test_not_run_by_signoff_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError):
        railbench.Corner.from_environment()


def test_monotonic_ignores_a_kick_beyond_the_rail_before_an_edge():
    time = np.linspace(0, 10e-6, 101)
    # 100 mV above vdd, then the intended fall
    kick = np.where(time < 4e-6, 1.2, np.where(time < 5e-6, 1.3, 0.0))
    result = held(time, drive_hi=kick)
    result.monotonic(0, 10e-6, "made up")
    assert result.failures == 0


def environment(monkeypatch, tmp_path, netlist_text):
    root = Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path / "run"),
                       "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(key, value)
    return railbench.Corner.from_environment()


def test_the_cells_come_from_signoffs_netlist_when_it_holds_them(monkeypatch, tmp_path):
    here = environment(monkeypatch, tmp_path, "* cells\n.subckt ibf_trim_rail a b\n.ends\n")
    assert here.cells == tmp_path / "cells.spice"


def test_the_cells_come_from_ip_when_the_netlist_lacks_them(monkeypatch, tmp_path):
    here = environment(monkeypatch, tmp_path, "* The cells of bench rail\n")
    assert here.cells.name == "ibf_trim_rail.spice"
