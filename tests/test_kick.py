import re

import numpy as np
import pytest

from lertile import kick
from lertile.measure import MeasureError

VDD = 1.8


def trace(tmp_path, data=0, before=0.3, kept=0.9, decided=None, separation=VDD, dout=None, started=None,
          name="kick.txt"):
    """A read as the kick deck writes it: RWL falls at 1 ns, SAE rises at 2 ns and OUT or OUTB at 2.5 ns."""
    time = np.linspace(0, 4e-9, 401)
    decided = data if decided is None else decided
    vref = VDD - 0.25
    held = vref + (before if data else -before)
    at_decision = vref + ((before if data else -before) * kept)
    hp = np.where(time < 2e-9, held, np.where(time < 2.5e-9, held + (at_decision - held) * (time - 2e-9) / 0.5e-9,
                                              at_decision))
    hn = np.full_like(time, vref)
    hp = hp - np.where(time > 2e-9, 0.1, 0.0)
    hn = hn - np.where(time > 2e-9, 0.1, 0.0)
    rising = np.clip((time - 2.4e-9) / 0.2e-9, 0, 1) * separation
    out, outb = (rising, 0 * time) if decided else (0 * time, rising)
    final = (VDD if decided else 0.0) if dout is None else dout
    started = VDD - (VDD if decided else 0.0) if started is None else started
    dout = np.where(time < 2.6e-9, started, final)
    columns = {
        "v(rwl)": np.where(time < 1e-9, VDD, 0.0),
        "v(sae)": np.where(time < 2e-9, 0.0, VDD),
        "v(xsa.hp)": hp, "v(xsa.hn)": hn, "v(out)": out, "v(outb)": outb,
        "v(dout)": dout,
    }
    header = ["time", *columns]
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(column[index] for column in columns.values())))
            for index, moment in enumerate(time)]
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("data", [0, 1])
def test_read_gives_the_held_difference_and_its_share(tmp_path, data):
    found = kick.read(trace(tmp_path, data, before=0.3, kept=0.9), VDD, data)
    sign = 1 if data else -1
    assert found.before == pytest.approx(sign * 0.3, abs=1e-3)
    assert found.at_decision == pytest.approx(sign * 0.3 * 0.9, abs=2e-3)
    assert found.kept == pytest.approx(0.9, abs=0.01)
    assert found.margin == pytest.approx(0.27, abs=2e-3)
    assert found.decided == data
    assert found.access == pytest.approx(0.6e-9, abs=0.02e-9)


def test_wrong_decision_gives_a_negative_margin(tmp_path):
    found = kick.read(trace(tmp_path, 1, before=-0.05, decided=0), VDD, 1)
    assert found.decided == 0 and found.margin < 0


def test_no_difference_before_sae_fails(tmp_path):
    with pytest.raises(MeasureError, match="apart when SAE rises"):
        kick.read(trace(tmp_path, 1, before=0.0009), VDD, 1)
    assert kick.read(trace(tmp_path, 1, before=0.0011), VDD, 1).kept == pytest.approx(0.9, abs=0.05)


def test_least_is_picked_in_both_orders(tmp_path):
    small = kick.read(trace(tmp_path, 0, before=0.25, name="a.txt"), VDD, 0)
    large = kick.read(trace(tmp_path, 0, before=0.4, name="b.txt"), VDD, 0)
    assert kick.least([small, large]) is small
    assert kick.least([large, small]) is small
    with pytest.raises(MeasureError):
        kick.least([])


def test_unresolved_outputs_and_a_dout_that_disagrees_fail(tmp_path):
    with pytest.raises(MeasureError, match="under 0.9 VDD"):
        kick.read(trace(tmp_path, 1, separation=0.9 * VDD - 0.01), VDD, 1)
    assert kick.read(trace(tmp_path, 1, separation=0.9 * VDD + 0.01), VDD, 1).decided == 1
    with pytest.raises(MeasureError, match="DOUT ends"):
        kick.read(trace(tmp_path, 1, dout=0.0), VDD, 1)
    with pytest.raises(MeasureError, match="DOUT never crosses"):
        kick.read(trace(tmp_path, 1, started=VDD), VDD, 1)


def test_garbled_truncated_and_missing_traces_fail(tmp_path):
    path = trace(tmp_path, 1)
    text = path.read_text()
    path.write_text(text[:-10])
    with pytest.raises(MeasureError, match="cut short"):
        kick.read(path, VDD, 1)
    path.write_text(text.replace("v(xsa.hn)", "v(xsa.hx)"))
    with pytest.raises(MeasureError, match="names no"):
        kick.read(path, VDD, 1)
    with pytest.raises(MeasureError, match="cannot be read"):
        kick.read(tmp_path / "absent.txt", VDD, 1)
    with pytest.raises(MeasureError, match="0 or 1"):
        kick.read(trace(tmp_path, 1), VDD, 2)


def test_margin_just_under_the_budget_is_named(tmp_path, capsys, monkeypatch):
    reads = {("tt", 0): 0.201, ("tt", 1): 0.199}

    def fake(corner, data, others, folder, build, netlist=None):
        margin = reads[(corner["name"], data)] + 0.01 * others
        return kick.Read(data, 0.5, margin if data else -margin, margin if data else -margin, data, 1e-9)

    monkeypatch.setattr(kick, "run", fake)
    assert kick.main(["--corner", "tt"]) == 1
    err = capsys.readouterr().err
    assert "margin for a 1 at tt" in err and "margin for a 0" not in err


@pytest.mark.parametrize("hold", [[], ["--hold", "5f"]])
def test_a_wrong_decision_with_a_wide_margin_fails_at_two_corners(capsys, monkeypatch, hold):
    wrong = {("tt", 0, 1), ("ss", 1, 0)}

    def fake(corner, data, others, folder, build, netlist=None):
        # every read holds 300 mV in the direction of its data, and two decide the other value
        held = 0.3 if data else -0.3
        decided = 1 - data if (corner["name"], data, others) in wrong else data
        return kick.Read(data, 0.5, held, held, decided, 1e-9)

    monkeypatch.setattr(kick, "run", fake)
    monkeypatch.setattr(kick, "amplifier", lambda build, hold=None: "senseamp.spice")
    assert kick.main(["--corner", "tt", "--corner", "ss", *hold]) == 1
    err = capsys.readouterr().err
    if hold:
        assert "read of a 0 at tt with 5f, the other cells holding 1, decided 1" in err
        assert "at ss" not in err
    else:
        assert "read of a 0 at tt, the other cells holding 1, decided 1" in err
        assert "read of a 1 at ss, the other cells holding 0, decided 0" in err
        assert "margin" not in err


def test_right_decisions_with_a_wide_margin_pass(monkeypatch):
    def fake(corner, data, others, folder, build, netlist=None):
        held = 0.3 if data else -0.3
        return kick.Read(data, 0.5, held, held, data, 1e-9)

    monkeypatch.setattr(kick, "run", fake)
    assert kick.main(["--corner", "tt", "--corner", "ss"]) == 0


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        kick.main(["--corner", "nokit"])


def test_column_reads_both_data_at_tt(built, tmp_path):
    build = built("spice", "senseamp.spice").rsplit("/spice/", 1)[0]
    corner = kick.corners()["tt"]
    for data in (0, 1):
        for others in (0, 1):
            folder = tmp_path / f"{data}{others}"
            found = kick.run(corner, data, others, folder, build)
            assert found.decided == data and found.margin >= kick.MARGIN
            # ngspice's own meas of the same run, a second reading of the access time and the held difference
            log = (folder / "run.log").read_text()
            access = float(re.search(r"^access\s*=\s*(\S+)", log, re.MULTILINE).group(1))
            held = float(re.search(r"^held_at_sae\s*=\s*(\S+)", log, re.MULTILINE).group(1))
            assert found.access == pytest.approx(access, abs=2e-12)
            assert found.before == pytest.approx(held, abs=1e-3)
