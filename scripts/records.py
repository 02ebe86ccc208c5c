#!/usr/bin/env python3
"""Long records on the model, the model checks and the trim histogram"""

import argparse
import json
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from ibf.waveform import read_table  # noqa: E402
from review_runs import replace_section, rst_table  # noqa: E402

CONFIG = "records/illbeatfilter_records.toml"
MAIN = "signoff/illbeatfilter.toml"
WORK = ROOT / "build" / "records"
PLOTS = ROOT / "doc" / "plots"
DOCUMENT = ROOT / "doc" / "records.rst"
REVIEW = ROOT / "doc" / "review_runs.rst"
CARD = WORK / "tt_card.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CORNERS = ("ss_cold", "ff_hot")
TRIM_SAMPLES = 300
SPREAD_SAMPLES = 200
EEG_SAMPLES = 20
CROSSINGS = "crossings/illbeatfilter_crossings.toml"
FS_CROSSING = "fs_1v3_70c"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)$", re.M)


def run(config, bench, corner, out, samples=0, jobs=1):
    """One signoff sim; returns the folder of its run at the corner. Every call simulates: signoff
    empties the folder first, and no earlier run is read back."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    print(f"records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout)
    last = result.stdout.strip().splitlines()[-3:] if result.stdout.strip() else ["no output"]
    print(f"records: {bench} at {corner}: {' | '.join(last)[:300]}", flush=True)
    return out / "spec" / bench / corner


def figures(folder):
    """The figures a command bench printed, or its failure."""
    log = folder / "command.log"
    if not log.is_file():
        return {"failed": f"{log} missing"}
    text = log.read_text()
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    if not found:
        failure = [line for line in text.splitlines() if "failed" in line]
        return {"failed": failure[-1] if failure else "no figures"}
    return found


def load(folder, name):
    path = folder / f"{name}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def put(document, title, lines):
    """A section into a document, without trailing blank lines."""
    while lines and not lines[-1]:
        lines = lines[:-1]
    replace_section(document, title, lines)


def finish(figure, axis, path, which="major", size=8):
    axis.grid(alpha=0.3, which=which)
    axis.legend(fontsize=size)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_codes(data, path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(range(32), data["model_fc_hz"], "o-", markersize=3, label="model")
    codes = [int(code) for code in data["transistor_fc_hz"]]
    axis.plot(codes, list(data["transistor_fc_hz"].values()), "s", color="C3", label="transistors (extracted OTA)")
    axis.axhspan(144, 156, color="0.9", label="fc_trimmed limits")
    axis.set(xlabel="trim code", ylabel="cutoff (Hz)", title=f"Cutoff against code, {data['corner']}")
    finish(figure, axis, path)


def plot_ecg(data, path):
    time = np.asarray(data["time"])
    keep = time < time[0] + 1.6
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.plot(time[keep], 1e3 * np.asarray(data["vin"])[keep], lw=0.6, color="0.6", label="input with 3 mV 300 Hz")
    axis.plot(time[keep], 1e3 * np.asarray(data["vout"])[keep], lw=1.0, label="model output")
    axis.plot(time[keep], 1e3 * np.asarray(data["ideal"])[keep], "--", lw=0.8, color="C3",
              label="ideal Butterworth, clean input")
    axis.set(xlabel="time (s)", ylabel="about vcm (mV)", title=f"ECG-like record, code {data['code']}")
    finish(figure, axis, path)


def plot_thd(data, path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key, style, label in (("model", "o-", "model"), ("transistors", "s--", "transistors (extracted OTA)")):
        amplitudes = [float(a) for a in data[key]]
        axis.loglog(amplitudes, list(data[key].values()), style, markersize=4, label=label)
    axis.axhline(1.0, color="0.5", lw=0.8)
    axis.axvline(30, color="0.7", lw=0.8, ls=":")
    axis.set(xlabel="input amplitude at 10 Hz (mV)", ylabel="THD (%)", title="THD against amplitude, tt, code 16")
    finish(figure, axis, path, which="both")


def plot_noise(data, path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key, label in (("model", "model"), ("transistor", "transistors (extracted OTA)")):
        axis.loglog(data[key]["frequency"], 1e9 * np.asarray(data[key]["density"]), label=label)
    axis.axvspan(0.5, 150, color="0.93", label="noise row band")
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/sqrt(Hz))", title="Output noise density, tt, code 16")
    finish(figure, axis, path, which="both")


def plot_wide(data, path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key, style, label in (("wide_transistor", "-", "transistors (extracted OTA)"), ("wide_model", "--", "model")):
        gain = np.asarray(data[key]["gain_db"])
        axis.semilogx(data[key]["frequency"], gain - gain[0], style, label=label)
    axis.set(xlabel="frequency (Hz)", ylabel="gain re DC (dB)", ylim=(-120, 5),
             title="Response to 100 kHz, tt, code 16")
    finish(figure, axis, path, which="both")


def plot_histogram(codes, path):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    bins = np.arange(-0.5, 32.5, 1)
    for corner, values in codes.items():
        axis.hist(values, bins=bins, alpha=0.6, label=f"{corner}, {len(values)} samples")
    axis.set(xlabel="trimmed code", ylabel="samples", xlim=(-0.5, 31.5),
             title="Trimmed code over mismatch, transistors at 27 C")
    finish(figure, axis, path)


def plot_corners(folders, path):
    figure, axis = plt.subplots(figsize=(6.5, 3.8), dpi=100)
    for index, (corner, folder) in enumerate(folders.items()):
        code = int(figures(folder).get("code", -1))
        for name, style in ((f"transistor_{code}", "-"), ("model_ac", "--")):
            table = read_table(folder / f"{name}.txt", ["gain"])
            frequency, gain = table["frequency"].real, np.abs(table["gain"])
            label = f"{corner} code {code}, " + ("transistors" if style == "-" else "model")
            axis.semilogx(frequency, 20 * np.log10(gain), style, color=f"C{index}", lw=1, label=label)
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-45, 0), title="Trimmed response at the corners")
    finish(figure, axis, path, which="both", size=7)


def sample_figures(folder, pattern, key):
    """The figures of every sample of a run that printed key, and the names of those that did not."""
    found, failed = [], []
    for sample in sorted(folder.glob(pattern)):
        figures_of = figures(sample)
        if key in figures_of:
            found.append(figures_of)
        else:
            failed.append(sample.name)
    return found, failed


def trim_codes(corner):
    """Trimmed codes of every sample of a 300-sample trim run."""
    found, failed = sample_figures(WORK / f"trim_{corner}" / "spec" / "trim", f"{corner}_temp_27_sample_*", "code")
    return [int(sample["code"]) for sample in found], failed


def eeg_cutoffs(corner):
    """EEG cutoffs, codes and out-of-range flags of every sample of an eeg_cutoff run, and the failed."""
    return sample_figures(WORK / f"eeg_{corner}" / "spec" / "eeg_cutoff", f"{corner}_sample_*", "fc_hz")


def table_of(found, keys=None):
    keys = keys or sorted(found)
    return rst_table(("figure", "value"), [(key, f"{found[key]:.4g}" if isinstance(found[key], float) else
                                            found[key]) for key in keys if key in found])


def section(title, intro, found, plot=None):
    lines = [title, "-" * len(title), "", *intro, ""]
    lines += table_of(found) + [""]
    for name in [plot] if isinstance(plot, str) else plot or []:
        lines += [f".. image:: plots/{name}", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", default=["model", "codes", "ecg", "thd", "noise", "check", "tempco"],
                        choices=["model", "codes", "ecg", "thd", "noise", "check", "tempco", "trim", "histogram",
                                 "spread", "thd-fs", "eeg", "autotrim"])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if not DOCUMENT.is_file():
        DOCUMENT.write_text("Long records\n============\n\nGenerated by scripts/records.py (``make records``); "
                            "do not edit by hand.\n")
    wanted = set(args.only)

    # Run the model bench at the corners and the records at tt side by side
    jobs = [(MAIN, "model", corner, WORK / f"model_{corner}") for corner in CORNERS if "model" in wanted]
    jobs += [(CONFIG, f"record_{name}", "tt", WORK / name) for name in ("codes", "thd", "noise", "ecg", "tempco")
             if name in wanted]
    with ThreadPoolExecutor(args.jobs) as pool:
        folders = list(pool.map(lambda job: (job, run(*job)), jobs))
    done = {job[1] + ":" + job[2]: folder for job, folder in folders}

    if "model" in wanted:
        model_folders = {corner: done[f"model:{corner}"] for corner in CORNERS}
        plot_corners(model_folders, PLOTS / "response_corners.png")
        rows = []
        for corner, folder in model_folders.items():
            found = figures(folder)
            rows.append((corner, *(f"{found[key]:.4g}" if key in found else found.get("failed", "-")
                                   for key in ("code", "fc_transistor_hz", "fc_model_hz", "fc_err_pct",
                                               "g300_err_db", "vn_model_uvrms", "thd_1pct_mv", "dr_db"))))
        lines = ["Model bench at the corners", "--------------------------", "",
                 f"``signoff sim {MAIN} model --corner CORNER``, extracted OTA, fitted at each corner.", ""]
        lines += rst_table(("corner", "code", "fc transistors (Hz)", "fc model (Hz)", "fc_err_pct", "g300_err_db",
                            "vn model (uVrms)", "1 % THD (mV)", "dr_db"), rows)
        lines += ["", ".. image:: plots/response_corners.png", ""]
        put(DOCUMENT, "Model bench at the corners", lines)

    for name, plot, plotter, intro in (
            ("codes", "fc_vs_code.png", plot_codes, "All 32 codes on the model fitted at tt, 27 C, with transistor "
                                                    "points (extracted OTA) at codes 0, 16 and 31."),
            ("ecg", "ecg_record.png", plot_ecg, "Five beats of an ECG-like record (Gaussian P, Q, R, S, T waves, "
                                                "R = 30 mV, 75 beats a minute) with a 3 mV 300 Hz interferer, on "
                                                "the model fitted at tt and trimmed on the model; the reference is "
                                                "the clean record through an ideal 150 Hz Butterworth of the "
                                                "model's DC gain."),
            ("thd", "thd_vs_amplitude.png", plot_thd, "THD of a 10 Hz tone against its amplitude at code 16, tt: on "
                                                      "the model fitted at tt and on transistors (extracted OTA)."),
            ("noise", "noise_density.png", plot_noise, "Output noise density at code 16, tt: the model fitted at tt "
                                                       "and transistor .noise (extracted OTA); both swept to 100 kHz "
                                                       "for the stopband floor (design review D1, plot "
                                                       "response_wide.png)."),
            ("tempco", None, None, "One fit at tt (27 and 70 C), the model at 0, 27 and 70 C against the transistors "
                                   "trimmed at 27 C (design review R4.1).")):
        if name not in wanted:
            continue
        folder = done[f"record_{name}:tt"]
        found = figures(folder)
        data = load(folder, {"codes": "codes", "ecg": "ecg_record", "thd": "thd_record", "noise": "noise_record",
                             "tempco": "tempco_record"}[name])
        if plotter and data:
            plotter(data, PLOTS / plot)
        if name == "noise" and data and "wide_model" in data:
            plot_wide(data, PLOTS / "response_wide.png")
        if name == "codes" and data:
            CARD.write_text(data["card"] + "\n")
        title = {"codes": "Cutoff against code", "ecg": "ECG-like record", "thd": "THD against amplitude",
                 "noise": "Output noise density", "tempco": "Model against temperature"}[name]
        command = f"``signoff sim {CONFIG} record_{name} --corner tt``"
        plots = [plot] if plotter and data else []
        if name == "noise" and data and "wide_model" in data:
            plots.append("response_wide.png")
        put(REVIEW if name == "tempco" else DOCUMENT, title,
                        section(title, [intro, "", f"Run: {command}."], found, plots))

    # Check the model at the extremes, fitted at tt and at the corner
    if "check" in wanted:
        if not CARD.is_file():
            raise SystemExit(f"records: {CARD} missing: run the codes record first")
        with ThreadPoolExecutor(args.jobs) as pool:
            checks = list(pool.map(lambda corner: (corner, run(CONFIG, "record_check", corner,
                                                                  WORK / f"check_{corner}")), TRIM_CORNERS))
        rows = []
        for corner, folder in checks:
            found = figures(folder)
            rows.append((corner, *(f"{found[key]:.4g}" if key in found else found.get("failed", "-")
                                   for key in ("code", "fc_transistor_hz", "fc_own_fit_hz", "fc_err_own_fit_pct",
                                               "fc_tt_fit_hz", "fc_err_tt_fit_pct"))))
        lines = ["Model fitted at tt and at the corner", "------------------------------------", "",
                 f"``signoff sim {CONFIG} record_check --corner CORNER``, extracted OTA; the tt fit is the one of",
                 "the code record. The tt fit keeps the typical capacitors and process, and moves gm, g_out and",
                 "the pole by its temperature slopes only (design review R4.1).", ""]
        lines += rst_table(("corner", "code", "fc transistors (Hz)", "fc own fit (Hz)", "error own (%)",
                            "fc tt fit (Hz)", "error tt (%)"), rows)
        put(REVIEW, "Model fitted at tt and at the corner", lines + [""])

    # Run the 300-sample trims (long)
    if "trim" in wanted:
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(lambda corner: run(MAIN, "trim", corner, WORK / f"trim_{corner}", samples=TRIM_SAMPLES,
                                             jobs=max(1, args.jobs // 2)), TRIM_CORNERS))
    if "trim" in wanted or "histogram" in wanted:
        codes, rows = {}, []
        for corner in TRIM_CORNERS:
            codes[corner], failed = trim_codes(corner)
            values = codes[corner]
            rows.append((corner, len(values), len(failed), min(values) if values else "-",
                         max(values) if values else "-", sum(1 for c in values if c in (0, 31))))
        plot_histogram(codes, PLOTS / "trim_histogram.png")
        lines = ["Trimmed code over mismatch", "--------------------------", "",
                 f"``signoff sim {MAIN} trim --corner CORNER --samples {TRIM_SAMPLES}``, transistors with the",
                 "extracted OTA, trimmed at 27 C, fixed seeds (design review R2.1: no sample at code 0 or 31).",
                 "The first ff_hot run, before the trim took a tone lifted by peaking at code 31 as a cutoff",
                 "above the tones' reach, failed 7 of its 300 samples (design note: Trim: a tone lifted by",
                 "peaking at code 31); the table reads the ff_hot run made after the fix, in which 7 samples",
                 "read code 31 as above the tones' reach. The ss_cold run, made before the fix, met no such",
                 "code.", ""]
        lines += rst_table(("corner", "samples trimmed", "samples failed", "lowest code", "highest code",
                            "samples at 0 or 31"), rows)
        lines += ["", ".. image:: plots/trim_histogram.png", ""]
        put(DOCUMENT, "Trimmed code over mismatch", lines)
    # Bound the DC-gain spread with 200 samples (design review R5.1)
    if "spread" in wanted:
        folder = run(MAIN, "filter_ac", "tt", WORK / "spread_tt", samples=SPREAD_SAMPLES, jobs=args.jobs)
        samples = sorted(folder.parent.glob("tt_sample_*"))
        values = np.array([figures_deck(sample).get("dc_gain_db", np.nan) for sample in samples])
        lines = ["DC-gain spread over 200 samples", "-------------------------------", "",
                 f"``signoff sim {MAIN} filter_ac --corner tt --samples {SPREAD_SAMPLES}``, four extracted OTAs,",
                 "fixed seeds (design review R4.3 and R5.1; budget 0.5 dB at 3 sigma; row -6.5 to -5.5 dB).", ""]
        good = values[np.isfinite(values)]
        if good.size:
            sigma = float(np.std(good, ddof=1))
            lines += rst_table(("samples read", "samples without a figure", "lowest (dB)", "highest (dB)",
                                "mean (dB)", "sigma (dB)", "3 sigma (dB)", "outside the row"),
                               [(good.size, values.size - good.size, f"{good.min():.3f}", f"{good.max():.3f}",
                                 f"{good.mean():.3f}", f"{sigma:.3f}", f"{3 * sigma:.3f}",
                                 int(np.sum((good < -6.5) | (good > -5.5))))])
        else:
            lines += [f"No sample printed dc_gain_db (folder {folder.parent})."]
        put(REVIEW, "DC-gain spread over 200 samples", lines + [""])

    # Take the EEG cutoff over 20 seeds at each corner (the row eeg_fc_mc, too long for CI)
    if "eeg" in wanted:
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            list(pool.map(lambda corner: run(CONFIG, "eeg_cutoff", corner, WORK / f"eeg_{corner}", samples=EEG_SAMPLES,
                                             jobs=max(1, args.jobs // len(CORNERS))), CORNERS))
        rows, verdicts = [], []
        for corner in CORNERS:
            samples, failed = eeg_cutoffs(corner)
            values = np.array([sample["fc_hz"] for sample in samples])
            codes = [int(sample["code"]) for sample in samples]
            rows.append((corner, len(samples), len(failed),
                         *((f"{values.min():.2f}", f"{values.max():.2f}", f"{values.mean():.2f}",
                            f"{np.std(values, ddof=1):.3f}") if values.size > 1 else ("-",) * 4),
                         f"{min(codes)} to {max(codes)}" if codes else "-",
                         sum(int(sample.get("out_of_range", 0)) for sample in samples)))
            log = (WORK / f"eeg_{corner}.log").read_text()
            verdicts += [line.strip() for line in log.splitlines() if line.startswith("row eeg_fc_mc")]
        lines = ["EEG cutoff over mismatch", "------------------------", ""]
        lines += textwrap.wrap(f"``signoff sim {CONFIG} eeg_cutoff --corner CORNER --samples {EEG_SAMPLES}``, "
                               "transistors with the extracted OTA: the ECG production trim at 27 C, then the EEG "
                               "cutoff at 27 C at that code, fixed seeds (the project row eeg_fc_mc, 48 to 52 Hz, "
                               "which CI cannot afford).", 100) + [""]
        lines += rst_table(("corner", "samples", "failed", "lowest (Hz)", "highest (Hz)", "mean (Hz)", "sigma (Hz)",
                            "codes", "out of range"), rows)
        lines += ["", "signoff's verdict of the row at each corner:", ""]
        lines += [f"- ``{line}``" for line in verdicts or ["no row line printed"]]
        put(DOCUMENT, "EEG cutoff over mismatch", lines + [""])

    # Run the start-up search on transistors at each corner (the autotrim rows, too long for CI)
    if "autotrim" in wanted:
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            list(pool.map(lambda corner: run(CONFIG, "autotrim", corner, WORK / f"autotrim_{corner}"), CORNERS))
        keys = ("code_production", "fc_production_hz", "t_stored", "code", "search_ms", "fault", "fc_hz",
                "fc_err_pct", "settle_ms")
        rows, verdicts = [], []
        for corner in CORNERS:
            found = figures(WORK / f"autotrim_{corner}" / "spec" / "autotrim" / corner)
            rows.append((corner, *(f"{found[key]:.4g}" if key in found else found.get("failed", "-")[:60]
                                   for key in keys)))
            log = (WORK / f"autotrim_{corner}.log").read_text()
            verdicts += [line.strip() for line in log.splitlines() if line.startswith("row autotrim")]
        title = "Start-up search on transistors"
        lines = [title, "-" * len(title), ""]
        lines += textwrap.wrap(f"``signoff sim {CONFIG} autotrim --corner CORNER``, the whole transistor filter "
                               "(extracted OTAs) with the controller in d_cosim behind the bench's wrapper, the "
                               "clock through 1 kOhm: the tone trim at 27 C, T from the test mode at that code, "
                               "then the search from the release of rst_n at the corner's temperature and supply, "
                               "a pd pulse after it, and the cutoff at the code found.", 100) + [""]
        lines += rst_table(("corner", "production code", "fc at 27 C (Hz)", "T (quarter cycles)", "code",
                            "search (ms)", "fault", "fc (Hz)", "error (%)", "settle after pd (ms)"), rows)
        lines += ["", "signoff's verdict of each row at each corner:", ""]
        lines += [f"- ``{line}``" for line in verdicts or ["no row line printed"]]
        put(DOCUMENT, title, lines + [""])

    # Take THD at the fs crossing (design review R5.3)
    if "thd-fs" in wanted:
        run(CROSSINGS, "thd", FS_CROSSING, WORK / f"thd_{FS_CROSSING}")
        log = (WORK / f"thd_{FS_CROSSING}.log").read_text()
        line = next((line for line in log.splitlines() if line.startswith(f"thd {FS_CROSSING}")), None)
        title = "THD at the fs crossing"
        lines = [title, "-" * len(title), "", f"``signoff sim {CROSSINGS} thd --corner {FS_CROSSING}``, four",
                 "extracted OTAs, code 16, 10 Hz at 30 mV (design review R5.3).", "",
                 f"``{line}``" if line else f"The run printed no figures: {log.strip()[-300:]}", ""]
        put(REVIEW, title, lines)
    print(f"records: wrote {DOCUMENT} and {REVIEW}", flush=True)


def figures_deck(folder):
    """The figures a deck's post script printed."""
    log = folder / "post.log"
    return {key: float(value) for key, value in FIGURE.findall(log.read_text())} if log.is_file() else {}


if __name__ == "__main__":
    main()
