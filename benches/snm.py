"""Prints the static noise margin of a butterfly bench from the two sweeps that its deck wrote."""

import os
import sys
from pathlib import Path

# signoff runs this with the python3 on PATH, which need not be the project's venv
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from lertile.measure import MeasureError, butterfly  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"snm: {error.args[0]} is not set; signoff sets it for a post script", file=sys.stderr)
        return 1
    except ValueError:
        print(f"snm: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    try:
        result = butterfly(folder / "forced_q.txt", folder / "forced_qb.txt", vdd)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {result.snm * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
