# Long records on the model

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ibf import bench, measure, model, modelbench, trim
from ibf.bench import BenchError, Corner, VCM
from ibf.report import report
from ibf.waveform import WaveformError, read_table

# Transistor points of the code record
TRANSISTOR_CODES = (0, 16, 31)

# ECG-like record: waves of one beat as (delay from R in s, share of R, sigma in s)
ECG_WAVES = {"P": (-0.20, 0.12, 0.025), "Q": (-0.03, -0.12, 0.008), "R": (0.0, 1.0, 0.010),
             "S": (0.03, -0.20, 0.008), "T": (0.30, 0.30, 0.050)}
ECG_R_MV = 30.0
ECG_BEAT_S = 0.8
ECG_BEATS = 5
ECG_STEP_S = 2.5e-4
ECG_FIRST_R_S = 0.3
ECG_INTERFERER_MV = 3.0
ECG_INTERFERER_HZ = 300.0
ECG_WINDOW_S = (ECG_BEAT_S, ECG_BEAT_S * ECG_BEATS)
BUTTERWORTH_HZ = 150.0

# THD against amplitude, code 16
THD_MODEL_MV = (10, 20, 50, 100, 150, 200, 250, 300, 350, 400)
THD_TRANSISTOR_MV = (10, 30, 100, 200, 300)
THD_JOBS = 3

# Wide sweep for the stopband
WIDE_SWEEP = "ac dec 50 1 100k"

# Temperatures of the tempco check, C
TEMPCO_TEMPS = (0.0, 27.0, 70.0)


def save(corner, name, data):
    path = corner.folder / f"{name}.json"
    path.write_text(json.dumps(data, indent=1))
    print(f"bench: wrote {path}", flush=True)


def record_codes(corner):
    """fc at all 32 codes on the model, with transistor points at codes 0, 16 and 31."""
    parameters, info = modelbench.characterise_and_fit(corner)
    model_fc = [modelbench.model_response(corner, parameters, code, corner.temp, name=f"codes_{code}")["fc_hz"]
                for code in range(model.CODES)]
    transistor_fc = {}
    for code in TRANSISTOR_CODES:
        transistor_fc[code] = modelbench.transistor_response(corner, code, corner.temp, f"transistor_{code}")["fc_hz"]
    save(corner, "codes", {"corner": corner.name, "temp": corner.temp, "card": parameters.card(),
                           "model_fc_hz": model_fc, "transistor_fc_hz": transistor_fc})
    figures = {"fc_model_0_hz": model_fc[0], "fc_model_31_hz": model_fc[31]}
    for code, fc in transistor_fc.items():
        figures[f"fc_transistor_{code}_hz"] = fc
        figures[f"fc_err_{code}_pct"] = abs(model_fc[code] / fc - 1) * 100
    steps = np.diff(model_fc) / np.mean(model_fc) * 100
    figures.update({"step_min_pct": float(np.min(steps)), "step_max_pct": float(np.max(steps))})
    return figures


def ecg(time):
    """ECG-like input in V about vcm: Gaussian waves at every beat."""
    signal = np.zeros_like(time)
    for beat in range(ECG_BEATS + 1):
        centre = ECG_FIRST_R_S + beat * ECG_BEAT_S
        for delay, share, sigma in ECG_WAVES.values():
            signal += share * np.exp(-0.5 * ((time - centre - delay) / sigma) ** 2)
    return ECG_R_MV * 1e-3 * signal


def butterworth(time, value, gain, fc_hz=BUTTERWORTH_HZ):
    """The record through an ideal third-order Butterworth of the given DC gain, by FFT."""
    spectrum = np.fft.rfft(value)
    s = 1j * np.fft.rfftfreq(value.size, time[1] - time[0]) / fc_hz
    response = gain / ((s + 1) * (s * s + s + 1))
    return np.fft.irfft(spectrum * response, value.size)


def record_ecg(corner):
    """The ECG-like record with a 3 mV 300 Hz interferer through the model at its trimmed code."""
    parameters, info = modelbench.characterise_and_fit(corner)
    code = trim_on_model(corner, parameters)
    stop = ECG_WINDOW_S[1]
    time = np.arange(0, stop + ECG_STEP_S / 2, ECG_STEP_S)
    wave = ecg(time)
    points = "\n".join(f"+ {t:.6g} {VCM + v:.9g}" for t, v in zip(time, wave))
    body = (f"Vecg ecgs 0 pwl(\n{points} )\n"
            f"Vint sig ecgs sin(0 {ECG_INTERFERER_MV * 1e-3:g} {ECG_INTERFERER_HZ:g})")
    modelbench.model_deck(corner, "ecg", parameters, code, corner.temp, body,
                          [f"tran {ECG_STEP_S / 5:g} {stop:g} 0 {ECG_STEP_S / 5:g}", "wrdata ecg.txt v(sig) v(vout)"])
    table = read_table(corner.folder / "ecg.txt", ["v(sig)", "v(vout)"], repeated_times=True)
    t, vin, vout = table["time"].real, table["v(sig)"].real - VCM, table["v(vout)"].real - VCM

    # Resample and compare over whole beats
    grid = np.arange(ECG_WINDOW_S[0], ECG_WINDOW_S[1], ECG_STEP_S)
    vin, vout = np.interp(grid, t, vin), np.interp(grid, t, vout)
    clean = np.interp(grid, time, wave)
    gain = 10 ** (modelbench.model_response(corner, parameters, code, corner.temp)["dc_db"] / 20)
    ideal = butterworth(grid, clean, gain)
    # The Gaussian waves carry nothing at 300 Hz, so the tone is read from the raw records
    tones_in = measure.tone_amplitudes(t, table["v(sig)"].real, [ECG_INTERFERER_HZ], *ECG_WINDOW_S)
    tones_out = measure.tone_amplitudes(t, table["v(vout)"].real, [ECG_INTERFERER_HZ], *ECG_WINDOW_S)
    error = vout - ideal
    save(corner, "ecg_record", {"corner": corner.name, "code": code, "card": parameters.card(),
                                "time": grid.tolist(), "vin": vin.tolist(), "vout": vout.tolist(),
                                "ideal": ideal.tolist()})
    return {"code": code, "r_in_mv": float(np.max(clean)) * 1e3, "r_out_mv": float(np.max(vout)) * 1e3,
            "r_ideal_mv": float(np.max(ideal)) * 1e3, "interferer_out_uv": float(tones_out[0]) * 1e6,
            "rejection_db": 20 * math.log10(gain * tones_in[0] / tones_out[0]),
            "error_rms_uv": float(np.sqrt(np.mean(error**2))) * 1e6,
            "error_share_pct": float(np.sqrt(np.mean(error**2)) / np.max(ideal)) * 100}


def trim_on_model(corner, parameters):
    """The code whose model cutoff lies nearest 150 Hz, by the production search on the model."""
    result = trim.search(lambda code: modelbench.model_response(corner, parameters, code, corner.temp,
                                                                 name=f"trim_{code}")["fc_hz"], bench.TARGET_HZ)
    print(f"bench: model trimmed to code {result.code}, {result.fc_hz:.2f} Hz", flush=True)
    return result.code


def transistor_thd(corner, amplitude_mv):
    name = f"thd_transistor_{amplitude_mv:g}"
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran 20u {modelbench.THD_WINDOW[1]:g} 0 20u", f"wrdata {name}.txt v(vout)"]
    bench.run_deck(corner, name, bench.stimulus(corner, bench.MID_CODE,
                                                f"Vsig sig 0 sin({VCM} {amplitude_mv * 1e-3:g} 10)"), control)
    table = read_table(corner.folder / f"{name}.txt", ["v(vout)"], repeated_times=True)
    return measure.thd_pct(table["time"], table["v(vout)"].real, modelbench.THD_F0, modelbench.THD_WINDOW[0],
                           t_stop=modelbench.THD_WINDOW[1])


def record_thd(corner):
    """THD of the 10 Hz tone against amplitude at code 16, on the model and on transistors."""
    parameters, info = modelbench.characterise_and_fit(corner)
    on_model = modelbench.model_thd(corner, parameters, bench.MID_CODE, corner.temp, THD_MODEL_MV)
    with ThreadPoolExecutor(THD_JOBS) as pool:
        on_transistors = dict(zip(THD_TRANSISTOR_MV, pool.map(lambda a: transistor_thd(corner, a),
                                                              THD_TRANSISTOR_MV)))
    save(corner, "thd_record", {"corner": corner.name, "card": parameters.card(),
                                "model": {f"{a:g}": v for a, v in on_model.items()},
                                "transistors": {f"{a:g}": v for a, v in on_transistors.items()}})
    figures = {f"thd_model_{a:g}mv_pct": v for a, v in on_model.items()}
    figures.update({f"thd_transistor_{a:g}mv_pct": v for a, v in on_transistors.items()})
    return figures


def record_noise(corner):
    """Output noise density at code 16 on the model and on transistors."""
    parameters, info = modelbench.characterise_and_fit(corner)
    modelbench.model_deck(corner, "noise_model", parameters, bench.MID_CODE, corner.temp, f"Vsig sig 0 {VCM} ac 1",
                          ["noise v(vout) Vsig dec 20 0.1 10k 1", "setplot noise1",
                           "wrdata noise_model.txt onoise_spectrum"])
    control = ["set wr_singlescale", "set wr_vecnames", "noise v(vout) Vsig dec 20 0.1 10k 1", "setplot noise1",
               "wrdata noise_transistor.txt onoise_spectrum"]
    bench.run_deck(corner, "noise_transistor", bench.stimulus(corner, bench.MID_CODE, f"Vsig sig 0 {VCM} ac 1"),
                   control)
    data = {"corner": corner.name, "card": parameters.card()}
    figures = {}
    for name in ("model", "transistor"):
        table = read_table(corner.folder / f"noise_{name}.txt", ["onoise_spectrum"])
        frequency, density = table["frequency"].real, np.abs(table["onoise_spectrum"])
        data[name] = {"frequency": frequency.tolist(), "density": density.tolist()}
        figures[f"vn_{name}_uvrms"] = measure.rms_noise(frequency, density, *modelbench.NOISE_BAND) * 1e6

    # Sweep both to 100 kHz for the stopband floor (design review D1)
    modelbench.model_deck(corner, "wide_model", parameters, bench.MID_CODE, corner.temp, f"Vsig sig 0 {VCM} ac 1",
                          [WIDE_SWEEP, "let gain = abs(v(vout))", "wrdata wide_model.txt gain"])
    bench.run_deck(corner, "wide_transistor", bench.stimulus(corner, bench.MID_CODE, f"Vsig sig 0 {VCM} ac 1"),
                   ["set wr_singlescale", "set wr_vecnames", WIDE_SWEEP, "let gain = abs(v(vout))",
                    "wrdata wide_transistor.txt gain"])
    for name in ("model", "transistor"):
        table = read_table(corner.folder / f"wide_{name}.txt", ["gain"])
        frequency, gain = table["frequency"].real, 20 * np.log10(np.abs(table["gain"]))
        data[f"wide_{name}"] = {"frequency": frequency.tolist(), "gain_db": gain.tolist()}
        figures[f"floor_{name}_db"] = float(np.max(gain[frequency >= 10e3]) - gain[0])
        figures[f"g1k_{name}_db"] = float(np.interp(3.0, np.log10(frequency), gain) - gain[0])
    save(corner, "noise_record", data)
    return figures


def record_check(corner, card):
    """The model fitted at the corner and the model fitted at tt, against transistors at the trimmed code."""
    own, info = modelbench.characterise_and_fit(corner)
    typical = model.Parameters.from_card(card)
    code = bench.production_trim(corner).code
    transistors = modelbench.transistor_response(corner, code, corner.temp, f"transistor_{code}")
    figures = {"code": code, "fc_transistor_hz": transistors["fc_hz"]}
    for name, parameters in (("own", own), ("tt", typical)):
        modelled = modelbench.model_response(corner, parameters, code, corner.temp, name=f"model_{name}")
        figures[f"fc_{name}_fit_hz"] = modelled["fc_hz"]
        figures[f"fc_err_{name}_fit_pct"] = abs(modelled["fc_hz"] / transistors["fc_hz"] - 1) * 100
        figures[f"g300_err_{name}_fit_db"] = modelled["g300_db"] - transistors["g300_db"]
    save(corner, "check_record", {"corner": corner.name, "code": code, "own": own.card(), "tt": card,
                                  "figures": figures})
    return figures


def record_tempco(corner):
    """The model at 0, 27 and 70 C from one fit, against the transistors' trimmed cutoff."""
    parameters, info = modelbench.characterise_and_fit(corner)
    code = bench.production_trim(corner).code
    figures = {"code": code}
    for temp in TEMPCO_TEMPS:
        transistors = modelbench.transistor_response(corner, code, temp, f"transistor_{temp:g}")
        modelled = modelbench.model_response(corner, parameters, code, temp, name=f"model_{temp:g}")
        figures[f"fc_transistor_{temp:g}_hz"] = transistors["fc_hz"]
        figures[f"fc_model_{temp:g}_hz"] = modelled["fc_hz"]
        figures[f"fc_err_{temp:g}_pct"] = abs(modelled["fc_hz"] / transistors["fc_hz"] - 1) * 100
    for name in ("transistor", "model"):
        figures[f"drift_{name}_pct"] = max(abs(figures[f"fc_{name}_{temp:g}_hz"] / figures[f"fc_{name}_27_hz"] - 1)
                                           for temp in TEMPCO_TEMPS) * 100
    save(corner, "tempco_record", {"corner": corner.name, "card": parameters.card(), "figures": figures})
    return figures


RECORDS = {"codes": record_codes, "ecg": record_ecg, "thd": record_thd, "noise": record_noise,
           "check": record_check, "tempco": record_tempco}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.records", description="Long records on the model")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--card", help="file holding the .model line of a fit at tt (record check)")
    args = parser.parse_args(argv)

    def action():
        corner = Corner.from_environment()
        if args.record == "check":
            if not args.card:
                raise BenchError("record check needs --card")
            with open(args.card) as card:
                return record_check(corner, card.read().strip())
        return RECORDS[args.record](corner)

    return report(f"record: {args.record}", action,
                  (BenchError, model.ModelFitError, trim.TrimError, WaveformError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
