# S21 and S22 over the band from the views
"""Draw doc/views.png from the Touchstone files that make views writes into build/views.

    make views

The PNG is generated and committed with this script; the Touchstone files are not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import stability  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
STYLES = {"full": "-", "backoff": "--"}
SPAN_GHZ = (1.7, 2.1)
DECT_GHZ = (1.88, 1.93)
SOURCE = "extracted layout, five drawn blocks"


def header_commit(path):
    """The commit named in a view's header."""
    for line in path.read_text().splitlines():
        if line.startswith("! commit "):
            return line.split()[2]
    raise SystemExit(f"{path} names no commit")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_views.py VIEWS (the folder that make views writes)")
    views = Path(sys.argv[1])
    figure, (s21_axis, s22_axis) = plt.subplots(1, 2, figsize=(9, 4.2))
    commits = set()

    # Draw each corner and mode at code 8
    for corner in CORNERS:
        for mode, style in STYLES.items():
            path = views / f"birange_pa_{corner}_{mode}_code8.s2p"
            print(f"reading {path}", flush=True)
            network = stability.read_two_port(path)
            commits.add(header_commit(path))
            frequency = network.f / 1e9
            span = (frequency >= SPAN_GHZ[0] - 0.05) & (frequency <= SPAN_GHZ[1] + 0.05)
            label = f"{corner} {mode}"
            for axis, (row, column) in ((s21_axis, (1, 0)), (s22_axis, (1, 1))):
                magnitude = 20 * np.log10(np.abs(network.s[span, row, column]))
                axis.plot(frequency[span], magnitude, style, color=COLOURS[corner], label=label)

    # Mark the band and label the axes
    if len(commits) != 1:
        raise SystemExit(f"the views come from more than one run: {', '.join(sorted(commits))}")
    for axis, name in ((s21_axis, "abs(S21)"), (s22_axis, "abs(S22)")):
        axis.axvspan(*DECT_GHZ, color="0.9")
        axis.set_xlim(*SPAN_GHZ)
        axis.set_xlabel("frequency, GHz")
        axis.set_ylabel(f"{name}, dB")
        axis.set_title(f"{name}, code 8 (dashed: back-off)", fontsize=9)
    handles, labels = s21_axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7)
    figure.suptitle(f"{SOURCE}; make views at {commits.pop()}, drawn by doc/plot_views.py; shaded: 1.88 to 1.93 GHz",
                   fontsize=7)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(ROOT / "doc" / "views.png", dpi=90)
    print("wrote doc/views.png", flush=True)


if __name__ == "__main__":
    main()
