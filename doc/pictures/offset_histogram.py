"""The sense amplifier's offset per mismatch sample, as a histogram for the Senseamp document.

Run from the project's root after a whole signoff run: .venv/bin/python doc/pictures/offset_histogram.py
"""

import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "sram9t" / "spec" / "offset"
OUT = Path(__file__).resolve().parent / "senseamp_offset.png"
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def offsets(runs=RUNS):
    found = []
    folders = sorted(runs.glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no sample runs under {runs}; run signoff first")
    for folder in folders:
        values = FIGURE.findall((folder / "post.log").read_text()) if (folder / "post.log").is_file() else []
        if len(values) != 1:
            raise SystemExit(f"{folder}: its post.log gives {len(values)} offsets, not one")
        found.append(float(values[0]))
    return found


def main():
    values = offsets()
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=120)
    # 2 mV bins over every sample, none left out
    low, high = 2 * math.floor(min(values) / 2), 2 * math.ceil(max(values) / 2) + 2
    axes.hist(values, bins=range(low, high + 1, 2), color="#4a6fa5", edgecolor="white")
    axes.set_xlabel("offset, INP - INN at the switching point (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} mismatch samples at tt: mean {mean:.1f} mV, sigma {sigma:.1f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"{len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV, from {min(values):.2f} to "
          f"{max(values):.2f} mV; wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
