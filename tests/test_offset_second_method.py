import re
from pathlib import Path

import numpy as np
import pytest

from lertile.measure import offset, read_wrdata
from lertile.simulate import bench_deck, batch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "offset"
# the input device B (drain Q, gate HN) is drawn this much narrower than A in the schematic
NARROWED = 0.1
# the square-law figure and the bisection must agree this closely, well inside a factor of 2
AGREEMENT = 0.35
# the offset bench's SAE pulse
PULSE = 9e-9


def devices(text, drain, gate, source):
    pattern = re.compile(rf"^x(\S+) {drain} {gate} {source} \S+ \S+ w=(\S+) l=\S+$", re.MULTILINE | re.IGNORECASE)
    return pattern.findall(text)


def narrowed(built, tmp_path):
    text = Path(built("spice", "senseamp.spice")).read_text()
    for name, width in devices(text, "Q", "HN", "T"):
        text = re.sub(rf"^(x{name} .* w=){width} ", rf"\g<1>{float(width) * (1 - NARROWED):g} ", text,
                      flags=re.MULTILINE)
    path = tmp_path / "narrowed.spice"
    path.write_text(text)
    return path, devices(text, "P", "HP", "T")[0][0]


def test_bisected_offset_follows_the_square_law(built, tmp_path):
    netlist, device_a = narrowed(built, tmp_path)
    batch(tmp_path / "offset", bench_deck(ROOT / "benches" / "offset.sp", [str(netlist)]))
    bisected = offset(tmp_path / "offset" / "steps.txt", 1.8)

    deck = (CASES / "overdrive.sp").read_text().replace("{device}", device_a)
    (tmp_path / "overdrive.sp").write_text(deck)
    batch(tmp_path / "overdrive", bench_deck(tmp_path / "overdrive.sp", [str(netlist)]))
    vectors = read_wrdata(tmp_path / "overdrive" / "overdrive.txt", ["v(sae)", "v(xdut.x)", "v(xdut.y)", "id", "gm"])
    time = vectors["scale"]
    # the pair integrates from SAE until the first latch node leaves VDD by a tenth, when regeneration takes over
    start = np.flatnonzero(vectors["v(sae)"] > 0.9)[0]
    end = np.flatnonzero(np.minimum(vectors["v(xdut.x)"], vectors["v(xdut.y)"]) < 0.9 * 1.8)[0]
    span = slice(start, end)
    current = np.trapezoid(vectors["id"][span], time[span])
    transconductance = np.trapezoid(vectors["gm"][span], time[span])
    overdrive = 2 * current / transconductance
    square_law = -overdrive / 2 * NARROWED
    print(f"bisected {bisected * 1000:.1f} mV, square law {square_law * 1000:.1f} mV at an overdrive of "
          f"{overdrive * 1000:.0f} mV")
    assert bisected < 0
    assert abs(bisected / square_law - 1) < AGREEMENT


def test_resolve_time_at_one_millivolt_is_inside_the_pulse(built, tmp_path):
    log = batch(tmp_path, bench_deck(CASES / "resolve.sp", [built("spice", "senseamp.spice")]))

    def printed(name):
        values = [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)]
        assert len(values) == 2, f"{name} printed {len(values)} times"
        return values

    times = printed("resolve")
    print(f"resolve at +1 mV {times[0] * 1e9:.2f} ns, at -1 mV {times[1] * 1e9:.2f} ns, against a pulse of "
          f"{PULSE * 1e9:.0f} ns")
    # the bisection's last steps sit nearer the switching point than 1 mV and take about a nanosecond longer
    assert max(times) < PULSE / 2
    # X and Y sag together before they split, and neither output may rise nor DOUT move meanwhile
    both, moved = max(printed("both_high")), max(printed("dout_excursion"))
    print(f"both outputs together reach {both * 1000:.0f} mV at most, DOUT moves {moved * 1000:.1f} mV at most")
    assert both < 0.9
    assert moved < 0.1 * 1.8
