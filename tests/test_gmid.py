# gm/ID tables and operating-point listing

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ibf import gmid, oplist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Check the deck writer


@pytest.mark.parametrize("corner, process, cap", [
    ("tt", "tt", "nom"), ("ss_cold", "ss", "high"), ("ff_hot", "ff", "low"),
])
def test_deck_includes_each_corner(corner, process, cap):
    print(f"deck: {corner}")
    deck = gmid.sweep_deck(corner, "nfet", "none.txt")
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    names = [os.path.basename(path) for path in includes]
    assert names[0] == f"parameters_fet_{process}.spice"
    assert f"parameters_cap_{cap}.spice" in names
    assert names[-2:] == ["models_global.spice", "models_fet.spice"]
    assert f".temp {gmid.CORNERS[corner]['temp']:g}" in deck
    assert "MC_MM_SWITCH=0" in deck and "set num_threads=1" in deck


def test_deck_mirrors_the_pfet():
    print("deck: pfet sweep")
    deck = gmid.sweep_deck("tt", "pfet", "none.txt")
    assert "vdrain drain 0 -0.3" in deck
    assert ".dc vgate 0 -0.9 -0.0025" in deck
    devices = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(devices) == len(gmid.LENGTHS_UM)
    assert all("ad=" in line and "ps=" in line for line in devices)
    assert "@m.x7.msky130_fd_pr__pfet_01v8_lvt[gds]" in deck


def test_log_error_raises():
    print("log: model error")
    with pytest.raises(gmid.SimulationError):
        gmid.check_log("Error: could not find a valid modelname\n", "tt nfet")


# Check the summary on a synthetic table


def synthetic_sweep(slope_factor=1.3, temp_c=27.0, leakage=1e-14):
    """Exponential ID(VGS) with a known slope, plus a leakage floor."""
    ut = gmid.thermal_voltage(temp_c)
    vgs = np.arange(0, 0.9001, 0.0025)
    current = leakage + 1e-12 * np.exp(vgs / (slope_factor * ut))
    gm = current / (slope_factor * ut) * (1 - leakage / current)
    rows = np.zeros((len(vgs), 7))
    rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3] = 2.0, vgs, current, current
    rows[:, 4] = gm / current
    rows[:, 5] = 100.0
    return rows


def test_summary_picks_vgs():
    print("summary: VGS at 100 pA/um")
    sweep = synthetic_sweep()
    expected = 1.3 * gmid.thermal_voltage(27.0) * math.log((1e-10 - 1e-14) / 1e-12)
    vgs, gm_over_id, gain = gmid.at_density(sweep, 1e-10)
    assert vgs == pytest.approx(expected, abs=1e-3)
    assert gm_over_id == pytest.approx(1 / (1.3 * gmid.thermal_voltage(27.0)), rel=1e-2)
    assert gain == pytest.approx(100.0)


def test_summary_slope_factor():
    print("summary: slope factor")
    sweep = synthetic_sweep(slope_factor=1.45, temp_c=70.0)
    assert gmid.slope_factor(sweep, 70.0) == pytest.approx(1.45, rel=1e-3)


def test_summary_leakage_floor_gives_none():
    print("summary: leakage above the density")
    sweep = synthetic_sweep(leakage=5e-11)
    assert gmid.at_density(sweep, 1e-11) is None
    assert gmid.at_density(sweep, 1e-9) is not None


# Check the operating-point parser on captured ngspice output


def captured_devices():
    return oplist.parse_listing(read_case("oplist_listing.txt"))


def test_listing_finds_devices_and_diodes():
    print("oplist: listing")
    devices = captured_devices()
    names = [device["name"] for device in devices]
    assert names == [
        "m.xdut.xm.xdiode.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xm.xout.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xsw1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xload.msky130_fd_pr__pfet_01v8_lvt",
    ]
    assert [device["type"] for device in devices] == ["nfet", "nfet", "nfet", "pfet"]
    assert [device["drain"] == device["gate"] for device in devices] == [True, False, False, True]


def synthetic_diode(text, volts):
    """The captured show text with the diode moved to a chosen VGS."""
    head, rest = text.split("oplist-device m.xdut.xm.xout", 1)
    head = head.replace("vgs              0.220073", f"vgs              {volts}")
    head = head.replace("vds              0.220073", f"vds              {volts}")
    return head + "oplist-device m.xdut.xm.xout" + rest


def test_show_flags_diode_and_low_vds_at_70c():
    print("oplist: flags at 70 C")
    devices = captured_devices()
    text = synthetic_diode(read_case("oplist_show.txt"), 0.1)
    values = oplist.parse_show(text, [device["name"] for device in devices])
    rows, limit = oplist.classify(devices, values, 70.0, 5.0, "sw")
    assert limit == pytest.approx(0.1478, abs=1e-3)
    flags = [row["flag"] for row in rows]
    assert flags[0].startswith("diode")
    assert flags[1].startswith("|VDS|")
    assert flags[2] == "skip"
    assert flags[3] == ""
    assert rows[1]["vds"] == pytest.approx(0.05, abs=1e-6)
    assert rows[0]["l_um"] == pytest.approx(4.0)
    assert rows[0]["vdsat"] == pytest.approx(0.0421929)


def test_show_passes_the_captured_diode():
    print("oplist: captured diode at 0.22 V")
    devices = captured_devices()
    values = oplist.parse_show(read_case("oplist_show.txt"), [device["name"] for device in devices])
    rows, _ = oplist.classify(devices, values, 70.0, 5.0, "sw")
    assert rows[0]["flag"] == ""


def test_show_garbled_line_raises():
    print("oplist: garbled line")
    devices = captured_devices()
    text = read_case("oplist_show.txt").replace("vds             0.0499999", "vds  0.04#99")
    with pytest.raises(oplist.ParseError):
        oplist.parse_show(text, [device["name"] for device in devices])


def test_show_missing_device_raises():
    print("oplist: missing block")
    devices = captured_devices()
    text = read_case("oplist_show.txt").replace("oplist-done", "")
    with pytest.raises(oplist.ParseError):
        oplist.parse_show(text, [device["name"] for device in devices])


def test_show_error_line_raises():
    print("oplist: no matching instances")
    text = "oplist-device m.x1.mbad\nNo matching instances or models\noplist-done\n"
    with pytest.raises(oplist.SimulationError):
        oplist.check_log(text, "op")
    with pytest.raises(oplist.ParseError):
        oplist.parse_show(text, ["m.x1.mbad"])


def test_log_transient_op_raises():
    print("oplist: transient op")
    with pytest.raises(oplist.SimulationError):
        oplist.check_log("Warning: Transient op started\n", "op")


def test_prepare_drops_analyses_and_kit_models(tmp_path):
    print("oplist: deck preparation")
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    deck = (
        "a deck\n"
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {cells.name}\n"
        "v1 a 0 1\n"
        "+ \n"
        ".tran 1u 1m\n"
        ".control\nrun\n.endc\n"
        ".end\n"
    )
    title, body = oplist.prepare_circuit(deck, str(tmp_path))
    assert title == "a deck"
    assert body[0] == f".include {cells}"
    assert not any(line.lower().startswith((".tran", ".lib", "run", ".end")) for line in body)
