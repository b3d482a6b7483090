import math

import numpy as np

TOLERANCE = 1e-9


def _percent(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} {value!r} is not a number of percent")
    if not math.isfinite(value) or not 0 < value < 100:
        raise ValueError(f"{name} {value!r} % must lie between 0 and 100 %")
    return value / 100


def _spread_and_accuracy(a, b):
    a = _percent(a, "input spread a")
    b = _percent(b, "output accuracy b")
    if b >= a:
        raise ValueError(f"output accuracy b = {100 * b:g} % must be tighter than the input spread a = {100 * a:g} %")
    return a, b


def _levels(n):
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise ValueError(f"level count {n!r} must be a whole number, two or more")
    return n


def levels_needed(a, b):
    """Eq. 9: the fewest ratios k that bring an input within ±a % to an output within ±b %."""
    a, b = _spread_and_accuracy(a, b)
    bound = (a - b) * (1 - b) / (b * (1 - a) * (1 + b)) + 1
    # Eq. 9 rounds down and adds one, which asks for one level too many when the bound
    # is a whole number, so the ceiling is taken instead
    return max(math.ceil(bound - TOLERANCE), 2)


def bits_needed(a, b):
    return max(math.ceil(math.log2(levels_needed(a, b)) - TOLERANCE), 1)


def ratios(a, b, n):
    """Eq. 7: the n ratios, evenly spaced from (1+b)/(1+a) to (1-b)/(1-a)."""
    a, b = _spread_and_accuracy(a, b)
    n = _levels(n)
    first, last = (1 + b) / (1 + a), (1 - b) / (1 - a)
    return [first + index * (last - first) / (n - 1) for index in range(n)]


def accuracy_for_levels(a, n):
    """Eq. 10: the tightest output accuracy b, in percent, that n levels reach for an input within ±a %."""
    a = _percent(a, "input spread a")
    n = _levels(n)
    scale = (1 - a) * (n - 1)
    c2 = 2 - 2 / scale
    c1 = 2 + 2 * (1 + a) / scale
    c0 = -2 * a / scale

    # the note keeps the positive root; with few levels both roots are positive and the one below a holds
    roots = [c0 / -c1] if abs(c2) < TOLERANCE else np.roots([c2, c1, c0])
    inside = [root.real for root in np.atleast_1d(roots) if abs(root.imag) < TOLERANCE and 0 < root.real < a]
    if len(inside) != 1:
        raise ValueError(f"Eq. 10 has {len(inside)} roots between 0 and a = {100 * a:g} % for {n} levels")
    return 100 * inside[0]


def best_accuracy(a, bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bit count {bits!r} must be a positive whole number")
    return accuracy_for_levels(a, 2 ** bits)
