import shutil
import subprocess
import sys
from pathlib import Path

import optuna
import pytest

from lertile import sizing
from lertile.build import load_sizes
from lertile.sizing import (FIRST, Drawn, Outcome, Refused, Setting, Study, TrialFailed, Unmet, conclude, device,
                            draw, evaluate, least, load_setting, ratios, sizes_at)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
SETTING = load_setting(ROOT)
TT = tuple(corner for corner in SETTING.corners if corner["name"] == "tt")
HOLD, READ, WRITE = SETTING.rows
READ_DEVICE = load_sizes(ROOT / "cells" / "bitcell9t.toml")["read"]


def figures(hold=600.0, read=600.0, write=500.0, disturb=500.0, corners=("tt", "ss")):
    values = {"hold_snm": hold, "read_snm": read, "write_trip": write, "wl_disturb_margin": disturb}
    return {(name, corner): value for corner in corners for name, value in values.items()}


def outcome(outline=6.5, reach="", **given):
    return Outcome({}, Drawn(outline / 2.3, 2.3, outline + 0.7, reach), figures(**given), SETTING)


def test_setting_reads_the_limits_of_the_configuration():
    assert [(row.name, row.limit) for row in SETTING.rows] == [("hold_snm", 400), ("read_snm", 350),
                                                               ("write_trip", 250)]
    assert (SETTING.bound.name, SETTING.bound.limit) == ("wl_disturb_margin", 100)
    assert SETTING.budget == 6.75
    assert [corner["name"] for corner in SETTING.corners] == ["tt", "ss", "ff", "sf", "fs"]


def test_setting_without_a_row_or_with_garbled_toml_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    limits = (ROOT / "signoff" / "sram9t.limits.toml").read_text()
    (tmp_path / "signoff" / "sram9t.limits.toml").write_text(limits.replace('name = "write_trip"', 'name = "trip"'))
    shutil.copy(ROOT / "signoff" / "sram9t.toml", tmp_path / "signoff")
    with pytest.raises(SystemExit, match="no row write_trip"):
        load_setting(tmp_path)
    (tmp_path / "signoff" / "sram9t.limits.toml").write_text(limits + "\n[[spec]\n")
    with pytest.raises(SystemExit, match="not valid TOML"):
        load_setting(tmp_path)
    (tmp_path / "signoff" / "sram9t.limits.toml").unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        load_setting(tmp_path)


def test_first_trial_gives_the_study_sizes():
    sizes = sizes_at(FIRST, READ_DEVICE)
    assert sizes["access"] == {"w": 0.84, "l": 0.15}
    assert sizes["pull_up"] == {"w": 0.42, "l": 0.15}
    assert sizes["pull_down"] == {"w": 5.25, "l": 0.15}
    assert ratios(sizes) == pytest.approx((0.5, 6.25))


def test_weak_device_takes_least_width_and_a_longer_channel():
    assert device(2.8) == {"w": 0.42, "l": 0.15}
    assert device(2.0) == {"w": 0.42, "l": 0.21}
    assert device(4.0) == {"w": 0.6, "l": 0.15}


def test_least_picks_the_worst_in_both_orders():
    hold_worst = figures(hold=420.0, write=500.0)
    write_worst = figures(hold=600.0, write=255.0)
    assert least(hold_worst, SETTING.rows)[:2] == (pytest.approx(0.05), "hold_snm")
    assert least(write_worst, SETTING.rows)[:2] == (pytest.approx(0.02), "write_trip")
    for given in (hold_worst, write_worst):
        backwards = dict(reversed(list(given.items())))
        assert least(backwards, SETTING.rows) == least(given, SETTING.rows)


def test_least_picks_the_worst_corner_in_both_orders():
    for first, second in (("tt", "ss"), ("ss", "tt")):
        given = figures(corners=(first, second))
        given[("read_snm", "ss")] = 360.0
        assert least(given, SETTING.rows)[1:] == ("read_snm", "ss")


def test_just_past_each_limit():
    for row in SETTING.rows:
        assert row.normalised(row.limit) == 0
        assert row.normalised(row.limit - 0.1) < 0 < row.normalised(row.limit + 0.1)
    assert outcome(hold=399.9).score[0] < 0 < outcome(hold=400.1).score[0]
    assert outcome(read=349.9).score[0] < 0 < outcome(read=350.1).score[0]
    assert outcome(write=249.9).score[0] < 0 < outcome(write=250.1).score[0]
    assert not outcome(disturb=99.9).feasible and outcome(disturb=100.0).feasible
    assert not outcome(outline=6.755).feasible and outcome(outline=6.75).feasible
    assert not outcome(reach="core8x8: too far").feasible
    assert outcome(disturb=99.9).reasons() == ["wl_disturb_margin under 100 mV at ss"]


def test_disturb_bound_is_not_scored():
    assert least(figures(disturb=10.0), SETTING.rows)[1] == "hold_snm"


def trial(number, outline, score_hold, state=optuna.trial.TrialState.COMPLETE):
    result = outcome(outline=outline, hold=score_hold)
    attrs = sizing.attributes(result)
    value = result.score[0] if state == optuna.trial.TrialState.COMPLETE else None
    return optuna.trial.create_trial(state=state, value=value, params={}, distributions={}, user_attrs=attrs)


def trials(*given):
    study = optuna.create_study(direction="maximize")
    for item in given:
        study.add_trial(trial(*item))
    return study.trials


def test_budget_just_under_the_smallest_outline_fails_naming_it():
    for given in (((0, 7.0, 500.0), (1, 6.9, 450.0)), ((0, 6.9, 450.0), (1, 7.0, 500.0))):
        setting = Setting(SETTING.rows, SETTING.bound, SETTING.corners, 6.895)
        smallest = next(index for index, item in enumerate(given) if item[1] == 6.9)
        with pytest.raises(Unmet, match=rf"smallest outline drawn is 6\.900 um2 \(trial {smallest},"):
            conclude(trials(*given), setting)
        setting = Setting(SETTING.rows, SETTING.bound, SETTING.corners, 6.9)
        assert conclude(trials(*given), setting)[0] == smallest


def test_best_feasible_is_chosen_in_both_orders():
    for given in (((0, 6.5, 500.0), (1, 6.6, 520.0)), ((0, 6.6, 520.0), (1, 6.5, 500.0))):
        number, chosen = conclude(trials(*given), SETTING)
        assert chosen.figures[("hold_snm", "tt")] == 520.0
        assert given[number][2] == 520.0


def test_failed_trials_are_counted_and_never_chosen():
    failed = trial(1, 6.0, 700.0, optuna.trial.TrialState.FAIL)
    study = optuna.create_study(direction="maximize")
    study.add_trial(trial(0, 7.0, 500.0))
    study.add_trial(failed)
    with pytest.raises(Unmet, match=r"no trial of 2 \(0 refused, 1 failed\)"):
        conclude(study.trials, SETTING)
    with pytest.raises(Unmet, match="no trial was drawn"):
        conclude([], SETTING)


NARROW = {"pr": 1.0, "cr": 1.0, "access_w": 0.42, "access_l": 0.15}


def test_refused_sizes_end_pruned_and_infeasible(tmp_path):
    with pytest.raises(Refused, match="refuses"):
        draw(sizes_at(NARROW, READ_DEVICE))
    study = optuna.create_study(direction="maximize")
    study.enqueue_trial(NARROW)
    study.optimize(Study(SETTING, READ_DEVICE, tmp_path / "runs", 1).objective, n_trials=1)
    refused = study.trials[0]
    assert refused.state == optuna.trial.TrialState.PRUNED
    assert refused.constraints == {"outline": 0.0, "disturb": 0.0, "reach": 0.0, "drawn": 1.0}
    assert not (tmp_path / "runs").exists()
    with pytest.raises(Unmet, match=r"\(1 refused, 0 failed\).*no trial was drawn"):
        conclude(study.trials, SETTING)


def test_first_trial_is_beyond_the_tap_reach_of_core8x8():
    drawn = draw(sizes_at(FIRST, READ_DEVICE))[1]
    assert drawn.outline > SETTING.budget
    assert "more than 15 um from a contacted tap" in drawn.reach


def twin(folder):
    cell = draw(sizes_at(FIRST, READ_DEVICE))[0]
    path = Path(folder, "bitcell9t.spice")
    sizing.write(path, [cell.twin], "bitcell9t for a sizing test")
    return path


# the hung deck's guard is a quarter of a minute, well past the models' load on a busy machine
@pytest.mark.parametrize("case, said, guard", [("failed", "ngspice exited", 10), ("hung", "ran past", 0.25),
                                               ("garbled", "v\\(qb\\)", 10)])
def test_bad_simulation_fails_the_trial(tmp_path, case, said, guard):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / f"{case}.sp", benches / "hold.sp")
    with pytest.raises(TrialFailed, match=said):
        evaluate(twin(tmp_path), tmp_path / "runs", [HOLD], TT, 1, benches, hang_minutes=guard)


def test_failed_simulation_makes_a_failed_trial_not_a_zero(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for bench in ("hold", "read", "write", "disturb"):
        shutil.copy(CASES / "failed.sp", benches / f"{bench}.sp")
    setting = Setting(SETTING.rows, SETTING.bound, TT, 100.0)
    study = optuna.create_study(direction="maximize")
    study.enqueue_trial(FIRST)
    study.optimize(Study(setting, READ_DEVICE, tmp_path / "runs", 2, benches).objective, n_trials=1,
                   catch=(TrialFailed,))
    assert study.trials[0].state == optuna.trial.TrialState.FAIL
    assert study.trials[0].value is None
    with pytest.raises(Unmet, match=r"\(0 refused, 1 failed\)"):
        conclude(study.trials, setting)


def run_sizing(tmp_path, *given):
    command = [sys.executable, "-m", "lertile.sizing", "--trials", "2", "--corners", "tt", "--workers", "2",
               "--storage", f"sqlite:///{tmp_path / 'study.db'}", "--folder", str(tmp_path / "runs"),
               "--sizes", str(tmp_path / "bitcell9t.toml"), "--document", str(tmp_path / "sizing.md"), *given]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


PRESENT = load_sizes(ROOT / "cells" / "bitcell9t.toml")


def test_budget_just_under_the_drawn_outlines_ends_with_the_stated_failure(tmp_path):
    outline = draw(PRESENT)[1].outline
    done = run_sizing(tmp_path, "--budget", f"{outline - 0.005:.4f}")
    assert done.returncode == 1, done.stderr
    assert "Traceback" not in done.stderr
    assert "no trial of 2 (0 refused, 0 failed)" in done.stderr
    assert f"the smallest outline drawn is {outline:.3f} um2 (trial 1," in done.stderr
    assert not (tmp_path / "bitcell9t.toml").exists()


def test_two_trial_study_at_one_corner(tmp_path):
    done = run_sizing(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "trial 0: PR 0.5 CR 6.25, access 0.84/0.15, pull-up 0.42/0.15, pull-down 5.25/0.15" in done.stdout
    assert "core8x8's tap columns do not reach it" in done.stdout
    assert "chosen, trial 1:" in done.stdout
    sizes = load_sizes(tmp_path / "bitcell9t.toml")
    assert (tmp_path / "bitcell9t.toml").read_text().startswith("# written by python -m lertile.sizing")
    assert sizes == PRESENT
    text = (tmp_path / "sizing.md").read_text()
    assert "| Row | Limit | tt | Least normalised |" in text
    assert "2 trials completed, the generator refused 0 sizes and 0 trials failed" in text
    assert "with 0 trials stored before it and 2 ngspice runs at once" in text
    listed = text[text.index("## Changes from the first trial"):text.index("## Margins")]
    moved = [name for name in FIRST if abs(FIRST[name] - sizing.point_of(PRESENT)[name]) > 1e-6]
    assert listed.count("\n- ") == len(moved)
    again = run_sizing(tmp_path, "--budget", "7")
    assert again.returncode != 0 and "was run with a budget of 6.75 um2, not 7" in again.stderr
    again = run_sizing(tmp_path, "--corners", "tt,ss")
    assert again.returncode != 0 and "was run at tt, not tt,ss" in again.stderr
    assert "Traceback" not in again.stderr


def test_kept_part_of_the_document_survives(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text(f"# Sizing\n\nold study\n\n{sizing.KEPT}\n\nextracted figures\n")
    two = tuple(corner for corner in SETTING.corners if corner["name"] in ("tt", "ss"))
    first = Outcome(sizes_at(FIRST, READ_DEVICE), Drawn(2.0, 2.0, 5.0, ""), figures(),
                    Setting(SETTING.rows, SETTING.bound, two, SETTING.budget))
    sizing.document(path, {"chosen": first, "first": first, "number": 0, "seed": 1, "trials": 1, "complete": 1,
                           "refused": 0, "failed": 0, "minutes": 1.0, "per_minute": 1.0, "changes": [],
                           "runs": [{"command": "c", "commit": "x", "stored": 0, "workers": 1, "cores": 2}]})
    text = path.read_text()
    assert "old study" not in text
    assert text.endswith(f"{sizing.KEPT}\n\nextracted figures\n")
