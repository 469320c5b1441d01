import math

import pytest

from araqsel import trim


@pytest.mark.parametrize("reading, code", [(10.0, 8), (11.487, 4), (9.237, 11), (12.8, 1), (8.3, 15)])
def test_code_for_known_readings(reading, code):
    assert trim.pick_code(reading) == code


def test_trimmed_current_is_within_half_a_step():
    for reading in (8.4, 9.1, 9.9, 10.3, 11.0, 12.5, 13.2):
        code = trim.pick_code(reading)
        step = reading / (trim.FIXED_UNITS + trim.READ_CODE)
        assert abs(trim.current_ua(code, reading) - trim.TARGET_UA) <= step / 2 + 1e-12


def test_higher_reading_gives_lower_code():
    assert trim.pick_code(10.9) < trim.pick_code(10.0) < trim.pick_code(9.1)


def test_law_scales_with_the_unit_count():
    assert trim.current_ua(4, 11.487) == pytest.approx(11.487 * 28 / 32)
    assert trim.current_ua(15, 8.0) == pytest.approx(8.0 * 39 / 32)
    assert trim.current_ua(0, 8.0) == pytest.approx(6.0)


def test_out_of_range_reading_is_clamped():
    assert trim.pick_code(5.0) == 15
    assert trim.pick_code(20.0) == 0


def test_reading_taken_at_another_code():
    assert trim.pick_code(8.75, read_code=4) == 8
    assert trim.pick_code(9.0, target_ua=9.0, read_code=4) == 4


@pytest.mark.parametrize("reading", [0.0, -10.0, math.nan, math.inf, "10", None])
def test_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        trim.pick_code(reading)


@pytest.mark.parametrize("code", [-1, 16, 8.0])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        trim.current_ua(code, 10.0)
