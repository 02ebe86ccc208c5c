#!/usr/bin/env python3
"""Filter response plot"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ibf.waveform import read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def sweep(folder, code):
    table = read_table(folder / f"sweep_{code}.txt", ["gain"])
    return next(iter(table.values())).real, np.abs(table["gain"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/illbeatfilter",
                        help="folder of a signoff run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/plots/filter_response.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        folder = args.run / "spec" / "trim" / f"{corner}_temp_27"
        log = (folder / "command.log").read_text()
        match = re.search(r"^bench: trim code (\d+)", log, re.M)
        if not match:
            raise SystemExit(f"plot: no trimmed code in {folder / 'command.log'}")
        code = int(match.group(1))
        frequency, gain = sweep(folder, code)
        line, = axis.semilogx(frequency, 20 * np.log10(gain), label=f"{corner}, code {code}")
        frequency, gain = sweep(folder, 16)
        axis.semilogx(frequency, 20 * np.log10(gain), "--", color=line.get_color(), linewidth=0.8)
        print(f"plot: {corner} trimmed to code {code}")

    # Mark the limits
    axis.axvspan(144, 156, color="0.85", zorder=0)
    axis.axvline(300, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlim(1, 2000)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vout / vin (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("ibf_filter at 27 C, trimmed (solid) and code 16 (dashed)\n"
                   "schematic, trim bench of the signoff run; shaded: 144 to 156 Hz, dotted: 300 Hz",
                   fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()
