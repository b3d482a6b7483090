import pathlib
import re

import pytest

from conftest import CASES, run_deck

BENCH = pathlib.Path(__file__).parent.parent / "benches" / "steering.sp"


def run(tmp_path, toy):
    # the bench with the stand-in block included after its title line, as signoff adds the cells
    title, body = BENCH.read_text().split("\n", 1)
    deck = f"{title}\n{toy}\n{body}"
    result, _ = run_deck(tmp_path / "steering.sp", deck, timeout=60)
    # a measured extreme also prints where it lies ('name = value at= point'), as signoff reads it
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)
               if re.fullmatch(r"[-+0-9.eE]+", m.group(2))}
    return result, figures


def test_crossings_and_currents_of_the_stand_in(tmp_path):
    result, figures = run(tmp_path, (CASES / "steering_toy.inc").read_text())
    assert figures["cold_crossing_c"] == pytest.approx(10.0, abs=0.01)
    assert figures["hot_crossing_c"] == pytest.approx(110.0, abs=0.01)
    assert figures["a2_error_max_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["i1_room_na"] == pytest.approx(100.0, rel=1e-3)
    assert figures["i2_hot_na"] == pytest.approx(200.0, rel=1e-3)
    # Is is read across R5 at its value by the card: 5 mV above VREF1 less V_EB3 at -40 C
    assert figures["is_cold_na"] == pytest.approx(1e9 * (1.2409 + 5e-3 - 0.8) / 299.18e3, rel=1e-3)


def test_a_crossing_outside_the_sweep_is_no_figure(tmp_path):
    # VE just above V_EB3 at -40 C: it is never met, so the cold crossing fails rather than reads a number
    toy = (CASES / "steering_toy.inc").read_text().replace("Vve ve VSS 0.7", "Vve ve VSS 0.801")
    result, figures = run(tmp_path, toy)
    assert "cold_crossing_c" not in figures
    assert re.search(r"cold_crossing_c.*failed", result.stdout + result.stderr, re.I)
    assert "hot_crossing_c" in figures


def test_a_missing_block_fails_the_run(tmp_path):
    result, figures = run(tmp_path, "")
    assert "hot_crossing_c" not in figures
    assert re.search(r"unknown subckt|could not find|error", result.stdout + result.stderr, re.I)
