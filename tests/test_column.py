import re
from pathlib import Path

import numpy as np
import pytest

from lertile import column
from lertile.kick import corners
from lertile.measure import MeasureError
from lertile.simulate import bench_deck, batch

VDD = 1.8
TIME = np.linspace(0, 4.5e-9, 901)


def written(tmp_path, columns, name):
    header = ["time", *columns]
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(column_values[index] for column_values in columns.values())))
            for index, moment in enumerate(TIME)]
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def dip(centre, depth):
    return depth * np.exp(-((TIME - centre) / 0.2e-9) ** 2)


def sag_trace(tmp_path, dips=((2e-9, 0.15),), current=0.7e-3, falling=0.6, name="sag.txt"):
    line = VDD - sum(dip(centre, depth) for centre, depth in dips)
    return written(tmp_path, {
        "v(vpin)": np.where(TIME < 1.2e-9, VDD, 0.0),
        "v(rwl0)": line,
        "v(rwl7)": np.where(TIME < 1.25e-9, VDD, 0.0),
        "v(rbl0)": np.where(TIME < 1.3e-9, VDD, falling),
        "v(rbl7)": np.full_like(TIME, VDD - 0.01),
        "i(vline0)": np.full_like(TIME, current),
    }, name)


def precharge_trace(tmp_path, low=0.8, settle=0.3e-9, name="precharge.txt"):
    start = 3e-9
    held = np.where(TIME < 1.2e-9, VDD, np.where(TIME < start, low, VDD - (VDD - low) * np.exp(-(TIME - start) / settle)))
    return written(tmp_path, {
        "v(vpin)": np.where(TIME < 1.2e-9, VDD, 0.0),
        "v(pre_n)": np.where(TIME < 1e-9, 0.0, np.where(TIME < start, VDD, 0.0)),
        "v(rbl0)": held,
        "v(xsa0.hp)": held,
    }, name)


def test_sag_is_the_deepest_dip_in_both_orders(tmp_path):
    first = column.sag(sag_trace(tmp_path, ((1.6e-9, 0.12), (2.4e-9, 0.18)), name="a.txt"), VDD)
    second = column.sag(sag_trace(tmp_path, ((1.6e-9, 0.18), (2.4e-9, 0.12)), name="b.txt"), VDD)
    assert first.sag == pytest.approx(0.18, abs=2e-3) and second.sag == pytest.approx(0.18, abs=2e-3)
    assert first.droop == pytest.approx(0.01, abs=1e-4) and first.current == pytest.approx(0.7e-3)


def test_sag_after_the_window_is_not_counted(tmp_path):
    found = column.sag(sag_trace(tmp_path, ((1.6e-9, 0.1), (4.0e-9, 0.5))), VDD)
    assert found.sag == pytest.approx(0.1, abs=2e-3)


def test_a_driver_that_sinks_fails(tmp_path):
    with pytest.raises(MeasureError, match="sinks"):
        column.sag(sag_trace(tmp_path, current=-0.1e-3), VDD)


def test_a_column_that_reads_0_just_above_half_vdd_fails(tmp_path):
    with pytest.raises(MeasureError, match="column 0 reads 0 but stands at 0.910 V"):
        column.sag(sag_trace(tmp_path, falling=VDD / 2 + 0.01, name="above.txt"), VDD)
    assert column.sag(sag_trace(tmp_path, falling=VDD / 2 - 0.01, name="below.txt"), VDD).sag > 0


def test_a_trace_in_which_no_column_fell_fails(tmp_path):
    # the read row storing ones: no column falls and the line does not sag, which once gave a sag of 0
    with pytest.raises(MeasureError, match="column 0 reads 0"):
        column.sag(sag_trace(tmp_path, dips=((2e-9, 2e-8),), falling=VDD), VDD)


def test_precharge_time_follows_the_settling(tmp_path):
    found = column.precharge_time(precharge_trace(tmp_path, low=0.8, settle=0.3e-9), VDD)
    assert found.low == pytest.approx(0.8, abs=1e-3)
    assert found.time == pytest.approx(0.3e-9 * np.log(1.0 / 0.01), rel=0.02)


def test_precharge_that_never_returns_or_no_read_fails(tmp_path):
    with pytest.raises(MeasureError, match="under VDD at the end"):
        column.precharge_time(precharge_trace(tmp_path, settle=2e-9), VDD)
    with pytest.raises(MeasureError, match="no read of 0"):
        column.precharge_time(precharge_trace(tmp_path, low=VDD - 0.05), VDD)


def test_missing_truncated_and_garbled_logs_fail(tmp_path):
    path = sag_trace(tmp_path)
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(MeasureError, match="cut short"):
        column.sag(path, VDD)
    path.write_text(text.replace("i(vline0)", "i(vline1)"))
    with pytest.raises(MeasureError, match="names no"):
        column.sag(path, VDD)
    with pytest.raises(MeasureError, match="cannot be read"):
        column.precharge_time(tmp_path / "absent.txt", VDD)


def test_sag_just_past_the_limit_is_named(capsys, monkeypatch):
    sags = {"tt": 0.199, "sf": 0.201}

    def fake(deck, corner, folder, build):
        if deck == "sag":
            return column.Sag(sags[corner["name"]], 0.0, 0.7e-3)
        return column.Precharge(1e-9, 0.8)

    monkeypatch.setattr(column, "run", fake)
    assert column.main(["--corner", "tt"]) == 0
    assert column.main(["--corner", "tt", "--corner", "sf"]) == 1
    assert "sag at sf is over 200 mV" in capsys.readouterr().err


def test_decks_at_tt_with_the_driver_alone_as_second_method(built, tmp_path):
    build = built("spice", "rwl_driver.spice").rsplit("/spice/", 1)[0]
    corner = corners()["tt"]
    found = column.run("sag", corner, tmp_path / "sag", build)
    back = column.run("precharge", corner, tmp_path / "precharge", build)
    assert found.sag < column.SAG_LIMIT and found.droop < 0.05 and back.time < 2e-9
    # the lone driver, held high while its line sources the same current, must droop as far as the line sagged
    log = batch(tmp_path / "dc", bench_deck(column.DECKS / "driver_dc.sp", [built("spice", "rwl_driver.spice")],
                                            params={"line": found.current}))
    line = float(re.search(r"^v\(rwl\)\s*=\s*(\S+)", log, re.MULTILINE).group(1))
    assert VDD - line == pytest.approx(found.sag, rel=0.05)
