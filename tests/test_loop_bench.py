"""benches/loop.sp's control block on toy loops of known margin (tests/cases/loop_toy*.inc): the bench's
Tian measurement, its choice of the least margin and its working-state checks against the exact figures."""
import cmath
import math
import pathlib
import re

import pytest
from conftest import run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.sp"
TOY = ROOT / "tests" / "cases" / "loop_toy.inc"
TWICE = ROOT / "tests" / "cases" / "loop_toy_twice.inc"

# element values of loop_toy_twice.inc: a tank that lifts |T| over 1 again, or a notch that drops it below
PEAK = dict(gm1=4e-5, c2=1.06e-12, rpeak=190e3, lpeak=67e-3, cpeak=4.2e-12, rnotch=1e12, lnotch=1e-3,
            cnotch=1e-9)
NOTCH = dict(gm1=6e-4, c2=3.18e-12, rpeak=1e-3, lpeak=1e-3, cpeak=1e-9, rnotch=1e3, lnotch=13e-3,
             cnotch=1.2e-9)


def exact_margin(t0, p1=100.0, p2=200e3):
    """180 degrees less the two poles' phase where |T| = 1, by bisection on the frequency."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = t0 / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1)) - math.degrees(math.atan(low / p2))


def twice_loop(frequency, gm1, c2, rpeak, lpeak, cpeak, rnotch, lnotch, cnotch, c1=1.5915e-9):
    """|T| and its phase in degrees, summed stage by stage so that it needs no unwrapping."""
    s = 2j * math.pi * frequency
    tank = 1 / (1 / rpeak + 1 / (s * lpeak) + s * cpeak)
    middle = 1 / (1 / (1e4 + tank) + 1 / (rnotch + s * lnotch + 1 / (s * cnotch)))
    stages = [gm1 * 1e6 / (1 + s * 1e6 * c1), 1e-4 * middle, 1e-4 * 5e4 / (1 + s * 5e4 * c2)]
    return math.prod(abs(stage) for stage in stages), sum(math.degrees(cmath.phase(stage)) for stage in stages)


def twice_margins(values):
    """The margin at every fall of |T| through 1 from 10 Hz to 100 MHz, each crossing found by bisection."""
    grid = [10 * 10 ** (k / 400) for k in range(2801)]
    margins = []
    for low, high in zip(grid, grid[1:]):
        if twice_loop(low, **values)[0] >= 1 > twice_loop(high, **values)[0]:
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if twice_loop(middle, **values)[0] >= 1 else (low, middle)
            margins.append(180 + twice_loop(low, **values)[1])
    return margins


def run(tmp_path, toy=TOY, bench=BENCH, **params):
    deck = bench.read_text().replace(".include $ROOT/benches/bandgap_drive.inc", f".include {toy}")
    assert f".include {toy}" in deck
    extra = "".join(f".param {name} = {value}\n" for name, value in params.items())
    deck = deck.replace(f".include {toy}\n", f".include {toy}\n{extra}", 1)
    return run_deck(tmp_path / "loop.sp", deck, timeout=300)


def gain(code, slope, hump=0, gm1=1e-4):
    # stage 1 into 1 Mohm, stage 2 gain 5
    return gm1 * (1 + slope * code / 127 + hump * code * (127 - code) / 127 ** 2) * 1e6 * 5


# LEAST MARGIN OVER THE CODES
@pytest.mark.parametrize("slope, hump, worst", [(1.0, 0, 127), (-0.5, 0, 0), (0, 4, 64)])
def test_least_margin_of_the_three_codes(tmp_path, slope, hump, worst):
    # the gain rises with the code for slope 1, falls for -0.5 and peaks at mid code, the first code the
    # bench solves, for hump 4
    result, figures = run(tmp_path, slope=slope, hump=hump)
    margins = {code: exact_margin(gain(code, slope, hump)) for code in (0, 64, 127)}
    expected = min(margins.values())
    assert min(margins, key=margins.get) == worst and sorted(margins.values())[1] - expected > 1
    assert figures["pm_load_deg"] == pytest.approx(expected, abs=0.3), result.stdout[-2000:]
    assert figures["pm_open_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["loop_gain_mid_db"] == pytest.approx(20 * math.log10(gain(64, slope, hump)), abs=0.05)


# LEAST MARGIN OVER THE CROSSINGS
@pytest.mark.parametrize("values, least", [(PEAK, 1), (NOTCH, 0)], ids=["second-least", "first-least"])
def test_least_margin_of_two_crossings(tmp_path, values, least):
    margins = twice_margins(values)
    assert len(margins) == 2 and abs(margins[0] - margins[1]) > 30
    assert margins.index(min(margins)) == least
    result, figures = run(tmp_path, toy=TWICE, **values)
    assert figures["pm_load_deg"] == pytest.approx(min(margins), abs=0.3), result.stdout[-2000:]
    assert figures["pm_open_deg"] == pytest.approx(min(margins), abs=0.3)


def test_loop_that_never_reaches_one_fails(tmp_path):
    # T0 of 0.5 with VREF1 still at 3.6 V x 0.5 / 1.5 = 1.2 V: no crossing, so the margin is printed as 0
    result, figures = run(tmp_path, gm1=1e-7, slope=0, vtarget=3.6)
    assert figures["pm_load_deg"] == 0
    assert "never falls through 1" in result.stdout


# WORKING STATE
def test_core_outside_the_working_state_fails(tmp_path):
    # VREF1 near 1.0 V, below 1.05 V
    result, figures = run(tmp_path, vtarget=1.0)
    assert figures["pm_load_deg"] == 0 and figures["pm_open_deg"] == 0
    assert "outside the working state" in result.stdout


@pytest.mark.parametrize("vref1, vref, past", [
    (1.405, 1.05, True), (1.395, 1.05, False), (1.045, 0.95, True), (1.055, 0.95, False),
    (1.25, 0.895, True), (1.25, 0.905, False), (1.25, 1.105, True), (1.25, 1.095, False)])
def test_working_state_limits(tmp_path, vref1, vref, past):
    # slope 0 gives T0 = 500 at every code, so VREF1 settles at vtarget x 500 / 501
    result, figures = run(tmp_path, slope=0, vtarget=vref1 * 501 / 500, ratio=vref / vref1)
    bad_vref1 = not 1.05 < vref1 < 1.4
    if past:
        assert figures["pm_load_deg"] == 0 and figures["pm_open_deg"] == 0, result.stdout[-2000:]
        assert "outside the working state" in result.stdout
        reported = re.findall(r"^loop bench: VREF1 = (\S+) V at TC code 64", result.stdout, re.M)
        assert bool(reported) == bad_vref1
        assert all(float(value) == pytest.approx(vref1, abs=1e-4) for value in reported)
    else:
        assert figures["pm_load_deg"] == pytest.approx(exact_margin(gain(0, 0)), abs=0.3), result.stdout[-2000:]
        assert figures["pm_open_deg"] == pytest.approx(exact_margin(gain(0, 0)), abs=0.3)
        assert "outside the working state" not in result.stdout


def test_positive_feedback_fails(tmp_path):
    # the second stage inverted: T0 = -500, VREF1 still near 1.25 V x 500 / 499, inside the working state
    result, figures = run(tmp_path, sense=-1)
    assert figures["pm_load_deg"] == 0 and figures["pm_open_deg"] == 0
    assert "is not positive at 10 Hz" in result.stdout


# MISSING OR GARBLED INPUT
def test_missing_toy_gives_no_margin(tmp_path):
    result, figures = run(tmp_path, toy=tmp_path / "missing.inc")
    assert figures.get("pm_load_deg", 0) == 0 and figures.get("pm_open_deg", 0) == 0, result.stdout[-2000:]


def test_garbled_toy_gives_no_margin(tmp_path):
    toy = tmp_path / "garbled.inc"
    toy.write_text(TOY.read_text().replace("R1 n1 VSS 1e6", "R1 n1 VSS {missing}"))
    result, figures = run(tmp_path, toy=toy)
    assert figures.get("pm_load_deg", 0) == 0 and figures.get("pm_open_deg", 0) == 0, result.stdout[-2000:]
