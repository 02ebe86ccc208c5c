# Always-on cells bench of the start-up trim

"""Transistor bench of ibf_trim_rail on its stand-in logic load.

Each run starts from rst_n = 0. A behavioural stand-in for the controller drives every l_ input
through 10 kOhm with 1 us edges: at vdd/2 while vddl is below 0.9 vdd, at its reset levels (0)
while lrst_n is low, and along a scripted search otherwise. The bench checks the sequences of the
plan, prints each failed check as it meets it, and ends with its figures as "name = number".

A level check allows 10 % of vdd from the rail. A glitch is a move back of more than 10 % of vdd
(120 mV at 1.2 V), within the rails, by dac4..0, trim_en, drive_hi or range within 40 us after a
header edge or after vddl passes the logic's power-good level: an intended edge may go one way, a
held level not at all. A Miller kick beyond a rail is clipped, since it moves no logic level.
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor, as_completed
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ibf.bench import BenchError, run_batch
from ibf.report import report
from ibf.waveform import WaveformError, read_table

trapezoid = getattr(np, "trapezoid", None) or np.trapz

TCK = 1 / 32768
EDGE = 1e-6
BITS = 5
RESET_CODE = 16
PIN_CODE = 5
# Cycles a trial code is held in the script (the real search holds one about 580 cycles)
CODE_CYCLES = 3
# Stand-in power-good level, of vdd
POWER_GOOD = 0.9
# A held output that moves back by more than this share of vdd has glitched
GLITCH = 0.1
# A level check allows this share of vdd from the rail
LEVEL = 0.1
# The logic's average current during a search, on top of the load's leakage
SEARCH_CURRENT = 100e-9
# The vddl level at which the rail counts as down for a rail cycle, of vdd
RAIL_DOWN = 0.85
# Time the outputs take to follow a pin or the logic, allowed before a level check
SETTLE = 20e-6
# Window of a glitch check after a rail edge
GLITCH_WINDOW = 40e-6
# Transient step limit
TMAX = 10e-6
# ngspice runs at a time, one thread each
JOBS = 2

RAIL_FILE = "ip/ibf_trim_rail.spice"
LOAD_FILE = "benches/ibf_logic_load.spice"
LOADS = {"range": "0.2p", "trim_en": "0.5p", "drive_hi": "0.2p", "done": "1p", "fault": "1p", "lrst_n": "0.5p",
         **{f"dac{k}": "0.3p" for k in range(BITS)}}
PINS = ["rst_n", "cal", "auto", "eeg", "pd"] + [f"b{k}" for k in reversed(range(BITS))]
LOGIC = [f"l_code{k}" for k in reversed(range(BITS))] + ["l_trim_en", "l_drive_hi", "l_done", "l_fault"]
OUTPUTS = [f"dac{k}" for k in reversed(range(BITS))] + ["range", "trim_en", "drive_hi", "done", "fault", "lrst_n"]
HELD = [f"dac{k}" for k in range(BITS)] + ["trim_en", "drive_hi", "range"]


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    folder: Path
    header: Path
    root: Path
    cells: Path = None

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if key not in os.environ]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        root = Path.cwd()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no such file")
        # Take the cells from signoff's netlist where it holds ibf_trim_rail (a cell of the configuration)
        if re.search(r"(?im)^\s*\.subckt\s+ibf_trim_rail\s", netlist.read_text()):
            cells = netlist
        else:
            cells = root / RAIL_FILE
            print(f"railbench: {netlist} holds no ibf_trim_rail; taking {RAIL_FILE}", flush=True)
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), root, cells)
        for path in (corner.header, corner.cells, corner.root / LOAD_FILE):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner


class Wave:
    """A 0/1 level in time, with 1 us edges."""

    def __init__(self, start=0):
        self.events = [(0.0, start)]

    def set(self, time, level):
        if time < self.events[-1][0] + EDGE:
            raise ValueError(f"event at {time * 1e6:.2f} us before the last one ends")
        self.events.append((time, level))

    def pwl(self, scale):
        points = [f"0 {scale * self.events[0][1]:g}"]
        for (time, level), (_, before) in zip(self.events[1:], self.events):
            points += [f"{time:.9g} {scale * before:g}", f"{time + EDGE:.9g} {scale * level:g}"]
        return "pwl(" + " ".join(points) + ")"


@dataclass
class Search:
    start: float
    codes: list
    final: int = None
    fault: bool = False
    slots: list = field(default_factory=list)
    done_at: float = 0.0
    end: float = 0.0
    cleared: float = 0.0
    aborted: float = None


class Run:
    """One transient: pin waves, the controller's script, and the checks made on its table."""

    def __init__(self, name, **levels):
        self.name = name
        self.pins = {pin: Wave(levels.get(pin, 0)) for pin in PINS}
        for k, bit in enumerate(code_bits(levels.get("b", PIN_CODE))):
            self.pins[f"b{k}"] = Wave(bit)
        self.script = {signal: Wave(0) for signal in LOGIC}
        self.searches = []
        self.stop = 0.0

    def code(self, time, code):
        for k, bit in enumerate(code_bits(code)):
            if self.pins[f"b{k}"].events[-1][1] != bit:
                self.pins[f"b{k}"].set(time, bit)

    def pulse(self, pin, rise, fall):
        self.pins[pin].set(rise, 1)
        self.pins[pin].set(fall, 0)

    def search(self, start, codes, final=None, fault=False):
        """Script a search from trim_en rising at start: each code for CODE_CYCLES clocks, then the end."""
        search = Search(start, codes, final, fault)
        self.script["l_trim_en"].set(start, 1)
        time = start
        for code in codes:
            self._code(time, code)
            search.slots.append((time, code))
            # Toggle drive_hi as the comparator would
            for cycle in range(1, CODE_CYCLES):
                drive = self.script["l_drive_hi"]
                drive.set(time + cycle * TCK, 1 - drive.events[-1][1])
            time += CODE_CYCLES * TCK
        if fault:
            # Raise done and fault together; trim_en falls one clock later, the code unchanged
            self.script["l_done"].set(time, 1)
            self.script["l_fault"].set(time, 1)
            search.done_at = time
            search.end = time + TCK
        else:
            # Set the final code, done one clock later, trim_en one clock after that
            self._code(time, final)
            search.slots.append((time, final))
            self.script["l_done"].set(time + TCK, 1)
            search.done_at = time + TCK
            search.end = time + 2 * TCK
        self.script["l_trim_en"].set(search.end, 0)
        if self.script["l_drive_hi"].events[-1][1]:
            self.script["l_drive_hi"].set(search.end, 0)
        # Return the script to its reset levels once the cells have reset the logic
        search.cleared = search.end + 2 * TCK
        self.clear(search.cleared)
        self.searches.append(search)
        return search

    def abort(self, time):
        """Cut the last search's script at time: the logic is held in reset from then on, as in pd."""
        for wave in self.script.values():
            wave.events = [event for event in wave.events if event[0] < time]
        search = self.searches[-1]
        search.slots = [slot for slot in search.slots if slot[0] < time]
        search.end, search.aborted = None, time
        self.clear(time + 10e-6)

    def clear(self, time):
        for signal, wave in self.script.items():
            if wave.events[-1][1]:
                wave.set(time, 0)

    def _code(self, time, code):
        for k, bit in enumerate(code_bits(code)):
            wave = self.script[f"l_code{k}"]
            if wave.events[-1][1] != bit:
                wave.set(time, bit)


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return [(code >> k) & 1 for k in range(BITS)]


def deck(corner, run):
    vdd = corner.vdd
    dut = " ".join(PINS + LOGIC + OUTPUTS[:-1] + ["vddl_cell", "lrst_n", "vdd_cell", "0"])
    lines = [f"* railbench {run.name} at {corner.name}",
             f'.include "{corner.header}"',
             "* operating point by gmin stepping: source stepping alone fails for this deck at ss_cold, and",
             "* ngspice 45 crashes in dynamic gmin stepping after noopiter",
             ".option gminsteps=10",
             f'.include "{corner.cells or corner.root / RAIL_FILE}"',
             f'.include "{corner.root / LOAD_FILE}"',
             "",
             "* supply; Vcell reads the cells and the header, Vrail the header alone",
             f"Vdd vdd 0 {vdd:g}",
             "Vcell vdd vdd_cell 0",
             f"XDUT {dut} ibf_trim_rail",
             "Vrail vddl_cell vddl 0",
             "",
             "* logic rail: the stand-in load, and the logic's average current while out of reset",
             "XLOAD vddl 0 ibf_logic_load",
             f"Bsearch vddl 0 I = {SEARCH_CURRENT:g}/(1 + exp(-(v(lrst_n) - {vdd / 2:g})/0.02))",
             "",
             "* pins through 1 kOhm"]
    for pin, wave in run.pins.items():
        lines += [f"V{pin} {pin}_src 0 {wave.pwl(vdd)}", f"R{pin} {pin}_src {pin} 1k"]
    lines += [""] + standin(run, vdd, slew=False)
    lines += ["", "* output loads"] + [f"C{name} {name} 0 {value}" for name, value in LOADS.items()]
    vectors = " ".join([f"v({name})" for name in OUTPUTS + ["vddl", "pd", "cal", "rst_n"]]
                       + ["v(xdut.hdr_g)", "v(l_done)", "i(vcell)", "i(vrail)"])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"tran 0.1u {run.stop:.9g} 0 {TMAX:g}", f"wrdata {run.name}.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def standin(run, vdd, slew=True):
    """Lines of the controller stand-in that drives every l_ input along the run's script.

    Without slew the blend drives the 10 kOhm directly: the script's own edges take 1 us, and
    only the rail's rise and fall can make one faster.
    """
    lines = ["* controller stand-in: vdd/2 below power-good, else the script times lrst_n (0 in reset); 1 us edges,",
             "* 10 kOhm; smooth in vddl, since a hard switch stalled the time step at ss_cold"]
    if slew:
        lines += [f".model edge slew(rise_slope={vdd / EDGE:g} fall_slope={vdd / EDGE:g})"]
    for signal, wave in run.script.items():
        blend = (f"V = {vdd / 2:g} + (v(lrst_n)*v(vddl)*v({signal}_s)/{vdd:g} - {vdd / 2:g})"
                 f"/(1 + exp(-(v(vddl) - {POWER_GOOD * vdd:g})/0.005))")
        lines += [f"V{signal}_s {signal}_s 0 {wave.pwl(1)}"]
        if slew:
            lines += [f"B{signal} {signal}_b 0 {blend}", f"A{signal} {signal}_b {signal}_e edge"]
        else:
            lines += [f"B{signal} {signal}_e 0 {blend}"]
        lines += [f"R{signal} {signal}_e {signal} 10k"]
    return lines


class Checks:
    """Checks on one run's table; each failure is printed as it is met."""

    def __init__(self, corner, run, table):
        self.corner = corner
        self.run = run
        self.time = table["time"]
        self.table = table
        self.failures = 0

    def v(self, name):
        key = f"v({name})" if f"v({name})" in self.table else name
        if key not in self.table:
            raise BenchError(f"{self.run.name}: no vector {name} in the table")
        return self.table[key]

    def fail(self, message):
        self.failures += 1
        print(f"railbench: FAIL {self.run.name} at {self.corner.name}: {message}", flush=True)

    def span(self, t0, t1):
        mask = (self.time >= t0) & (self.time <= t1)
        if mask.sum() < 2:
            # Widen a span narrower than two samples to the samples around it
            low = max(np.searchsorted(self.time, t0, side="right") - 1, 0)
            high = min(np.searchsorted(self.time, t1), len(self.time) - 1)
            mask = np.zeros(len(self.time), dtype=bool)
            mask[low:high + 1] = True
        return mask

    def level(self, name, level, t0, t1, what=""):
        """name stays within LEVEL of vdd from its rail through [t0, t1]."""
        values = self.v(name)[self.span(t0, t1)]
        target = level * self.corner.vdd
        worst = values[np.argmax(np.abs(values - target))]
        if abs(worst - target) > LEVEL * self.corner.vdd:
            self.fail(f"{name} reaches {worst:.3f} V between {us(t0)} and {us(t1)} us, expected {level}"
                      + (f" ({what})" if what else ""))
            return False
        return True

    def code(self, code, t0, t1, what):
        good = all([self.level(f"dac{k}", bit, t0, t1, f"dac = {code}, {what}") for k, bit in enumerate(code_bits(code))])
        return good

    def below(self, name, fraction, t0, t1, what):
        values = self.v(name)[self.span(t0, t1)]
        if values.max() > fraction * self.corner.vdd:
            self.fail(f"{name} reaches {values.max():.3f} V between {us(t0)} and {us(t1)} us, above "
                      f"{fraction:g} vdd ({what})")

    def crossing(self, name, after, rising, fraction=0.5, before=math.inf):
        """Time name first crosses fraction * vdd after `after` (and before `before`), or None."""
        values = self.v(name)
        threshold = fraction * self.corner.vdd
        mask = self.time > after
        above = values > threshold
        edges = np.nonzero(mask[1:] & ((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])))[0]
        if not edges.size:
            return None
        k = edges[0]
        t = np.interp(threshold, *(([values[k], values[k + 1]], [self.time[k], self.time[k + 1]])
                                   if rising else ([values[k + 1], values[k]], [self.time[k + 1], self.time[k]])))
        return t if t < before else None

    def monotonic(self, t0, t1, why):
        """Each held output moves one way only, within GLITCH of vdd, through [t0, t1]."""
        mask = self.span(t0, t1)
        for name in HELD:
            # Clip to the rails: a Miller kick beyond a rail reads as no logic level change
            values = np.clip(self.v(name)[mask], 0.0, self.corner.vdd)
            rise_back = np.max(np.maximum.accumulate(values) - values)
            fall_back = np.max(values - np.minimum.accumulate(values))
            if min(rise_back, fall_back) > GLITCH * self.corner.vdd:
                self.fail(f"{name} glitches by {1e3 * min(rise_back, fall_back):.0f} mV between {us(t0)} and {us(t1)} us "
                          f"({why})")

    def average(self, name, t0, t1):
        mask = self.span(t0, t1)
        return trapezoid(self.table[name][mask], self.time[mask]) / (self.time[mask][-1] - self.time[mask][0])


def us(time):
    return f"{1e6 * time:.1f}"


@dataclass
class Figures:
    failures: int = 0
    rail_rise_us: float = 0.0
    reset_release_us: float = 0.0
    release_drop_mv: float = 0.0
    header_drop_mv: float = 0.0
    glitch_windows: int = 0
    values: dict = field(default_factory=dict)


def check_common(checks, figures):
    """Checks that hold in every run: the rail edges, the logic's reset, each scripted search."""
    run, vdd = checks.run, checks.corner.vdd
    # Find the header's edges
    edges, t = [], 0.0
    while True:
        on = checks.crossing("xdut.hdr_g", t, rising=False)
        if on is None:
            break
        off = checks.crossing("xdut.hdr_g", on, rising=True)
        edges.append((on, off))
        if off is None:
            break
        t = off
    for on, off in edges:
        # Time the rail and the reset release
        release = checks.crossing("lrst_n", on, rising=True, before=off if off else math.inf)
        if release is None:
            checks.fail(f"lrst_n never rises after the header turns on at {us(on)} us")
            continue
        figures.reset_release_us = max(figures.reset_release_us, 1e6 * (release - on))
        vddl = checks.v("vddl")
        if np.interp(on, checks.time, vddl) < POWER_GOOD * vdd:
            good = checks.crossing("vddl", on, rising=True, fraction=POWER_GOOD)
            if good is not None:
                figures.rail_rise_us = max(figures.rail_rise_us, 1e6 * (good - on))
        drop = vdd - np.interp(release, checks.time, vddl)
        figures.release_drop_mv = max(figures.release_drop_mv, 1e3 * drop)
        if drop > 0.05 * vdd:
            checks.fail(f"lrst_n rises at {us(release)} us with vddl {vdd - drop:.3f} V, more than 5 % below vdd")
        # Check for glitches at the rail edges and where the rail passes the logic's power-good
        checks.monotonic(on - 2e-6, on + GLITCH_WINDOW, "header on")
        figures.glitch_windows += 1
        if off is not None:
            checks.monotonic(off - 2e-6, off + GLITCH_WINDOW, "header off")
            figures.glitch_windows += 1
        good = checks.crossing("vddl", on - 2e-6, rising=True, fraction=POWER_GOOD)
        if good is not None and good < release:
            checks.monotonic(good - 2e-6, good + GLITCH_WINDOW, "vddl through the logic's power-good, rising")
            figures.glitch_windows += 1
        if off is not None:
            gone = checks.crossing("vddl", off, rising=False, fraction=POWER_GOOD)
            if gone is not None and gone < run.stop - GLITCH_WINDOW:
                checks.monotonic(gone - 2e-6, gone + GLITCH_WINDOW, "vddl through the logic's power-good, falling")
                figures.glitch_windows += 1
    # Check the isolation while the logic is held in reset, from SETTLE after lrst_n falls
    t, intervals = 0.0, []
    while t is not None:
        fall = 0.0 if t == 0.0 and checks.v("lrst_n")[0] < 0.5 * vdd else checks.crossing("lrst_n", t, rising=False)
        if fall is None:
            break
        rise = checks.crossing("lrst_n", fall, rising=True)
        intervals.append((fall + (SETTLE if fall else 0.0), rise if rise is not None else run.stop))
        t = rise
    for fall, rise in intervals:
        if rise > fall:
            for name in ("trim_en", "drive_hi"):
                checks.level(name, 0, fall, rise, "lrst_n low")
    for search in run.searches:
        # Check the logic is out of reset a clock before its search starts
        if checks.v("lrst_n")[checks.span(search.start - TCK, search.start)].min() < (1 - LEVEL) * vdd:
            checks.fail(f"lrst_n not high a clock before the search at {us(search.start)} us")
            continue
        checks.level("done", 0, search.start - TCK, search.aborted or search.done_at, "a search runs")
        for k, (start, code) in enumerate(search.slots):
            stop = search.slots[k + 1][0] if k + 1 < len(search.slots) else (search.end or search.aborted)
            checks.code(code, start + SETTLE, stop, "trial code")
            checks.level("trim_en", 1, start + SETTLE, stop)
            middle = start + 0.5 * (stop - start)
            figures.header_drop_mv = max(figures.header_drop_mv,
                                         1e3 * (vdd - np.interp(middle, checks.time, checks.v("vddl"))))
        if search.end is None:
            continue
        # Check the end: done, trim_en, the request cleared before the script's reset
        checks.level("trim_en", 0, search.end + SETTLE, search.cleared)
        checks.level("done", 1, search.end + 0.5 * TCK, search.cleared, "done after the search")
        checks.level("lrst_n", 0, search.end + 0.5 * TCK, search.cleared, "the logic reset after done")


def simulate(corner, run):
    """Run one sequence's deck and return its table."""
    path = corner.folder / f"{run.name}.sp"
    path.write_text(deck(corner, run))
    print(f"railbench: {run.name} at {corner.name}, {1e3 * run.stop:.2f} ms", flush=True)
    run_batch(path, corner.folder / f"{run.name}.log")
    try:
        return read_table(corner.folder / f"{run.name}.txt")
    except WaveformError as error:
        raise BenchError(str(error)) from None


def check(corner, run, table, checks_for, figures):
    checks = Checks(corner, run, table)
    check_common(checks, figures)
    checks_for(checks, figures)
    figures.failures += checks.failures
    print(f"railbench: {run.name} done, {checks.failures} failed check(s)", flush=True)


def run_once(corner, run, checks_for, figures):
    check(corner, run, simulate(corner, run), checks_for, figures)


def decay_time(corner):
    """Time the stand-in load takes to pull vddl from vdd to RAIL_DOWN vdd with the header off."""
    path = corner.folder / "decay.sp"
    path.write_text("\n".join([
        f"* railbench decay at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.root / LOAD_FILE}"',
        "XLOAD vddl 0 ibf_logic_load", f".ic v(vddl)={corner.vdd:g}", ".control", "set num_threads=1",
        "tran 10u 1 0 1m uic", f"meas tran t_down when v(vddl)={RAIL_DOWN * corner.vdd:g} fall=1",
        'echo "t_down = $&t_down"', ".endc", ".end", ""]))
    values = run_batch(path, corner.folder / "decay.log")
    if "t_down" not in values:
        raise BenchError(f"{corner.folder / 'decay.log'}: vddl never falls to {RAIL_DOWN:g} vdd within 1 s")
    return values["t_down"]


START = 20e-6
BOOT = START + 2 * TCK


def sequence_hold(gap):
    """Hold the code through a rail cycle and through pd."""
    start, boot = START, BOOT
    run = Run("hold", auto=1)
    run.pins["rst_n"].set(start, 1)
    first = run.search(boot, [31, 0, 16, 8, 12, 10], final=9)
    request = first.end + gap
    run.pulse("pd", request - 250e-6, request - 100e-6)
    run.pulse("cal", request, request + 100e-6)
    second = run.search(request + 2 * TCK, [31, 0, 16, 24, 20, 22], final=22)
    run.stop = second.end + 200e-6

    def hold(checks, figures):
        checks.code(RESET_CODE, 5e-6, boot, "reset code before the first search")
        checks.code(9, first.end + SETTLE, second.start, "held through the rail cycle and pd")
        checks.below("vddl", RAIL_DOWN + 0.02, request - 20e-6, request, "the rail is down before the next request")
        checks.level("lrst_n", 0, request - 240e-6, request - 100e-6, "lrst_n low in pd")
        checks.code(22, second.end + SETTLE, run.stop, "the second search's code")
        checks.level("fault", 0, 5e-6, run.stop)
    return run, hold


def released_in_pd(name, cal_at):
    """A run with rst_n released during pd, pd released at 100 us, and a cal at cal_at that starts a
    search ending at code 9."""
    run = Run(name, auto=1, pd=1)
    run.pins["rst_n"].set(START, 1)
    run.pins["pd"].set(100e-6, 0)
    run.pulse("cal", cal_at, cal_at + 100e-6)
    return run, run.search(cal_at + 2 * TCK, [31, 0, 16, 8, 12, 10], final=9)


def sequence_fault():
    """Ignore a release of rst_n and a cal during pd; keep the code through a faulted search."""
    run, first = released_in_pd("fault", 200e-6)
    base = first.end
    run.pins["pd"].set(base + 50e-6, 1)
    run.pulse("cal", base + 100e-6, base + 150e-6)
    run.pins["cal"].set(base + 200e-6, 1)
    run.pins["pd"].set(base + 250e-6, 0)
    run.pins["cal"].set(base + 350e-6, 0)
    run.pulse("cal", base + 450e-6, base + 550e-6)
    faulted = run.search(base + 450e-6 + 2 * TCK, [31, 0], fault=True)
    run.pulse("cal", faulted.end + 200e-6, faulted.end + 300e-6)
    third = run.search(faulted.end + 200e-6 + 2 * TCK, [31, 0, 16, 24, 20, 22], final=22)
    run.stop = third.end + 200e-6

    def fault(checks, figures):
        checks.level("done", 1, 5e-6, 200e-6, "rst_n released in pd, then pd released: no request")
        checks.level("xdut.hdr_g", 1, 5e-6, 200e-6, "header off without a request")
        checks.code(RESET_CODE, 5e-6, first.start, "reset code")
        checks.level("done", 1, base + 0.5 * TCK, base + 450e-6, "cal in pd and cal held across the pd release ignored")
        checks.level("xdut.hdr_g", 1, base + 0.5 * TCK, base + 450e-6, "header off: no request")
        checks.code(9, base + SETTLE, faulted.start, "the first search's code")
        checks.level("fault", 0, faulted.start, faulted.done_at, "fault low during the search")
        checks.code(9, faulted.end + SETTLE, third.start, "the code before the faulted search")
        checks.level("fault", 1, faulted.done_at + 0.5 * TCK, faulted.end + 200e-6, "fault set by the faulted search")
        checks.level("done", 1, faulted.end + 0.5 * TCK, faulted.end + 200e-6, "done after the faulted search")
        checks.level("fault", 0, faulted.end + 200e-6 + SETTLE, run.stop, "fault cleared by the next request")
        checks.code(22, third.end + SETTLE, run.stop, "the third search's code")
    return run, fault


def sequence_eeg_auto():
    """Move the range with eeg after done; pass b with auto = 0; leave the code through a test-mode run."""
    start, boot = START, BOOT
    run = Run("eeg_auto", auto=1, eeg=1)
    run.pins["rst_n"].set(start, 1)
    first = run.search(boot, [31, 0, 16, 8, 12, 10], final=9)
    base = first.end
    run.pins["eeg"].set(base + 100e-6, 0)
    run.pins["eeg"].set(base + 200e-6, 1)
    run.pins["auto"].set(base + 300e-6, 0)
    run.code(base + 400e-6, 26)
    run.pulse("cal", base + 500e-6, base + 600e-6)
    test = run.search(base + 500e-6 + 2 * TCK, [26, 26], final=26)
    run.pins["auto"].set(test.end + 100e-6, 1)
    run.stop = test.end + 200e-6

    def eeg_auto(checks, figures):
        checks.level("range", 1, 5e-6, first.start - 2e-6, "eeg = 1 before trim mode")
        checks.level("range", 0, first.start + SETTLE, first.end, "range held in ECG in trim mode")
        checks.level("range", 1, first.end + SETTLE, base + 100e-6, "eeg = 1 after done")
        checks.level("range", 0, base + 100e-6 + SETTLE, base + 200e-6, "eeg = 0, rail down")
        checks.level("range", 1, base + 200e-6 + SETTLE, test.start, "eeg raised after done")
        checks.code(9, first.end + SETTLE, base + 300e-6, "the searched code")
        checks.code(PIN_CODE, base + 300e-6 + SETTLE, base + 400e-6, "auto = 0 passes b")
        checks.code(26, base + 400e-6 + SETTLE, test.end + 100e-6, "auto = 0 passes b, and the test-mode code")
        checks.level("range", 0, test.start + SETTLE, test.end, "range held in ECG in test mode")
        checks.code(9, test.end + 100e-6 + SETTLE, run.stop, "auto = 1 after test mode: the latched code")
    return run, eeg_auto


def sequence_pd_search():
    """Cut the rail with pd during a search; keep the request; restart the logic from reset."""
    start, boot = START, BOOT
    run = Run("pd_search", auto=1)
    run.pins["rst_n"].set(start, 1)
    cut = run.search(boot, [31, 0, 16, 8, 12, 10], final=9)
    pd_rise = boot + 4.5 * TCK
    pd_fall = pd_rise + 200e-6
    run.abort(pd_rise)
    run.pins["pd"].set(pd_rise, 1)
    run.pins["pd"].set(pd_fall, 0)
    again = run.search(pd_fall + 2 * TCK, [31, 0, 16, 8, 12, 10], final=9)
    run.stop = again.end + 200e-6

    def pd_search(checks, figures):
        checks.level("done", 0, pd_rise, pd_fall + SETTLE, "pd keeps the request")
        checks.level("xdut.hdr_g", 1, pd_rise + SETTLE, pd_fall, "pd cuts the rail")
        checks.level("lrst_n", 0, pd_rise + SETTLE, pd_fall, "logic held in reset in pd")
        checks.level("trim_en", 0, pd_rise + SETTLE, pd_fall + SETTLE, "no trim mode in pd")
        checks.code(RESET_CODE, pd_rise + SETTLE, pd_fall + 2 * TCK, "no trial code in pd")
        release = checks.crossing("lrst_n", pd_fall, rising=True)
        if release is None or release > pd_fall + TCK:
            checks.fail("lrst_n does not rise within a clock of the pd release")
        checks.code(9, again.end + SETTLE, run.stop, "the restarted search's code")
    return run, pd_search


def sequence_idle(gap):
    """Measure the idle current: rail down from the start (rst_n released in pd), then after a search."""
    run, last = released_in_pd("idle", 600e-6)
    # Wait until the load has pulled vddl below the logic's power-good level
    window = (last.end + gap, last.end + gap + 500e-6)
    run.stop = window[1] + 10e-6

    def idle(checks, figures):
        checks.below("vddl", 0.1, 100e-6, 600e-6, "the rail is down before the first request")
        checks.level("done", 1, 5e-6, 600e-6, "no request")
        figures.values["idle_pa"] = 1e12 * checks.average("i(vcell)", 400e-6, 590e-6)
        figures.values["header_off_pa"] = 1e12 * checks.average("i(vrail)", 400e-6, 590e-6)
        checks.below("vddl", POWER_GOOD, *window, "the rail is down after the search")
        figures.values["idle_after_pa"] = 1e12 * checks.average("i(vcell)", *window)
    return run, idle


def runs(gap):
    """The sequences, each a run with its own checks."""
    return [sequence_hold(gap), sequence_fault(), sequence_eeg_auto(), sequence_pd_search(), sequence_idle(gap)]


def bench(corner):
    figures = Figures()
    down = decay_time(corner)
    gap = down + 350e-6
    print(f"railbench: the load pulls vddl to {RAIL_DOWN:g} vdd in {1e3 * down:.2f} ms with the header off", flush=True)
    # Simulate two sequences at a time, one thread each; check each as it ends
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        pending = {pool.submit(simulate, corner, run): (run, checks_for) for run, checks_for in runs(gap)}
        for future in as_completed(pending):
            run, checks_for = pending[future]
            check(corner, run, future.result(), checks_for, figures)
    for key in ("idle_pa", "header_off_pa"):
        if not figures.values.get(key, -1) >= 0:
            raise BenchError(f"{key} not measured or negative: {figures.values.get(key)}")
    return {"failures": figures.failures, "idle_pa": figures.values["idle_pa"],
            "header_off_pa": figures.values["header_off_pa"], "rail_rise_us": figures.rail_rise_us,
            "reset_release_us": figures.reset_release_us, "idle_after_pa": figures.values["idle_after_pa"],
            "release_drop_mv": figures.release_drop_mv, "header_drop_mv": figures.header_drop_mv,
            "glitch_windows": figures.glitch_windows, "rail_down_ms": 1e3 * down}


def plot(table_path, png_path):
    """Draw a run's table: the rail, the logic's reset, trim_en, done, fault and the DAC code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        table = read_table(table_path)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    time = 1e3 * table["time"]
    vdd = table["v(vddl)"].max()
    code = sum((table[f"v(dac{k})"] > vdd / 2) * (1 << k) for k in range(BITS))
    rows = [("vddl", "v(vddl)"), ("lrst_n", "v(lrst_n)"), ("trim_en", "v(trim_en)"), ("done", "v(done)"),
            ("fault", "v(fault)"), ("cal", "v(cal)"), ("pd", "v(pd)")]
    figure, axes = plt.subplots(len(rows) + 1, 1, sharex=True, figsize=(7, 6.5))
    for axis, (label, key) in zip(axes, rows):
        axis.plot(time, table[key], lw=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_yticks([0, round(vdd, 1)])
    axes[-1].step(time, code, where="post", lw=1)
    axes[-1].set_ylabel("dac code", rotation=0, ha="right", va="center")
    axes[-1].set_yticks([0, 16, 31])
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle(f"ibf_trim_rail: {Path(table_path).stem} run at {Path(table_path).parent.name}")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)
    print(f"railbench: wrote {png_path}")
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.railbench", description=__doc__.splitlines()[0])
    parser.add_argument("--plot", nargs=2, metavar=("TABLE", "PNG"), help="draw a finished run's table and stop")
    args = parser.parse_args(argv)
    if args.plot:
        return report("railbench", lambda: plot(*args.plot), (BenchError, OSError))
    return report("railbench", lambda: bench(Corner.from_environment()), (BenchError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
