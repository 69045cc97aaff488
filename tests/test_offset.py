from pathlib import Path

import pytest

from lertile.measure import OFFSET_BRACKET, OFFSET_HALVINGS, SEPARATED_START, MeasureError, offset

CASES = Path(__file__).resolve().parent / "cases" / "offset"
VDD = 1.8


def steps(true_offset, separation=VDD, unresolved=None, edges=None):
    """The lines the bench writes for a sample whose decision switches at true_offset volts."""
    lines = []
    low, high = -OFFSET_BRACKET, OFFSET_BRACKET
    differences = [high, low] + [None] * OFFSET_HALVINGS
    for index, given in enumerate(differences):
        difference = given if given is not None else (low + high) / 2
        decided = difference > true_offset
        if edges and index < 2:
            decided = edges[index]
        gap = separation if index != unresolved else 0.5
        out, outb = (gap, 0.0) if decided else (0.0, gap)
        lines.append(f"{difference:g} {out:g} {outb:g}")
        if index >= 2:
            low, high = (low, difference) if decided else (difference, high)
    return "\n".join(lines) + "\n"


def written(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    return path


def test_nominal_schematic_run_is_near_zero():
    assert abs(offset(CASES / "nominal_tt.txt", VDD) * 1000 - (-0.073)) < 0.001


@pytest.mark.parametrize("true_offset", [0.0123, -0.0123])
def test_both_signs_are_found_within_the_last_step(tmp_path, true_offset):
    found = offset(written(tmp_path, steps(true_offset)), VDD)
    assert abs(found - true_offset) <= OFFSET_BRACKET / 2 ** OFFSET_HALVINGS


def test_offset_just_inside_the_bracket_is_found(tmp_path):
    for true_offset in (0.2999, -0.2999):
        assert abs(offset(written(tmp_path, steps(true_offset)), VDD) - true_offset) < 1e-4


@pytest.mark.parametrize("true_offset", [0.3001, -0.3001])
def test_offset_just_past_the_bracket_fails(tmp_path, true_offset):
    with pytest.raises(MeasureError, match="outside the bracket"):
        offset(written(tmp_path, steps(true_offset)), VDD)


def test_sample_that_never_flips_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the bracket"):
        offset(written(tmp_path, steps(0.0, edges=(False, False))), VDD)


@pytest.mark.parametrize("unresolved", [0, 1, 7, 2 + OFFSET_HALVINGS - 1])
def test_one_unresolved_step_fails(tmp_path, unresolved):
    with pytest.raises(MeasureError, match="had not decided"):
        offset(written(tmp_path, steps(0.01, unresolved=unresolved)), VDD)


def test_separation_just_under_the_limit_fails(tmp_path):
    at_limit = SEPARATED_START * VDD
    assert offset(written(tmp_path, steps(0.01, separation=at_limit)), VDD) == pytest.approx(0.01, abs=1e-4)
    with pytest.raises(MeasureError, match="had not decided"):
        offset(written(tmp_path, steps(0.01, separation=at_limit - 0.001)), VDD)


def test_step_off_the_bisection_fails(tmp_path):
    lines = steps(0.01).split("\n")
    difference, out, outb = lines[5].split()
    lines[5] = f"{float(difference) + 0.001:g} {out} {outb}"
    with pytest.raises(MeasureError, match="where the bisection stood"):
        offset(written(tmp_path, "\n".join(lines)), VDD)


def test_truncated_garbled_and_missing_logs_fail(tmp_path):
    text = steps(0.01)
    with pytest.raises(MeasureError, match="holds 13 steps"):
        offset(written(tmp_path, "\n".join(text.split("\n")[:13]) + "\n"), VDD)
    with pytest.raises(MeasureError, match="cut short"):
        offset(written(tmp_path, text[:-4]), VDD)
    with pytest.raises(MeasureError, match="not three numbers"):
        offset(written(tmp_path, text.replace("1.8", "1.8x", 1)), VDD)
    with pytest.raises(MeasureError, match="not three numbers"):
        offset(written(tmp_path, text.replace(" 0\n", "\n", 1)), VDD)
    with pytest.raises(MeasureError, match="cannot be read"):
        offset(tmp_path / "absent.txt", VDD)
    with pytest.raises(MeasureError, match="holds 0 steps"):
        offset(written(tmp_path, ""), VDD)
