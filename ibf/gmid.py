# gm/ID tables of the LVT devices

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

# Name the corners of the specification
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "nom", "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.1, "temp": 0.0, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.3, "temp": 70.0, "res": "low", "cap": "low"},
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}

# Cover every length bin up to the longest one
LENGTHS_UM = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
WIDTH_UM = 1.0
VDS_V = 0.3
VGS_MAX_V = 0.9
VGS_STEP_V = 0.0025

SUMMARY_DENSITIES = (1e-9, 1e-10, 1e-11)
PLOT_LENGTHS_UM = (0.5, 2.0, 8.0)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Fail the run on these log lines
LOG_ERRORS = re.compile(
    r"\berror\b|could not find a valid modelname|no convergence|"
    r"singular matrix|timestep too small|unknown subckt|unknown model",
    re.IGNORECASE,
)

TABLE_COLUMNS = (
    "L_um", "VGS_V", "ID_A", "ID_per_W_A_per_um",
    "gm_over_ID_per_V", "gm_over_gds", "VTH_V",
)


class SimulationError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def model_directory():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous")
    if not os.path.isdir(path):
        raise SimulationError(f"model folder not found: {path}")
    return path


def model_header(corner, with_capacitors=False):
    """Model lines as the sign-off tool loads them (faster than the .lib call)."""
    spec = CORNERS[corner]
    directory = model_directory()
    files = [
        f"parameters_fet_{spec['process']}.spice",
        f"parameters_res_{spec['res']}.spice",
        f"parameters_cap_{spec['cap']}.spice",
        "models_global.spice",
        "models_fet.spice",
    ]
    if with_capacitors:
        files.append("models_capacitors.spice")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
        "process_mc_factor=1 mismatch_factor=1",
    ]
    for name in files:
        path = os.path.join(directory, name)
        if not os.path.isfile(path):
            raise SimulationError(f"model file not found: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {spec['temp']:g}")
    return lines


def vector_names(device, index):
    base = f"@m.x{index}.m{DEVICES[device]}"
    return {key: f"{base}[{key}]" for key in ("id", "gm", "gds", "vth")}


def area_terms(width_um):
    # Assume 0.29 um diffusion on each side
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def sweep_deck(corner, device, data_path, lengths=None):
    """One deck sweeping every length of one device type at one corner."""
    lengths = LENGTHS_UM if lengths is None else lengths
    sign = 1 if device == "nfet" else -1
    lines = [f"gm/ID sweep {device} {corner}"]
    lines += model_header(corner)

    # Bias gate and drain, source and bulk at ground
    lines.append("vgate gate 0 0")
    lines.append(f"vdrain drain 0 {sign * VDS_V:g}")

    # Place one device per length on shared nodes
    saves = []
    for index, length in enumerate(lengths, start=1):
        lines.append(
            f"x{index} drain gate 0 0 {DEVICES[device]} "
            f"w={WIDTH_UM:g} l={length:g} {area_terms(WIDTH_UM)}"
        )
        saves += vector_names(device, index).values()
    lines.append(".save " + " ".join(saves))

    # Sweep the gate, mirrored for the pfet
    stop = sign * VGS_MAX_V
    step = sign * VGS_STEP_V
    lines.append(f".dc vgate 0 {stop:g} {step:g}")

    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("option numdgt=9")
    lines.append("run")
    lines.append(f"wrdata {data_path} " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_log(text, what):
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise SimulationError(f"{what}: ngspice reported: {line.strip()}")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise SimulationError(f"no data written: {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path}:{number}: unparsed line: {line.strip()}")
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(header)}


def table_rows(device, columns, lengths=None):
    """Turn the raw vectors of one sweep into table rows."""
    lengths = LENGTHS_UM if lengths is None else lengths
    sign = 1 if device == "nfet" else -1
    scale_name = next(iter(columns))
    vgs = sign * columns[scale_name]
    rows = []
    for index, length in enumerate(lengths, start=1):
        names = vector_names(device, index)
        for key, name in names.items():
            if name not in columns:
                raise SimulationError(f"missing vector {name}")
        current = np.abs(columns[names["id"]])
        gm = np.abs(columns[names["gm"]])
        gds = np.abs(columns[names["gds"]])
        # Keep the vth as ngspice gives it: already positive for the pfet
        vth = np.abs(columns[names["vth"]]) if device == "pfet" else columns[names["vth"]]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_over_id = np.where(current > 0, gm / current, np.nan)
            gain = np.where(gds > 0, gm / gds, np.nan)
        for point in range(len(vgs)):
            rows.append((
                length, round(float(vgs[point]), 6) + 0.0, current[point],
                current[point] / WIDTH_UM, gm_over_id[point], gain[point], vth[point],
            ))
    return rows


def run_sweep(corner, device, out_dir):
    run_dir = os.path.join(out_dir, "run", f"{corner}_{device}")
    os.makedirs(run_dir, exist_ok=True)
    data_path = os.path.join(run_dir, "sweep.txt")
    deck_path = os.path.join(run_dir, "sweep.sp")
    log_path = os.path.join(run_dir, "sweep.log")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(deck_path, "w") as handle:
        handle.write(sweep_deck(corner, device, os.path.abspath(data_path)))
    print(f"gmid: {corner} {device} started, {len(LENGTHS_UM)} lengths", flush=True)

    # Run ngspice in the run folder, where BSIM4 leaves its bsim4v5.out
    try:
        result = subprocess.run(
            ["ngspice", "-b", os.path.basename(deck_path)], capture_output=True, text=True,
            timeout=600, cwd=run_dir,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{corner} {device}: ngspice timed out")
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    check_log(log, f"{corner} {device}")
    if result.returncode != 0:
        raise SimulationError(f"{corner} {device}: ngspice exit {result.returncode}, see {log_path}")

    # Check the sweep length, then write the table
    columns = read_wrdata(data_path)
    expected = int(round(VGS_MAX_V / VGS_STEP_V)) + 1
    points = len(next(iter(columns.values())))
    if points != expected:
        raise SimulationError(f"{corner} {device}: {points} sweep points, expected {expected}")
    rows = table_rows(device, columns)
    table_path = os.path.join(out_dir, f"{corner}_{device}.csv")
    write_table(table_path, rows)
    print(f"gmid: {corner} {device} ... {len(LENGTHS_UM)} lengths, {points} points -> {table_path}", flush=True)
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}"] + [f"{value:.6e}" for value in row[2:]])


def read_table(path):
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader)
        if tuple(header) != TABLE_COLUMNS:
            raise SimulationError(f"{path}: unexpected header {header}")
        return [tuple(float(value) for value in row) for row in reader]


def split_lengths(rows):
    """Rows grouped by length, as arrays in sweep order."""
    groups = {}
    for row in rows:
        groups.setdefault(row[0], []).append(row)
    return {length: np.array(group) for length, group in groups.items()}


def at_density(sweep, density):
    """VGS, gm/ID and gm/gds where ID/W first reaches density, or None.

    Interpolates linearly in log(ID) between the two sweep points around the
    first crossing, so a leakage floor above the target gives None, not zero.
    """
    vgs, current = sweep[:, 1], sweep[:, 3]
    if current[0] >= density:
        return None
    above = np.nonzero(current >= density)[0]
    if len(above) == 0:
        return None
    upper = above[0]
    lower = upper - 1
    low, high = math.log(current[lower]), math.log(current[upper])
    fraction = (math.log(density) - low) / (high - low)

    def blend(column):
        return sweep[lower, column] + fraction * (sweep[upper, column] - sweep[lower, column])

    return blend(1), blend(4), blend(5)


def slope_factor(sweep, temp_c):
    peak = np.nanmax(sweep[:, 4])
    return 1.0 / (thermal_voltage(temp_c) * peak)


def summary_lines(tables):
    """Sizing summary: VGS, gm/ID and gm/gds at the sub-nA densities, and n."""
    heads = []
    for density in SUMMARY_DENSITIES:
        label = f"{density * 1e12:g}p" if density < 1e-9 else f"{density * 1e9:g}n"
        heads.append(f"{'VGS@' + label:>9} {'gm/ID':>6} {'gm/gds':>7}")
    lines = [f"{'corner':<8} {'dev':<5} {'L_um':>5}  " + "  ".join(heads) + f"  {'n':>5}  {'ID/W@0':>8}"]
    for (corner, device), rows in tables.items():
        temp = CORNERS[corner]["temp"]
        for length, sweep in split_lengths(rows).items():
            cells = []
            for density in SUMMARY_DENSITIES:
                point = at_density(sweep, density)
                if point is None:
                    cells.append(f"{'-':>9} {'-':>6} {'-':>7}")
                else:
                    cells.append(f"{point[0]:9.3f} {point[1]:6.1f} {point[2]:7.0f}")
            n = slope_factor(sweep, temp)
            floor = sweep[0, 3]
            lines.append(f"{corner:<8} {device:<5} {length:5g}  " + "  ".join(cells) + f"  {n:5.2f}  {floor:8.1e}")
    return lines


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    styles = {"nfet": "-", "pfet": "--"}

    # Draw both panels from the tt tables
    for device in DEVICES:
        groups = split_lengths(tables[("tt", device)])
        for number, length in enumerate(PLOT_LENGTHS_UM):
            sweep = groups[length]
            keep = sweep[:, 3] > 1e-14
            label = f"{device} L={length:g}"
            color = f"C{number}"
            left.semilogx(sweep[keep, 3], sweep[keep, 4], styles[device], color=color, label=label)
            right.semilogx(sweep[keep, 3], sweep[keep, 5], styles[device], color=color, label=label)

    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("ID/W (A/um)")
    right.set_ylabel("gm/gds")
    for axis in (left, right):
        axis.set_xlim(1e-13, 1e-5)
        axis.axvspan(1e-11, 1e-9, color="0.9")
        axis.grid(True, which="major", alpha=0.4)
    left.legend(fontsize=7)
    figure.suptitle(
        f"tt, 27 C, |VDS| = {VDS_V:g} V, W = {WIDTH_UM:g} um (shaded: 10 pA to 1 nA per um)"
        "  -  ibf.gmid, kit models, schematic devices",
        fontsize=8,
    )
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"gmid: plot -> {path} ({os.path.getsize(path) // 1024} kB)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.gmid", description="gm/ID tables of the LVT devices")
    parser.add_argument("--out", default=os.path.join("build", "gmid"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", help="PNG path for the tt figure")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    # Run every corner and device, at most --jobs at once
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    tables = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {job: pool.submit(run_sweep, *job, args.out) for job in jobs}
            for job in jobs:
                tables[job] = futures[job].result()
    except SimulationError as error:
        print(f"gmid: FAILED: {error}", file=sys.stderr)
        return 1

    print("gmid: summary (|VGS| in V, gm/ID in 1/V, gm/gds at the same point; ID/W per um)")
    for line in summary_lines(tables):
        print(line)
    print("gmid: '-' means the leakage at VGS = 0 (ID/W@0, A/um) already exceeds that density")

    if args.plot:
        plot(tables, args.plot)
    print(f"gmid: {len(jobs)} sweeps written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
