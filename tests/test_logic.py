import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import measure  # noqa: E402


# offsets of the cases

def test_offsets_beyond_each_end_are_known():
    # code 0 trips at -1.35 * Ut(27 C) * ln(1.39) = -11.499 mV, code 31 at +11.46 mV
    cases = logic.case_offsets(1.35, 0.03, 27.0)
    assert cases[0] == (pytest.approx(-13.499e-3, abs=2e-6), True)
    assert cases[-1] == (pytest.approx(13.461e-3, abs=2e-6), True)
    assert len(cases) == 22
    assert [outside for _, outside in cases[1:-1]] == [False] * 20


def test_offsets_lie_midway_between_trips():
    cases = logic.case_offsets(1.35, 0.03, 27.0)
    offsets = [offset for offset, _ in cases]
    assert offsets == sorted(offsets)
    for offset in offsets[1:-1]:
        thresholds = [measure.step_law_threshold(code, offset, 1.35, 0.03, 27.0) for code in range(32)]
        code = max(code for code, vth in enumerate(thresholds) if vth > 0)
        assert thresholds[code] == pytest.approx(-thresholds[code + 1], rel=1e-9)


def test_offsets_reach_both_ends_of_the_codes():
    cases = logic.case_offsets(1.35, 0.03, 27.0)
    first, last = cases[1][0], cases[-2][0]
    assert measure.step_law_threshold(0, first, 1.35, 0.03, 27.0) > 0 > \
        measure.step_law_threshold(1, first, 1.35, 0.03, 27.0)
    assert measure.step_law_threshold(30, last, 1.35, 0.03, 27.0) > 0 > \
        measure.step_law_threshold(31, last, 1.35, 0.03, 27.0)


def test_offsets_refuse_impossible_requests():
    with pytest.raises(measure.MeasureError):
        logic.case_offsets(1.35, 0.03, 27.0, count=40)
    with pytest.raises(measure.MeasureError):
        logic.case_offsets(1.35, 0.03, 27.0, count=1)
    with pytest.raises(measure.MeasureError):
        logic.case_offsets(1.35, 0.03, 27.0, beyond=-1e-3)


# expected result of a sweep

def test_expected_code_is_the_highest_low_flag():
    assert logic.expected([False] * 13 + [True] * 19) == (12, False)
    assert logic.expected([False, True] * 16) == (30, False)
    assert logic.expected([True, False] + [True] * 30) == (1, False)


def test_expected_fails_at_both_ends():
    assert logic.expected([True] * 32) == (0, True)
    assert logic.expected([False] * 32) == (31, True)
    assert logic.expected([False] + [True] * 31) == (0, False)


def test_expected_adds_the_offset_after_the_search():
    assert logic.expected([False] * 13 + [True] * 19, 1) == (13, False)
    assert logic.expected([False] * 13 + [True] * 19, 0) == (12, False)
    assert logic.expected([False] + [True] * 31, 1) == (1, False)


def test_expected_offset_saturates_and_keeps_the_failure():
    assert logic.expected([False, True] * 16, 1) == (31, False)
    assert logic.expected([False] * 32, 1) == (31, True)
    assert logic.expected([True] * 32, 1) == (1, True)


def test_expected_refuses_other_offsets():
    with pytest.raises(measure.MeasureError):
        logic.expected([False] * 13 + [True] * 19, 2)
    with pytest.raises(measure.MeasureError):
        logic.expected([False] * 13 + [True] * 19, -1)


def test_expected_needs_32_flags():
    with pytest.raises(measure.MeasureError):
        logic.expected([False] * 31)
    with pytest.raises(measure.MeasureError):
        logic.expected([])


# checks of one case

def test_mismatches_count_each_check():
    assert logic.mismatches(False, (12, False), (12, True, False)) == 0
    assert logic.mismatches(True, (31, True), (31, True, True)) == 0
    assert logic.mismatches(False, (12, False), (13, True, False)) == 1
    assert logic.mismatches(False, (12, False), (12, False, False)) == 1
    assert logic.mismatches(False, (12, False), (12, True, True)) == 1
    assert logic.mismatches(True, (0, True), (0, True, False)) == 1
    assert logic.mismatches(False, (0, True), (0, True, False)) == 1
    assert logic.mismatches(True, (0, True), (5, False, False)) == 3
