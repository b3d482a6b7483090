import math
import os
import pathlib
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq
import pytest

from gwaith_cells import analysis as a
from gwaith_cells import sizing
from conftest import CASES, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
VT_27 = 8.617333262e-5 * 300.15          # 25.865 mV
LN8 = math.log(8)


@pytest.fixture(scope="module")
def core():
    return a.first_cut()


def review_core(r4=65e3):
    """The O1 case: R3 = 26.9 kΩ, R_TEMP = 47.8 kΩ at code 64, Ra = Rb = 107.6 kΩ."""
    unit = 26.9e3 / 36
    return a.Core(r_unit=unit, n4=r4 / unit, n5=8000, divider=(1400, 550, 1300))


# I_PTAT AND ΔS
def test_ptat_current_against_hand_value():
    assert VT_27 * LN8 / 26.9e3 == pytest.approx(1.99943e-6, rel=1e-5)
    assert a.ptat_current(26.9e3, 27.0) == pytest.approx(1.99943e-6, rel=1e-5)
    assert a.ptat_current(26.9e3, 125.0) / a.ptat_current(26.9e3, 27.0) == pytest.approx(398.15 / 300.15)


def test_slope_step_is_179_uv_per_kelvin_over_n3():
    assert a.slope_step(1.0, 1.0) == pytest.approx(179.19e-6, rel=1e-4)
    assert a.slope_step(26.9e3 / 36, 26.9e3) == pytest.approx(4.977e-6, rel=1e-3)
    # the paper's core passes 2 I_PTAT through one stack, ours I_PTAT through each leg's own
    paper = 2 * 8.617333262e-5 * LN8 * (26.9e3 / 36) / 26.9e3
    assert a.slope_step(26.9e3 / 36, 26.9e3) == pytest.approx(paper / 2)


def test_slope_step_matches_the_modelled_core(core):
    # second computation: the fitted slopes of the full model at code 0 and 127
    bare = a.uncompensated(core)
    modelled = (a.fitted_slope(bare, 127) - a.fitted_slope(bare, 0)) / 127
    assert modelled == pytest.approx(a.slope_step(core.r_unit, core.r3), rel=1e-6)
    # the divider follows VREF1, so the code also moves the steering crossings
    modelled = (a.fitted_slope(core, 127) - a.fitted_slope(core, 0)) / 127
    assert modelled == pytest.approx(a.slope_step(core.r_unit, core.r3), rel=0.1)


@pytest.mark.parametrize("call, message", [
    (lambda: a.ptat_current("26.9k", 27), "not a number"),
    (lambda: a.ptat_current(0.0, 27), "must be positive"),
    (lambda: a.ptat_current(26.9e3, math.nan), "not finite"),
    (lambda: a.ptat_current(26.9e3, -273.15), "absolute zero"),
    (lambda: a.ptat_current(26.9e3, 27, ratio=1), "above 1"),
    (lambda: a.slope_step(-1.0, 26.9e3), "must be positive"),
    (lambda: a.slope_step(747.0, None), "not a number"),
])
def test_garbled_core_inputs_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_just_above_absolute_zero_is_accepted():
    assert a.kelvin(-273.14) == pytest.approx(0.01)


# EMITTER VOLTAGE
def test_emitter_voltage_against_hand_value():
    # at the card's 30 °C: VT ln(Ic / Is) plus VT ln(1 / (1 - V/VAR)) for the reverse Early term
    vt = 8.617333262e-5 * 303.15
    gain = a.PNP["bf"]
    ideal = a.PNP["nf"] * vt * math.log(2e-6 * gain / (gain + 1) / a.PNP["is"])
    early = vt * math.log(1 / (1 - (ideal + 0.0045) / a.PNP["var"]))
    assert float(a.emitter_voltage(2e-6, 30.0)) == pytest.approx(ideal + early, abs=0.5e-3)


@pytest.mark.parametrize("temperature, volts", [(-40.0, 0.81822), (27.0, 0.69775), (125.0, 0.50877)])
def test_emitter_voltage_against_ngspice(temperature, volts):
    # ngspice op of one sky130_fd_pr__pnp_05v5_W3p40L3p40 at tt, 2 µA into the emitter, base and collector at 0 V
    assert float(a.emitter_voltage(2e-6, temperature)) == pytest.approx(volts, abs=1e-3)


def test_eight_units_sit_vt_ln8_lower():
    difference = a.emitter_voltage(2e-6, 27.0) - a.emitter_voltage(2e-6, 27.0, units=8)
    assert float(difference) == pytest.approx(VT_27 * LN8, rel=0.02)


def test_emitter_current_must_be_positive():
    with pytest.raises(ValueError, match="must be positive"):
        a.emitter_voltage(-1e-6, 27.0)


# CORE AND ZERO-TC VREF1
def test_vref1_is_the_sum_of_its_terms(core):
    point = a.operating_point(core, np.array([-40.0, 27.0, 125.0]), 64)
    expected = point.veb2 + point.i_ptat * (core.r_leg + 64 * core.r_unit) + (2 * point.i_ptat + point.i1 + point.i2) * core.r4
    assert point.vref1 == pytest.approx(expected, abs=1e-12)
    assert point.i_s == pytest.approx((point.vref1 - point.veb3) / core.r5, rel=1e-9)


def test_zero_tc_vref1_against_first_order_bandgap(core):
    # V_G0 + (XTI - 1) kT/q at the zero-slope temperature, before the Early and gain terms
    hand = a.PNP["eg"] + (a.PNP["xti"] - 1) * VT_27
    _, prediction = a.zero_slope_code(core)
    vref1 = float(a.operating_point(core, np.array([27.0]), prediction.code).vref1[0])
    assert hand == pytest.approx(1.2285, abs=1e-4)
    assert vref1 == pytest.approx(hand, abs=0.01)


def test_first_cut_trims_near_mid_code(core):
    # one unit of R4 moves the zero of the slope by about two codes, so whole units leave it within one
    true_code = brentq(lambda code: a.fitted_slope(core, code), 0, a.FULL_CODE, xtol=1e-4)
    assert abs(true_code - a.MID_CODE) < 1.0
    assert abs(a.zero_slope_code(core)[0] - true_code) < 1.0
    assert core.r3 == pytest.approx(13.45e3, rel=1e-3) and core.n3 == 36
    assert core.r_leg == 4 * core.r3


def test_compensation_lowers_the_trimmed_tc(core):
    bare = a.uncompensated(core)
    compensated = a.box_tc(a.operating_point(core, a.TEMPERATURES, a.zero_slope_code(core)[1].code).vref1)
    plain = a.box_tc(a.operating_point(bare, a.TEMPERATURES, a.zero_slope_code(bare)[1].code).vref1)
    assert compensated < plain / 2


def test_box_tc_against_hand_value():
    values = [1.0, 1.001, 0.9995]
    assert a.box_tc(values, [-40, 27, 125]) == pytest.approx(1.5e-3 / (np.mean(values) * 165) * 1e6)


@pytest.mark.parametrize("values, temperatures, message", [
    ([1.0, math.nan, 0.9995], [-40, 27, 125], "readings .* not all finite"),
    ([1.0, 1.001, 0.9995], [-40, math.nan, 125], "temperatures .* not all finite"),
    ([1.0, 1.001], [-40, 27, 125], "2 readings against 3 temperatures"),
    ([1.0, 1.001, 0.9995], [-40, 27], "3 readings against 2 temperatures"),
    ([1.0, 1.001], [27, 27], "span no range"),
    ([1.0, -1.0], [-40, 125], "average 0.0, not above zero"),
    ([-1.0, -1.001], [-40, 125], "not above zero"),
    (["1.0", "x"], [-40, 125], "not numbers"),
    ([], [], "list of numbers"),
    (1.0, 27.0, "list of numbers"),
])
def test_box_tc_refuses_garbled_readings(values, temperatures, message):
    with pytest.raises(ValueError, match=message):
        a.box_tc(values, temperatures)


def test_box_tc_just_inside_its_limits():
    assert a.box_tc([1e-9, 2e-9], [27.0, 27.001]) == pytest.approx(1e6 / 1.5e-9 * 1e-9 / 0.001)
    assert a.box_tc([-1.0, 1.0 + 1e-9], [-40, 125]) > 0


@pytest.mark.parametrize("code", [-1, 127.01, 128])
def test_code_just_outside_range_fails(core, code):
    with pytest.raises(ValueError, match="outside 0..127"):
        a.operating_point(core, np.array([27.0]), code)


def test_code_at_range_ends_is_accepted(core):
    a.operating_point(core, np.array([27.0]), 0)
    a.operating_point(core, np.array([27.0]), 127)


@pytest.mark.parametrize("change, message", [
    ({"divider": (0, 500, 1300)}, "must all be positive"),
    ({"n5": 0}, "R5 of 0 units"),
])
def test_broken_core_fails(core, change, message):
    with pytest.raises(ValueError, match=message):
        a.operating_point(replace(core, **change), np.array([27.0]), 64)


# STEERING (EQ. 4)
def test_steering_currents_against_hand_values():
    width = 1.3 * VT_27
    i1, i2 = a.steering(100e-9, 0.60, 0.70, 0.50, 27.0)
    assert i1 == pytest.approx(100e-9 / (1 + math.exp(0.10 / width)))
    assert i2 == pytest.approx(100e-9 / (1 + math.exp(0.10 / width)))
    # V_EB3 on VC steers half of Is, and I1 grows as V_EB3 falls
    assert a.steering(100e-9, 0.50, 0.70, 0.50, 27.0)[0] == pytest.approx(50e-9)
    assert a.steering(100e-9, 0.45, 0.70, 0.50, 27.0)[0] > 50e-9
    assert a.steering(100e-9, 0.75, 0.70, 0.50, 27.0)[1] > 50e-9


def test_steering_flows_hot_and_cold(core):
    point = a.operating_point(core, np.array([-40.0, 125.0]), 64)
    assert point.i1[1] > 10 * point.i1[0]
    assert point.i2[0] > 10 * point.i2[1]


def test_crossings_against_a_temperature_table(core):
    hot, cold = a.crossings(core, 64)
    grid = np.arange(-60.0, 150.0, 0.5)
    point = a.operating_point(core, grid, 64)
    for crossing, node in ((hot, point.vc), (cold, point.ve)):
        gap = point.veb3 - node
        k = np.flatnonzero(np.diff(np.sign(gap)))[0]
        estimate = grid[k] + 0.5 * gap[k] / (gap[k] - gap[k + 1])
        assert crossing == pytest.approx(estimate, abs=0.05)
    assert hot == pytest.approx(a.CROSSINGS[0], abs=1.0) and cold == pytest.approx(a.CROSSINGS[1], abs=1.0)


def test_tail_headroom_against_hand_value(core):
    headroom = a.tail_headroom(core, 1.62, -40.0)
    point = a.operating_point(core, np.array([-40.0]), 127)
    plain = 1.62 - min(point.ve[0], point.veb3[0]) - a.PAIR_SOURCE_GATE
    width = core.zeta * float(a.thermal_voltage(-40.0))
    assert plain <= headroom["pair 2 (VE, V_EB3)"] <= plain + width * math.log(2)
    assert a.least(headroom)[0] == "pair 2 (VE, V_EB3)"


def test_least_and_greatest_in_both_orders():
    assert a.least({"one": 0.2, "two": 0.3}) == ("one", 0.2)
    assert a.least({"one": 0.3, "two": 0.2}) == ("two", 0.2)
    assert a.greatest({"one": 0.2, "two": 0.3}) == ("two", 0.3)
    assert a.greatest({"one": 0.3, "two": 0.2}) == ("one", 0.3)
    with pytest.raises(ValueError, match="nothing"):
        a.least({})
    with pytest.raises(ValueError, match="nothing"):
        a.greatest({})


@pytest.mark.parametrize("pick", [a.least, a.greatest])
@pytest.mark.parametrize("values", [
    {"bad": math.nan, "one": 0.2, "two": 0.3},
    {"one": 0.2, "two": 0.3, "bad": math.nan},
    {"bad": -math.inf, "one": 0.2},
    {"one": 0.2, "bad": math.inf},
    {"one": 0.2, "bad": "0.1"},
    {"one": 0.2, "bad": None},
    {"one": 0.2, "bad": True},
    {"one": 0.2, "bad": np.array([0.1, 0.4])},
])
def test_least_and_greatest_refuse_a_value_that_is_not_a_real_number(pick, values):
    with pytest.raises(ValueError, match="entry 'bad'"):
        pick(values)


def test_least_and_greatest_take_numpy_scalars():
    assert a.least({"one": np.float64(0.3), "two": np.int64(0)}) == ("two", 0)
    assert a.greatest({"one": np.float64(0.3), "two": np.int64(0)}) == ("one", 0.3)


# OUTPUT STRING (B5)
def test_tap_ratio_for_one_volt():
    assert a.tap_ratio(1.224) == pytest.approx(0.817, abs=5e-4)
    with pytest.raises(ValueError, match="not below"):
        a.tap_ratio(0.999)
    with pytest.raises(ValueError, match="not a number"):
        a.tap_ratio("1.224")


def test_string_against_the_review():
    string = a.design_string(1.224, current=2e-6, step=0.0026)   # the first plan's string, which O2 worked
    assert string.ratio(16) == pytest.approx(1 / 1.224)
    assert string.thevenin(16) == pytest.approx(91.5e3, rel=5e-3)          # O2
    assert (string.ratio(17) - string.ratio(16)) * 1.224 == pytest.approx(0.0026)
    assert string.total * 2e-6 == pytest.approx(1.224)


@pytest.mark.parametrize("tap", [-1, 32, 16.0, None, True, "16"])
@pytest.mark.parametrize("method", ["ratio", "thevenin"])
def test_tap_outside_string_fails(tap, method):
    with pytest.raises(ValueError, match="tap .* must be a whole number from 0 to 31"):
        getattr(a.design_string(1.224), method)(tap)


def test_thevenin_at_the_string_ends():
    string = a.design_string(1.224)
    assert string.thevenin(0) == pytest.approx(string.bottom * (string.total - string.bottom) / string.total)
    top = string.total - string.top
    assert string.thevenin(31) == pytest.approx(top * string.top / string.total)


def test_string_with_too_large_a_step_fails():
    with pytest.raises(ValueError, match="puts the string's ends"):
        a.design_string(1.224, step=0.02)


def test_amplitude_code_picks_the_nearer_tap_in_both_orders():
    string = a.design_string(1.224)
    step = string.segment / string.total
    # VREF1 a little high puts 1.000 V between taps 15 and 16
    nearer_16 = 1.0 / (string.ratio(16) - 0.4 * step)
    nearer_15 = 1.0 / (string.ratio(16) - 0.6 * step)
    assert a.amplitude_code(string, nearer_16) == 16
    assert a.amplitude_code(string, nearer_15) == 15
    assert a.amplitude_code(string, 1.1 / string.ratio(0)) == 0
    assert a.amplitude_code(string, 0.9 / string.ratio(31)) == 31


# LOOP (O1, O4)
def test_beta_against_the_review():
    core = review_core()
    assert a.feedback_factor(core, 64) == pytest.approx(0.0512, abs=5e-4)
    assert a.divider_feedback_factor(core, 64) == pytest.approx(a.feedback_factor(core, 64), rel=1e-9)
    assert 1 / a.feedback_factor(core, 64) == pytest.approx(19.5, abs=0.2)


def test_beta_falls_with_code_and_ignores_the_corner(core):
    betas = [a.feedback_factor(core, code) for code in a.LOOP_CODES]
    assert betas[0] > betas[1] > betas[2] > 0
    assert a.feedback_factor(replace(core, scale=1.2), 64) == pytest.approx(a.feedback_factor(core, 64))


def test_sense_resistance_against_the_review():
    core = review_core()
    resistance = a.sense_resistance(core, 64)
    # the review grounds X, which gives 48 and 39 kΩ
    grounded_a = 1 / (1 / core.r_leg + 1 / (64 * core.r_unit + core.r3 + core.r3 / LN8))
    grounded_b = 1 / (1 / core.r_leg + 1 / (64 * core.r_unit + core.r3 / LN8))
    assert grounded_a == pytest.approx(48.3e3, rel=0.01) and grounded_b == pytest.approx(39.0e3, rel=0.01)
    assert grounded_a < resistance["A"] < 1.2 * grounded_a
    assert grounded_b < resistance["B"] < 1.2 * grounded_b
    poles = a.sense_poles(core, 64, capacitance=2.4e-12)
    assert poles["A"] == pytest.approx(1 / (2 * math.pi * resistance["A"] * 2.4e-12))


def test_input_capacitance_against_hand_value():
    hand = 8.326e-15 * 3000 * 0.3 / 1.3 + 0.2449e-15 * 300
    assert a.input_capacitance() == pytest.approx(hand, rel=1e-3)
    with pytest.raises(ValueError, match="must be positive"):
        a.input_capacitance(area=0)


def test_crossover_and_margin_against_one_pole_loop(core):
    beta = a.feedback_factor(core, 64)
    frequency, margin = a.crossover(core, 64, 1e6, capacitance=0.0)
    assert frequency == pytest.approx(1e6 * beta, rel=0.01)
    dominant = 1e6 / a.A1_GAIN
    hand = 180 - math.degrees(math.atan(frequency / dominant) + math.atan(frequency / a.A1_SECOND_POLE))
    assert margin == pytest.approx(hand, abs=0.01)
    assert margin == pytest.approx(89.8, abs=0.1)


def test_sense_poles_cost_margin(core):
    assert a.crossover(core, 64, 3e6)[1] < a.crossover(core, 64, 3e6, capacitance=0.0)[1] - 10


def test_bandwidth_meets_the_margin_at_the_worst_code(core):
    bandwidth = a.bandwidth_for_margin(core)
    margins = [a.crossover(core, code, bandwidth)[1] for code in a.LOOP_CODES]
    assert min(margins) == pytest.approx(a.A1_MARGIN, abs=1e-3)
    assert a.bandwidth_for_margin(core, codes=(127, 0)) == pytest.approx(a.bandwidth_for_margin(core, codes=(0, 127)))


def test_no_crossover_fails(core):
    with pytest.raises(ValueError, match="does not cross unity"):
        a.crossover(core, 64, 1.0)


def test_rejection_against_hand_value(core):
    beta = a.feedback_factor(core, 64)
    parts = a.rejection(core, 64, 1e6, 0.817, capacitance=0.0)
    assert parts["loop"] == pytest.approx(20 * math.log10(1e6 * beta / 1e3), abs=0.1)
    assert parts["filter"] == pytest.approx(20 * math.log10(math.hypot(1, 2 * math.pi * 1e3 * 40e6 * 100e-12)))
    assert parts["tap"] == pytest.approx(1.755, abs=1e-3)
    assert parts["total"] == pytest.approx(parts["loop"] + parts["filter"] + parts["tap"])


def test_rejection_with_a_low_dc_gain(core):
    # far below the dominant pole the loop gain is A1's DC gain times β
    beta = a.feedback_factor(core, 64)
    low = a.rejection(core, 64, 1e9, 0.8, frequency=1.0, capacitance=0.0, gain=100.0)
    assert low["loop"] == pytest.approx(20 * math.log10(1 + 100.0 * beta), abs=0.01)
    high = a.rejection(core, 64, 1e9, 0.8, frequency=1.0, capacitance=0.0, gain=1000.0)
    assert high["loop"] > low["loop"] + 10
    with pytest.raises(ValueError, match="must be positive"):
        a.rejection(core, 64, 1e6, 0.8, gain=0.0)


# NOISE (B1, O1)
def test_band_integrals_against_numeric_sums():
    frequencies = np.logspace(1, 5, 200001)
    weight = 1 / (1 + (frequencies / 160.0) ** 2)
    assert a.white_in_band(1e-12, 160.0) == pytest.approx(np.trapezoid(1e-12 * weight, frequencies), rel=1e-6)
    assert a.flicker_in_band(1e-12, 160.0) == pytest.approx(np.trapezoid(1e-12 * weight / frequencies, frequencies),
                                                            rel=1e-6)


def test_band_integrals_at_their_limits():
    assert a.white_in_band(1e-12, 160.0, (0.0, 10.0)) == pytest.approx(1e-12 * 160.0 * math.atan(10.0 / 160.0))
    assert a.white_in_band(0.0, 160.0) == 0.0
    assert a.flicker_in_band(0.0, 160.0) == 0.0
    assert a.flicker_in_band(1e-12, 160.0, (1e-3, 10.0)) > a.flicker_in_band(1e-12, 160.0)
    assert a.white_in_band(1e-12, 1e-9, (10.0, 10.001)) > 0


@pytest.mark.parametrize("integral", [a.white_in_band, a.flicker_in_band])
@pytest.mark.parametrize("size, pole, band, message", [
    (1e-12, 160.0, (100e3, 10.0), "empty or reversed"),
    (1e-12, 160.0, (10.0, 10.0), "empty or reversed"),
    (1e-12, 160.0, (-1.0, 100e3), "negative"),
    (1e-12, 0.0, (10.0, 100e3), "pole 0.0 Hz must be positive"),
    (1e-12, -160.0, (10.0, 100e3), "must be positive"),
    (-1e-12, 160.0, (10.0, 100e3), "must not be negative"),
    (math.nan, 160.0, (10.0, 100e3), "not finite"),
    (1e-12, math.nan, (10.0, 100e3), "not finite"),
    (1e-12, 160.0, (10.0, math.nan), "not finite"),
    (1e-12, 160.0, (10.0, math.inf), "not finite"),
    (1e-12, "160", (10.0, 100e3), "not a real number"),
    (1e-12, 160.0, (10.0,), "a low and a high edge"),
    (1e-12, 160.0, None, "a low and a high edge"),
])
def test_band_integrals_refuse_garbled_input(integral, size, pole, band, message):
    with pytest.raises(ValueError, match=message):
        integral(size, pole, band)


def test_flicker_band_must_start_above_zero():
    with pytest.raises(ValueError, match="above 0 Hz"):
        a.flicker_in_band(1e-12, 160.0, (0.0, 100e3))


def test_filter_resistor_noise_is_near_kt_over_c(core):
    string = a.design_string(1.23)
    result, pole = a.output_noise(core, 64, string, 1.23)
    total = 40e6 + string.thevenin(16) + 5 * 2e3
    assert pole == pytest.approx(1 / (2 * math.pi * total * 100e-12))
    # kT/C times R_F's share of the source and the part of the pole's band above 10 Hz
    kt_over_c = 1.380649e-23 * 300.15 / 100e-12
    band = 2 / math.pi * (math.atan(100e3 / pole) - math.atan(10.0 / pole))
    assert result["R_F"] == pytest.approx(1e6 * math.sqrt(kt_over_c * 40e6 / total * band), rel=1e-6)
    assert 0.9 * 1e6 * math.sqrt(kt_over_c) < result["R_F"] < 1e6 * math.sqrt(kt_over_c)


def test_body_noise_against_output_noise_and_hand_values(core):
    string = a.design_string(1.2409)
    bodies = a.body_noise(core, 64, string, -40.0)
    noise, _ = a.output_noise(core, 64, string, 1.2409, -40.0)
    # the pure resistors and R_F are the same sources in both; the legs here leave out the emitters
    for name in ("R4", "Ra", "Rb", "R_F", "tap string and tree"):
        assert bodies[name] == pytest.approx(noise[name], rel=1e-9)
    assert bodies["R_TEMP_B, Q2"] < noise["R_TEMP_B, Q2"]
    parts = [value for name, value in bodies.items() if name != "total"]
    assert bodies["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)))
    # thermal noise scales with the square root of absolute temperature, and the plain-resistor copy of the
    # noise bench gave 5.81 uVrms at -40 C (design notes, Core at 4 uA a leg)
    hot = a.body_noise(core, 64, string, 125.0)
    assert hot["total"] / bodies["total"] == pytest.approx(math.sqrt(398.15 / 233.15))
    assert bodies["total"] == pytest.approx(5.81, abs=0.05)


def test_body_noise_refuses_a_temperature_below_absolute_zero(core):
    with pytest.raises(ValueError, match="absolute zero"):
        a.body_noise(core, 64, a.design_string(1.2409), -300.0)


def test_pair_noise_against_hand_value(core):
    # weak inversion: 2 q I / gm² per device, gm = I / (n VT), two devices
    side = 1e-6
    density = 2 * 2 * 1.602176634e-19 * side / (side / (1.3 * VT_27)) ** 2
    assert math.sqrt(density) == pytest.approx(26.9e-9, rel=0.01)
    white, _ = a.input_noise(core, 64)
    assert white["A1 pair"] == pytest.approx(density, rel=1e-3)


def test_noise_rises_with_code(core):
    string = a.design_string(1.23)
    totals = [a.output_noise(core, code, string, 1.23)[0]["total"] for code in a.LOOP_CODES]
    assert totals[0] < totals[1] < totals[2]


def test_resistor_noise_reaches_the_input(core):
    white, _ = a.input_noise(core, 64)
    # R3's 4kTR sits in leg A below the sense node, so most of it reaches the input
    r3_alone = 4 * 1.380649e-23 * 300.15 * core.r3
    assert white["R_TEMP_A, R3, Q1"] > 0.1 * r3_alone
    assert white["R4"] < 0.05 * white["Ra"]


# START-UP (O2)
def test_settling_against_the_review():
    string = a.design_string(1.224, current=2e-6)
    time, tau = a.tap_alone(string)
    assert tau == pytest.approx(9.15e-6, rel=0.01)
    assert time == pytest.approx(tau * math.log(1000))
    assert time > 60e-6
    assert 1.0 * math.exp(-30e-6 / tau) == pytest.approx(0.038, abs=0.001)   # 38 mV short after 30 µs


def test_settling_time_just_inside_the_band():
    assert a.settling_time(1e-6, 0.999e-3, 1e-3) == 0.0
    assert a.settling_time(1e-6, 1.001e-3, 1e-3) == pytest.approx(1e-6 * math.log(1.001))
    with pytest.raises(ValueError, match="must be positive"):
        a.settling_time(0.0, 1.0, 1e-3)
    with pytest.raises(ValueError, match="not a number"):
        a.settling_time(1e-6, "1 V", 1e-3)


def test_startup_budget_adds_up(core):
    string = a.design_string(1.23)
    phases, tau = a.startup_budget(string, 1.2, 1e5)
    assert tau == pytest.approx((string.thevenin(16) * 1.2 + 6 * 2e3) * 100e-12)
    assert phases["bypass phase"] == pytest.approx(tau * math.log(10e-3 / 0.5e-3))
    assert phases["total"] == pytest.approx(sum(value for name, value in phases.items() if name != "total"))
    wider, _ = a.startup_budget(a.design_string(1.23, current=4e-6), 1.2, 1e5)
    assert wider["total"] < phases["total"]


def test_worst_corner_resistance_is_high_and_cold():
    cold = a.corner_scale(1.41, 0.75, +1, -40.0)
    hot = a.corner_scale(1.41, 0.75, -1, 125.0)
    assert cold > 1.1 and hot < 0.9
    assert a.corner_scale(1.41, 0.75, 0, 27.0) == pytest.approx(1.0)


# RESISTOR CARD
def test_segment_resistance_against_hand_value():
    # 2000 Ω/sq over the body, 5 - 0.0592 um long and 0.69 - 0.056 um wide, and two heads of 188.2 Ω um
    body = 0.69 - 0.056
    hand = 2000 * (5 - 0.0592) / body + 2 * 188.2 / (body + 1.41)
    assert a.segment_resistance(0.69, 5.0) == pytest.approx(hand)
    assert a.segment_resistance(0.69, 5.0) == pytest.approx(15.77e3, rel=0.01)
    assert a.segment_resistance(0.69, 5.0, +1) > 1.14 * a.segment_resistance(0.69, 5.0)
    assert a.segment_length(a.segment_resistance(5.73, 1.9), 5.73) == pytest.approx(1.9)
    with pytest.raises(ValueError, match="below the end resistance"):
        a.segment_length(50.0, 5.73)
    with pytest.raises(ValueError, match="must be positive"):
        a.segment_resistance(0.0, 5.0)


def test_segment_resistance_against_ngspice(tmp_path):
    # the card of libs.tech/combined at tt, 27 °C and 1 mV, which the benches load
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = (CASES / "res_card.sp").read_text().replace("PDK_ROOT", pdk)
    result, figures = run_deck(tmp_path / "res_card.sp", deck, timeout=60)
    segments = {"r_w035_l874p9": (0.35, 874.9), "r_w069_l168p775": (0.69, 168.775), "r_w285_l0p74": (2.85, 0.74),
                "r_w573_l0p85": (5.73, 0.85), "r_w573_l38p3": (5.73, 38.3)}
    assert set(figures) >= set(segments), result.stdout[-2000:] + result.stderr[-2000:]
    for name, (width, length) in segments.items():
        assert a.segment_resistance(width, length) == pytest.approx(figures[name], rel=5e-4), name


# SUPPLY CURRENT
def test_supply_currents_add_up(core):
    string = a.design_string(1.23)
    typical = a.supply_currents(core, string, 64)
    assert typical["core legs, 2 I_PTAT"] == pytest.approx(8e-6, rel=1e-3)
    assert typical["tap string"] == pytest.approx(a.STRING_CURRENT, rel=0.01)
    assert typical["total"] == pytest.approx(sum(value for name, value in typical.items() if name != "total"))
    hot = a.supply_currents(core, string, 64, 125.0, 0.8)
    assert typical["total"] < hot["total"] < 50e-6


# SHEET
def test_sizing_sheet_is_current():
    committed = (ROOT / "doc" / "sizing.rst").read_text(encoding="utf-8")
    assert committed == sizing.sheet(), "doc/sizing.rst differs from gwaith_cells/analysis.py; run make sizing"


def test_sizing_writes_the_named_file(tmp_path):
    assert sizing.main([str(tmp_path / "sheet.rst")]) == 0
    assert (tmp_path / "sheet.rst").read_text(encoding="utf-8").startswith("First-cut sizing\n")
    assert sizing.main(["one", "two"]) == 2


# STEERING WITH VREF1 HELD
def test_steering_tails_are_a_tenth_of_is(core):
    point = a.operating_point(core, np.array([125.0]), 64)
    width = core.zeta * a.thermal_voltage(125.0)
    expected = point.i_s / a.TAIL_RATIO / (1 + np.exp((point.veb3 - point.vc) / width))
    assert point.i1 == pytest.approx(expected, rel=1e-9)
    assert point.i1[0] < point.i_s[0] / a.TAIL_RATIO


def test_held_crossings_against_the_steering_bench():
    # signoff sim signoff/bandgap.toml steering --schematic at tt (this commit's comp block): hot 87.93 °C,
    # cold -12.93 °C with VREF1 held at 1.2409 V
    hot, cold = a.held_crossings(a.first_cut(), 1.2409)
    assert hot == pytest.approx(87.93, abs=0.5)
    assert cold == pytest.approx(-12.93, abs=0.5)


def test_held_crossings_move_with_vref1():
    # a higher VREF1 lifts VE and VC, which V_EB3 then meets colder
    low = a.held_crossings(a.first_cut(), 1.20)
    high = a.held_crossings(a.first_cut(), 1.28)
    assert high[0] < low[0] and high[1] < low[1]


@pytest.mark.parametrize("vref1, message", [(0.75, "never meets"), (float("nan"), "not finite"),
                                            ("1.24", "not a real number")])
def test_held_crossings_refuse(vref1, message):
    with pytest.raises(ValueError, match=message):
        a.held_crossings(a.first_cut(), vref1)
