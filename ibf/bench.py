# Filter command benches

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ibf import measure, trim
from ibf.report import report
from ibf.waveform import read_table

TARGET_HZ = 150.0
VCM = 0.45
IREF0 = 0.7e-9
MID_CODE = 16
TRIM_TEMP = 27.0
TONE_REF_HZ = 10.0
TONE_HZ = 150.0
REPEAT_TOLERANCE = 1e-4
SWEEP_SPAN = (1.0, 2000.0)
CAPS_FILE = "ip/ibf_caps.spice"
FILTER_FILE = "ip/ibf_filter.spice"
LOGIC_FILES = ("benches/ibf_logic_load.spice", "benches/ibf_logic_idle.spice")
FILTER_INSTANCE = ("XDUT vin vout vcm iref b4 b3 b2 b1 b0 pd eeg auto cal rst_n done fault vddl lrst_n cmp\n"
                   "+ lc4 lc3 lc2 lc1 lc0 lte ldh ldn lft vdd 0 ibf_filter")
TRAN_STEP = 20e-6

# Lines of a log that void a run
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|transient op|no convergence|timestep too small|"
                        r"singular matrix|simulation\(s\) aborted|could not find a valid modelname|"
                        r"unable to open|undefined parameter", re.I | re.M)
# A rejected time step behind a d_cosim event: Icarus cannot step back, so its events stand a few
# ns early. Tolerated up to TIME_REVERSAL_MAX_S, a thousandth of the controller's 30.5 us clock.
TIME_REVERSAL = re.compile(r"error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in icarus shim vpi", re.I)
TIME_REVERSAL_MAX_S = 30e-9
LOG_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or printed less than the bench needs."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    root: Path
    filter_file: Path
    step: float

    @classmethod
    def from_environment(cls, filter_file=FILTER_FILE, step=TRAN_STEP):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if key not in os.environ]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd(),
                     Path.cwd() / filter_file, step)
        for path in (corner.header, corner.netlist, corner.filter_file):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner


def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def stimulus(corner, code, source, pd="0", eeg="0"):
    """The filter with its bench sources: vin and vcm through 10 kOhm, pins through 1 kOhm.

    The start-up trim rests: rst_n is held low, so both latches stay in reset and the rail of
    the controller stays cut, and auto = 0 puts b[4:0] on the DAC.
    """
    return supplies(corner, code, pd, eeg) + f"""{source}
Rsig sig vin 10k
Vcmsrc cmsrc 0 {VCM}
Rcm cmsrc vcm 10k
Vrst rsts 0 0
Vcal cals 0 0
Vauto autos 0 0
Rrst rsts rst_n 1k
Rcal cals cal 1k
Rauto autos auto 1k
XLOGIC vddl lc4 lc3 lc2 lc1 lc0 lte ldh ldn lft 0 ibf_logic_idle
{FILTER_INSTANCE}
Cload vout 0 0.5p
"""


def supplies(corner, code, pd="0", eeg="0"):
    """Supply, PTAT reference, and the trim bits, pd and eeg through 1 kOhm.

    pd and eeg are source values: a level in volts or a pwl(...) waveform; pd may also be a
    behavioural source, "v = ...", that a bench sequencer drives.
    """
    levels = [f"{corner.vdd * bit:g}" for bit in bits(code)]
    pd_source = f"Bpd pds 0 {pd}" if pd.replace(" ", "").startswith("v=") else f"Vpd pds 0 {pd}"
    return f"""
.param vcm={VCM} iref0={IREF0}
Vdd vdd 0 {corner.vdd:g}
Bref 0 iref i = iref0*(temper + 273.15)/300.15
Vb4 b4s 0 {levels[0]}
Vb3 b3s 0 {levels[1]}
Vb2 b2s 0 {levels[2]}
Vb1 b1s 0 {levels[3]}
Vb0 b0s 0 {levels[4]}
{pd_source}
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Rpd pds pd 1k
Veeg eegs 0 {eeg}
Reeg eegs eeg 1k
"""


def alter_code(corner, code):
    return [f"alter vb{bit} dc={corner.vdd * level:g}" for bit, level in zip((4, 3, 2, 1, 0), bits(code))]


def write_deck(corner, name, body, control=(), temp=None):
    """A deck from the corner's header and netlist, with the filter and its bench around it."""
    header = corner.header.read_text()
    if temp is not None:
        header, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
        if count != 1:
            raise BenchError(f"{corner.header}: expected one .temp line, found {count}")
    header_path = corner.folder / f"{name}.header.spice"
    header_path.write_text(header)
    includes = [header_path, corner.netlist, corner.root / CAPS_FILE, corner.filter_file,
                *(corner.root / path for path in LOGIC_FILES)]
    deck = [f"* {name} at {corner.name}"] + [f'.include "{path}"' for path in includes] + [body]

    # Factor with Sparse 1.3 for a noise analysis, which ngspice's KLU does not run
    if any(line.lstrip().startswith("noise ") for line in control):
        deck += [".option sparse"]
    if control:
        deck += [".control", "set num_threads=1", *control, ".endc"]
    deck_path = corner.folder / f"{name}.sp"
    deck_path.write_text("\n".join(deck + [".end", ""]))
    return deck_path


def check_log(text, source, returncode=0):
    failures, reversals = [], []
    for line in text.splitlines():
        reversal = TIME_REVERSAL.search(line)
        if reversal and float(reversal[1]) - float(reversal[2]) <= TIME_REVERSAL_MAX_S:
            reversals.append(float(reversal[1]) - float(reversal[2]))
        elif LOG_ERRORS.search(line):
            failures.append(line)
    if returncode != 0 or failures:
        raise BenchError(f"{source}: ngspice exit {returncode}: {'; '.join(failures[:5]) or 'no message'}")
    if reversals:
        print(f"bench: note: {source}: ngspice stepped back behind the controller's co-simulation "
              f"{len(reversals)} time(s), at most {max(reversals) * 1e9:.3g} ns", flush=True)


def run_deck(corner, name, body, control, temp=None):
    """Run a batch deck and return the values it printed."""
    deck_path = write_deck(corner, name, body, control, temp)
    log_path = corner.folder / f"{name}.log"
    print(f"bench: {name} at {corner.name}" + (f", {temp:g} C" if temp is not None else ""), flush=True)
    return run_batch(deck_path, log_path)


def run_batch(deck_path, log_path):
    """Run ngspice in batch mode on a deck; check its messages and return the values it printed.

    Messages (stderr) go to a file of their own: written to the same file, they can split a
    printed value in two.
    """
    error_path = log_path.with_suffix(".err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log, stderr=errors,
                                stdin=subprocess.DEVNULL)
    text = log_path.read_text()
    check_log(text + error_path.read_text(), log_path, result.returncode)
    return {key.lower(): float(number) for key, number in LOG_VALUE.findall(text)}


class Session:
    """One ngspice process in pipe mode: one die, driven command by command."""

    def __init__(self, corner, name, body, temp=None):
        deck_path = write_deck(corner, name, body, temp=temp)
        self.log_path = corner.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.count = 0
        print(f"bench: {name} session at {corner.name}" + (f", {temp:g} C" if temp is not None else ""),
              flush=True)
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck_path.name], cwd=corner.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, *commands):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"endofstep{self.count}"
        self.process.stdin.write("\n".join(commands + (f"echo {marker}",)) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise BenchError(f"{self.log_path}: ngspice ended during: {'; '.join(commands)}")
        text = "".join(lines)
        check_log(text, self.log_path)
        return {key.lower(): float(number) for key, number in LOG_VALUE.findall(text)}

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise BenchError(f"{self.log_path}: ngspice exit {self.process.returncode}")


def value(values, key, log):
    if key not in values:
        raise BenchError(f"{log}: the simulation printed no {key}")
    return values[key]


@dataclass(frozen=True)
class Trim:
    code: int
    fc_hz: float
    fc_tone_hz: float
    fc_untrimmed_hz: float
    search: trim.TrimResult
    out_of_range: bool = False


def sweep_commands(name):
    return ["ac dec 100 1 2k", "let gain = abs(v(vout))", f"wrdata {name}.txt gain"]


def sweep_cutoff_hz(path):
    table = read_table(path, ["gain"])
    frequency = next(iter(table.values())).real
    return measure.cutoff_hz(frequency, np.abs(table["gain"]), span=SWEEP_SPAN)


def production_trim(corner, temp=TRIM_TEMP):
    """Closed-loop trim from two tones, each code measured as the search asks for it.

    One ngspice process holds the die: codes change by alter on the bit sources, never by a
    reset, and the first code is measured again at the end to prove that the draw held.
    """
    # Solve each operating point by source stepping: the same solution, three times faster than gmin
    # stepping on this circuit (doc/notes/ngspice-op-source-stepping.md)
    body = stimulus(corner, MID_CODE, f"Vsig sig 0 {VCM} ac 1") + ".option noopiter gminsteps=0\n"
    session = Session(corner, "trim", body, temp=temp)
    session.run("set wr_singlescale", "set wr_vecnames")
    order = []

    def tone_cutoff(code):
        order.append(code)
        # ngspice's lin sweep of 2 points gives 1: take 3 and use the ends
        values = session.run(*alter_code(corner, code), f"ac lin 3 {TONE_REF_HZ:g} {TONE_HZ:g}",
                             "let tone = abs(v(vout))", "let tone_ref = tone[0]", "let tone_top = tone[2]",
                             "print tone_ref tone_top")
        try:
            return measure.fc_from_tone(TONE_REF_HZ, value(values, "tone_ref", session.log_path),
                                        TONE_HZ, value(values, "tone_top", session.log_path))
        except measure.ToneNotAttenuated as error:
            # Take a tone lifted by peaking as a cutoff above the tones' reach
            print(f"bench: code {code}: {error}; its cutoff lies above the tones' reach", flush=True)
            return math.inf

    def sweep_cutoff(code):
        session.run(*alter_code(corner, code), *sweep_commands(f"sweep_{code}"))
        return sweep_cutoff_hz(corner.folder / f"sweep_{code}.txt")

    # Search on measured tones; a die out of range is measured at the end code it stopped at
    out_of_range = False
    try:
        result = trim.search(tone_cutoff, TARGET_HZ)
    except trim.TrimOutOfRange as error:
        print(f"bench: out of range: {error}; measuring code {error.code}", flush=True)
        result = trim.TrimResult(code=error.code, fc_hz=error.fc_hz, measured=error.measured)
        out_of_range = True
    print(f"bench: trim code {result.code} after {result.measurements} tone measurements: "
          + ", ".join(f"{code}:{fc:.2f}" for code, fc in result.measured.items()), flush=True)

    # Repeat the first code
    first = order[0]
    again = tone_cutoff(first)
    if abs(again / result.measured[first] - 1) > REPEAT_TOLERANCE:
        raise BenchError(f"code {first} read {result.measured[first]:.4f} Hz first and {again:.4f} Hz last: "
                         "the die changed during the search")

    # Fine sweeps at the trimmed and the mid code
    trimmed = sweep_cutoff(result.code)
    untrimmed = sweep_cutoff(MID_CODE)
    session.close()
    return Trim(result.code, trimmed, result.fc_hz, untrimmed, result, out_of_range)


def fine_cutoff(corner, code, temp, name):
    control = ["set wr_singlescale", "set wr_vecnames", *sweep_commands(name)]
    run_deck(corner, name, stimulus(corner, code, f"Vsig sig 0 {VCM} ac 1"), control, temp=temp)
    return sweep_cutoff_hz(corner.folder / f"{name}.txt")


def bench_trim(corner):
    result = production_trim(corner)
    error_untrimmed = 100.0 * (result.fc_untrimmed_hz / TARGET_HZ - 1)
    figures = {"fc_hz": result.fc_hz, "code": result.code, "out_of_range": int(result.out_of_range),
               "fc_tone_hz": result.fc_tone_hz, "fc_untrimmed_hz": result.fc_untrimmed_hz,
               "err_untrimmed_pct": error_untrimmed}

    # Print the ends where the tones reach them
    for code in (0, 31):
        if math.isfinite(result.search.measured[code]):
            figures[f"fc_code{code}_tone_hz"] = result.search.measured[code]
    return figures


def bench_tempco(corner):
    result = production_trim(corner)
    figures = {"code": result.code, "fc27_hz": result.fc_hz}
    drift = 0.0
    for temp in (0.0, 70.0):
        fc = fine_cutoff(corner, result.code, temp, f"tempco_{temp:g}")
        figures[f"fc{temp:g}_hz"] = fc
        drift = max(drift, abs(fc / result.fc_hz - 1) * 100.0)
    figures["drift_pct"] = drift
    return figures


# Function record: power-on start, pd released at 1 ms, tones from whole periods after settling
FUNCTION_SIGNAL_MV = 30.0
FUNCTION_INTERFERER_MV = 3.0
FUNCTION_RELEASE_S = 1e-3
FUNCTION_WINDOW = (0.1, 0.3)


def bench_function(corner):
    result = production_trim(corner)
    source = (f"Vsig1 sig1 0 sin({VCM} {FUNCTION_SIGNAL_MV * 1e-3:g} {TONE_REF_HZ:g})\n"
              f"Vsig2 sig sig1 sin(0 {FUNCTION_INTERFERER_MV * 1e-3:g} 300)")
    pd = pd_pulse(corner, 0, FUNCTION_RELEASE_S)
    stop = FUNCTION_WINDOW[1]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {corner.step:g} {stop:g} 0 {corner.step:g} uic",
               "wrdata function.txt v(vin) v(vout)"]
    body = stimulus(corner, result.code, source, pd=pd) + power_on(0.0)
    run_deck(corner, "function", body, control)
    table = read_table(corner.folder / "function.txt", ["v(vin)", "v(vout)"], repeated_times=True)
    time = table["time"]
    start, stop = FUNCTION_WINDOW
    vin = measure.tone_amplitudes(time, table["v(vin)"], [TONE_REF_HZ, 300.0], start, stop)
    vout = measure.tone_amplitudes(time, table["v(vout)"], [TONE_REF_HZ, 300.0], start, stop)
    gain10 = 20 * math.log10(vout[0] / vin[0])
    gain300 = 20 * math.log10(vout[1] / vin[1])
    return {"code": result.code, "rejection_db": gain10 - gain300, "gain10_db": gain10, "gain300_db": gain300}


# Start-up records: settled within 1 mV of the level at the end of the record
STARTUP_STOP_S = 80e-3
STARTUP_BAND_V = 1e-3
STARTUP_PD_S = (1e-4, 10e-3)
POWER_ON_RELEASE_S = 1e-3
VBP_SHARE = 0.99


def pd_pulse(corner, start, stop):
    if start == 0:
        return f"pwl(0 {corner.vdd:g} {stop:g} {corner.vdd:g} {stop + 1e-6:g} 0)"
    return f"pwl(0 0 {start:g} 0 {start + 1e-6:g} {corner.vdd:g} {stop:g} {corner.vdd:g} {stop + 1e-6:g} 0)"


def power_on(volts):
    """Initial conditions of a power-on start: V1 to V3 at volts, every other node at 0 V."""
    return "\n.ic " + " ".join(f"v(xdut.{node})={volts:g}" for node in ("v1", "v2", "vout")) + "\n"


def settle_time(time, value, release, band, what="the output"):
    """Time from release until the record stays within band of its final level."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    last = time[outside[-1] + 1] if outside.size else time[0]
    if time[-1] - last < 0.2 * (time[-1] - release):
        raise BenchError(f"not settled: {what} left the {band * 1e3:g} mV band at {last * 1e3:.2f} ms "
                         f"of a {time[-1] * 1e3:.0f} ms record")
    return max(0.0, last - release)


def checked_record(time, value, what):
    """time and value as arrays, refusing a garbled record: unequal lengths, values that are not
    numbers, or time that does not increase."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise BenchError(f"{what} record of {value.size} values against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError(f"{what} record holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{what} record: time does not increase")
    return time, value


def vbp_settle_time(time, vbp, vdd, release, stop, share=VBP_SHARE):
    """Time from release until vbp stays within (1 - share) of its final level below vdd.

    The level is vdd - vbp, the gate drive of the bias master and of every tail: it starts near
    0 V in power-down, so the band is also (1 - share) of the step. The record must run to stop,
    since its last sample stands for the final level.
    """
    time, vbp = checked_record(time, vbp, "vbp")

    # Refuse a cut record
    if time[-1] < stop * (1 - 1e-6) or time[0] > release:
        raise BenchError(f"vbp record runs from {time[0] * 1e3:g} to {time[-1] * 1e3:g} ms, "
                         f"not from before the release at {release * 1e3:g} ms to {stop * 1e3:g} ms")

    # Settle the gate drive within its band
    drive = vdd - vbp
    final = drive[-1]
    if not final > 0:
        raise BenchError(f"vbp ends at {vbp[-1]:.4g} V, not below vdd = {vdd:g} V: the bias did not start")
    return settle_time(time, drive, release, (1 - share) * final, "vbp")


def bench_startup(corner):
    """Release of pd after a completed search with auto = 1, and power-on starts with V1 to V3 at 0
    and at vdd.

    The search is the controller stand-in's, from the release of rst_n to code 16; pd rises 2 ms
    after done and is released 10 ms later, and the record stops 70 ms after the release. The
    autotrim bench makes the same release after a search of the controller itself.
    The power-on starts hold rst_n low (pin code 16 on the DAC) and release pd at 1 ms. The
    power-down operating point itself does not converge at ss_cold with gmin = 1e-15 (its nodes
    are held only by leakage), so the power-down state is reached by a transient instead.
    """
    figures = {}
    vbp_settle = []

    # Release pd after a completed search of the controller stand-in
    table, release = startup_after_standin(corner, "startup_search")
    time = table["time"].real
    figures["settle_search_ms"] = 1e3 * settle_time(time, table["v(vout)"].real, release, STARTUP_BAND_V)
    vbp_settle.append(1e3 * vbp_settle_time(time, table["v(xdut.vbp)"].real, corner.vdd, release, time[-1]))

    # Start from power-on, V1 to V3 at 0 and at vdd
    cases = {"low": (pd_pulse(corner, 0, POWER_ON_RELEASE_S), power_on(0.0), POWER_ON_RELEASE_S, "uic"),
             "high": (pd_pulse(corner, 0, POWER_ON_RELEASE_S), power_on(corner.vdd), POWER_ON_RELEASE_S,
                      "uic")}
    for case, (pd, initial, release, mode) in cases.items():
        body = stimulus(corner, MID_CODE, f"Vsig sig 0 {VCM}", pd=pd) + initial
        name = f"startup_{case}"
        control = ["set wr_singlescale", "set wr_vecnames",
                   f"tran {corner.step:g} {STARTUP_STOP_S:g} 0 {corner.step:g} {mode}".strip(),
                   f"wrdata {name}.txt v(vout) v(xdut.vbp)"]
        run_deck(corner, name, body, control)
        table = read_table(corner.folder / f"{name}.txt", ["v(vout)", "v(xdut.vbp)"], repeated_times=True)
        figures[f"settle_{case}_ms"] = 1e3 * settle_time(table["time"], table["v(vout)"].real, release,
                                                         STARTUP_BAND_V)
        vbp_settle.append(1e3 * vbp_settle_time(table["time"].real, table["v(xdut.vbp)"].real, corner.vdd,
                                                release, STARTUP_STOP_S))
    figures["settle_ms"] = max(figures[key] for key in ("settle_search_ms", "settle_low_ms", "settle_high_ms"))

    # Add the bias settling (R4.4), the slowest of the three releases
    figures["vbp_settle_ms"] = max(vbp_settle)
    return figures


# Sequencer of the release after a search: a timer that starts when done rises, pd raised at
# AFTER_DONE_PD_S on it and released AFTER_DONE_PD_HOLD_S later, the record cut AFTER_RELEASE_S after
AFTER_DONE_PD_S = 2e-3
AFTER_DONE_PD_HOLD_S = 10e-3
AFTER_RELEASE_S = 70e-3
SEQUENCER_EDGE_S = 2e-6


# Search of the controller stand-in: trim_en rises STANDIN_START_S after the release of rst_n with
# the final code MID_CODE, done a clock later. It runs no trial codes: each toggle of drive_hi costs
# about a thousand time points of the whole filter.
STANDIN_START_S = 0.5e-3


def startup_after_standin(corner, name):
    """A search of the controller stand-in with auto = 1, ending at MID_CODE, then a pd pulse; the
    record and the release.

    The stand-in (the rail bench's, without its slew limiters, which cost some eight times the
    time points on the whole filter) drives the l_ inputs of the always-on cells along a script,
    gated by vddl and lrst_n as the controller's outputs are: the code latch, the request latch and
    the rail see a whole search, the oscillator does not run. The autotrim bench releases pd after
    a search of the controller itself.
    """
    from ibf import autotrim, railbench
    vdd = corner.vdd
    script = railbench.Run(name, auto=1)
    search = script.search(autotrim.RELEASE_S + STANDIN_START_S, [], final=MID_CODE)
    rise = search.done_at + AFTER_DONE_PD_S
    release = rise + AFTER_DONE_PD_HOLD_S
    stop = release + AFTER_RELEASE_S
    pd = f"pwl(0 0 {rise:g} 0 {rise + 1e-6:g} {vdd:g} {release:g} {vdd:g} {release + 1e-6:g} 0)"
    body = supplies(corner, MID_CODE, pd) + f"""Vsig sig 0 {VCM}
Rsig sig vin 10k
Vcmsrc cmsrc 0 {VCM}
Rcm cmsrc vcm 10k
"""
    body += autotrim.pin("rst_n", autotrim.release(corner), corner) + autotrim.pin("cal", "0", corner)
    body += autotrim.pin("auto", f"{vdd:g}", corner)
    instance = FILTER_INSTANCE.replace("lc4 lc3 lc2 lc1 lc0 lte ldh ldn lft", " ".join(railbench.LOGIC))
    body += "\n".join(["XLOAD vddl 0 ibf_logic_load", *railbench.standin(script, vdd, slew=False), instance,
                       "Cload vout 0 0.5p", ""])
    nodes = ["vout", "xdut.vbp", "done", "xdut.dac4", "xdut.dac3", "xdut.dac2", "xdut.dac1", "xdut.dac0"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {corner.step:g} {stop:g} 0 {corner.step:g}",
               f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes)]
    run_deck(corner, name, body, control)
    table = read_table(corner.folder / f"{name}.txt", [f"v({node})" for node in nodes], repeated_times=True)
    code = autotrim.bits_at_end(table, [f"xdut.dac{bit}" for bit in (4, 3, 2, 1, 0)], vdd, "code")
    if code != MID_CODE:
        raise BenchError(f"{name}: the DAC ends at code {code}, not at the stand-in's {MID_CODE}")
    done = table["v(done)"].real
    time = table["time"].real
    if done[np.searchsorted(time, rise)] < vdd / 2:
        raise BenchError(f"{name}: done is low when pd rises: the stand-in's search did not end")
    return table, release


def startup_after_search(corner, name, eeg="0", t_code=None):
    """A search with auto = 1 and target t_code (the nominal one if None), then a pd pulse; the
    record and the release.

    The timer node counts seconds (1 nA into 1 nF) from the first rise of done after the release of
    rst_n; done stays high through pd, which cuts no request once the search is over. 1 TOhm gives
    the node its operating point and loses 0.01 % of the count.
    """
    from ibf import autotrim
    vdd = corner.vdd
    start, stop = AFTER_DONE_PD_S, AFTER_DONE_PD_S + AFTER_DONE_PD_HOLD_S
    edge = SEQUENCER_EDGE_S
    timer = f"""
* bench sequencer: a timer from done, and pd from the timer
Btimer 0 timer i = (time > {2 * autotrim.RELEASE_S:g} && v(done) > {vdd / 2:g}) ? 1n : 0
Ctimer timer 0 1n
Rtimer timer 0 1T
"""
    pd = (f"v = {vdd:g}*(0.5 + 0.5*tanh((v(timer) - {start:g})/{edge:g}))"
          f"*(0.5 - 0.5*tanh((v(timer) - {stop:g})/{edge:g}))")
    target = autotrim.T_NOMINAL if t_code is None else t_code
    search = autotrim.run_search(corner, target, name, pd=pd, extra=timer,
                                 stop=autotrim.SEARCH_STOP_S + stop + AFTER_RELEASE_S,
                                 control_extra=[f"stop when v(timer) > {stop + AFTER_RELEASE_S:g}"],
                                 saved=["vout", "xdut.vbp", "pd"], eeg=eeg)
    table = search.record
    time, level = table["time"].real, table["v(pd)"].real
    raised = np.nonzero(level > vdd / 2)[0]
    if not raised.size:
        raise BenchError(f"{name}: pd was never raised after the search")
    falls = np.nonzero((time > time[raised[0]]) & (level < vdd / 2))[0]
    if not falls.size:
        raise BenchError(f"{name}: pd was not released within the record")
    if time[raised[0]] < autotrim.RELEASE_S + search.search_s:
        raise BenchError(f"{name}: pd rose at {time[raised[0]] * 1e3:.2f} ms, before the search ended")
    return search, float(time[falls[0]])


# EEG range at the ECG trim code: a 20 Hz, 30 mV tone at the input, eeg raised at 50 ms and dropped
# at 250 ms, each level held 200 ms: the 100 ms settling budget and two tone periods
EEG_TONE_HZ = 20.0
EEG_TONE_MV = 30.0
EEG_RAISE_S = 50e-3
EEG_DROP_S = 250e-3
EEG_STOP_S = 450e-3
EEG_EDGE_S = 1e-6
EEG_BAND_V = 1e-3
# Fixed tmax of the toggle record: 500 points a tone period
EEG_TMAX_S = 100e-6
# Least ratio of the supply current in ECG to that in EEG for a toggle that took (about 3 by design)
EEG_CURRENT_RATIO_MIN = 2.0


def eeg_toggle(corner):
    """eeg low, raised at EEG_RAISE_S and dropped at EEG_DROP_S, with 1 us edges."""
    high = f"{corner.vdd:g}"
    return (f"pwl(0 0 {EEG_RAISE_S:g} 0 {EEG_RAISE_S + EEG_EDGE_S:g} {high} {EEG_DROP_S:g} {high} "
            f"{EEG_DROP_S + EEG_EDGE_S:g} 0)")


def periodic_settling(time, value, edge, stop, period, band):
    """Time from edge until value stays within band of its own last period, and the largest departure.

    The last period before stop stands for the settled response; the one before it must agree with
    it within band/2, or the record is still moving and the settling time would mean nothing.
    """
    last = stop - period
    if last - period < edge:
        raise BenchError(f"{(stop - edge) * 1e3:g} ms after the edge hold fewer than two periods of "
                         f"{period * 1e3:g} ms")
    grid = np.arange(edge, stop, period / 500)
    wave = np.interp(grid, time, value)
    reference = np.interp(last + np.mod(grid - last, period), time, value)
    departure = np.abs(wave - reference)

    # Refuse a record whose last two periods differ
    previous = (grid >= last - period) & (grid < last)
    if np.max(departure[previous]) > band / 2:
        raise BenchError(f"still moving at the end: its last two periods differ by "
                         f"{np.max(departure[previous]) * 1e3:.3g} mV")

    # Time the last departure beyond the band
    outside = np.nonzero(departure > band)[0]
    settle = grid[outside[-1]] - edge if outside.size else 0.0
    return settle, float(np.max(departure))


def toggle_settling(time, vout, raise_s=EEG_RAISE_S, drop_s=EEG_DROP_S, stop_s=EEG_STOP_S,
                    period=1 / EEG_TONE_HZ, band=EEG_BAND_V):
    """Settling of vout after each edge of eeg, in s, and its largest departure, in V.

    vout carries a tone of the given period. Each direction is timed from its edge until vout stays
    within band of its settled response in the new range, which is the last tone period before the
    next edge (or the end of the record).
    """
    time, vout = checked_record(time, vout, "toggle")

    # Refuse a cut record
    if not 0 < raise_s < drop_s < stop_s:
        raise BenchError(f"edges at {raise_s:g} and {drop_s:g} s do not fall in order before {stop_s:g} s")
    if time[0] > 0 or time[-1] < stop_s * (1 - 1e-6):
        raise BenchError(f"toggle record runs from {time[0] * 1e3:g} to {time[-1] * 1e3:g} ms, "
                         f"not from 0 to {stop_s * 1e3:g} ms")

    # Time each direction against its own settled response
    into, into_departure = periodic_settling(time, vout, raise_s, drop_s, period, band)
    back, back_departure = periodic_settling(time, vout, drop_s, stop_s, period, band)
    return {"settle_to_eeg_s": into, "settle_to_ecg_s": back, "excursion_v": max(into_departure, back_departure)}


def range_current_ratio(time, idd, drop_s=EEG_DROP_S, stop_s=EEG_STOP_S, least=EEG_CURRENT_RATIO_MIN):
    """Supply current held in ECG over that held in EEG, each over the last 20 % of its level.

    A toggle that did not take (eeg unconnected, or the ranges swapped) reads about 1, or below
    1, and fails: its settling time of 0 would mean nothing.
    """
    time = np.asarray(time, dtype=float)
    idd = np.abs(np.asarray(idd, dtype=float))
    if time.shape != idd.shape or time.size < 3 or not np.all(np.isfinite(idd)):
        raise BenchError("supply current record is garbled")
    if time[-1] < stop_s * (1 - 1e-6):
        raise BenchError(f"supply current record ends at {time[-1] * 1e3:g} ms, before {stop_s * 1e3:g} ms")

    # Average each held level
    hold = stop_s - drop_s
    in_eeg = (time >= drop_s - 0.2 * hold) & (time < drop_s)
    in_ecg = time >= stop_s - 0.2 * hold
    if np.count_nonzero(in_eeg) < 2 or np.count_nonzero(in_ecg) < 2:
        raise BenchError("supply current record holds too few points in a range")
    ratio = float(np.mean(idd[in_ecg]) / np.mean(idd[in_eeg]))
    if not ratio >= least:
        raise BenchError(f"eeg did not take: the supply current in ECG is {ratio:.3g} times that in EEG, "
                         f"not at least {least:g}")
    return ratio


def eeg_sweep(corner, code, temp, name):
    """Sweep the filter at code in EEG: cutoff, peaking and DC gain."""
    control = ["set wr_singlescale", "set wr_vecnames", *sweep_commands(name)]
    run_deck(corner, name, stimulus(corner, code, f"Vsig sig 0 {VCM} ac 1", eeg=f"{corner.vdd:g}"), control,
             temp=temp)
    table = read_table(corner.folder / f"{name}.txt", ["gain"])
    frequency, gain = next(iter(table.values())).real, np.abs(table["gain"])
    return {"fc_hz": measure.cutoff_hz(frequency, gain, span=SWEEP_SPAN),
            "peaking_db": measure.peaking_db(frequency, gain, span=SWEEP_SPAN),
            "dc_gain_db": measure.dc_gain_db(frequency, gain, span=SWEEP_SPAN)}


def eeg_toggle_record(corner, code):
    """Record vout at code, with the tone at the input, while eeg rises and falls; time its settling.

    The operating point is ECG's (eeg's pwl starts low). tmax is fixed; reltol stays the
    configuration's 1e-4. The supply current proves that the range changed.
    """
    name = "eeg_toggle"
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {EEG_TMAX_S:g} {EEG_STOP_S:g} 0 {EEG_TMAX_S:g}",
               f"wrdata {name}.txt v(vout) i(vdd)"]
    source = f"Vsig sig 0 sin({VCM} {EEG_TONE_MV * 1e-3:g} {EEG_TONE_HZ:g})"
    run_deck(corner, name, stimulus(corner, code, source, eeg=eeg_toggle(corner)), control)
    table = read_table(corner.folder / f"{name}.txt", ["v(vout)", "i(vdd)"], repeated_times=True)
    time = table["time"].real
    figures = toggle_settling(time, table["v(vout)"].real)
    figures["current_ratio"] = range_current_ratio(time, table["i(vdd)"].real)
    return figures


def bench_eeg(corner):
    """The EEG range at the ECG production-trim code.

    The cutoff at 27 C; peaking, DC gain and cutoff at the corner's temperature (at tt one sweep
    serves both); settling after eeg rises and falls, at the corner's temperature. It costs one
    trim session, one or two sweeps and one transient of 305 ms: 3.1 to 3.7 CPU-minutes at tt
    (signoff sim, schematic), of which the trim takes about 2.5 and the transient under 1.
    """
    result = production_trim(corner)

    # Sweep at the corner's temperature, and at 27 C where that is another
    here = eeg_sweep(corner, result.code, None, "eeg_sweep")
    fc27 = here["fc_hz"] if corner.temp == TRIM_TEMP else eeg_sweep(corner, result.code, TRIM_TEMP,
                                                                    "eeg_sweep_27")["fc_hz"]

    # Toggle eeg
    toggle = eeg_toggle_record(corner, result.code)
    settle_eeg_ms = 1e3 * toggle["settle_to_eeg_s"]
    settle_ecg_ms = 1e3 * toggle["settle_to_ecg_s"]
    return {"fc_hz": fc27, "peaking_db": here["peaking_db"], "dc_gain_db": here["dc_gain_db"],
            "fc_corner_hz": here["fc_hz"], "settle_ms": max(settle_eeg_ms, settle_ecg_ms),
            "settle_to_eeg_ms": settle_eeg_ms, "settle_to_ecg_ms": settle_ecg_ms,
            "excursion_mv": 1e3 * toggle["excursion_v"], "current_ratio": toggle["current_ratio"],
            "code": result.code, "out_of_range": int(result.out_of_range), "fc_ecg_hz": result.fc_hz}


def bench_eeg_cutoff(corner):
    """The EEG cutoff at 27 C at the ECG production-trim code, alone: the seeds' record of the eeg bench.

    One trim session and one sweep, about 2.5 CPU-minutes at tt.
    """
    result = production_trim(corner)
    swept = eeg_sweep(corner, result.code, TRIM_TEMP, "eeg_sweep_27")
    return {"fc_hz": swept["fc_hz"], "code": result.code, "out_of_range": int(result.out_of_range),
            "fc_ecg_hz": result.fc_hz}


def bench_autotrim(corner):
    from ibf import autotrim
    return autotrim.bench_autotrim(corner)


BENCHES = {"trim": bench_trim, "tempco": bench_tempco, "function": bench_function, "startup": bench_startup,
           "eeg": bench_eeg, "eeg_cutoff": bench_eeg_cutoff, "autotrim": bench_autotrim}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.bench", description="Filter command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--filter", default=FILTER_FILE, help="top-level netlist (a variant for a review run)")
    parser.add_argument("--step", type=float, default=TRAN_STEP, help="transient step and tmax, s")
    args = parser.parse_args(argv)
    return report(f"bench: {args.bench}",
                  lambda: BENCHES[args.bench](Corner.from_environment(args.filter, args.step)),
                  (BenchError, trim.TrimError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
