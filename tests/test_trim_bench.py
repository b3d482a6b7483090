import re

import pytest

from conftest import CASES, run_deck
from gwaith_cells import trim

ROOT = CASES.parent.parent
GRID = (-40.0, 1.25, 42.5, 83.75, 125.0)


def slope_block():
    """The trim bench's lines from the slopes to the code, as the bench runs them."""
    text = (ROOT / "benches" / "trim.sp").read_text()
    match = re.search(r"^\* CODE FROM THE SLOPES\n(.*?)^\* CODE ON THE TRIM INPUTS\n", text, re.M | re.S)
    if match is None:
        pytest.fail("benches/trim.sp has no block between '* CODE FROM THE SLOPES' and '* CODE ON THE TRIM INPUTS'")
    return match.group(1)


def bench_code(tmp_path, slope_zero, slope_full):
    """Runs the bench's block on straight lines of VREF with these slopes, V/K; returns (code, broken)."""
    low = " ".join(f"{1.0 + slope_zero * (t - 27):.12g}" for t in GRID)
    high = " ".join(f"{1.0 + slope_full * (t - 27):.12g}" for t in GRID)
    deck = "\n".join([
        "trim slope arithmetic on straight lines",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "setplot new",
        "set store = $curplot",
        "set broken = 0",
        "compose slope_grid values " + " ".join(f"{t:g}" for t in GRID),
        "compose low_code values " + low,
        "compose high_code values " + high,
        slope_block(),
        "echo RESULT $tc_code $broken",
        ".endc",
        ".end",
    ]) + "\n"
    result, _ = run_deck(tmp_path / "slopes.sp", deck, timeout=60)
    found = re.search(r"^RESULT (\S+) (\S+)$", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    return int(float(found.group(1))), found.group(2) == "1"


@pytest.mark.parametrize("zero_code", [33.1, 38.49, 38.51, -0.49, -0.51, 127.49, 127.51, 200.0])
def test_bench_code_matches_trim_py(tmp_path, zero_code):
    step = 3.8e-6
    slope_zero = -zero_code * step
    slope_full = slope_zero + 127 * step
    code, broken = bench_code(tmp_path, slope_zero, slope_full)
    assert not broken
    assert code == trim.predict_code(slope_zero, slope_full).code


@pytest.mark.parametrize("step, broken", [(0.51e-6, False), (0.49e-6, True), (-3.8e-6, True)])
def test_bench_refuses_a_step_that_trim_py_refuses(tmp_path, step, broken):
    slope_zero = -60 * step
    code, refused = bench_code(tmp_path, slope_zero, slope_zero + 127 * step)
    assert refused == broken
    if broken:
        with pytest.raises(ValueError):
            trim.predict_code(slope_zero, slope_zero + 127 * step)
    else:
        assert code == trim.predict_code(slope_zero, slope_zero + 127 * step).code == 60


def printed(path):
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M))
    for name in ("tc_code", "slope_code0_uvk", "slope_code127_uvk"):
        if name not in figures:
            raise ValueError(f"{path.name} prints no {name}")
    return figures


def test_printed_code_of_one_sample_matches_trim_py():
    # the lines that the bench printed for tt sample 1 (signoff sim signoff/bandgap.toml trim --schematic)
    figures = printed(CASES / "trim_tt_sample_1.txt")
    prediction = trim.predict_code(1e-6 * figures["slope_code0_uvk"], 1e-6 * figures["slope_code127_uvk"])
    assert prediction.code == figures["tc_code"]


def test_a_printout_without_its_slopes_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("tc_code = 6.3000000000e+01\nslope_code0_uvk = -2.5e+02\n")
    with pytest.raises(ValueError, match="prints no slope_code127_uvk"):
        printed(path)
