import csv
import decimal
import pathlib
import subprocess
import sys

import pytest

from gwaith_cells import trim

TABLE = pathlib.Path(__file__).parent / "fixtures" / "ten_chip_table.csv"
COMMAND = TABLE.with_suffix(".py")
CASES = pathlib.Path(__file__).parent / "cases"
COLUMNS = ["chip", "zero_code_slope", "full_code_slope", "slope_step", "t1_theoretical_code", "t2_measured_code",
           "t2_measured_code_binary", "amplitude_code_binary", "tc_ppm_per_c"]
# found by this test on the committed table, see the printed list
NOT_RECOMPUTING = {"1", "9"}


def rows(path=TABLE):
    with path.open(encoding="utf-8", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path.name} has columns {reader.fieldnames}")
        table = list(reader)
    for row in table:
        for column in COLUMNS[1:6] + ["tc_ppm_per_c"]:
            float(row[column])
    if [row["chip"] for row in table] != [str(n) for n in range(1, 11)]:
        raise ValueError(f"{path.name} holds chips {[row['chip'] for row in table]}, not chips 1 to 10")
    return table


def half_digit(text):
    """Half a unit in the last printed digit."""
    return float(decimal.Decimal(1).scaleb(decimal.Decimal(text).as_tuple().exponent)) / 2


def t1_range(zero, full):
    """Eq. 6 over every pair of slopes that print as these."""
    values = []
    for low in (float(zero) - half_digit(zero), float(zero) + half_digit(zero)):
        for high in (float(full) - half_digit(full), float(full) + half_digit(full)):
            values.append(-low / ((high - low) / 127))
    return min(values), max(values)


def test_ten_chip_table(capsys):
    findings = []
    for row in rows():
        zero, full = float(row["zero_code_slope"]), float(row["full_code_slope"])
        prediction = trim.predict_code(zero, full)

        # Eqs. 5 and 6 written out again
        assert prediction.step == pytest.approx((full - zero) / 127, rel=1e-12)
        assert prediction.zero_code == pytest.approx(-zero * 127 / (full - zero), rel=1e-12)
        assert prediction.code == int(prediction.zero_code + 0.5) and not prediction.clamped

        # the table's own columns agree with one another
        assert int(row["t2_measured_code_binary"], 2) == int(row["t2_measured_code"])
        step_low = prediction.step - (half_digit(row["zero_code_slope"]) + half_digit(row["full_code_slope"])) / 127
        step_high = prediction.step + (half_digit(row["zero_code_slope"]) + half_digit(row["full_code_slope"])) / 127
        printed_step = float(row["slope_step"])
        assert step_low - half_digit(row["slope_step"]) <= printed_step <= step_high + half_digit(row["slope_step"])

        low, high = t1_range(row["zero_code_slope"], row["full_code_slope"])
        printed = float(row["t1_theoretical_code"])
        slack = half_digit(row["t1_theoretical_code"])
        if not low - slack <= printed <= high + slack:
            findings.append((row, prediction, low, high))
        else:
            assert prediction.code == int(printed + 0.5)

    with capsys.disabled():
        print(f"\nTen-chip table: {len(findings)} of 10 rows whose printed T1 does not recompute from the printed "
              "slopes (Eqs. 5 and 6, Table 1 of 'Piecewise curvature compensated bandgap reference circuit with "
              "trimming procedure')")
        for row, prediction, low, high in findings:
            print(f"  chip {row['chip']}: printed T1 = {row['t1_theoretical_code']}, recomputed T1 = "
                  f"{prediction.zero_code:.2f} ({low:.2f} to {high:.2f} over the slopes' rounding), "
                  f"code {prediction.code}, printed T2 = {row['t2_measured_code']}")
    assert {row["chip"] for row, *_ in findings} == NOT_RECOMPUTING


@pytest.mark.parametrize("case, error, message", [
    ("ten_chip_missing_column.csv", ValueError, "has columns"),
    ("ten_chip_garbled.csv", ValueError, "could not convert"),
    ("ten_chip_absent.csv", FileNotFoundError, "ten_chip_absent"),
])
def test_garbled_or_missing_table_fails(case, error, message):
    with pytest.raises(error, match=message):
        rows(CASES / case)


def test_extraction_command_refuses_a_garbled_table():
    result = subprocess.run([sys.executable, str(COMMAND), str(CASES / "ten_chip_garbled_table.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not a number of the form" in result.stderr
    assert result.stdout == ""
