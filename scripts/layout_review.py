#!/usr/bin/env python3
"""Layout review runs"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from review_runs import replace_section, rst_table

ROOT = Path(__file__).resolve().parent.parent
OTA_CONFIG = "signoff/ibf_ota.toml"
FILTER_CONFIG = "signoff/illbeatfilter.toml"
WORK = ROOT / "build" / "layout_review"
SECTION = "Layout review runs"
MIRROR_NODES = ("d1", "d2", "fold")
CORNERS = ("tt", "ss_cold", "ff_hot")
SPREAD_CORNERS = ("tt", "ff_hot")
SAMPLES = 20
PHASE_BUDGET_DEG = 2.2
DC_GAIN_3SIGMA_DB = 0.5
FIGURES = re.compile(r"^(\w+) (\S+)(?: mismatch)?: (.*)$")


def run(command):
    """Run one signoff command from the project's root; stop on a failure."""
    print(f"layout review: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 and "Not a sign-off" not in result.stdout:
        raise SystemExit(f"layout review: {' '.join(command[:4])} failed: {(result.stdout + result.stderr)[-600:]}")
    return result.stdout


def figures(line):
    """{name: number} of a 'bench corner: a=1, b=2' line."""
    match = FIGURES.match(line)
    if not match:
        raise SystemExit(f"layout review: no figures in '{line[:120]}'")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", match.group(3))}


def spread(line, name):
    """(low, high, sigma) of one figure in a 'bench corner mismatch:' line."""
    match = re.search(rf"\b{name}=([-+0-9.eE]+)\.\.([-+0-9.eE]+)\(sigma ([-+0-9.eE]+)\)", line)
    if not match:
        raise SystemExit(f"layout review: no spread of {name} in '{line[:160]}'")
    return tuple(float(value) for value in match.groups())


def wiring():
    """Extracted capacitance on each mirror node, fF, from signoff's extraction."""
    run(["signoff", "extract", OTA_CONFIG, "ibf_ota"])
    netlist = ROOT / "build/extracted/ibf_ota.spice"
    if not netlist.is_file():
        raise SystemExit(f"layout review: {netlist} was not written")
    total = dict.fromkeys(MIRROR_NODES, 0.0)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C"):
            for node in MIRROR_NODES:
                if node in words[1:3]:
                    total[node] += 1e15 * float(words[3])
    if not all(total.values()):
        raise SystemExit(f"layout review: no wiring found on {[node for node, value in total.items() if not value]}")
    return total


def ota_ac(corner, kind):
    out = WORK / f"ota_ac.{corner}.{kind}"
    command = ["signoff", "sim", OTA_CONFIG, "ota_ac", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)] + (["--schematic"] if kind == "schematic" else [])
    return figures(run(command).splitlines()[0])


def filter_spread(corner):
    out = WORK / f"filter_ac.{corner}.mc"
    command = ["signoff", "sim", FILTER_CONFIG, "filter_ac", "--corner", corner, "--samples", str(SAMPLES),
               "-j", "1", "--out", str(out)]
    lines = [line for line in run(command).splitlines() if " mismatch: " in line]
    if not lines:
        raise SystemExit(f"layout review: filter_ac at {corner} printed no mismatch line")
    return spread(lines[0], "dc_gain_db")


def rows(jobs):
    WORK.mkdir(parents=True, exist_ok=True)
    results = []

    # Read the wiring of the mirror nodes
    caps = wiring()
    results.append(("R4.2", "signoff extract of ibf_ota, wiring on the mirror nodes",
                    ", ".join(f"{node} = {value:.1f} fF" for node, value in caps.items()), "reported"))

    # Run ota_ac on both netlists and the DC-gain spread side by side
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ota = {(corner, kind): pool.submit(ota_ac, corner, kind) for corner in CORNERS
               for kind in ("schematic", "extracted")}
        spreads = {corner: pool.submit(filter_spread, corner) for corner in SPREAD_CORNERS}
        ota = {key: future.result() for key, future in ota.items()}
        spreads = {corner: future.result() for corner, future in spreads.items()}

    # Compare the integrator phase with and without the layout
    for corner in CORNERS:
        plain, drawn = ota[(corner, "schematic")], ota[(corner, "extracted")]
        text = ", ".join(f"{key} = {plain[key]:.4g} and {drawn[key]:.4g}"
                         for key in ("phase_error_fc_deg", "pm_deg", "gm_pole_hz", "gain_db"))
        verdict = (f"within the {PHASE_BUDGET_DEG} deg budget" if drawn["phase_error_fc_deg"] <= PHASE_BUDGET_DEG
                   else f"over the {PHASE_BUDGET_DEG} deg budget")
        results.append(("R4.2", f"ota_ac, schematic and extracted OTA, {corner}", text, verdict))

    # Report the DC-gain spread over mismatch
    for corner, (low, high, sigma) in spreads.items():
        verdict = "within the budget" if 3 * sigma <= DC_GAIN_3SIGMA_DB else "over the budget"
        results.append(("R4.3", f"filter_ac dc_gain_db over {SAMPLES} seeds, extracted OTAs, {corner}",
                        f"{low:.3f} to {high:.3f} dB, sigma {sigma:.3f} dB, 3 sigma {3 * sigma:.3f} dB "
                        f"(budget {DC_GAIN_3SIGMA_DB} dB)", verdict))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "doc/review_runs.rst")
    parser.add_argument("--jobs", type=int, default=3, help="simulations side by side")
    args = parser.parse_args()
    if shutil.which("signoff") is None:
        raise SystemExit("layout review: signoff is not on PATH")
    if not (ROOT / "build/layout/ibf_ota.gds").is_file():
        raise SystemExit("layout review: build/layout/ibf_ota.gds is missing (make layout)")

    results = rows(args.jobs)
    lines = [SECTION, "-" * len(SECTION), "",
             "Generated by scripts/layout_review.py (``make layout-review``); do not edit by hand. The drawn",
             "OTA is extracted by ``signoff extract`` (capacitance only); each ota_ac pair of figures reads",
             "schematic first, extracted second, from ``signoff sim`` of the OTA's own configuration, and",
             "the DC-gain spread comes from the filter's configuration with four extracted OTAs.", ""]
    lines += rst_table(("finding", "run", "figures", "result"), results)
    replace_section(args.output, SECTION, lines)
    print(f"layout review: wrote the {SECTION} section of {args.output}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
