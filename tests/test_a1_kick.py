"""benches/a1.sp's kick and its reading of the ringing, run on a parallel RLC whose swing in the window is
known from the closed form: the bench's kick source and its RINGING AFTER A KICK block, with the RLC in
place of A1."""
import math
import pathlib
import re

import pytest
from conftest import run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "a1.sp").read_text()
CAPACITANCE = 10e-12
INDUCTANCE = 1 / ((2 * math.pi * 100e3) ** 2 * CAPACITANCE)


def exact_swing_mv(resistance, start=12e-6, stop=20e-6, kick=50e-9):
    """Peak to peak of the RLC's response to the bench's 1 us pulse, from the closed form of two steps."""
    decay = 1 / (2 * resistance * CAPACITANCE)
    ringing = math.sqrt(1 / (INDUCTANCE * CAPACITANCE) - decay ** 2)

    def step(t, t0):
        if t < t0:
            return 0.0
        return kick / (ringing * CAPACITANCE) * math.exp(-decay * (t - t0)) * math.sin(ringing * (t - t0))

    values = [step(t, 2e-6) - step(t, 3e-6) for t in
              (start + (stop - start) * k / 20000 for k in range(20001))]
    return 1e3 * (max(values) - min(values))


def deck(resistance, node="out", mismatch=0):
    kick = re.search(r"^Ikick .*$", BENCH, re.M).group(0)
    switch = re.search(r"^Vmismatch .*$", BENCH, re.M).group(0)
    block = re.search(r"^\* RINGING AFTER A KICK\n.*?^  print ring_mv\nend$", BENCH, re.M | re.S).group(0)
    return "\n".join([f"a1 kick on a parallel RLC", f".param MC_MM_SWITCH = {mismatch}", kick, switch,
                       f"Rt {node} 0 {resistance}",
                      f"Lt {node} 0 {INDUCTANCE}", f"Ct {node} 0 {CAPACITANCE}", ".control", block,
                      ".endc", ".end", ""])


def run(tmp_path, text):
    return run_deck(tmp_path / "kick.sp", text, timeout=120)


@pytest.mark.parametrize("resistance, past", [(131.2e3, True), (122.0e3, False)])
def test_swing_either_side_of_the_limit(tmp_path, resistance, past):
    # 131.2 kohm leaves 0.120 mV in the window, past the row's 0.1 mV, and 122.0 kohm 0.080 mV
    expected = exact_swing_mv(resistance)
    assert (expected > 0.1) == past
    result, figures = run(tmp_path, deck(resistance))
    assert figures["ring_mv"] == pytest.approx(expected, abs=0.01), result.stdout[-2000:]
    assert (figures["ring_mv"] > 0.1) == past


def test_sustained_ringing_reads_large(tmp_path):
    result, figures = run(tmp_path, deck(10e6))
    assert figures["ring_mv"] > 10 * 0.1


def test_kick_that_misses_the_output_fails(tmp_path):
    # the RLC hangs elsewhere, so the kick lands on a bare node and OUT does not move
    result, figures = run(tmp_path, deck(131.2e3, node="elsewhere"))
    assert figures["ring_mv"] == 1000
    assert "the kick moved OUT by only" in result.stdout


def test_garbled_deck_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, deck(131.2e3).replace("Rt out 0 131200.0", "Rt out 0 {missing}"))
    assert "ring_mv" not in figures


def test_mismatch_sample_skips_the_kick(tmp_path):
    # a mismatch sample runs no analysis and prints no ring_mv, and the corner run of the same deck does both
    result, figures = run(tmp_path, deck(122.0e3, mismatch=1))
    assert "ring_mv" not in figures
    assert "Doing analysis" not in result.stdout + result.stderr
    corner, corner_figures = run(tmp_path, deck(122.0e3, mismatch=0))
    assert "ring_mv" in corner_figures
    assert "Doing analysis" in corner.stdout + corner.stderr
