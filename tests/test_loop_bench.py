"""benches/loop.sp's control block on a two-pole loop of known margin (tests/cases/loop_toy.inc): the
bench's Tian measurement and its choice of the least margin against the exact figures."""
import math
import pathlib
import shutil

import pytest
from conftest import run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.sp"
TOY = ROOT / "tests" / "cases" / "loop_toy.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def exact_margin(t0, p1=100.0, p2=200e3):
    """180 degrees less the two poles' phase where |T| = 1, by bisection on the frequency."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = t0 / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1)) - math.degrees(math.atan(low / p2))


def run(tmp_path, **params):
    deck = BENCH.read_text().replace(".include $ROOT/benches/bandgap_drive.inc", f".include {TOY}")
    assert f".include {TOY}" in deck
    extra = "".join(f".param {name} = {value}\n" for name, value in params.items())
    deck = deck.replace(f".include {TOY}\n", f".include {TOY}\n{extra}", 1)
    return run_deck(tmp_path / "loop.sp", deck, timeout=300)


def gain(code, slope, gm1=1e-4):
    # stage 1 into 1 Mohm, stage 2 gain 5
    return gm1 * (1 + slope * code / 127) * 1e6 * 5


@pytest.mark.parametrize("slope", [1.0, -0.5])
def test_least_margin_of_the_three_codes(tmp_path, slope):
    # the gain rises with the code for slope 1 (least margin at code 127) and falls for -0.5 (at code 0)
    result, figures = run(tmp_path, slope=slope)
    expected = min(exact_margin(gain(code, slope)) for code in (0, 64, 127))
    assert figures["pm_load_deg"] == pytest.approx(expected, abs=0.3), result.stdout[-2000:]
    assert figures["pm_open_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["loop_gain_mid_db"] == pytest.approx(20 * math.log10(gain(64, slope)), abs=0.05)


def test_loop_that_never_reaches_one_fails(tmp_path):
    # T0 of 0.5 with VREF1 still at 3.6 V x 0.5 / 1.5 = 1.2 V: no crossing, so the margin is printed as 0
    result, figures = run(tmp_path, gm1=1e-7, slope=0, vtarget=3.6)
    assert figures["pm_load_deg"] == 0
    assert "never falls through 1" in result.stdout


def test_core_outside_the_working_state_fails(tmp_path):
    # VREF1 near 1.0 V, below 1.05 V
    result, figures = run(tmp_path, vtarget=1.0)
    assert figures["pm_load_deg"] == 0 and figures["pm_open_deg"] == 0
    assert "outside the working state" in result.stdout


def test_positive_feedback_fails(tmp_path):
    # the second stage inverted: T0 = -500, VREF1 still near 1.25 V x 500 / 499, inside the working state
    result, figures = run(tmp_path, sense=-1)
    assert figures["pm_load_deg"] == 0 and figures["pm_open_deg"] == 0
    assert "is not positive at 10 Hz" in result.stdout
