import math
from dataclasses import dataclass

FULL_CODE = 127
MIN_STEP = 0.5e-6      # V/K, a tenth of the core's nominal slope step


@dataclass(frozen=True)
class Prediction:
    step: float        # ΔS of Eq. 5, V/K per code
    zero_code: float   # T1 of Eq. 6, before rounding
    code: int          # rounded and clamped to 0..full code
    clamped: bool


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return float(value)


def fit_slope(temperatures, values):
    """Least-squares slope of values against temperature (step 1 of the search)."""
    temperatures = [_number(t, "temperature") for t in temperatures]
    values = [_number(v, "value") for v in values]
    if len(temperatures) != len(values):
        raise ValueError(f"{len(temperatures)} temperatures against {len(values)} values")
    if len(set(temperatures)) < 2:
        raise ValueError("a slope needs readings at two or more distinct temperatures")
    mean_t = sum(temperatures) / len(temperatures)
    mean_v = sum(values) / len(values)
    spread = sum((t - mean_t) ** 2 for t in temperatures)
    return sum((t - mean_t) * (v - mean_v) for t, v in zip(temperatures, values)) / spread


def slope_step(slope_zero, slope_full, full_code=FULL_CODE):
    """Eq. 5: the slope change per code between code 0 and full code."""
    if isinstance(full_code, bool) or not isinstance(full_code, int) or full_code < 1:
        raise ValueError(f"full code {full_code!r} must be a positive whole number")
    return (_number(slope_full, "full-code slope") - _number(slope_zero, "zero-code slope")) / full_code


def predict_code(slope_zero, slope_full, full_code=FULL_CODE, min_step=MIN_STEP):
    """Eqs. 5 and 6: the code whose slope is zero, from the slopes at code 0 and full code."""
    min_step = _number(min_step, "minimum step")
    if min_step <= 0:
        raise ValueError(f"minimum step {min_step} must be positive")
    step = slope_step(slope_zero, slope_full, full_code)
    if step <= -min_step:
        raise ValueError(f"slope step {step:.4g} V/K per code has the wrong sign: the slope must rise with the code, "
                         "so the code inputs or the R_TEMP stacks are reversed")
    if step < min_step:
        raise ValueError(f"slope step {step:.4g} V/K per code is below {min_step:.4g}: "
                         "the code does not move the slope, so no code can be predicted")

    # Eq. 6 takes the magnitude, which sends a chip already rising at code 0 to a positive code.
    # The sign is kept here, so such a chip clamps to code 0.
    zero_code = -float(slope_zero) / step
    code = math.floor(zero_code + 0.5)
    clamped = code < 0 or code > full_code
    return Prediction(step, zero_code, min(max(code, 0), full_code), clamped)
