#!/usr/bin/env python3
"""Crossings of the corners"""

import argparse
import hashlib
import json
import math
import re
import shutil
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import review_runs
from review_runs import replace_section, rst_table, simulate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/illbeatfilter_crossings.toml"
WORK = ROOT / "build" / "crossings"
RECORD = WORK / "crossings.json"
BENCHES = ("ota_ac", "dac", "filter_ac", "trim", "eeg")
STARTUP_CORNERS = ("ss_cold", "sf_1v1_0c")
MAX_JOBS = 3
SECTION = "Crossings"
KELVIN = 273.15
UT_PER_K = 8.617333e-5

# Start the longest benches first, so that three side by side end together
ORDER = ("eeg", "startup", "trim", "dac", "filter_ac", "ota_ac")

# Require these figures of each run, besides those its rows name
NEEDED = {"ota_ac": ("gm_ns", "gout_ps", "gain_db", "pm_deg", "phase_error_fc_deg", "gain_eeg_db", "gm_ratio"),
          "dac": ("ratio_0", "ratio_16", "ratio_31", "dnl_lsb"),
          "filter_ac": ("dc_gain_db", "peaking_db", "fc_hz", "offset_mv", "headroom_min_mv",
                        "dc_gain_eeg_db", "peaking_eeg_db", "fc_eeg_hz", "headroom_min_eeg_mv"),
          "trim": ("fc_hz", "code", "fc_untrimmed_hz"),
          "eeg": ("fc_hz", "code", "peaking_db", "dc_gain_db", "settle_ms"),
          "startup": ("settle_ms", "vbp_settle_ms")}
HEADROOM = ("vsg_master_mv", "vsg_fold_mv", "vgs_load_mv", "vgs_shunt_mv", "vgs_ref_mv", "vsd_tail_mv",
            "vsd_pair_mv", "vds_out_mv")
RANGES = {"ECG": "", "EEG": "_eeg"}


def load(path, seen=()):
    """A configuration and everything it includes, as a list of tables, the file's own first."""
    path = ROOT / path
    if path in seen:
        raise SystemExit(f"crossings: {path} includes itself")
    if not path.is_file():
        raise SystemExit(f"crossings: no configuration {path}")
    table = tomllib.loads(path.read_text())
    include = table.get("include", [])
    tables = [table]
    for child in [include] if isinstance(include, str) else include:
        tables += load(child, seen + (path,))
    return tables


def corners(tables):
    """Every corner by name, each with the file that defines it first."""
    found = {}
    for table in tables:
        for corner in table.get("corner", []):
            found.setdefault(corner["name"], corner)
    return found


def netlists(tables):
    """What the configuration simulates for each cell: "layout" where it has one, else "schematic"."""
    library = {}
    cells = {}
    for table in reversed(tables):
        library.update(table.get("library", {}))
        for cell in table.get("cell", []):
            cells.setdefault(cell["name"], {}).update(cell)
    kinds = {}
    for name in library.get("cells", []) + [name for name in cells if name not in library.get("cells", [])]:
        layout = cells.get(name, {}).get("layout", library.get("layout", ""))
        kinds[name] = "layout" if layout else "schematic"
    return kinds


def describe(kinds):
    drawn = [name for name, kind in kinds.items() if kind == "layout"]
    if not drawn:
        return "schematics of every block (no cell has a layout key in the configuration)"
    rest = [name for name in kinds if name not in drawn]
    return (f"the extracted {', '.join(drawn)} (layout key in the configuration) with the schematics of "
            f"{', '.join(rest) or 'no other block'}")


def rows(limits, bench, corner):
    """The rows (locked and the project's) that a bench's figures bear on at a crossing: limits, no
    samples, every corner."""
    found = []
    for spec in limits.get("spec", []):
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench or spec.get("stretch") or spec.get("samples"):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        if "min" in spec or "max" in spec:
            found.append((spec["name"], figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return found


def limit_text(figure, low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{figure} {low:g} to {high:g}{unit}"
    return f"{figure} >= {low:g}{unit}" if low is not None else f"{figure} <= {high:g}{unit}"


def run_folder(bench, corner):
    return review_runs.WORK / "out" / f"{Path(CONFIG).stem}.{bench}.{corner}"


def run_netlists(bench, corner):
    """The netlists that a finished run simulated: cell -> (kind, digest), from its run folder."""
    folder = run_folder(bench, corner) / "netlists"
    if not folder.is_dir():
        return None
    return {path.name.split(".")[0]: (".".join(path.name.split(".")[1:-1]),
                                      hashlib.sha256(path.read_bytes()).hexdigest()[:12])
            for path in sorted(folder.glob("*.spice"))}


def judge(bench, corner, figures, limits, kinds):
    """Verdict of one run: (verdict, notes), verdict one of met, MISSED, FAILED, ran."""
    if "failed" in figures:
        return "FAILED", [str(figures["failed"])]
    notes = []

    # Check what the run simulated against the configuration
    simulated = run_netlists(bench, corner)
    if not simulated:
        return "FAILED", [f"no netlists in {run_folder(bench, corner)}"]
    for cell, (read, _) in simulated.items():
        kind = kinds.get(cell, "nothing")
        if (read == "schematic") != (kind == "schematic"):
            return "FAILED", [f"the run simulated the {read} of {cell}, the configuration names its {kind}"]

    # Check that every figure is there
    wanted = list(NEEDED.get(bench, ())) + [figure for _, figure, *_ in rows(limits, bench, corner)]
    if bench == "filter_ac":
        wanted += [headroom_key(key, tag) for key in HEADROOM for tag in RANGES.values()]
    missing = [name for name in dict.fromkeys(wanted) if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        return "FAILED", [f"printed no {', '.join(missing)}"]

    # Judge the rows
    verdict = "met"
    for name, figure, low, high, unit in rows(limits, bench, corner):
        number = figures[figure]
        ok = (low is None or number >= low) and (high is None or number <= high)
        notes.append(f"{name} {'met' if ok else 'MISSED'} ({limit_text(figure, low, high, unit)})")
        if not ok:
            verdict = "MISSED"
    if not notes:
        verdict = "ran"
        notes.append("no row reads this bench")
    return verdict, notes


def headroom_key(key, tag):
    """vsg_master_mv in ECG, vsg_master_eeg_mv in EEG."""
    return key.removesuffix("_mv") + tag + "_mv"


def five_ut_mv(temp):
    return 5e3 * UT_PER_K * (temp + KELVIN)


def number(value):
    return f"{value:.0f}" if float(value).is_integer() and abs(value) < 1e6 else f"{value:.5g}"


def figure_text(figures):
    if "failed" in figures:
        return "-"
    return ", ".join(f"{key}={number(value)}" for key, value in figures.items())


def section(results, where, corner_table, kinds):
    """The Crossings section of doc/review_runs.rst, as lines."""
    cpu = sum(result["cpu"] for result in results)
    same = not any(result.get("other_netlist") for result in results)
    text = (f"Generated by scripts/crossings.py (``make crossings``); do not edit by hand. Each bench ran once "
            f"with ``signoff sim {CONFIG} BENCH --corner NAME --samples 0 -j 1``, one thread a run and no "
            f"mismatch samples, {len(results)} runs in {cpu:.0f} CPU seconds. The configuration includes the "
            "project's own and its locked limits unchanged and adds the crossings below. These runs simulated "
            f"{describe(kinds)}; "
            + ("every run simulated the same netlist of each block" if same else
               "the runs marked FAILED simulated another netlist than the others")
            + " (digests in build/crossings/crossings.json). The trim bench searches its code at 27 C at "
            "each corner, as production does; every other bench runs at the corner's temperature. A verdict "
            "names the rows, locked and the project's own, that the bench's figures bear on at every "
            "corner; no row reads dac, whose figures are reported.")
    lines = [SECTION, "-" * len(SECTION), ""] + textwrap.wrap(text, 100) + [""]
    lines += rst_table(("corner", "process", "vdd", "temp", "res/cap"),
                       [(name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                         corner.get("res", "nominal") if corner.get("res") == corner.get("cap")
                         else f"{corner.get('res', 'nominal')}/{corner.get('cap', 'nominal')}")
                        for name, corner in corner_table.items()])
    lines += [""]
    body = [(result["corner"], result["bench"], figure_text(result["figures"]),
             f"{result['verdict']}: {'; '.join(result['notes'])}") for result in results]
    lines += rst_table(("corner", "bench", "figures", "verdict"), body)

    # Mark the headroom of the composites against 5 UT at each corner's temperature, in both ranges
    lines += ["", "Headroom of the composites in OTA D and the bias (filter_ac at code 16, mV) against 5 UT",
              "at the corner's temperature, in both ranges; a figure under 5 UT is marked with an asterisk.", ""]
    body = []
    for result in results:
        if result["bench"] != "filter_ac" or "failed" in result["figures"]:
            continue
        limit = five_ut_mv(where[result["corner"]]["temp"])
        for band, tag in RANGES.items():
            values = [result["figures"].get(headroom_key(key, tag)) for key in HEADROOM]
            cells = [f"{value:.0f}{'*' if value < limit else ''}" if value is not None else "-" for value in values]
            body.append((result["corner"], band, f"{limit:.0f}", *cells))
    lines += rst_table(("corner", "range", "5 UT", *(key.removesuffix("_mv") for key in HEADROOM)), body)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "doc/review_runs.rst")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"simulations side by side, {MAX_JOBS} at most")
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit(f"crossings: --jobs must be 1 to {MAX_JOBS}")
    if shutil.which("signoff") is None:
        raise SystemExit("crossings: signoff is not on PATH")

    # Read the configuration, its corners and what it simulates
    tables = load(CONFIG)
    limits = {"spec": [spec for table in tables for spec in table.get("spec", [])]}
    if not limits["spec"]:
        raise SystemExit(f"crossings: {CONFIG} includes no rows")
    own = {corner["name"]: corner for corner in tables[0].get("corner", [])}
    where = corners(tables)
    for name in STARTUP_CORNERS:
        if name not in where:
            raise SystemExit(f"crossings: {CONFIG} has no corner {name}")
    kinds = netlists(tables)
    print(f"crossings: {len(own)} crossings in {CONFIG}; the runs simulate {describe(kinds)}", flush=True)

    # List the runs, the longest first
    jobs = [(bench, corner) for corner in own for bench in BENCHES]
    jobs += [("startup", corner) for corner in STARTUP_CORNERS]
    jobs.sort(key=lambda job: ORDER.index(job[0]))
    review_runs.WORK = WORK
    print(f"crossings: {len(jobs)} runs, each simulated anew, {args.jobs} side by side", flush=True)

    # Run them, each judged as it ends
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, CONFIG, bench, corner, None, True): (bench, corner)
                   for bench, corner in jobs}
        for future in as_completed(futures):
            bench, corner = futures[future]
            try:
                figures, cpu = future.result()
            except (SystemExit, OSError) as error:
                figures, cpu = {"failed": f"could not run: {error}"}, 0.0
            verdict, notes = judge(bench, corner, figures, limits, kinds)
            results[bench, corner] = {"corner": corner, "bench": bench, "figures": figures, "cpu": cpu,
                                      "verdict": verdict, "notes": notes}
            print(f"crossings: [{len(results)}/{len(jobs)}] {bench} at {corner}: {verdict}: {'; '.join(notes)}",
                  flush=True)

    # Check that every run simulated the same netlist of each cell
    digests = {}
    for (bench, corner), result in results.items():
        result["netlists"] = run_netlists(bench, corner) or {}
        for cell, (_, digest) in result["netlists"].items():
            digests.setdefault(cell, []).append(digest)
    for result in results.values():
        for cell, (_, digest) in result["netlists"].items():
            common = max(set(digests[cell]), key=digests[cell].count)
            if digest != common and result["verdict"] != "FAILED":
                result["verdict"] = "FAILED"
                result["other_netlist"] = True
                result["notes"] = [f"simulated another {cell} netlist ({digest}) than most runs ({common})"]
                print(f"crossings: {result['bench']} at {result['corner']}: {result['notes'][0]}", flush=True)

    # Keep the record and the section, in corner order
    ordered = [results[bench, corner] for corner in list(own) + [name for name in STARTUP_CORNERS if name not in own]
               for bench in BENCHES + ("startup",) if (bench, corner) in results]
    WORK.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps({"config": CONFIG, "simulated": kinds, "runs": ordered}, indent=1) + "\n")
    print(f"crossings: wrote {RECORD}", flush=True)
    table_corners = {**own, **{name: where[name] for name in STARTUP_CORNERS if name not in own}}
    replace_section(args.output, SECTION, section(ordered, where, table_corners, kinds))
    print(f"crossings: wrote the {SECTION} section of {args.output}", flush=True)

    # Report the count and fail on anything unmet
    counts = {verdict: sum(result["verdict"] == verdict for result in ordered)
              for verdict in ("met", "ran", "MISSED", "FAILED")}
    print("crossings: " + ", ".join(f"{count} {verdict}" for verdict, count in counts.items()), flush=True)
    return 1 if counts["MISSED"] or counts["FAILED"] else 0


if __name__ == "__main__":
    sys.exit(main())
