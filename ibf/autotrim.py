# Start-up trim benches

import math
from dataclasses import dataclass

import numpy as np

from ibf import bench, trim
from ibf.bench import VCM, BenchError
from ibf.waveform import read_table

CLOCK_HZ = 32768.0

# The patch's clock: analog, with real edges through 1 kOhm, bridged into the controller
CLOCK = "analog"
WRAPPER = "build/logic/ibf_trim_ctrl_wrap.vvp"
T_BITS = 14
COUNT_BITS = 14
CODE_BITS = 5

# rst_n released here in every record; the controller's rail rises with the request
RELEASE_S = 0.5e-3

# A search must end within the row's 250 ms; the record runs a little past it
SEARCH_STOP_S = 0.26

# Test mode: 1024 cycles of wait, then 17.6 ms a measurement at the trimmed code; the first count
# comes near 47 ms at tt
TEST_STOP_S = 0.06

# Output resistance of a standard cell of the controller, into the always-on cells' gates
LOGIC_OHMS = 10e3

# Edges of the controller's outputs
LOGIC_EDGE_S = 100e-9

# Levels of the bridges into the controller, as shares of vdd
INPUT_SHARE = 0.5
GOOD_SHARE = 0.9

# Target count of a nominal die in quarter cycles: 4ab/(a + b) at tt, 27 C, at its production
# code (autotrim bench, extracted OTAs); the startup bench searches with it
T_NOMINAL = 290


@dataclass(frozen=True)
class Search:
    code: int
    done: bool
    fault: bool
    search_s: float
    record: dict


def binary(value, bits):
    if not 0 <= value < 2 ** bits:
        raise ValueError(f"{value} does not fit in {bits} bits")
    return [(value >> bit) & 1 for bit in reversed(range(bits))]


def controller(corner, t_code, clock=CLOCK):
    """The controller in d_cosim behind the bench's wrapper, its bridges, its pins t[13:0] and clk.

    The wrapper holds the controller in reset and drives its outputs undefined while vddl is below
    GOOD_SHARE of vdd, since d_cosim has no supply of its own. Its outputs reach the always-on
    cells through LOGIC_OHMS with LOGIC_EDGE_S edges; an undefined one sits at vdd/2.
    """
    vdd = corner.vdd
    wrapper = corner.root / WRAPPER
    if not wrapper.is_file():
        raise BenchError(f"{wrapper}: no such file (make logic builds it)")
    t_levels = binary(t_code, T_BITS)
    t_nodes = [f"t{bit}" for bit in reversed(range(T_BITS))]
    count_nodes = [f"count{bit}" for bit in reversed(range(COUNT_BITS))]
    pins = ["lrst_n", "cal", "auto", "eeg", "b4", "b3", "b2", "b1", "b0", *t_nodes, "cmp"]
    bridged = pins if clock == "digital" else ["clk", *pins]
    outputs = ["lc4", "lc3", "lc2", "lc1", "lc0", "lte", "ldh", "ldn", "lft"]
    lines = [
        "* start-up trim controller through the bench's wrapper",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{wrapper}"]',
        f".model bridge_in adc_bridge in_low={INPUT_SHARE * vdd:g} in_high={INPUT_SHARE * vdd:g}",
        f".model bridge_good adc_bridge in_low={GOOD_SHARE * vdd:g} in_high={GOOD_SHARE * vdd:g}",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={LOGIC_EDGE_S:g} t_fall={LOGIC_EDGE_S:g}",
        "Agood [vddl] [d_good] bridge_good",
        "Ain [" + " ".join(bridged) + "] [" + " ".join(f"d_{node}" for node in bridged) + "] bridge_in",
        "Actrl [d_good d_clk " + " ".join(f"d_{node}" for node in pins) + "] ["
        + " ".join(f"d_{node}" for node in outputs + count_nodes) + "] ctrl",
        "Aout [" + " ".join(f"d_{node}" for node in outputs) + "] ["
        + " ".join(f"{node}s" for node in outputs) + "] bridge_out",
        *(f"R{node} {node}s {node} {LOGIC_OHMS:g}" for node in outputs),
        "Acount [" + " ".join(f"d_{node}" for node in count_nodes) + "] [" + " ".join(count_nodes)
        + "] bridge_out",
        *(f"Rl{node} {node} 0 1meg" for node in count_nodes),
        "",
        "* target count T of the die, pins through 1 kOhm",
        *(f"V{node} {node}s 0 {vdd * level:g}" for node, level in zip(t_nodes, t_levels)),
        *(f"R{node} {node}s {node} 1k" for node in t_nodes),
        "",
        "* rail of the controller: the stand-in for its capacitance and leakage",
        "XLOAD vddl 0 ibf_logic_load",
        "",
        *clock_source(corner, clock),
    ]
    return "\n".join(lines) + "\n"


def clock_source(corner, clock):
    """The patch's 32.768 kHz clock into clk.

    digital: an XSPICE oscillator drives the controller's clock input directly, where the pin
    goes (no cell on vdd touches clk). analog: a clock with 1 us edges through 1 kOhm, bridged;
    it costs about 2.6 times the Newton iterations and needs tmax below half a period.
    """
    if clock == "digital":
        return ["* clock, straight into the controller",
                f".model clock_osc d_osc cntl_array=[-1 1] freq_array=[{CLOCK_HZ:g} {CLOCK_HZ:g}]",
                "Aclock 0 d_clk clock_osc"]
    if clock == "analog":
        return ["* clock with real edges through 1 kOhm",
                f"Bclk clks 0 v = {corner.vdd / 2:g}*(1 + tanh(10*sin(2*pi*{CLOCK_HZ:g}*time)))",
                "Rclk clks clk 1k"]
    raise ValueError(f"clock is digital or analog, not {clock}")


def pin(name, value, corner):
    """A pin through 1 kOhm; value is a level in volts or a pwl(...) waveform."""
    return f"V{name} {name}s 0 {value}\nR{name} {name}s {name} 1k\n"


def release(corner, at=RELEASE_S):
    return f"pwl(0 0 {at:g} 0 {at + 1e-6:g} {corner.vdd:g})"


def controlled_stimulus(corner, code, t_code, auto, cal="0", pd="0", eeg="0", clock=CLOCK, extra=""):
    """The filter with the controller on its rail, rst_n released at RELEASE_S."""
    auto_level = f"{corner.vdd * auto:g}"
    body = bench.supplies(corner, code, pd, eeg)
    body += f"""Vsig sig 0 {VCM}
Rsig sig vin 10k
Vcmsrc cmsrc 0 {VCM}
Rcm cmsrc vcm 10k
"""
    body += pin("rst_n", release(corner), corner) + pin("cal", cal, corner) + pin("auto", auto_level, corner)
    body += controller(corner, t_code, clock)
    body += bench.FILTER_INSTANCE + "\nCload vout 0 0.5p\n" + extra
    return body


def bits_at_end(table, nodes, vdd, what):
    """The binary value of nodes at the end of a record, refusing a level between the rails."""
    value = 0
    for node in nodes:
        level = table[f"v({node})"].real[-1]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"{what}: {node} ends at {level:.3g} V, between the rails")
        value = 2 * value + int(level > vdd / 2)
    return value


def first_rise(time, level, threshold, after):
    """First time after `after` at which level rises through threshold, or None."""
    above = level > threshold
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            return float(time[index])
    return None


def test_mode_count(corner, code, temp=bench.TRIM_TEMP, clock=CLOCK):
    """The count 4ab/(a + b) that the controller's test mode reports at code, held by cal = 1."""
    name = "autotrim_test"
    count_nodes = [f"count{bit}" for bit in reversed(range(COUNT_BITS))]
    body = controlled_stimulus(corner, code, 0, auto=0, cal=f"{corner.vdd:g}", clock=clock)
    step = tran_step(corner, clock)
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {step:g} {TEST_STOP_S:g} 0 {step:g}",
               f"wrdata {name}.txt " + " ".join(f"v({node})" for node in count_nodes)]
    bench.run_deck(corner, name, body, control, temp=temp)
    table = read_table(corner.folder / f"{name}.txt", [f"v({node})" for node in count_nodes], repeated_times=True)
    count = bits_at_end(table, count_nodes, corner.vdd, "test mode count")
    if count == 0:
        raise BenchError(f"test mode at code {code} reported no count within {TEST_STOP_S * 1e3:g} ms")
    try:
        return trim.store_target(count)
    except trim.TrimError as error:
        raise BenchError(f"test mode at code {code}: {error}") from None


def tran_step(corner, clock):
    """tmax of a record with the controller: the bench's step, below half a clock period when the
    clock is analog, so that the bridge sees every edge."""
    return corner.step if clock == "digital" else min(corner.step, 0.45 / CLOCK_HZ)


def run_search(corner, t_code, name, temp=None, clock=CLOCK, stop=SEARCH_STOP_S, pd="0", eeg="0",
               extra="", control_extra=(), saved=()):
    """A search from the release of rst_n with auto = 1 and target t_code; its code, time and fault."""
    nodes = ["xdut.dac4", "xdut.dac3", "xdut.dac2", "xdut.dac1", "xdut.dac0", "done", "fault", *saved]
    body = controlled_stimulus(corner, bench.MID_CODE, t_code, auto=1, pd=pd, eeg=eeg, clock=clock, extra=extra)
    step = tran_step(corner, clock)
    control = ["set wr_singlescale", "set wr_vecnames", *control_extra,
               f"tran {step:g} {stop:g} 0 {step:g}",
               f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes)]
    bench.run_deck(corner, name, body, control, temp=temp)
    table = read_table(corner.folder / f"{name}.txt", [f"v({node})" for node in nodes], repeated_times=True)
    time = table["time"].real
    done = table["v(done)"].real
    vdd = corner.vdd

    # Time the search from the release of rst_n to done rising again
    fallen = np.nonzero((time > RELEASE_S) & (done < vdd / 2))[0]
    if not fallen.size:
        raise BenchError(f"{name}: done never fell after the release of rst_n: no search started")
    end = first_rise(time, done, vdd / 2, time[fallen[0]])
    if end is None:
        raise BenchError(f"{name}: the search had not ended at {time[-1] * 1e3:.1f} ms")
    code = bits_at_end(table, nodes[:CODE_BITS], vdd, "code")
    fault = bits_at_end(table, ["fault"], vdd, "fault")
    return Search(code, True, bool(fault), end - RELEASE_S, table)


def bench_autotrim(corner, clock=CLOCK):
    """Production trim at 27 C, T stored at that code from the test mode, then the start-up search
    at the corner's own temperature and supply, and the cutoff at the code it found."""
    production = bench.production_trim(corner)
    t_code = test_mode_count(corner, production.code, clock=clock)
    print(f"bench: T = {t_code} quarter cycles at code {production.code}", flush=True)
    search, release = bench.startup_after_search(corner, "autotrim_search", t_code=t_code)
    print(f"bench: search ended at code {search.code} after {search.search_s * 1e3:.1f} ms, "
          f"fault {int(search.fault)}", flush=True)
    settle = bench.settle_time(search.record["time"].real, search.record["v(vout)"].real, release,
                               bench.STARTUP_BAND_V)
    print(f"bench: output settled {settle * 1e3:.2f} ms after the pd release that followed the search", flush=True)
    fc = bench.fine_cutoff(corner, search.code, None, "autotrim_sweep")
    return {"fc_hz": fc, "fc_err_pct": abs(fc / bench.TARGET_HZ - 1) * 100, "code": search.code,
            "search_ms": search.search_s * 1e3, "fault": int(search.fault), "t_stored": t_code,
            "settle_ms": settle * 1e3, "code_production": production.code,
            "fc_production_hz": production.fc_hz}
