# Logic benches of the start-up trim controller

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ibf.report import report

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rtl/ibf_trim_ctrl.sv"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
MIN_DIES = 40

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class LogicBenchError(RuntimeError):
    """A compile or a run that failed, or an output without the figures it must hold."""


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    figures: tuple


BENCHES = {
    "sv": Bench("ibf_trim_ctrl_tb",
                ("rtl/tb/ibf_trim_osc_model.sv", "rtl/tb/ibf_trim_rail_model.sv", "rtl/tb/ibf_trim_ctrl_tb.sv"),
                ("failures", "cases", "dies", "worst_code_lsb", "worst_fc_pct", "search_cycles")),
    "reset": Bench("ibf_trim_ctrl_reset_tb", ("rtl/tb/ibf_trim_ctrl_reset_tb.sv",), ("unknown_outputs", "wrong_levels")),
}


def kit_models():
    """The kit's Verilog models, used where they lie."""
    if "PDK_ROOT" not in os.environ:
        raise LogicBenchError("PDK_ROOT unset: the kit's cell models are needed for the clock gate")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicBenchError(f"{path}: no such file")
    return paths


def parse_figures(text, expected):
    """The figures `name = number` of a bench's output; every expected one, once, as a number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise LogicBenchError(f"unreadable figure: {line.strip()!r}")
        if name in figures:
            raise LogicBenchError(f"figure {name} printed twice")
        figures[name] = float(value)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise LogicBenchError(f"output ends without {', '.join(missing)}")
    return figures


def check_sv_figures(figures):
    """Refuse a run of the SV bench that judged nothing."""
    if figures["cases"] < 1:
        raise LogicBenchError("the bench ran no case")
    if figures["dies"] < MIN_DIES:
        raise LogicBenchError(f"{figures['dies']:g} dies, at least {MIN_DIES} needed")
    return figures


def run(command, log_path, echo):
    """Run a tool, keep its whole output in log_path, and echo the lines that echo() lets through."""
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LogicBenchError(f"{command[0]} not found: {error}") from error
    lines = []
    with open(log_path, "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if echo(line):
                print(line, end="", flush=True)
    process.wait()
    text = "".join(lines)
    if process.returncode != 0:
        tail = "".join(lines[-8:]).rstrip()
        raise LogicBenchError(f"{command[0]} exit {process.returncode} ({log_path}):\n{tail}")
    return text


def run_bench(name, design=DESIGN, out=None):
    """Compile a bench with Icarus and run it; return its figures."""
    bench = BENCHES[name]
    folder = Path(out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / design] + [ROOT / path for path in bench.sources]
    for path in sources:
        if not path.is_file():
            raise LogicBenchError(f"{path}: no such file")
    binary = folder / f"{bench.top}.vvp"

    # Compile
    print(f"logicbench: compiling {bench.top} with {design}", flush=True)
    run(["iverilog", "-g2012", *DEFINES, "-s", bench.top, "-o", str(binary),
         *[str(path) for path in sources], *[str(path) for path in kit_models()]],
        folder / f"{bench.top}.compile.log", lambda line: "error" in line.lower())

    # Run, echoing progress; the figures are printed once, at the end
    print(f"logicbench: running {bench.top}", flush=True)
    text = run(["vvp", "-n", str(binary)], folder / f"{bench.top}.log",
               lambda line: not FIGURE.match(line) or "FAIL" in line)
    figures = parse_figures(text, bench.figures)
    return check_sv_figures(figures) if name == "sv" else figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.logicbench", description="Logic benches of ibf_trim_ctrl")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--design", default=DESIGN, help="controller source (a synthesised netlist for a gate-level run)")
    parser.add_argument("--out", help="folder for the compiled bench and its logs (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    return report(f"logicbench: {args.bench}", lambda: run_bench(args.bench, args.design, args.out),
                  (LogicBenchError, OSError))


if __name__ == "__main__":
    sys.exit(main())
