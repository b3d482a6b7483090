import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import trim

# PHYSICS
K_OVER_Q = 8.617333262e-5          # V/K
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
ROOM = 27.0
RANGE = (-40.0, 125.0)
TEMPERATURES = np.arange(RANGE[0], RANGE[1] + 0.1, 5.0)
RATIO = 8                          # emitter units of Q1 against Q2
Q2_UNITS = 9                       # the centre unit of each of the nine arrays
FULL_CODE = trim.FULL_CODE
MID_CODE = FULL_CODE / 2
LOOP_CODES = (0, MID_CODE, FULL_CODE)

# PNP_05V5 W3P40L3P40 CARD AT TT (corner multipliers dkispp5x, dkbfpp5x, dknfpp5x, dkisepp5x applied)
PNP = {
    "is": 7.1190e-18 * 1.0046,
    "bf": 16.603 * 1.1288,
    "nf": 1.0009,
    "ise": 1.0310e-15 * 0.745,
    "ne": 1.64,
    "var": 4.3,
    "ikf": 3.8589e-4,
    "xti": 5.0,
    "xtb": 1.692,
    "eg": 1.125,
    "tnom": 30.0,
}

# RES_XHIGH_PO CARD
# the continuous card of libs.tech/combined, which the benches load; its voltage terms are left out
SHEET = 2000.0                     # ohm per square of the body at tt
SHEET_SPREAD = 300.0               # ohm per square at res high (+1) and res low (-1)
LENGTH_LOSS = 0.0592               # um
WIDTH_LOSS = 0.056                 # um
CROWDING = 0.0672                  # width lost per um below 0.69 um
HEAD = 188.2                       # ohm um, each of the two heads
HEAD_DROP = 2.08                   # um of head at each end, outside the drawn length
MATERIAL_TC1 = -1.47e-3            # per K about 25 °C; the installed cards do not apply it


def _body_width(width):
    width = float(width)
    if not width > 0:
        raise ValueError(f"width {width} um must be positive")
    body = width - WIDTH_LOSS - CROWDING * max(0.69 - width, 0.0)
    if body <= 0:
        raise ValueError(f"a {width} um segment has no body width left")
    return body


def end_resistance(width):
    """Both heads of one segment."""
    return 2 * HEAD / (_body_width(width) + 1.41)


def segment_resistance(width, length, corner=0):
    """The card's res_xhigh_po value, corner -1 (res low), 0 or +1 (res high)."""
    sheet = SHEET + SHEET_SPREAD * corner
    return end_resistance(width) + sheet * (float(length) - LENGTH_LOSS) / _body_width(width)


def segment_length(resistance, width):
    body = resistance - end_resistance(width)
    if body <= 0:
        raise ValueError(f"{resistance:.0f} ohm is below the end resistance of a {width} um segment")
    return body * _body_width(width) / SHEET + LENGTH_LOSS


# MOS FIGURES
COX = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12   # F/um², nfet_01v8 toxe
CGSO = 2.449e-10 * 1e-6                    # F/um of width, nfet_01v8

# FIRST-CUT CHOICES
LEG_CURRENT = 4e-6                 # I_PTAT per leg at 27 °C
N3 = 36                            # R3 in units, sets ΔS
LEG_UNITS = 4 * N3                 # Ra and Rb
CROSSINGS = (90.0, -10.0)          # hot and cold steering crossings, °C
DIVIDER_CURRENT = 0.5e-6
ZETA = 1.3                         # subthreshold slope factor of the steering pairs
TAIL_RATIO = 10                    # MP7 against each steering tail, in units
PAIR_SOURCE_GATE = 0.50            # V, lvt pfet carrying its tail at -40 °C
STRING_SEGMENTS = 31
TAP = 16
TAP_STEP = 0.0013                  # of VREF per tap, half the first plan's (review R1)
VREF = 1.000
LOAD = 100e-12
FILTER = 40e6                      # R_F
A1_AREA = 3000.0                   # um² of gate per input device
A1_LENGTH = 10.0                   # um
A1_TAIL = 2e-6
A1_SLOPE = 1.3                     # nfet subthreshold slope factor
A1_LOAD_OVERDRIVE = 0.2            # V, pfet mirror loads
A1_GAIN = 1e4
A1_SECOND_POLE = 10e6              # Hz, output stage with its compensation
A1_MARGIN = 60.0                   # degrees, at the code with the largest β
# Input-referred flicker noise of one device of npair_w10l5_f60 (3000 um2) at 1 uA, from benches/flicker.sp
# (signoff sim signoff/primitives.toml flicker --corner tt --samples 0): 57.1 nV/rtHz at 100 Hz with the
# 29.8 nV/rtHz floor at 30 kHz taken off. Finding B1 of the design review implies a coefficient 3 times lower.
FLICKER = 7.1e-10                  # V² um², per device, S = FLICKER / (area f)
GATE_ON = 2e3                      # ohm per transmission gate at ss, -40 °C, 1.62 V
TREE_DEPTH = 5
FOLLOWER_CURRENT = 10e-6
FOLLOWER_OFFSET = 10e-3
START_ALLOWANCE = 5e-6             # s, start-up bias and injector release
BAND = 1e-3                        # settling band, of VREF
NOISE_BAND = (10.0, 100e3)
ALLOTTED = {                       # A at 27 °C, not worked out here
    "A1": 6e-6,
    "A2": 4.5e-6,
    "start-up, its bias and the DIS logic": 4e-6,
}
UNIT_WIDTH = 5.73                  # um, core resistor unit
STRING_WIDTH = 2.85                # um, tap string segment
STRING_LENGTH = 0.74               # um, as drawn in res_w285_l074_s31
STRING_VREF1 = 1.2409              # V, the zero-TC VREF1 of the schematic at tt, where tap 16 gives 1.000 V
END_WIDTH = 0.69                   # um, the string's end resistors, one segment each
FILTER_WIDTH = 0.35                # um, R_F
FILTER_SEGMENTS = 8                # equal segments of R_F, folded
STRING_SEGMENT = segment_resistance(STRING_WIDTH, STRING_LENGTH)
STRING_CURRENT = TAP_STEP * VREF / STRING_SEGMENT


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating, np.ndarray)):
        raise ValueError(f"{name} {value!r} is not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} {value!r} is not finite")
    return array


def _real(value, name):
    """One finite real number as a float. Arrays, text and booleans are refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} {value!r} is not a real number")
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return float(value)


def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {values!r} are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} {values!r} must be a list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} {values!r} are not all finite")
    return array


def kelvin(temperature):
    temperature = _finite(temperature, "temperature")
    if np.any(temperature <= -ZERO_CELSIUS):
        raise ValueError(f"temperature {temperature} °C is at or below absolute zero")
    return temperature + ZERO_CELSIUS


def thermal_voltage(temperature):
    return K_OVER_Q * kelvin(temperature)


def _positive(value, name):
    value = _finite(value, name)
    if np.any(value <= 0):
        raise ValueError(f"{name} {value} must be positive")
    return value


def ptat_current(r3, temperature, ratio=RATIO):
    """I_PTAT = kT ln M / (q R3)."""
    r3 = _positive(r3, "R3")
    if _positive(ratio, "emitter ratio") <= 1:
        raise ValueError(f"emitter ratio {ratio} must be above 1")
    return thermal_voltage(temperature) * math.log(ratio) / r3


def slope_step(r_unit, r3, ratio=RATIO):
    """ΔS = (k/q) ln M R_unit / R3 per code, one unit into each leg's R_TEMP stack."""
    r_unit = _positive(r_unit, "R_unit")
    r3 = _positive(r3, "R3")
    if _positive(ratio, "emitter ratio") <= 1:
        raise ValueError(f"emitter ratio {ratio} must be above 1")
    return float(K_OVER_Q * math.log(ratio) * r_unit / r3)


def emitter_voltage(current, temperature, units=1):
    """V_EB of pnp_05v5 units with base and collector at ground, driven with emitter current."""
    current = _positive(current, "emitter current") / units
    t = kelvin(temperature)
    vt = K_OVER_Q * t
    ratio = t / (PNP["tnom"] + ZERO_CELSIUS)
    nvt = PNP["nf"] * vt
    saturation = PNP["is"] * ratio ** (PNP["xti"] / PNP["nf"]) * np.exp(PNP["eg"] / nvt * (ratio - 1))
    leakage = PNP["ise"] * ratio ** (PNP["xti"] / PNP["ne"] - PNP["xtb"]) * np.exp(
        PNP["eg"] / (PNP["ne"] * vt) * (ratio - 1))
    gain = PNP["bf"] * ratio ** PNP["xtb"]

    # Gummel-Poon with the reverse Early voltage and knee, solved by substitution
    voltage = nvt * np.log(current / saturation)
    for _ in range(60):
        forward = saturation * np.exp(voltage / nvt)
        q1 = 1 / (1 - voltage / PNP["var"])
        base_charge = q1 * (1 + np.sqrt(1 + 4 * forward / PNP["ikf"])) / 2
        collector = current - leakage * np.exp(voltage / (PNP["ne"] * vt))
        collector = collector / (1 + base_charge / gain)
        new = nvt * np.log(collector * base_charge / saturation)
        if np.all(np.abs(new - voltage) < 1e-13):
            return new
        voltage = new
    raise RuntimeError("emitter voltage did not converge")


# CORE
@dataclass(frozen=True)
class Core:
    r_unit: float
    n3: int = N3
    leg_units: int = LEG_UNITS
    n4: int = 0
    n5: int = 0
    divider: tuple = (0, 0, 0)     # R1, R2, R7 in units
    zeta: float = ZETA
    scale: float = 1.0             # resistor corner, every resistor alike
    compensated: bool = True

    @property
    def r3(self):
        return self.n3 * self.r_unit * self.scale

    @property
    def r_leg(self):
        return self.leg_units * self.r_unit * self.scale

    @property
    def r4(self):
        return self.n4 * self.r_unit * self.scale

    @property
    def r5(self):
        return self.n5 * self.r_unit * self.scale

    def r_temp(self, code):
        code = _finite(code, "code")
        if np.any(code < 0) or np.any(code > FULL_CODE):
            raise ValueError(f"code {code} lies outside 0..{FULL_CODE}")
        return code * self.r_unit * self.scale

    def taps(self):
        """VE and VC as fractions of VREF1."""
        r1, r2, r7 = self.divider
        total = r1 + r2 + r7
        if min(self.divider) <= 0:
            raise ValueError(f"divider {self.divider} units must all be positive")
        return (r2 + r7) / total, r7 / total


@dataclass(frozen=True)
class Point:
    temperature: np.ndarray
    vref1: np.ndarray
    i_ptat: np.ndarray
    veb2: np.ndarray
    veb3: np.ndarray
    i_s: np.ndarray
    i1: np.ndarray
    i2: np.ndarray
    ve: np.ndarray
    vc: np.ndarray


def steering(i_s, veb3, ve, vc, temperature, zeta=ZETA):
    """Eq. 4 with V_EB3 in place of the PTAT node: I1 flows hot, I2 flows cold."""
    width = zeta * thermal_voltage(temperature)
    i1 = i_s / (1 + np.exp((veb3 - vc) / width))
    i2 = i_s / (1 + np.exp((ve - veb3) / width))
    return i1, i2


def operating_point(core, temperature, code):
    temperature = _finite(temperature, "temperature")
    i = ptat_current(core.r3, temperature)
    veb2 = emitter_voltage(i, temperature, units=Q2_UNITS)
    base = veb2 + i * (core.r_leg + core.r_temp(code)) + 2 * i * core.r4
    ve_ratio, vc_ratio = core.taps()
    if core.n5 <= 0:
        raise ValueError(f"R5 of {core.n5} units must be positive")

    # VREF1, Is and V_EB3 depend on one another only weakly, so plain substitution converges
    vref1 = base
    i_s = np.maximum(base - 0.75, 0.1) / core.r5
    for _ in range(200):
        veb3 = emitter_voltage(i_s, temperature)
        i_s_new = (vref1 - veb3) / core.r5
        if np.any(i_s_new <= 0):
            raise ValueError("VREF1 lies below V_EB3, so R5 carries no compensation current")
        i1, i2 = steering(i_s_new / TAIL_RATIO, veb3, ve_ratio * vref1, vc_ratio * vref1, temperature, core.zeta)
        if not core.compensated:
            i1, i2 = 0 * i1, 0 * i2
        new = base + (i1 + i2) * core.r4
        done = np.all(np.abs(new - vref1) < 1e-12) and np.all(np.abs(i_s_new - i_s) < 1e-16)
        vref1, i_s = new, i_s_new
        if done:
            veb3 = emitter_voltage(i_s, temperature)
            return Point(temperature, vref1, i, veb2, veb3, i_s, i1, i2, ve_ratio * vref1, vc_ratio * vref1)
    raise RuntimeError("operating point did not converge")


def fitted_slope(core, code, temperatures=TEMPERATURES):
    point = operating_point(core, temperatures, code)
    return trim.fit_slope(list(temperatures), list(point.vref1))


def box_tc(values, temperatures=TEMPERATURES):
    """Box method, ppm/°C."""
    values = _series(values, "readings")
    temperatures = _series(temperatures, "temperatures")
    if values.size != temperatures.size:
        raise ValueError(f"{values.size} readings against {temperatures.size} temperatures")
    span = float(np.max(temperatures) - np.min(temperatures))
    if span <= 0:
        raise ValueError(f"temperatures {temperatures} span no range")
    # a negative mean would give a negative TC, which passes every upper limit
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"readings average {mean}, not above zero")
    return 1e6 * float(np.ptp(values)) / (mean * span)


def zero_slope_code(core):
    """The code of zero fitted slope, not rounded, from the slopes at code 0 and full code."""
    prediction = trim.predict_code(fitted_slope(core, 0), fitted_slope(core, FULL_CODE))
    return prediction.zero_code, prediction


def crossings(core, code=MID_CODE):
    """Temperatures where V_EB3 meets VC (hot, I1 = Is/2) and VE (cold, I2 = Is/2)."""
    def gap(temperature, which):
        point = operating_point(core, np.array([temperature]), code)
        return float((point.veb3 - (point.vc if which == "hot" else point.ve))[0])

    found = []
    for which in ("hot", "cold"):
        low, high = -100.0, 250.0
        if gap(low, which) * gap(high, which) > 0:
            raise ValueError(f"no {which} crossing between {low} and {high} °C")
        found.append(brentq(gap, low, high, args=(which,), xtol=1e-6))
    return tuple(found)


def held_crossings(core, vref1, span=(-60.0, 160.0)):
    """Both crossings, hot then cold, with VREF1 held by a source as the steering bench holds it."""
    vref1 = _real(vref1, "VREF1")
    ve_ratio, vc_ratio = core.taps()
    if core.n5 <= 0:
        raise ValueError(f"R5 of {core.n5} units must be positive")

    def gap(temperature, level):
        i_s = brentq(lambda i: i - (vref1 - emitter_voltage(i, temperature)) / core.r5, 1e-9, vref1 / core.r5)
        return float(emitter_voltage(i_s, temperature) - level)

    found = []
    for level in (vc_ratio * vref1, ve_ratio * vref1):
        if gap(span[0], level) * gap(span[1], level) > 0:
            raise ValueError(f"V_EB3 never meets {level:.4f} V between {span[0]:g} and {span[1]:g} °C")
        found.append(brentq(gap, *span, args=(level,), xtol=1e-6))
    return tuple(found)


def tail_headroom(core, vdd, temperature, code=FULL_CODE, source_gate=PAIR_SOURCE_GATE):
    """VDD less the common source of each steering pair; the pair's source follows its lower gate."""
    point = operating_point(core, np.array([float(temperature)]), code)
    width = core.zeta * thermal_voltage(temperature)
    headroom = {}
    for name, gates in (("pair 1 (V_EB3, VC)", (point.veb3[0], point.vc[0])),
                        ("pair 2 (VE, V_EB3)", (point.ve[0], point.veb3[0]))):
        low = -width * math.log(sum(math.exp(-gate / width) for gate in gates))
        headroom[name] = float(vdd - low - source_gate)
    return headroom


def _comparable(values):
    if not values:
        raise ValueError("nothing to compare")
    for name, value in values.items():
        _real(value, f"entry {name!r}")


def least(values):
    """Name and value of the smallest entry of a mapping."""
    _comparable(values)
    name = min(values, key=values.get)
    return name, values[name]


def greatest(values):
    _comparable(values)
    name = max(values, key=values.get)
    return name, values[name]


# DESIGN
def _divider_for(core, vref1_room):
    """Whole-unit divider that puts V_EB3 on VE at the cold crossing and on VC at the hot crossing."""
    hot, cold = CROSSINGS
    point = operating_point(core, np.array([hot, cold]), MID_CODE)
    vc_ratio = point.veb3[0] / point.vref1[0]
    ve_ratio = point.veb3[1] / point.vref1[1]
    total = vref1_room / DIVIDER_CURRENT / core.r_unit
    r7 = round(vc_ratio * total)
    r2 = round((ve_ratio - vc_ratio) * total)
    return (round(total) - r2 - r7, r2, r7)


def _r4_for_mid_code(core):
    """R4 in (fractional) units that gives zero fitted slope at mid code."""
    def slope(units):
        return fitted_slope(replace(core, n4=units), MID_CODE)

    return brentq(slope, 10, 400, xtol=1e-3)


def _trimmed_tc(core):
    code, _ = zero_slope_code(core)
    code = min(max(code, 0.0), FULL_CODE)
    return box_tc(operating_point(core, TEMPERATURES, code).vref1)


@lru_cache(maxsize=None)
def first_cut():
    """The first-cut core at tt: R4 for zero slope at mid code, R5 for the least box TC there."""
    r3 = float(ptat_current(1.0, ROOM) / LEG_CURRENT)
    core = Core(r_unit=r3 / N3, n4=80, n5=4000, divider=(1000, 800, 1500))
    vref1 = 1.224
    for _ in range(3):
        core = replace(core, divider=_divider_for(core, vref1))

        def objective(log_units):
            trial = replace(core, n5=int(round(10 ** log_units)))
            trial = replace(trial, n4=_r4_for_mid_code(trial))
            return _trimmed_tc(trial)

        best = minimize_scalar(objective, bounds=(2.5, 5.0), method="bounded", options={"xatol": 0.01})
        core = replace(core, n5=int(round(10 ** best.x)))
        core = replace(core, n4=_r4_for_mid_code(core))
        vref1 = float(operating_point(core, np.array([ROOM]), MID_CODE).vref1[0])
    core = replace(core, n4=int(round(core.n4)))
    vref1 = float(operating_point(core, np.array([ROOM]), MID_CODE).vref1[0])
    return replace(core, divider=_divider_for(core, vref1))


def uncompensated(core):
    return replace(core, compensated=False)


# OUTPUT STRING
@dataclass(frozen=True)
class String:
    top: float
    segment: float
    bottom: float

    @property
    def total(self):
        return self.top + STRING_SEGMENTS * self.segment + self.bottom

    def below(self, tap):
        """Resistance from the tap to the bottom of the string."""
        if isinstance(tap, bool) or not isinstance(tap, int) or not 0 <= tap <= STRING_SEGMENTS:
            raise ValueError(f"tap {tap!r} must be a whole number from 0 to {STRING_SEGMENTS}")
        return self.bottom + tap * self.segment

    def ratio(self, tap):
        return self.below(tap) / self.total

    def thevenin(self, tap):
        below = self.below(tap)
        return below * (self.total - below) / self.total


def tap_ratio(vref1, target=VREF):
    vref1 = float(_positive(vref1, "VREF1"))
    if target >= vref1:
        raise ValueError(f"target {target} V is not below VREF1 = {vref1} V")
    return target / vref1


def design_string(vref1, current=STRING_CURRENT, tap=TAP, step=TAP_STEP, target=VREF):
    """Tap `tap` at the ratio for `target`, segments of `step` of the target."""
    total = float(_positive(vref1, "VREF1")) / float(_positive(current, "string current"))
    segment = step * target / vref1 * total
    bottom = tap_ratio(vref1, target) * total - tap * segment
    top = total - bottom - STRING_SEGMENTS * segment
    if bottom <= 0 or top <= 0:
        raise ValueError(f"a step of {step} puts the string's ends at {bottom:.0f} and {top:.0f} ohm")
    return String(top, segment, bottom)


def amplitude_code(string, vref1, target=VREF):
    """The tap nearest the target (step 4 of the search)."""
    vref1 = float(_positive(vref1, "VREF1"))
    errors = {tap: abs(string.ratio(tap) * vref1 - target) for tap in range(STRING_SEGMENTS + 1)}
    return least(errors)[0]


# LOOP
def _network(core, code):
    """Branches of the leg network with VREF1 at AC ground: (name, node, node, ohm, V²/Hz per kelvin)."""
    r_e = core.r3 / math.log(RATIO)             # VT / I_PTAT, the same at every temperature
    r_temp = float(core.r_temp(code))
    return [
        ("R4", "VREF1", "X", core.r4, 4 * core.r4),
        ("Ra", "X", "A", core.r_leg, 4 * core.r_leg),
        ("Rb", "X", "B", core.r_leg, 4 * core.r_leg),
        ("R_TEMP_A, R3, Q1", "A", "0", r_temp + core.r3 + r_e, 4 * (r_temp + core.r3) + 2 * r_e),
        ("R_TEMP_B, Q2", "B", "0", r_temp + r_e, 4 * r_temp + 2 * r_e),
    ]


NODES = ("X", "A", "B")


def _solve(core, code, frequency, capacitance, sources):
    """Node voltages for current sources {node: amps}, with C at A and B."""
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.zeros((3, 3), dtype=complex)
    for _, first, second, resistance, _ in _network(core, code):
        g = 1 / resistance
        for node in (first, second):
            if node in index:
                matrix[index[node], index[node]] += g
        if first in index and second in index:
            matrix[index[first], index[second]] -= g
            matrix[index[second], index[first]] -= g
    for node in ("A", "B"):
        matrix[index[node], index[node]] += 2j * math.pi * frequency * capacitance
    vector = np.zeros(3, dtype=complex)
    for node, amps in sources.items():
        if node in index:
            vector[index[node]] += amps
    return dict(zip(NODES, np.linalg.solve(matrix, vector)))


def input_capacitance(area=A1_AREA, length=A1_LENGTH, slope=A1_SLOPE):
    """Gate to bulk of a weak-inversion input device plus its overlap."""
    area = float(_positive(area, "gate area"))
    return COX * area * (slope - 1) / slope + CGSO * area / length


def feedback_factor(core, code, frequency=0.0, capacitance=None):
    """β: V(A) - V(B) for one volt on VREF1, through the leg network."""
    capacitance = input_capacitance() if capacitance is None else capacitance
    nodes = _solve(core, code, frequency, capacitance, {"X": 1 / core.r4})
    value = nodes["A"] - nodes["B"]
    return value if frequency else float(value.real)


def divider_feedback_factor(core, code):
    """β as the review writes it: R4 against both legs, times the difference of the leg dividers."""
    r_e = core.r3 / math.log(RATIO)
    below_a = float(core.r_temp(code)) + core.r3 + r_e
    below_b = float(core.r_temp(code)) + r_e
    leg_a = core.r_leg + below_a
    leg_b = core.r_leg + below_b
    legs = leg_a * leg_b / (leg_a + leg_b)
    return legs / (core.r4 + legs) * (below_a / leg_a - below_b / leg_b)


def sense_resistance(core, code):
    """Driving-point resistance of nodes A and B with VREF1 at AC ground."""
    return {node: float(_solve(core, code, 0.0, 0.0, {node: 1.0})[node].real) for node in ("A", "B")}


def sense_poles(core, code, capacitance=None):
    capacitance = input_capacitance() if capacitance is None else capacitance
    return {node: 1 / (2 * math.pi * resistance * capacitance)
            for node, resistance in sense_resistance(core, code).items()}


def loop_gain(core, code, frequency, bandwidth, capacitance=None, gain=A1_GAIN):
    """A1 (DC gain, dominant pole, second pole) times β(f)."""
    gain = float(_positive(gain, "A1's gain"))
    dominant = bandwidth / gain
    amplifier = gain / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / A1_SECOND_POLE))
    return amplifier * feedback_factor(core, code, frequency, capacitance)


def crossover(core, code, bandwidth, capacitance=None):
    def excess(log_frequency):
        return abs(loop_gain(core, code, 10 ** log_frequency, bandwidth, capacitance)) - 1

    if excess(1.0) <= 0 or excess(9.0) >= 0:
        raise ValueError(f"loop gain does not cross unity between 10 Hz and 1 GHz at A1 bandwidth {bandwidth:.3g} Hz")
    frequency = 10 ** brentq(excess, 1.0, 9.0, xtol=1e-9)
    dominant = bandwidth / A1_GAIN
    # β starts at 0° and has two poles and at most one zero, so an angle above 90° has wrapped
    beta = math.degrees(np.angle(feedback_factor(core, code, frequency, capacitance)))
    beta = beta - 360 if beta > 90 else beta
    margin = 180 - math.degrees(math.atan(frequency / dominant) + math.atan(frequency / A1_SECOND_POLE)) + beta
    return frequency, margin


def bandwidth_for_margin(core, codes=LOOP_CODES, margin=A1_MARGIN, capacitance=None):
    """A1's gain-bandwidth product that leaves `margin` degrees at the least of these codes."""
    def excess(log_bandwidth):
        margins = {code: crossover(core, code, 10 ** log_bandwidth, capacitance)[1] for code in codes}
        return least(margins)[1] - margin

    return 10 ** brentq(excess, 4.0, 8.5, xtol=1e-9)


def rejection(core, code, bandwidth, ratio, frequency=1e3, filter_resistance=FILTER, capacitance=None,
              gain=A1_GAIN):
    """Supply rejection at VREF in dB when A1 passes the ripple to VREF1 at unit gain before feedback."""
    loop = abs(1 + loop_gain(core, code, frequency, bandwidth, capacitance, gain))
    filtered = abs(1 + 2j * math.pi * frequency * filter_resistance * LOAD)
    return {
        "loop": 20 * math.log10(loop),
        "filter": 20 * math.log10(filtered),
        "tap": -20 * math.log10(ratio),
        "total": 20 * math.log10(loop * filtered / ratio),
    }


# NOISE
def _band(band):
    try:
        low, high = band
    except (TypeError, ValueError):
        raise ValueError(f"band {band!r} must be a low and a high edge") from None
    low, high = _real(low, "low band edge"), _real(high, "high band edge")
    if low < 0:
        raise ValueError(f"low band edge {low} Hz is negative")
    if low >= high:
        raise ValueError(f"band {low} to {high} Hz is empty or reversed")
    return low, high


def _pole(pole):
    pole = _real(pole, "pole")
    if pole <= 0:
        raise ValueError(f"pole {pole} Hz must be positive")
    return pole


def white_in_band(density, pole, band=NOISE_BAND):
    """∫ S / (1 + (f/fp)²) df over the band, V²."""
    if _real(density, "density") < 0:
        raise ValueError(f"density {density} must not be negative")
    pole = _pole(pole)
    low, high = _band(band)
    return density * pole * (math.atan(high / pole) - math.atan(low / pole))


def flicker_in_band(coefficient, pole, band=NOISE_BAND):
    """∫ K / (f (1 + (f/fp)²)) df over the band, V²."""
    if _real(coefficient, "coefficient") < 0:
        raise ValueError(f"coefficient {coefficient} must not be negative")
    pole = _pole(pole)
    low, high = _band(band)
    if low == 0:
        raise ValueError("a flicker band must start above 0 Hz")

    def primitive(f):
        return math.log(f) - 0.5 * math.log(1 + (f / pole) ** 2)

    return coefficient * (primitive(high) - primitive(low))


def _branch_gain(core, code, first, second, resistance):
    """V(A) - V(B) for one volt in series in a branch of the leg network, as a Norton pair of currents."""
    nodes = _solve(core, code, 0.0, 0.0, {first: 1 / resistance, second: -1 / resistance})
    return abs(nodes["A"] - nodes["B"])


def _tap_source(string):
    """The selected tap's Thevenin resistance with the tree's gates in series."""
    return string.thevenin(TAP) + TREE_DEPTH * GATE_ON


def _filter_pole(string, filter_resistance):
    """R_F with the tap and the tree in series, into the 100 pF load."""
    return 1 / (2 * math.pi * (filter_resistance + _tap_source(string)) * LOAD)


def input_noise(core, code, temperature=ROOM):
    """White noise densities at A1's input (V²/Hz) by source, and A1's flicker coefficient (V²)."""
    t = float(kelvin(temperature))
    vt = K_OVER_Q * t
    sources = {}
    for name, first, second, resistance, per_kelvin in _network(core, code):
        sources[name] = _branch_gain(core, code, first, second, resistance) ** 2 * BOLTZMANN * t * per_kelvin

    point = operating_point(core, np.array([float(temperature)]), code)
    compensation = 2 * 2 * CHARGE * float(point.i1[0] + point.i2[0])     # mirror doubles its input's shot noise
    transfer = _solve(core, code, 0.0, 0.0, {"X": 1.0})
    sources["I_NL mirror"] = abs(transfer["A"] - transfer["B"]) ** 2 * compensation

    side = A1_TAIL / 2
    gm_in = side / (A1_SLOPE * vt)
    gm_load = 2 * side / A1_LOAD_OVERDRIVE
    sources["A1 pair"] = 2 * 2 * CHARGE * side / gm_in ** 2
    sources["A1 loads"] = 2 * 4 * BOLTZMANN * t * (2 / 3) * gm_load / gm_in ** 2
    return sources, 2 * FLICKER / A1_AREA


def output_noise(core, code, string, vref1, temperature=ROOM, filter_resistance=FILTER, band=NOISE_BAND):
    """Noise at VREF over the band, µVrms by source and in total."""
    t = float(kelvin(temperature))
    beta = feedback_factor(core, code)
    ratio = string.ratio(TAP)
    source = _tap_source(string)
    pole = _filter_pole(string, filter_resistance)
    white, flicker = input_noise(core, code, temperature)
    gain = (ratio / beta) ** 2

    power = {name: white_in_band(density * gain, pole, band) for name, density in white.items()}
    power["A1 flicker"] = flicker_in_band(flicker * gain, pole, band)
    power["tap string and tree"] = white_in_band(4 * BOLTZMANN * t * source, pole, band)
    power["R_F"] = white_in_band(4 * BOLTZMANN * t * filter_resistance, pole, band)
    result = {name: 1e6 * math.sqrt(value) for name, value in power.items()}
    result["total"] = 1e6 * math.sqrt(sum(power.values()))
    return result, pole


def body_noise(core, code, string, temperature=ROOM, filter_resistance=FILTER, band=NOISE_BAND):
    """Noise at VREF from the resistors alone, µVrms by group and in total. ngspice's .noise leaves out the
    body of every res_xhigh_po, whose value is an expression of its voltage, so this bounds what it misses."""
    t = float(kelvin(temperature))
    r_temp = float(core.r_temp(code))
    resistive = {"R4": core.r4, "Ra": core.r_leg, "Rb": core.r_leg, "R_TEMP_A, R3, Q1": r_temp + core.r3,
                 "R_TEMP_B, Q2": r_temp}
    gain = (string.ratio(TAP) / feedback_factor(core, code)) ** 2
    source = _tap_source(string)
    pole = _filter_pole(string, filter_resistance)
    power = {}
    for name, first, second, resistance, _ in _network(core, code):
        density = _branch_gain(core, code, first, second, resistance) ** 2 * 4 * BOLTZMANN * t * resistive[name]
        power[name] = white_in_band(density * gain, pole, band)
    power["tap string and tree"] = white_in_band(4 * BOLTZMANN * t * source, pole, band)
    power["R_F"] = white_in_band(4 * BOLTZMANN * t * filter_resistance, pole, band)
    result = {name: 1e6 * math.sqrt(value) for name, value in power.items()}
    result["total"] = 1e6 * math.sqrt(sum(power.values()))
    return result


# START-UP
def settling_time(tau, start, band):
    """Time for a first-order step from `start` to fall within `band`."""
    tau = float(_positive(tau, "time constant"))
    start = abs(float(_finite(start, "starting error")))
    band = float(_positive(band, "band"))
    return tau * math.log(start / band) if start > band else 0.0


def startup_budget(string, resistor_scale, crossover_frequency, vref=VREF, ramp=10e-6):
    """The phases of VREF's start-up at one corner, in seconds."""
    source = string.thevenin(TAP) * resistor_scale + TREE_DEPTH * GATE_ON
    bypass_tau = (source + GATE_ON) * LOAD
    band = BAND * vref
    vt = float(thermal_voltage(RANGE[0]))
    follower_tau = LOAD * A1_SLOPE * vt / (FOLLOWER_CURRENT / 2)
    slew = LOAD * vref / FOLLOWER_CURRENT
    phases = {
        "VDD ramp": ramp,
        "core start": START_ALLOWANCE + settling_time(1 / (2 * math.pi * crossover_frequency), 1.0, BAND),
        # the follower slews until its input pair balances, within about 4 n VT
        "follower phase": slew + settling_time(follower_tau, 4 * A1_SLOPE * vt, FOLLOWER_OFFSET),
        # half the band is left for the charge the bypass gate injects when it opens
        "bypass phase": settling_time(bypass_tau, FOLLOWER_OFFSET, band / 2),
    }
    phases["total"] = sum(phases.values())
    return phases, bypass_tau


def tap_alone(string, start=None, vref=VREF, band=BAND):
    """Charging the load from the tap with no follower: time to the band from zero."""
    tau = string.thevenin(TAP) * LOAD
    return settling_time(tau, vref if start is None else start, band * vref), tau


# SUPPLY CURRENT
def corner_scale(width, length, corner, temperature):
    """A segment's value against tt at 27 °C, for a card corner and the material's TC1."""
    card = segment_resistance(width, length, corner) / segment_resistance(width, length, 0)
    return card * (1 + MATERIAL_TC1 * (temperature - 25.0)) / (1 + MATERIAL_TC1 * (ROOM - 25.0))


def supply_currents(core, string, code, temperature=ROOM, scale=1.0):
    """VDD current by item, A. Allotted items follow I_PTAT, as their bias comes from a PTAT source."""
    corner = replace(core, scale=core.scale * scale)
    point = operating_point(corner, np.array([float(temperature)]), code)
    vref1 = float(point.vref1[0])
    follow = float(point.i_ptat[0]) / LEG_CURRENT
    divider = sum(core.divider) * core.r_unit * corner.scale
    currents = {
        "core legs, 2 I_PTAT": 2 * float(point.i_ptat[0]),
        "compensation I1 + I2": float(point.i1[0] + point.i2[0]),
        "Is in R5 and both steering tails": (1 + 2 / TAIL_RATIO) * float(point.i_s[0]),
        "divider R1, R2, R7": vref1 / divider,
        "tap string": vref1 / (string.total * scale),
    }
    currents.update({name: value * follow for name, value in ALLOTTED.items()})
    currents["total"] = sum(currents.values())
    return currents

