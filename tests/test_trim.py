import math

import pytest

from gwaith_cells import trim


def test_step_and_code_against_eqs_5_and_6():
    prediction = trim.predict_code(-4.23e-4, 1.20e-3)
    assert prediction.step == pytest.approx(1.623e-3 / 127, rel=1e-12)
    assert prediction.zero_code == pytest.approx(33.100, abs=1e-3)
    assert prediction.code == 33 and not prediction.clamped


def test_code_rounds_half_up():
    step = 1e-5
    below = trim.predict_code(-38.49 * step, (127 - 38.49) * step)
    above = trim.predict_code(-38.51 * step, (127 - 38.51) * step)
    assert (below.code, above.code) == (38, 39)


@pytest.mark.parametrize("zero_code, code, clamped", [
    (-0.49, 0, False),
    (-0.51, 0, True),
    (127.49, 127, False),
    (127.51, 127, True),
    (200.0, 127, True),
])
def test_code_clamps_to_range(zero_code, code, clamped):
    step = 5e-6
    prediction = trim.predict_code(-zero_code * step, (127 - zero_code) * step)
    assert prediction.zero_code == pytest.approx(zero_code)
    assert (prediction.code, prediction.clamped) == (code, clamped)


def test_rising_at_code_zero_clamps_to_zero():
    # Eq. 6 as printed, |0 - S0| / ΔS, would send this chip to code 20
    prediction = trim.predict_code(1e-4, 1e-4 + 127 * 5e-6)
    assert prediction.zero_code == pytest.approx(-20.0)
    assert prediction.code == 0 and prediction.clamped


def test_step_just_above_minimum_is_accepted():
    span = 127 * trim.MIN_STEP * 1.001
    assert trim.predict_code(-span / 4, 3 * span / 4).code == 32


@pytest.mark.parametrize("full, message", [
    (127 * trim.MIN_STEP * 0.999, "below"),
    (0.0, "below"),
    (-127 * trim.MIN_STEP * 0.999, "below"),
    (-127 * trim.MIN_STEP * 1.001, "wrong sign"),
    (-1e-3, "wrong sign"),
])
def test_step_near_zero_or_reversed_fails(full, message):
    with pytest.raises(ValueError, match=message):
        trim.predict_code(0.0, full)


@pytest.mark.parametrize("zero, full, message", [
    (None, 1e-3, "not a number"),
    ("-4.23e-4", 1e-3, "not a number"),
    (math.nan, 1e-3, "not finite"),
    (-1e-4, math.inf, "not finite"),
    (True, 1e-3, "not a number"),
])
def test_garbled_slopes_fail(zero, full, message):
    with pytest.raises(ValueError, match=message):
        trim.predict_code(zero, full)


@pytest.mark.parametrize("kwargs, message", [
    ({"full_code": 0}, "full code"),
    ({"full_code": 127.0}, "full code"),
    ({"min_step": 0.0}, "must be positive"),
    ({"min_step": "1e-7"}, "not a number"),
])
def test_bad_settings_fail(kwargs, message):
    with pytest.raises(ValueError, match=message):
        trim.predict_code(-1e-4, 1e-3, **kwargs)


def test_fit_slope_on_a_line_and_noisy_points():
    temperatures = [-40, 0, 27, 85, 125]
    assert trim.fit_slope(temperatures, [1.2 + 3e-6 * t for t in temperatures]) == pytest.approx(3e-6)
    # two points give the slope of the chord, four symmetric points the least-squares value
    assert trim.fit_slope([0, 10], [1.0, 1.001]) == pytest.approx(1e-4)
    assert trim.fit_slope([0, 1, 2, 3], [0, 1, 1, 3]) == pytest.approx(0.9)


@pytest.mark.parametrize("temperatures, values, message", [
    ([27, 27, 27], [1.0, 1.1, 1.2], "two or more distinct"),
    ([27], [1.0], "two or more distinct"),
    ([0, 10], [1.0], "2 temperatures against 1 values"),
    ([0, "10"], [1.0, 1.1], "not a number"),
    ([0, 10], [1.0, math.nan], "not finite"),
])
def test_fit_slope_refuses_bad_readings(temperatures, values, message):
    with pytest.raises(ValueError, match=message):
        trim.fit_slope(temperatures, values)
