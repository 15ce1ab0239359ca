# Datasheet plots from the corner runs
"""Draw doc/gain_mu.png and doc/detector.png from one run of the stab and detector benches.

    make datasheet-plots

The PNGs are generated and committed with this script; the runs are not.
"""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import detector, stability  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SOURCE = "extracted bpa_drv, bpa_out, bpa_bias with schematic bpa_det, bpa_cmp"


def run_label():
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                            "cells", "layout", "top", "benches/board.sp", "benches/stab.sp", "benches/detector.sp"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"make datasheet-plots at {commit}" + (" with local changes" if dirty else "")


def plot_gain_mu(runs, label):
    figure, (gain_axis, mu_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        for mode, style in (("full", "-"), ("backoff", "--")):
            network = stability.read_two_port(runs / "stab" / corner / f"nominal_{mode}_code8.s2p")
            frequency = network.f / 1e9
            band = (frequency >= 1.6) & (frequency <= 2.2)
            gain = 20 * np.log10(np.abs(network.s[:, 1, 0]))
            gain_axis.plot(frequency[band], gain[band], style, color=COLOURS[corner],
                           label=f"{corner} {mode}" if mode == "full" or corner == "tt" else None)
            mu_axis.plot(frequency, stability.mu(network), style, color=COLOURS[corner])
    gain_axis.axvspan(1.88, 1.93, color="0.9")
    gain_axis.set_xlabel("frequency, GHz")
    gain_axis.set_ylabel("S21, dB")
    gain_axis.set_title("Small-signal gain, code 8", fontsize=9)
    gain_axis.legend(fontsize=7)
    mu_axis.axhline(1.0, color="0.5", linewidth=0.8)
    mu_axis.set_xscale("log")
    mu_axis.set_xlabel("frequency, GHz")
    mu_axis.set_ylabel("mu")
    mu_axis.set_ylim(0.9, 3.0)
    mu_axis.set_title("Stability factor, code 8 (dashed: back-off)", fontsize=9)
    figure.suptitle(f"{SOURCE}; {label}", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/gain_mu.png", dpi=90)
    print("wrote doc/gain_mu.png")


def plot_detector(runs, label):
    import post_detector
    from bench_data import load

    law = detector.load_law()
    figure, axis = plt.subplots(figsize=(6.5, 4.0))
    for corner in CORNERS:
        os.environ["SIGNOFF_DIR"] = str(runs / "detector" / corner)
        full = post_detector.levels(load("detector_full.dat", post_detector.COLUMNS),
                                    post_detector.FULL_LEVELS, law, "full")
        backoff = post_detector.levels(load("detector_backoff.dat", post_detector.COLUMNS),
                                       post_detector.BACKOFF_LEVELS, law, "back-off")
        for rows, marker in ((full, "o"), (backoff, "s")):
            axis.plot([row["pout"] for row in rows], [1e3 * row["reading"] for row in rows], marker,
                      color=COLOURS[corner], fillstyle="none",
                      label=f"{corner}" if marker == "o" else None)

    # Draw the fixed law
    reading = np.logspace(np.log10(0.02), np.log10(0.9), 100)
    axis.plot([detector.pout_dbm(value, law) for value in reading], 1e3 * reading, color="0.5",
              linewidth=1, label="datasheet law")
    axis.set_yscale("log")
    axis.axvspan(7, 17, color="0.93")
    axis.set_xlabel("output power, dBm")
    axis.set_ylabel("V(VDET) - V(VDETR), mV")
    axis.set_title("Detector reading (circles: full mode, squares: back-off)", fontsize=9)
    axis.legend(fontsize=7)
    figure.suptitle(f"{SOURCE}\n{label}", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/detector.png", dpi=90)
    print("wrote doc/detector.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_datasheet.py RUNS (the spec folder of a signoff sim run)")
    runs = Path(sys.argv[1])
    label = run_label()
    plot_gain_mu(runs, label)
    plot_detector(runs, label)


if __name__ == "__main__":
    main()
