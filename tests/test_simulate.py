import pytest

from lertile.simulate import Run, SimulationError, bench_deck, deck


def test_late_parameters_follow_the_body(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a title\nr1 a 0 {load}\n.param load=1k\n.end\n")
    text = bench_deck(bench, ["cell.spice"], "ss", 1.62, 125, {"load": "2k"}).split("\n")
    assert text[1].endswith(" ss") and text[2] == ".temp 125" and text[3] == ".include cell.spice"
    assert text.index(".param load=1k") < text.index(".param load=2k")
    assert text[-4:] == [".param vdd=1.62", ".param load=2k", ".end", ""]
    assert "a title" not in text and text.count(".end") == 1


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SimulationError, match="no sky130A models"):
        deck("empty", [])


def test_a_clean_run_returns_its_log(tmp_path):
    run = Run(tmp_path, "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.000000e-01" in run.finish()


@pytest.mark.parametrize("text", [
    "unknown model\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n",
    "bad command\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnosuchcommand\n.endc\n.end\n",
    "too many\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.1 0.2 0.3\n.endc\n.end\n",
])
def test_an_error_in_the_log_fails(tmp_path, text):
    with pytest.raises(SimulationError, match="ngspice exited"):
        Run(tmp_path, text).finish()
