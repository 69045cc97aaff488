"""Copies the two write traces of the least WL pulse's bisection at tt that lie either side of the limit, with their
values rounded, into under.txt and over.txt beside this script, and their pulses into pulses.toml.

python tests/cases/timing/record.py after python -m lertile.timing has run at tt.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "src"))

from lertile import timing  # noqa: E402
from lertile.kick import corners  # noqa: E402

DATA = 1
RUNS = ROOT / "build" / "timing" / "tt" / f"wl_pulse_{DATA}"


def outcomes(netlist, vdd):
    """Each finished step's pulse in seconds and whether its write took."""
    found = {}
    for step in RUNS.glob("*ps"):
        pulse = float(step.name[:-2]) * 1e-12
        # a step whose cell had not settled was run again with the long tail, which decides it
        long = (step / "long" / "write.txt").is_file()
        folder = step / "long" if long else step
        _, end = timing.write_pins("wl_pulse", DATA, pulse, 0.0, timing.LONG_TAIL if long else timing.TAIL)
        initial = [timing.WORDS[1 - DATA]] * timing.ROWS
        found[pulse] = (folder / "write.txt",
                        timing.wrote(folder / "write.txt", vdd, netlist.cell, initial, timing.WRITTEN,
                                     timing.WORDS[DATA], end))
    return found


def rounded(source, target):
    lines = source.read_text().split("\n")
    body = [" ".join(f"{float(word):.6e}" if index == 0 else f"{float(word):.4f}"
                     for index, word in enumerate(line.split())) for line in lines[1:] if line.strip()]
    target.write_text(" ".join(lines[0].split()) + "\n" + "\n".join(body) + "\n")


def main():
    found = outcomes(timing.extracted(ROOT / "build"), corners()["tt"]["vdd"])
    under = max(pulse for pulse, (_, took) in found.items() if not took)
    over = min(pulse for pulse, (_, took) in found.items() if took)
    if not under < over:
        raise SystemExit(f"the step at {under * 1e12:.3f} ps failed above the one at {over * 1e12:.3f} ps that took")
    rounded(found[under][0], HERE / "under.txt")
    rounded(found[over][0], HERE / "over.txt")
    (HERE / "pulses.toml").write_text(
        "# written by tests/cases/timing/record.py from the least WL pulse's bisection at tt\n"
        f"data = {DATA}\nunder_ps = {under * 1e12:.3f}\nover_ps = {over * 1e12:.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
