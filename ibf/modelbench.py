# Model bench

import argparse
import math
import re
import sys

import numpy as np

from ibf import bench, measure, model, trim
from ibf.bench import BenchError, Corner, VCM
from ibf.report import report
from ibf.waveform import WaveformError, read_table

# Second temperature of the slope fit, where the corner's own is the reference
SLOPE_TEMP = 70.0

# Characterisation sweeps
AC_SWEEP = "ac dec 20 0.01 10k"
NOISE_SWEEP = "noise v(outq) Vq dec 10 0.1 2k"
DC_SPAN_V = 0.15
DC_RAMP_S = (0.5, 3.5)
DC_STEP_S = 5e-3
DAC_CODES = (0, 8, 16, 24, 31)

# Model records
INTERFERER_HZ = 300.0
AC_SPAN = (1.0, 2000.0)
NOISE_BAND = (0.5, 150.0)
THD_F0 = 10.0
THD_WINDOW = (0.05, 0.25)
THD_LIMIT_PCT = 1.0
THD_AMPLITUDES_MV = (10, 30, 60, 100, 120, 150, 200, 300, 400)

# Wire loads of the filter's nodes, from the top-level netlist
NODES = {"c1": "v1", "c2": "v2", "c3": "vout"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def characterise_body(corner):
    """One OTA at the follower's operating point for AC, one into a noiseless 1 MOhm for DC and
    noise, the DAC read at its output, and the three capacitor cells, all at code 16."""
    return bench.supplies(corner, bench.MID_CODE) + f"""
XDAC iref b4 b3 b2 b1 b0 pd idac vdd 0 ibf_trim_dac
Vread idac ibias 0
XBIAS ibias pd eeg vbp vbn vdd 0 ibf_bias

* OTA for AC: + input driven, - input and output held through 1 F, loop closed at DC
Vp inp 0 {VCM} ac 0
XOTA inp inn out vbp vbn vdd 0 ibf_ota
Lloop out inn 1e18
Cinj inn inj 1
Vinj inj 0 0 ac 0
Chold out hold 1
Vhold hold 0 0 ac 0

* OTA for DC and noise: - input at vcm, output into a noiseless 1 MOhm, + input ramped
Vq inr 0 {VCM} ac 0
Vramp inq inr pwl(0 0 {DC_RAMP_S[0]:g} {-DC_SPAN_V:g} {DC_RAMP_S[1]:g} {DC_SPAN_V:g})
Vqn inqn 0 {VCM}
XOTQ inq inqn outq vbp vbn vdd 0 ibf_ota
Vqh qh 0 {VCM}
Gq outq qh outq qh 1u

* capacitor cells
Vc1 c1 0 0 ac 1
Vc2 c2 0 0 ac 1
Vc3 c3 0 0 ac 1
XC1 c1 0 ibf_cap1
XC2 c2 0 ibf_cap2
XC3 c3 0 ibf_cap3
"""


def characterise_control(corner, full):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    if not full:
        return lines + ac_control()

    # Ramp the DC transfer and take the noise
    # A slow ramp in place of a dc sweep: under signoff's start-up file each dc point falls back to
    # gmin stepping, and the OTA's own poles lie near 4 kHz
    lines += [f"tran {DC_STEP_S:g} {DC_RAMP_S[1]:g} 0 {DC_STEP_S:g}",
              "let iout = (v(outq) - v(qh))*1u", "let vd = v(inq) - v(inqn)", "wrdata char_dc.txt vd iout",
              "alter Vq acmag=1", NOISE_SWEEP, "setplot noise1", "wrdata char_noise.txt inoise_spectrum",
              "alter Vq acmag=0"]

    # Read the DAC at a few codes
    for code in DAC_CODES:
        lines += bench.alter_code(corner, code)
        lines += ["op", f"let idac_{code} = -i(vread)", f"print idac_{code}"]
    lines += bench.alter_code(corner, bench.MID_CODE)
    return lines + ac_control()


def ac_control():
    # Drive each port in turn
    return ["op", "alter Vp acmag=1", AC_SWEEP,
              "let gm_p = i(vhold)", "let y_pp = -i(vp)", "let y_np = -i(vinj)",
              "let c1 = -i(vc1)", "let c2 = -i(vc2)", "let c3 = -i(vc3)",
              "wrdata char_p.txt gm_p y_pp y_np c1 c2 c3",
              "alter Vp acmag=0", "alter Vinj acmag=1", AC_SWEEP,
              "let gm_n = -i(vhold)", "let y_pn = -i(vp)", "let y_nn = -i(vinj)",
              "wrdata char_n.txt gm_n y_pn y_nn",
              "alter Vinj acmag=0", "alter Vhold acmag=1", AC_SWEEP,
              "let y_oo = -i(vhold)", "wrdata char_o.txt y_oo", "alter Vhold acmag=0"]


def characterise(corner, temp, full=True):
    """Run the OTA, DAC and capacitor benches at one temperature and return what the fit needs.

    Without full, only the AC runs: the second temperature gives the slopes of gm, g_out and the pole.
    """
    name = f"characterise_{temp:g}"
    folder = corner.folder
    for old in folder.glob("char_*.txt"):
        old.unlink()
    values = bench.run_deck(corner, name, characterise_body(corner), characterise_control(corner, full), temp=temp)
    currents = [bench.value(values, f"idac_{code}", name) for code in DAC_CODES] if full else None
    dc = noise = None
    try:
        plus = read_table(folder / "char_p.txt", ["gm_p", "y_pp", "y_np", "c1", "c2", "c3"])
        minus = read_table(folder / "char_n.txt", ["gm_n", "y_pn", "y_nn"])
        out = read_table(folder / "char_o.txt", ["y_oo"])
        if full:
            dc = read_table(folder / "char_dc.txt", ["vd", "iout"])
            ramp = dc["time"].real >= DC_RAMP_S[0]
            dc = {key: column[ramp] for key, column in dc.items()}
            noise = read_table(folder / "char_noise.txt", ["inoise_spectrum"])
    except WaveformError as error:
        raise BenchError(str(error)) from None
    frequency = plus["frequency"].real
    for table in (minus, out):
        if not np.array_equal(table["frequency"].real, frequency):
            raise BenchError(f"{name}: the AC sweeps do not share their frequencies")
    return {"temp": temp, "currents": currents, "f": frequency, "plus": plus, "minus": minus, "out": out,
            "dc": dc, "noise": noise}


def cell_capacitance(f, current, at_hz=model.CAP_HZ):
    return float(np.interp(math.log(at_hz), np.log(f), np.asarray(current).imag)) / (2 * math.pi * at_hz)


def wire_loads(filter_file):
    """Capacitors of the filter's top level on v1, v2 and vout, summed per node."""
    loads = {key: 0.0 for key in NODES}
    text = filter_file.read_text()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            continue
        for key, node in NODES.items():
            if node in fields[1:3]:
                loads[key] += spice_number(fields[3], filter_file)
    return loads


def spice_number(text, source):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise BenchError(f"{source}: cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def fit(corner, runs):
    """Parameters from the runs: gm, g_out and pole at two temperatures, the rest at the corner's."""
    own = runs[0]
    f = own["f"]
    laws = {}
    for run in runs:
        gm, fp, lag_error = model.transconductance(run["f"], run["plus"]["gm_p"], run["minus"]["gm_n"])
        caps = model.capacitances(run["f"], run["plus"]["y_pp"], run["plus"]["y_np"], run["minus"]["y_pn"],
                                  run["minus"]["y_nn"], run["out"]["y_oo"])
        laws[run["temp"]] = (gm, caps["gout"], fp, lag_error, caps)
    temps = [run["temp"] for run in runs]
    gm16, tc_gm = model.temperature_law(temps, [laws[t][0] for t in temps])
    gout16, tc_gout = model.temperature_law(temps, [laws[t][1] for t in temps])
    fp16, tc_fp = model.temperature_law(temps, [laws[t][2] for t in temps])
    caps = laws[own["temp"]][4]
    c0, dac_residual = model.dac_offset(DAC_CODES, own["currents"])
    vl, m, vos, dc_residual, slope_ratio = model.transfer(own["dc"]["vd"].real, own["dc"]["iout"].real,
                                                          laws[own["temp"]][0])
    sw, kf, noise_error = model.noise(own["noise"]["frequency"].real, np.abs(own["noise"]["inoise_spectrum"]))

    # Add each node's wire load to its cell
    loads = wire_loads(corner.filter_file)
    cells = {key: cell_capacitance(f, own["plus"][key]) + loads[key] for key in NODES}
    parameters = model.Parameters(gm16=gm16, c0=c0, tc_gm=tc_gm, gout16=gout16, tc_gout=tc_gout, fp16=fp16,
                                  tc_fp=tc_fp, vl=vl, m=m, cin_d=caps["cin_d"], cin_p=caps["cin_p"],
                                  cin_n=caps["cin_n"], cout=caps["cout"], sw16=sw, kf=kf, **cells)
    info = {"gm_ns": laws[own["temp"]][0] * 1e9, "fp_hz": laws[own["temp"]][2],
            "lag_fit_deg": laws[own["temp"]][3], "dac_fit_lsb": dac_residual, "dc_fit_share": dc_residual,
            "dc_slope_ratio": slope_ratio, "vos_mv": vos * 1e3, "noise_fit_share": noise_error}
    return parameters, info


def fit_temperatures(corner):
    """The corner's temperature first, then 27 C, or 70 C where the corner is at 27 C."""
    second = SLOPE_TEMP if abs(corner.temp - model.TREF) < 1 else model.TREF
    return [corner.temp, second]


def characterise_and_fit(corner):
    runs = [characterise(corner, temp, full=index == 0) for index, temp in enumerate(fit_temperatures(corner))]
    parameters, info = fit(corner, runs)
    print(f"bench: model fit at {corner.name}: {parameters.card()}", flush=True)
    return parameters, info


def model_deck(corner, name, parameters, code, temp, body, control):
    """A deck of the compiled model alone, with the filter bench's sources around it."""
    deck = [f"* {name} on the model at {corner.name}", parameters.card(), f".temp {temp:g}", body,
            "Rsig sig vin 10k", f"Vcmsrc cmsrc 0 {VCM}", "Rcm cmsrc vcm 10k",
            f"N1 vin vout vcm ibfm code={code}", "Cload vout 0 0.5p",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(deck))
    print(f"bench: {name} on the model at {corner.name}, code {code}, {temp:g} C", flush=True)
    return bench.run_batch(path, corner.folder / f"{name}.log")


def response(path):
    """DC gain, cutoff and the gain at 300 Hz below DC, from a wrdata sweep of |v(vout)|."""
    table = read_table(path, ["gain"])
    frequency, gain = table["frequency"].real, np.abs(table["gain"])
    dc_db = measure.dc_gain_db(frequency, gain, span=AC_SPAN)
    fc = measure.cutoff_hz(frequency, gain, span=AC_SPAN)
    g300 = float(np.interp(math.log(INTERFERER_HZ), np.log(frequency), 20 * np.log10(gain))) - dc_db
    return {"dc_db": dc_db, "fc_hz": fc, "g300_db": g300}


def model_response(corner, parameters, code, temp, name="model_ac"):
    model_deck(corner, name, parameters, code, temp, f"Vsig sig 0 {VCM} ac 1",
               ["ac dec 100 1 2k", "let gain = abs(v(vout))", f"wrdata {name}.txt gain"])
    return response(corner.folder / f"{name}.txt")


def model_noise_uvrms(corner, parameters, code, temp, name="model_noise"):
    model_deck(corner, name, parameters, code, temp, f"Vsig sig 0 {VCM} ac 1",
               ["noise v(vout) Vsig dec 50 0.474342 150 1", "setplot noise1",
                f"wrdata {name}.txt onoise_spectrum"])
    table = read_table(corner.folder / f"{name}.txt", ["onoise_spectrum"])
    return 1e6 * measure.rms_noise(table["frequency"].real, np.abs(table["onoise_spectrum"]), *NOISE_BAND)


def model_thd(corner, parameters, code, temp, amplitudes_mv=THD_AMPLITUDES_MV, name="model_thd"):
    """THD of the 10 Hz tone at each amplitude, in %."""
    control = []
    for amplitude in amplitudes_mv:
        control += [f"alter @vsig[sin] = [ {VCM} {amplitude * 1e-3:g} {THD_F0:g} ]",
                    f"tran 20u {THD_WINDOW[1]:g} 0 20u", f"wrdata {name}_{amplitude:g}.txt v(vout)"]
    model_deck(corner, name, parameters, code, temp, f"Vsig sig 0 sin({VCM} 1m {THD_F0:g})", control)
    result = {}
    for amplitude in amplitudes_mv:
        table = read_table(corner.folder / f"{name}_{amplitude:g}.txt", ["v(vout)"])
        result[amplitude] = measure.thd_pct(table["time"], table["v(vout)"].real, THD_F0, THD_WINDOW[0],
                                            t_stop=THD_WINDOW[1])
    return result


def amplitude_at_thd(thd, limit=THD_LIMIT_PCT):
    """Input amplitude where THD first reaches the limit, interpolated in log-log, in mV."""
    amplitudes = sorted(thd)
    for low, high in zip(amplitudes, amplitudes[1:]):
        if thd[low] < limit <= thd[high]:
            share = math.log(limit / thd[low]) / math.log(thd[high] / thd[low])
            return math.exp(math.log(low) + share * math.log(high / low))
    raise BenchError(f"THD does not cross {limit:g} % between {amplitudes[0]:g} and {amplitudes[-1]:g} mV: "
                     + ", ".join(f"{a:g} mV {thd[a]:.3g} %" for a in amplitudes))


def transistor_response(corner, code, temp, name):
    control = ["set wr_singlescale", "set wr_vecnames", *bench.sweep_commands(name)]
    bench.run_deck(corner, name, bench.stimulus(corner, code, f"Vsig sig 0 {VCM} ac 1"), control, temp=temp)
    return response(corner.folder / f"{name}.txt")


def bench_model(corner):
    parameters, info = characterise_and_fit(corner)

    # Trim the transistors at 27 C and compare both at the corner
    trimmed = bench.production_trim(corner)
    code = trimmed.code
    transistors = transistor_response(corner, code, corner.temp, f"transistor_{code}")
    modelled = model_response(corner, parameters, code, corner.temp)
    figures = {"code": code, "out_of_range": int(trimmed.out_of_range),
               "fc_transistor_hz": transistors["fc_hz"], "fc_model_hz": modelled["fc_hz"],
               "fc_err_pct": abs(modelled["fc_hz"] / transistors["fc_hz"] - 1) * 100,
               "g300_err_db": modelled["g300_db"] - transistors["g300_db"],
               "dc_gain_err_db": modelled["dc_db"] - transistors["dc_db"]}

    # Take the dynamic range on the model
    noise = model_noise_uvrms(corner, parameters, code, corner.temp)
    thd = model_thd(corner, parameters, code, corner.temp)
    for amplitude, value in thd.items():
        print(f"bench: model THD at {amplitude:g} mV: {value:.4f} %", flush=True)
    amplitude = amplitude_at_thd(thd)
    gain = 10 ** (modelled["dc_db"] / 20)
    figures.update({"vn_model_uvrms": noise, "thd_1pct_mv": amplitude,
                    "dr_db": 20 * math.log10((amplitude * 1e-3 / math.sqrt(2)) / (noise * 1e-6 / gain))})
    figures.update(info)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.modelbench", description="Model bench")
    parser.add_argument("--filter", default=bench.FILTER_FILE, help="top-level netlist")
    args = parser.parse_args(argv)
    return report("bench: model", lambda: bench_model(Corner.from_environment(args.filter)),
                  (BenchError, model.ModelFitError, trim.TrimError, WaveformError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
