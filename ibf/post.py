# Deck post-processing

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ibf import measure
from ibf.report import report
from ibf.waveform import WaveformError, read_table

AC_SPAN = (0.5, 2000.0)
NOISE_BAND = (0.5, 150.0)
NOISE_BAND_EEG = (0.5, 50.0)
THD_F0 = 10.0
THD_WINDOW = (0.05, 0.25)
KINK_SHARE = 0.5
DEVICE_NOISE = re.compile(r"^onoise_total\.(m\.[\w.]*msky130_fd_pr__[np]fet_01v8_lvt)$")


def folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise WaveformError("SIGNOFF_DIR unset: run the deck through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def scale(table):
    return next(iter(table.values())).real


def filter_ac(run):
    """DC gain, peaking and cutoff in ECG (filter_ac.txt) and in EEG (filter_ac_eeg.txt)."""
    figures = {}
    for tag in ("", "_eeg"):
        table = read_table(run / f"filter_ac{tag}.txt", ["gain"])
        frequency, gain = scale(table), np.abs(table["gain"])
        figures.update({f"dc_gain{tag}_db": measure.dc_gain_db(frequency, gain, span=AC_SPAN),
                        f"peaking{tag}_db": measure.peaking_db(frequency, gain, span=AC_SPAN),
                        f"fc{tag}_hz": measure.cutoff_hz(frequency, gain, span=AC_SPAN)})
    return figures


def thd_of(path):
    table = read_table(path, ["v(vout)"], repeated_times=True)
    return measure.thd_pct(table["time"], table["v(vout)"], THD_F0, THD_WINDOW[0], t_stop=THD_WINDOW[1])


def thd(run):
    """THD at 30 mV (thd.txt)."""
    return {"thd_pct": thd_of(run / "thd.txt")}


def thd_floor(run):
    """THD at 30 mV and at 3 mV (thd_3mv.txt), whose ratio shows that no numerical floor sets it."""
    figures = {"thd_pct": thd_of(run / "thd.txt"), "thd_3mv_pct": thd_of(run / "thd_3mv.txt")}
    figures["thd_ratio"] = figures["thd_pct"] / figures["thd_3mv_pct"]
    return figures


def noise_spectrum(path):
    """Frequency and output noise density, in V/sqrt(Hz), from a wrdata table of onoise_spectrum."""
    table = read_table(path, ["onoise_spectrum"])
    return scale(table), np.abs(table["onoise_spectrum"])


def noise(run):
    frequency, density = noise_spectrum(run / "noise.txt")
    rms = measure.rms_noise(frequency, density, *NOISE_BAND)
    figures = {"vn_uvrms": rms * 1e6, "vn_1hz_nv": float(np.interp(1.0, frequency, density)) * 1e9,
               "vn_100hz_nv": float(np.interp(100.0, frequency, density)) * 1e9}

    # Integrate the EEG range over its own band
    frequency, density = noise_spectrum(run / "noise_eeg.txt")
    figures["vn_eeg_uvrms"] = measure.rms_noise(frequency, density, *NOISE_BAND_EEG) * 1e6
    return figures


def noise_contributions(run, count=6, tag=""):
    """The largest integrated contributions that the deck printed from a range's total plot."""
    path = run / f"noise_contributions{tag}.txt"
    rows = []
    for line in path.read_text().splitlines():
        name, equals, number = line.partition("=")
        device = DEVICE_NOISE.match(name.strip())
        if equals and device:
            rows.append((float(number.split()[0]), device.group(1)))
    if not rows:
        raise WaveformError(f"{path}: no noise contributions")
    rows.sort(reverse=True)
    return rows[:count]


def ota_dc(run):
    table = read_table(run / "ota_dc.txt", ["iout"])
    vd, current = scale(table), table["iout"].real
    slope = np.gradient(current, vd)
    centre = int(np.argmin(np.abs(vd)))
    gm = slope[centre]
    if not gm > 0:
        raise WaveformError(f"{run / 'ota_dc.txt'}: no positive transconductance at vd = 0")
    low = np.nonzero(slope[:centre] < KINK_SHARE * gm)[0]
    high = np.nonzero(slope[centre:] < KINK_SHARE * gm)[0]
    if low.size == 0 or high.size == 0:
        raise WaveformError(f"{run / 'ota_dc.txt'}: the sweep does not reach the kink on both sides")
    kink = min(-vd[low[-1]], vd[centre + high[0]])
    return {"gm_ns": gm * 1e9, "vlin_mv": kink * 1e3, "iout_max_na": float(np.max(np.abs(current))) * 1e9}


POSTS = {"filter_ac": filter_ac, "thd": thd, "thd_floor": thd_floor, "noise": noise, "ota_dc": ota_dc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibf.post", description="Deck post-processing")
    parser.add_argument("bench", choices=sorted(POSTS))
    args = parser.parse_args(argv)

    def action():
        run = folder()
        figures = POSTS[args.bench](run)
        if args.bench == "noise":
            for tag, label in (("", "ECG"), ("_eeg", "EEG")):
                for value, name in noise_contributions(run, tag=tag):
                    print(f"noise contribution, {label}: {name} {value * 1e6:.2f} uVrms")
        return figures

    return report(f"post: {args.bench}", action, (WaveformError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
