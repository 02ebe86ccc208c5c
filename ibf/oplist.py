# Operating-point listing of every MOSFET

import argparse
import os
import re
import subprocess
import sys

from ibf.gmid import CORNERS, SimulationError, model_header, thermal_voltage

# Fail the run on these log lines
LOG_ERRORS = re.compile(
    r"transient op|no convergence|\berror\b|could not find a valid modelname|"
    r"singular matrix|timestep too small|aborted|no matching instances|"
    r"unknown subckt|unknown model",
    re.IGNORECASE,
)

ANALYSES = {
    ".op", ".tran", ".ac", ".dc", ".noise", ".tf", ".sens", ".pz", ".disto", ".four",
    ".meas", ".measure", ".print", ".plot", ".probe", ".save", ".temp", ".end",
}

DEVICE_MARK = "oplist-device"
DONE_MARK = "oplist-done"
SHOW_PARAMETERS = ("l", "w", "id", "vgs", "vds", "vdsat")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"

# ngspice cuts device names in show headers to this many characters
SHOW_NAME_WIDTH = 21


class ParseError(SimulationError):
    pass


def logical_lines(text):
    """Deck lines with '+' continuations joined to their card."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def resolve_path(path, deck_dir):
    """An include path as ngspice would find it: project root first, then beside the deck."""
    if os.path.isabs(path):
        return path if os.path.exists(path) else None
    for base in (os.getcwd(), deck_dir):
        candidate = os.path.abspath(os.path.join(base, path))
        if os.path.exists(candidate):
            return candidate
    return None


def prepare_circuit(text, deck_dir):
    """The deck's title and circuit cards, without analyses, controls or kit models."""
    lines = logical_lines(text)
    if not lines:
        raise SimulationError("empty deck")
    title, body = lines[0], []
    in_control = False
    for line in lines[1:]:
        words = line.split()
        card = words[0].lower() if words else ""

        # Drop control blocks and analyses
        if card == ".control":
            in_control = True
            continue
        if card == ".endc":
            in_control = False
            continue
        if in_control or card in ANALYSES:
            continue

        # Refuse a supply the deck sets itself
        if card == ".param" and re.search(r"\bvdd\s*=", line, re.IGNORECASE):
            raise SimulationError(f"the deck sets vdd itself: {line.strip()}")

        # Drop the deck's own kit models; make other includes absolute
        if card in (".include", ".inc", ".lib"):
            if len(words) < 2:
                raise SimulationError(f"include without a file: {line.strip()}")
            path = words[1].strip("'\"")
            if "libs.tech" in path:
                print(f"oplist: dropped the deck's kit models: {line.strip()}", flush=True)
                continue
            found = resolve_path(path, deck_dir)
            if found is None:
                raise SimulationError(f"include not found: {path}")
            line = " ".join([words[0], found] + words[2:])
        body.append(line)
    return title, body


def corner_deck(title, body, corner, control):
    spec = CORNERS[corner]
    lines = [title]
    lines += model_header(corner, with_capacitors=True)
    lines.append(f".param vdd={spec['vdd']:g}")
    lines += body
    lines.append(".control")
    lines.append("set num_threads=1")
    lines += control
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, path, what):
    with open(path, "w") as handle:
        handle.write(deck_text)
    # Run in the run folder, where BSIM4 leaves its bsim4v5.out; includes are absolute by now
    try:
        result = subprocess.run(
            ["ngspice", "-b", os.path.basename(path)], capture_output=True, text=True,
            timeout=1800, cwd=os.path.dirname(os.path.abspath(path)),
        )
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what}: ngspice timed out")
    log = result.stdout + result.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        check_log(log, what)
        raise SimulationError(f"{what}: ngspice exit {result.returncode}")
    return log


def parse_listing(text):
    """MOSFETs of an expanded listing: name and drain, gate, source, bulk nodes."""
    devices = []
    pattern = re.compile(r"^\s*\d+\s*:\s*(m\S*)\s+(.*)$", re.IGNORECASE)
    card = re.compile(r"^\s*\d+\s*:")
    title_seen = False
    for line in text.splitlines():
        # Skip the title, the first card of the listing
        if not title_seen:
            title_seen = bool(card.match(line))
            continue
        match = pattern.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        if len(fields) < 5 or "=" in "".join(fields[:5]):
            raise ParseError(f"unparsed device line: {line.strip()[:200]}")
        name = match.group(1).lower()
        drain, gate, source, bulk, model = fields[:5]
        devices.append({
            "name": name, "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model.lower(), "type": device_type(name, model),
        })
    return devices


def device_type(name, model):
    text = f"{name} {model}".lower()
    if re.search(r"pfet|pmos|plowvt|phighvt|pshort", text):
        return "pfet"
    if re.search(r"nfet|nmos|nlowvt|nhighvt|nshort", text):
        return "nfet"
    return "?"


def show_commands(devices):
    commands = ["op"]
    for device in devices:
        commands.append(f"echo {DEVICE_MARK} {device['name']}")
        commands.append(f"show {device['name']} : " + " ".join(SHOW_PARAMETERS))
    commands.append(f"echo {DONE_MARK}")
    return commands


def parse_show(text, names):
    """Values of each device's show block, in the order of names.

    Every line between the markers must be a model header, the device or
    model line, or a parameter and its number; anything else is an error.
    """
    sections = {}
    current = None
    done = False
    header = re.compile(r"^\s*[A-Za-z][\w.]*: .+$")
    value = re.compile(rf"^\s*(\w+)\s+({NUMBER})\s*$", re.IGNORECASE)
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(DEVICE_MARK + " "):
            current = stripped.split(None, 1)[1].lower()
            sections[current] = {}
            continue
        if stripped == DONE_MARK:
            done = True
            current = None
            continue
        if current is None or not stripped:
            continue
        words = stripped.split()
        if words[0] == "device" and len(words) == 2:
            shown = words[1].lower()
            if not current.startswith(shown) or len(shown) < min(len(current), SHOW_NAME_WIDTH):
                raise ParseError(f"show block of {current} names {shown}")
            sections[current]["_shown"] = shown
            continue
        if words[0] == "model" and len(words) == 2:
            sections[current]["_model"] = words[1]
            continue
        match = value.match(line)
        if match:
            sections[current][match.group(1).lower()] = float(match.group(2))
            continue
        if header.match(line) and "_shown" not in sections[current]:
            continue
        raise ParseError(f"unparsed line in the show output of {current}: {stripped}")
    if not done:
        raise ParseError("show output ends before its last device")

    # Require each device and its core values
    results = []
    for name in names:
        section = sections.get(name)
        if section is None or "_shown" not in section:
            raise ParseError(f"no show block for {name}")
        for key in ("l", "w", "id", "vgs", "vds"):
            if key not in section:
                raise ParseError(f"show block of {name} lacks {key}")
        results.append(section)
    return results


def classify(devices, values, temp_c, multiple, skip):
    """Rows of the listing, each with its flag."""
    limit = multiple * thermal_voltage(temp_c)
    skip_pattern = re.compile(skip, re.IGNORECASE) if skip else None
    rows = []
    for device, value in zip(devices, values):
        diode = device["drain"] == device["gate"]
        vgs, vds = value["vgs"], value["vds"]
        if skip_pattern and skip_pattern.search(device["name"]):
            flag = "skip"
        elif diode and abs(vgs) < limit:
            flag = f"diode |VGS|<{multiple:g}UT"
        elif not diode and abs(vds) < limit:
            flag = f"|VDS|<{multiple:g}UT"
        else:
            flag = ""
        rows.append({
            "name": device["name"], "type": device["type"], "diode": diode,
            "w_um": value["w"] * 1e6, "l_um": value["l"] * 1e6,
            "id": value["id"], "vgs": vgs, "vds": vds,
            "vdsat": value.get("vdsat"), "flag": flag,
        })
    return rows, limit


def format_rows(rows):
    width = max([len(row["name"]) for row in rows] + [8])
    lines = [
        f"{'instance':<{width}} {'type':<4} {'W_um':>7} {'L_um':>6} {'id_A':>11} "
        f"{'vgs_V':>8} {'vds_V':>8} {'vdsat_V':>8}  flag"
    ]
    for row in rows:
        vdsat = "-" if row["vdsat"] is None else f"{row['vdsat']:8.4f}"
        kind = row["type"] + ("*" if row["diode"] else "")
        lines.append(
            f"{row['name']:<{width}} {kind:<4} {row['w_um']:7.3g} {row['l_um']:6.3g} "
            f"{row['id']:11.3e} {row['vgs']:8.4f} {row['vds']:8.4f} {vdsat:>8}  {row['flag']}"
        )
    return lines


def check_log(text, what):
    for line in text.splitlines():
        if line.strip().startswith(DEVICE_MARK):
            continue
        if LOG_ERRORS.search(line):
            raise SimulationError(f"{what}: ngspice reported: {line.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.oplist", description="operating point of every MOSFET")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ut-multiple", type=float, default=5.0)
    parser.add_argument("--skip", default="sw", help="regex of instance paths excluded as switches")
    parser.add_argument("--run-dir", default=os.path.join("build", "oplist"))
    args = parser.parse_args(argv)

    try:
        with open(args.deck) as handle:
            text = handle.read()
        deck_dir = os.path.dirname(os.path.abspath(args.deck))
        title, body = prepare_circuit(text, deck_dir)
        stem = os.path.splitext(os.path.basename(args.deck))[0]
        run_dir = os.path.join(args.run_dir, f"{stem}_{args.corner}")
        os.makedirs(run_dir, exist_ok=True)

        # List the flattened devices; quit, as batch mode refuses a deck without analyses
        print(f"oplist: {args.deck} at {args.corner}: listing devices", flush=True)
        listing = run_ngspice(
            corner_deck(title, body, args.corner, ["listing e", "quit"]),
            os.path.join(run_dir, "listing.sp"), "listing",
        )
        check_log(listing, "listing")
        devices = parse_listing(listing)
        if not devices:
            raise SimulationError("no MOSFET found in the deck")

        # Solve the operating point and show each device
        print(f"oplist: operating point of {len(devices)} devices", flush=True)
        log = run_ngspice(
            corner_deck(title, body, args.corner, show_commands(devices)),
            os.path.join(run_dir, "op.sp"), "op",
        )
        check_log(log, "op")
        values = parse_show(log, [device["name"] for device in devices])
    except (SimulationError, OSError) as error:
        print(f"oplist: FAILED: {error}", file=sys.stderr)
        return 1

    temp = CORNERS[args.corner]["temp"]
    rows, limit = classify(devices, values, temp, args.ut_multiple, args.skip)
    for line in format_rows(rows):
        print(line)
    flagged = sum(1 for row in rows if row["flag"] and row["flag"] != "skip")
    skipped = sum(1 for row in rows if row["flag"] == "skip")
    print(f"oplist: limit {args.ut_multiple:g} UT = {limit * 1e3:.1f} mV at {temp:g} C; "
          f"* marks a diode-connected device; {skipped} skipped by --skip '{args.skip}'")
    print(f"oplist: {len(rows)} devices, {flagged} flagged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
