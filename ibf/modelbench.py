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

# Ranges of the characterisation and the prefix of their files
RANGES = {"ecg": "char", "eeg": "char_eeg"}

# Model records
INTERFERER_HZ = 300.0
# The same place in EEG, twice the cutoff
INTERFERER_EEG_HZ = 100.0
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
    """One OTA at the follower's operating point for AC, drawing its supply through an ammeter
    (the OTA current), and the three capacitor cells, at code 16 in ECG."""
    return bench.supplies(corner, bench.MID_CODE) + f"""
XDAC iref b4 b3 b2 b1 b0 pd idac vdd 0 ibf_trim_dac
XBIAS idac pd eeg vbp vbn vdd 0 ibf_bias

* OTA for AC: + input driven, - input and output held through 1 F, loop closed at DC
Vp inp 0 {VCM} ac 0
Vsupa vdd vdda 0
XOTA inp inn out vbp vbn vdda 0 ibf_ota
Lloop out inn 1e18
Cinj inn inj 1
Vinj inj 0 0 ac 0
Chold out hold 1
Vhold hold 0 0 ac 0

* capacitor cells
Vc1 c1 0 0 ac 1
Vc2 c2 0 0 ac 1
Vc3 c3 0 0 ac 1
XC1 c1 0 ibf_cap1
XC2 c2 0 ibf_cap2
XC3 c3 0 ibf_cap3
"""


def characterise_dc_body(corner):
    """One OTA into a noiseless 1 MOhm for DC and noise, and the DAC read at its output, at code 16
    in ECG. The AC OTA stays out of this deck: beside its 1e18 H loop the ramp's transient cut its
    step again and again (doc/notes/model-ramp-beside-ac-ota.md)."""
    return bench.supplies(corner, bench.MID_CODE) + f"""
XDAC iref b4 b3 b2 b1 b0 pd idac vdd 0 ibf_trim_dac
Vread idac ibias 0
XBIAS ibias pd eeg vbp vbn vdd 0 ibf_bias

* OTA for DC and noise: - input at vcm, output into a noiseless 1 MOhm, + input ramped
Vq inr 0 {VCM} ac 0
Vramp inq inr pwl(0 0 {DC_RAMP_S[0]:g} {-DC_SPAN_V:g} {DC_RAMP_S[1]:g} {DC_SPAN_V:g})
Vqn inqn 0 {VCM}
XOTQ inq inqn outq vbp vbn vdd 0 ibf_ota
Vqh qh 0 {VCM}
Gq outq qh outq qh 1u
"""


def characterise_control(corner, full):
    """The AC runs in ECG, and with full in EEG as well."""
    lines = ["set wr_singlescale", "set wr_vecnames", *ac_control("ecg")]
    if full:
        lines += [f"alter Veeg dc={corner.vdd:g}", *ac_control("eeg")]
    return lines


def characterise_dc_control(corner):
    """The DC ramp, the noise in ECG, the DAC at a few codes, then the noise in EEG."""
    # Ramp the DC transfer and take the noise
    # A slow ramp in place of a dc sweep: under signoff's start-up file each dc point falls back to
    # gmin stepping, and the OTA's own poles lie near 4 kHz
    lines = ["set wr_singlescale", "set wr_vecnames", f"tran {DC_STEP_S:g} {DC_RAMP_S[1]:g} 0 {DC_STEP_S:g}",
             "let iout = (v(outq) - v(qh))*1u", "let vd = v(inq) - v(inqn)", "wrdata char_dc.txt vd iout"]
    lines += noise_control("ecg")

    # Read the DAC at a few codes
    for code in DAC_CODES:
        lines += bench.alter_code(corner, code)
        lines += ["op", f"let idac_{code} = -i(vread)", f"print idac_{code}"]
    lines += bench.alter_code(corner, bench.MID_CODE)

    # Switch to EEG: the noise again, no ramp (vl follows gm / I)
    return lines + [f"alter Veeg dc={corner.vdd:g}", *noise_control("eeg")]


def noise_control(range_name):
    # A noise analysis leaves its integrated noise as the current plot, its spectrum the one before;
    # ngspice numbers plots across all analyses, so the spectrum's name is not known beforehand
    return ["alter Vq acmag=1", NOISE_SWEEP, "setplot previous",
            f"wrdata {RANGES[range_name]}_noise.txt inoise_spectrum", "alter Vq acmag=0"]


def ac_control(range_name="ecg"):
    # Read the OTA current, then drive each port in turn
    prefix = RANGES[range_name]
    return ["op", f"let iota_{range_name} = i(vsupa)", f"print iota_{range_name}",
            "alter Vp acmag=1", AC_SWEEP,
            "let gm_p = i(vhold)", "let y_pp = -i(vp)", "let y_np = -i(vinj)",
            "let c1 = -i(vc1)", "let c2 = -i(vc2)", "let c3 = -i(vc3)",
            f"wrdata {prefix}_p.txt gm_p y_pp y_np c1 c2 c3",
            "alter Vp acmag=0", "alter Vinj acmag=1", AC_SWEEP,
            "let gm_n = -i(vhold)", "let y_pn = -i(vp)", "let y_nn = -i(vinj)",
            f"wrdata {prefix}_n.txt gm_n y_pn y_nn",
            "alter Vinj acmag=0", "alter Vhold acmag=1", AC_SWEEP,
            "let y_oo = -i(vhold)", f"wrdata {prefix}_o.txt y_oo", "alter Vhold acmag=0"]


def characterise(corner, temp, full=True):
    """Run the OTA, DAC and capacitor benches at one temperature and return what the fit needs.

    Without full, only the AC runs in ECG: the second temperature gives the slopes of gm, g_out and
    the pole. With full, the DC ramp, the noise and the DAC as well, and the OTA in EEG (AC and noise).
    """
    name = f"characterise_{temp:g}"
    folder = corner.folder
    for old in folder.glob("char_*.txt"):
        old.unlink()
    values = bench.run_deck(corner, name, characterise_body(corner), characterise_control(corner, full), temp=temp)
    currents = None
    if full:
        dc_name = f"characterise_dc_{temp:g}"
        dc_values = bench.run_deck(corner, dc_name, characterise_dc_body(corner), characterise_dc_control(corner),
                                   temp=temp)
        currents = [bench.value(dc_values, f"idac_{code}", dc_name) for code in DAC_CODES]
    run = read_characterisation(folder, full, name)
    run["temp"] = temp
    run["currents"] = currents
    for range_name in run["ranges"]:
        run["ranges"][range_name]["current"] = bench.value(values, f"iota_{range_name}", name)
    run.update(run["ranges"]["ecg"])
    return run


def read_characterisation(folder, full, name="characterisation"):
    """The tables of a characterisation run: in ECG, and with full the DC ramp and the EEG range.

    Each range holds f, plus, minus, out and (with full) noise; a table that is missing, cut or
    garbled fails, as do AC sweeps that do not share their frequencies.
    """
    run = {"dc": None, "ranges": {}}
    try:
        for range_name in (("ecg", "eeg") if full else ("ecg",)):
            prefix = RANGES[range_name]
            tables = {"plus": read_table(folder / f"{prefix}_p.txt", ["gm_p", "y_pp", "y_np", "c1", "c2", "c3"]),
                      "minus": read_table(folder / f"{prefix}_n.txt", ["gm_n", "y_pn", "y_nn"]),
                      "out": read_table(folder / f"{prefix}_o.txt", ["y_oo"]), "noise": None}
            if full:
                tables["noise"] = read_table(folder / f"{prefix}_noise.txt", ["inoise_spectrum"])
            run["ranges"][range_name] = tables
        if full:
            dc = read_table(folder / "char_dc.txt", ["vd", "iout"])
            ramp = dc["time"].real >= DC_RAMP_S[0]
            run["dc"] = {key: column[ramp] for key, column in dc.items()}
    except WaveformError as error:
        raise BenchError(str(error)) from None
    frequency = run["ranges"]["ecg"]["plus"]["frequency"].real
    for range_name, tables in run["ranges"].items():
        for key in ("plus", "minus", "out"):
            if not np.array_equal(tables[key]["frequency"].real, frequency):
                raise BenchError(f"{name}: the AC sweeps do not share their frequencies ({range_name} {key})")
        tables["f"] = frequency
    run["f"] = frequency
    return run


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


def ota_figures(tables):
    """gm, pole, lag error, capacitances and g_out of one OTA run; with its noise, sw and kf."""
    f = tables["f"]
    gm, fp, lag_error = model.transconductance(f, tables["plus"]["gm_p"], tables["minus"]["gm_n"])
    caps = model.capacitances(f, tables["plus"]["y_pp"], tables["plus"]["y_np"], tables["minus"]["y_pn"],
                              tables["minus"]["y_nn"], tables["out"]["y_oo"])
    figures = {"gm": gm, "fp": fp, "lag_error": lag_error, "gout": caps["gout"], "caps": caps}
    if tables.get("noise") is not None:
        noise = tables["noise"]
        figures["sw"], figures["kf"], figures["noise_error"] = model.noise(noise["frequency"].real,
                                                                           np.abs(noise["inoise_spectrum"]))
    if "current" in tables:
        figures["current"] = tables["current"]
    return figures


def fit_range(own):
    """Factors of the EEG range from the corner's run in both ranges, and what they rest on."""
    ecg, eeg = (ota_figures(own["ranges"][name]) for name in ("ecg", "eeg"))
    factors = model.range_factors(ecg, eeg)
    change = max(float(abs(eeg["caps"][key] / ecg["caps"][key] - 1))
                 for key in ("cin_d", "cin_p", "cin_n", "cout"))
    info = {"gm_eeg_ns": eeg["gm"] * 1e9, "gm_ratio": ecg["gm"] / eeg["gm"], "fp_eeg_hz": eeg["fp"],
            "lag_fit_eeg_deg": eeg["lag_error"], "noise_fit_eeg_share": eeg["noise_error"],
            "cap_change_eeg_share": change}
    return factors, info


def fit(corner, runs):
    """Parameters from the runs: gm, g_out and pole at two temperatures, the rest at the corner's,
    the EEG range's factors from the corner's run in both ranges."""
    own = runs[0]
    f = own["f"]
    laws = {run["temp"]: ota_figures(run["ranges"]["ecg"]) for run in runs}
    temps = [run["temp"] for run in runs]
    gm16, tc_gm = model.temperature_law(temps, [laws[t]["gm"] for t in temps])
    gout16, tc_gout = model.temperature_law(temps, [laws[t]["gout"] for t in temps])
    fp16, tc_fp = model.temperature_law(temps, [laws[t]["fp"] for t in temps])
    corner_law = laws[own["temp"]]
    caps = corner_law["caps"]
    c0, dac_residual = model.dac_offset(DAC_CODES, own["currents"])
    vl, m, vos, dc_residual, slope_ratio = model.transfer(own["dc"]["vd"].real, own["dc"]["iout"].real,
                                                          corner_law["gm"])
    factors, range_info = fit_range(own)

    # Add each node's wire load to its cell
    loads = wire_loads(corner.filter_file)
    cells = {key: cell_capacitance(f, own["plus"][key]) + loads[key] for key in NODES}
    parameters = model.Parameters(gm16=gm16, c0=c0, tc_gm=tc_gm, gout16=gout16, tc_gout=tc_gout, fp16=fp16,
                                  tc_fp=tc_fp, vl=vl, m=m, cin_d=caps["cin_d"], cin_p=caps["cin_p"],
                                  cin_n=caps["cin_n"], cout=caps["cout"], sw16=corner_law["sw"], kf=corner_law["kf"],
                                  **factors, **cells)
    info = {"gm_ns": corner_law["gm"] * 1e9, "fp_hz": corner_law["fp"],
            "lag_fit_deg": corner_law["lag_error"], "dac_fit_lsb": dac_residual, "dc_fit_share": dc_residual,
            "dc_slope_ratio": slope_ratio, "vos_mv": vos * 1e3, "noise_fit_share": corner_law["noise_error"]}
    info.update(range_info)
    info.update(factors)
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


def model_deck(corner, name, parameters, code, temp, body, control, eeg=0):
    """A deck of the compiled model alone, with the filter bench's sources around it."""
    deck = [f"* {name} on the model at {corner.name}", parameters.card(), f".temp {temp:g}", body,
            "Rsig sig vin 10k", f"Vcmsrc cmsrc 0 {VCM}", "Rcm cmsrc vcm 10k",
            f"N1 vin vout vcm ibfm code={code} eeg={eeg}", "Cload vout 0 0.5p",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(deck))
    print(f"bench: {name} on the model at {corner.name}, code {code}, {'EEG' if eeg else 'ECG'}, {temp:g} C",
          flush=True)
    return bench.run_batch(path, corner.folder / f"{name}.log")


def response(path, interferer_hz=INTERFERER_HZ):
    """DC gain, cutoff and the gain at the interferer below DC (g300_db at 300 Hz), from a wrdata
    sweep of |v(vout)|."""
    table = read_table(path, ["gain"])
    frequency, gain = table["frequency"].real, np.abs(table["gain"])
    dc_db = measure.dc_gain_db(frequency, gain, span=AC_SPAN)
    fc = measure.cutoff_hz(frequency, gain, span=AC_SPAN)
    interferer = float(np.interp(math.log(interferer_hz), np.log(frequency), 20 * np.log10(gain))) - dc_db
    return {"dc_db": dc_db, "fc_hz": fc, f"g{interferer_hz:g}_db": interferer}


def model_response(corner, parameters, code, temp, name="model_ac", eeg=0):
    model_deck(corner, name, parameters, code, temp, f"Vsig sig 0 {VCM} ac 1",
               ["ac dec 100 1 2k", "let gain = abs(v(vout))", f"wrdata {name}.txt gain"], eeg=eeg)
    return response(corner.folder / f"{name}.txt", INTERFERER_EEG_HZ if eeg else INTERFERER_HZ)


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


def transistor_response(corner, code, temp, name, eeg=0):
    control = ["set wr_singlescale", "set wr_vecnames", *bench.sweep_commands(name)]
    level = f"{corner.vdd * eeg:g}"
    bench.run_deck(corner, name, bench.stimulus(corner, code, f"Vsig sig 0 {VCM} ac 1", eeg=level), control,
                   temp=temp)
    return response(corner.folder / f"{name}.txt", INTERFERER_EEG_HZ if eeg else INTERFERER_HZ)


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

    # Compare both in EEG at the same code
    transistors = transistor_response(corner, code, corner.temp, f"transistor_eeg_{code}", eeg=1)
    modelled = model_response(corner, parameters, code, corner.temp, name="model_ac_eeg", eeg=1)
    figures.update({"fc_eeg_transistor_hz": transistors["fc_hz"], "fc_eeg_model_hz": modelled["fc_hz"],
                    "fc_err_eeg_pct": abs(modelled["fc_hz"] / transistors["fc_hz"] - 1) * 100,
                    "g100_eeg_err_db": modelled["g100_db"] - transistors["g100_db"],
                    "dc_gain_eeg_err_db": modelled["dc_db"] - transistors["dc_db"]})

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
