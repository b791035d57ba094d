"""Edge-by-edge model of the Rowvane loop"""

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

RATIOS = (12, 14, 16, 18)
BANDS = 16
STRIKE_RISE_S = 5e-12
STRIKE_FALL_S = 200e-12
FB_SLOW_DIVIDE = 16
DIVERT_GRAY = (0b00, 0b01, 0b11, 0b10)

# The ring and pump are modelled a quarter of the table's span beyond its end voltages. The pump runs out of
# headroom there, so its current stops, and the ring holds the frequency it has at that voltage.
REACH_FRACTION = 0.25
TEMPERATURE_MARGIN_C = 1.0

# Quadrature of the ring's phase: the midpoint rule over short quiet intervals, two-point Gauss-Legendre over
# longer quiet ones, and three-point pieces where vctrl moves or the filter settles within the interval
SHORT_S = 0.2e-9
QUIET_V = 2e-3
PIECE_V = 20e-3
EXPONENTIAL_FLOOR_V = 1e-12
GAUSS2 = (0.5 - 0.5 / math.sqrt(3), 0.5 + 0.5 / math.sqrt(3))
GAUSS3 = ((0.5 - 0.5 * math.sqrt(0.6), 5 / 18), (0.5, 8 / 18), (0.5 + 0.5 * math.sqrt(0.6), 5 / 18))

# Accept a feedback crossing once Newton's step is under 1 ps. The ring's rate changes by less than 1e7 of
# itself a second even right after a strike, so the error left is below 1e-17 s.
NEWTON_STEPS = 12
NEWTON_TOLERANCE_S = 1e-12


class ModelError(ValueError):
    pass


def number(value, name, positive=False, allow_zero=True, allow_infinite=False):
    """A real number, or ModelError naming the field."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is {value!r}, not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not allow_infinite):
        raise ModelError(f"{name} is {value}, not a finite number")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise ModelError(f"{name} is {value}, not positive")
    return value


def strike_amplitude(peak_a, rise_s=STRIKE_RISE_S, fall_s=STRIKE_FALL_S):
    """I0 of I0*(exp(-t/fall) - exp(-t/rise)) whose extreme is peak_a (signed)."""
    peak_time = strike_peak_time(rise_s, fall_s)
    return peak_a / (math.exp(-peak_time / fall_s) - math.exp(-peak_time / rise_s))


def strike_peak_time(rise_s=STRIKE_RISE_S, fall_s=STRIKE_FALL_S):
    return rise_s * fall_s / (fall_s - rise_s) * math.log(fall_s / rise_s)


def strike_charge(peak_a, rise_s=STRIKE_RISE_S, fall_s=STRIKE_FALL_S):
    """Whole charge of a double-exponential strike of the given signed peak."""
    return strike_amplitude(peak_a, rise_s, fall_s) * (fall_s - rise_s)


# Ring tuning

class Curve:
    """Frequency against vctrl for one band, as cubic pieces clamped to the table's reach, at a temperature.

    Each coefficient of a piece is a polynomial in temperature, the Lagrange interpolation through the
    table's temperatures. The coefficients at the present temperature are worked out only when vctrl first
    enters the piece, because a temperature ramp moves the curve at every reference edge. `evaluate` is a
    closure, the quickest call the loop can make.
    """

    def __init__(self, band, starts, origins, polynomials, temperatures, low, high, temperature):
        self._table = (band, starts, origins, polynomials, temperatures, low, high)
        self.band = band
        self.low = low
        self.high = high
        self.temperatures = temperatures
        self.temperature = None
        last = len(starts) - 1
        segment = 0
        present = [0.0]
        combined = [None] * len(starts)
        self._present, self._combined, self._empty = present, combined, [None] * len(starts)

        def evaluate(vctrl):
            nonlocal segment
            if vctrl < low:
                vctrl = low
            elif vctrl > high:
                vctrl = high
            while segment > 0 and vctrl < starts[segment]:
                segment -= 1
            while segment < last and vctrl >= starts[segment + 1]:
                segment += 1
            coefficients = combined[segment]
            if coefficients is None:
                t = present[0]
                (a0, a1, a2, a3), (b0, b1, b2, b3), (d0, d1, d2, d3) = polynomials[segment]
                coefficients = combined[segment] = (a0 + t * (b0 + t * d0), a1 + t * (b1 + t * d1),
                                                    a2 + t * (b2 + t * d2), a3 + t * (b3 + t * d3))
            c0, c1, c2, c3 = coefficients
            x = vctrl - origins[segment]
            return ((c3 * x + c2) * x + c1) * x + c0

        self.evaluate = evaluate
        self.move_to(temperature)

    def move_to(self, temperature):
        """Set the temperature; refuses one outside the table by more than TEMPERATURE_MARGIN_C."""
        if temperature == self.temperature:
            return
        temperatures = self.temperatures
        if not temperatures[0] - TEMPERATURE_MARGIN_C <= temperature <= temperatures[-1] + TEMPERATURE_MARGIN_C:
            raise ModelError(f"{temperature} C lies outside the table of band {self.band} "
                             f"({temperatures[0]} to {temperatures[-1]} C)")
        self._present[0] = temperature
        self._combined[:] = self._empty
        self.temperature = temperature

    def __call__(self, vctrl):
        return self.evaluate(vctrl)

    def __deepcopy__(self, memo):
        # A copied loop needs its own closure, whose temperature moves apart from the original's
        return Curve(*self._table, self.temperature)

    def slope(self, vctrl, step=1e-4):
        return (self.evaluate(vctrl + step) - self.evaluate(vctrl - step)) / (2 * step)


class Tuning:
    """Ring frequency against band, vctrl and temperature, from tables measured at a few points.

    Each band holds the same voltages at every one of its temperatures. The frequency is a not-a-knot cubic
    spline through the voltages, extended with its end slope over the reach, and a Lagrange polynomial through
    the temperatures (one to three of them), so it returns every table point exactly.
    """

    def __init__(self, bands):
        if not isinstance(bands, dict) or not bands:
            raise ModelError("the tuning holds no band")
        self.tables = {}
        self.pieces = {}
        for band, table in bands.items():
            band = self._band_number(band)
            voltages, temperatures, frequencies = self._checked_table(band, table)
            self.tables[band] = (voltages, temperatures, frequencies)
            self.pieces[band] = self._pieces(band, voltages, temperatures, frequencies)

    @staticmethod
    def _band_number(band):
        try:
            value = int(band)
        except (TypeError, ValueError):
            raise ModelError(f"band {band!r} is not a number") from None
        if str(band).strip() != str(value) or not 0 <= value < BANDS:
            raise ModelError(f"band {band!r} is not one of 0 to {BANDS - 1}")
        return value

    @staticmethod
    def _checked_table(band, table):
        try:
            voltages = [number(value, f"band {band} voltage") for value in table["voltages_v"]]
            temperatures = [number(value, f"band {band} temperature") for value in table["temperatures_c"]]
            rows = [[number(value, f"band {band} frequency", positive=True, allow_zero=False) for value in row]
                    for row in table["frequencies_hz"]]
        except (KeyError, TypeError) as missing:
            raise ModelError(f"band {band} table lacks {missing}") from None
        unknown = set(table) - {"voltages_v", "temperatures_c", "frequencies_hz"}
        if unknown:
            raise ModelError(f"band {band} table holds unknown fields {sorted(unknown)}")
        if len(voltages) < 2 or any(b <= a for a, b in zip(voltages, voltages[1:])):
            raise ModelError(f"band {band} needs two or more rising voltages")
        if not 1 <= len(temperatures) <= 3 or len(set(temperatures)) != len(temperatures):
            raise ModelError(f"band {band} needs one to three distinct temperatures")
        if len(rows) != len(temperatures) or any(len(row) != len(voltages) for row in rows):
            raise ModelError(f"band {band} frequencies are not one row of every voltage for each temperature")
        order = sorted(range(len(temperatures)), key=lambda index: temperatures[index])
        return voltages, [temperatures[index] for index in order], [rows[index] for index in order]

    @staticmethod
    def _pieces(band, voltages, temperatures, frequencies):
        """Cubic coefficients of every piece, the two linear ends included, as polynomials in temperature."""
        span = voltages[-1] - voltages[0]
        low, high = voltages[0] - REACH_FRACTION * span, voltages[-1] + REACH_FRACTION * span
        per_temperature = []
        for row in frequencies:
            spline = CubicSpline(voltages, row, bc_type="not-a-knot")
            inside = np.linspace(voltages[0], voltages[-1], 40 * len(voltages))
            if np.any(spline(inside, 1) <= 0):
                raise ModelError(f"band {band} frequency does not rise with vctrl across the table")
            coefficients = [(row[0], float(spline(voltages[0], 1)), 0.0, 0.0)]
            coefficients += [tuple(spline.c[::-1, index]) for index in range(len(row) - 1)]
            coefficients.append((row[-1], float(spline(voltages[-1], 1)), 0.0, 0.0))
            per_temperature.append(coefficients)

        # Lagrange basis of the temperatures, as powers 0 to 2 of temperature
        basis = []
        for node in temperatures:
            others = [other for other in temperatures if other != node]
            scale = math.prod(node - other for other in others)
            powers = list(np.poly(others)[::-1] / scale) if others else [1.0]
            basis.append(powers + [0.0] * (3 - len(powers)))
        polynomials = [tuple(tuple(float(sum(basis[k][power] * per_temperature[k][segment][order]
                                             for k in range(len(temperatures))))
                                   for order in range(4)) for power in range(3))
                       for segment in range(len(per_temperature[0]))]
        starts = [low] + list(voltages)
        origins = [voltages[0]] + list(voltages)
        return starts, origins, polynomials, low, high

    def bands(self):
        return sorted(self.tables)

    def reach(self, band):
        """Lowest and highest vctrl the model covers for a band."""
        pieces = self._pieces_of(band)
        return pieces[3], pieces[4]

    def temperature_range(self, band):
        self._pieces_of(band)
        temperatures = self.tables[band][1]
        return temperatures[0], temperatures[-1]

    def _pieces_of(self, band):
        if isinstance(band, bool) or not isinstance(band, int) or band not in self.pieces:
            raise ModelError(f"band {band!r} is not in the tuning table (bands {self.bands()})")
        return self.pieces[band]

    def curve(self, band, temperature):
        """The frequency against vctrl of a band at a temperature, for fast repeated evaluation."""
        starts, origins, polynomials, low, high = self._pieces_of(band)
        return Curve(band, starts, origins, polynomials, self.tables[band][1], low, high,
                     number(temperature, "temperature"))

    def frequency(self, band, vctrl, temperature):
        """Ring frequency in Hz; refuses a band, a temperature or a vctrl beyond the table's reach."""
        vctrl = number(vctrl, "vctrl")
        low, high = self.reach(band)
        if not low <= vctrl <= high:
            raise ModelError(f"vctrl {vctrl:.4f} V lies beyond the reach of band {band} ({low:.4f} to {high:.4f} V)")
        return self.curve(band, temperature)(vctrl)

    def solve(self, band, frequency, temperature):
        """The vctrl at which a band runs at a frequency, by bisection over its reach."""
        curve = self.curve(band, temperature)
        low, high = curve.low, curve.high
        if not curve(low) <= frequency <= curve(high):
            raise ModelError(f"band {band} does not reach {frequency / 1e9:.4f} GHz at {temperature} C")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if curve(middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def to_dict(self):
        return {str(band): {"voltages_v": list(voltages), "temperatures_c": list(temperatures),
                            "frequencies_hz": [list(row) for row in rows]}
                for band, (voltages, temperatures, rows) in sorted(self.tables.items())}


# Limiter and parameters

LIMITER_FIELDS = ("rs_ohm", "trip_high_v", "trip_low_v", "memory_s", "hold_s", "strike_peak_a",
                  "charge_positive_c", "charge_negative_c")
PARAMETER_FIELDS = ("vdd", "reference_hz", "up_a", "down_a", "reset_s", "divider_delay_s", "resistance_ohm",
                    "c1_f", "c2_f", "preset_v", "preset_resistance_ohm")


@dataclass
class Limiter:
    """The strike limiter as the loop sees it.

    trip_high_v and trip_low_v are the comparator levels across Rs (low is negative), memory_s the time
    constant of the average that each comparator subtracts (math.inf for absolute levels), hold_s the divert
    held after the last trip, and the charges those that a strike of strike_peak_a, of each polarity, leaves
    on the filter.
    """

    rs_ohm: float
    trip_high_v: float
    trip_low_v: float
    memory_s: float
    hold_s: float
    strike_peak_a: float
    charge_positive_c: float
    charge_negative_c: float

    def __post_init__(self):
        self.rs_ohm = number(self.rs_ohm, "rs_ohm", positive=True, allow_zero=False)
        self.trip_high_v = number(self.trip_high_v, "trip_high_v", positive=True, allow_zero=False)
        self.trip_low_v = number(self.trip_low_v, "trip_low_v")
        if self.trip_low_v >= 0:
            raise ModelError(f"trip_low_v is {self.trip_low_v}, not negative")
        self.memory_s = number(self.memory_s, "memory_s", positive=True, allow_zero=False, allow_infinite=True)
        self.hold_s = number(self.hold_s, "hold_s", positive=True)
        self.strike_peak_a = number(self.strike_peak_a, "strike_peak_a", positive=True, allow_zero=False)
        self.charge_positive_c = number(self.charge_positive_c, "charge_positive_c")
        self.charge_negative_c = number(self.charge_negative_c, "charge_negative_c")

    def charge(self, peak_a):
        """Charge a diverted strike leaves on the filter, scaled from the measured strike by its peak."""
        measured = self.charge_positive_c if peak_a > 0 else self.charge_negative_c
        return measured * abs(peak_a) / self.strike_peak_a

    def to_dict(self):
        return {name: getattr(self, name) for name in LIMITER_FIELDS}

    @classmethod
    def from_dict(cls, values):
        return cls(**_fields(values, LIMITER_FIELDS, "limiter"))


def _fields(values, names, what):
    if not isinstance(values, dict):
        raise ModelError(f"{what} is {values!r}, not a table of fields")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what} lacks {', '.join(missing)}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ModelError(f"{what} holds unknown fields {', '.join(unknown)}")
    return {name: values[name] for name in names}


@dataclass
class Parameters:
    """Every value the loop model takes from the block benches at one corner.

    Currents are in A, times in s, R in Ohm and C1, C2 in F, already scaled to the corner. The preset drives
    vctrl and C1 towards preset_v through preset_resistance_ohm. limiter is None when the limiter is removed,
    so that pump_out is vctrl.
    """

    vdd: float
    reference_hz: float
    up_a: float
    down_a: float
    reset_s: float
    divider_delay_s: float
    resistance_ohm: float
    c1_f: float
    c2_f: float
    preset_v: float
    preset_resistance_ohm: float
    tuning: Tuning
    limiter: Limiter = None

    def __post_init__(self):
        for name in PARAMETER_FIELDS:
            zero_allowed = name in ("reset_s", "divider_delay_s")
            setattr(self, name, number(getattr(self, name), name, positive=True, allow_zero=zero_allowed))
        if not 0 < self.preset_v < self.vdd:
            raise ModelError(f"preset_v {self.preset_v} V lies outside the supply")
        if not isinstance(self.tuning, Tuning):
            raise ModelError("tuning is not a Tuning")
        if self.limiter is not None and not isinstance(self.limiter, Limiter):
            raise ModelError("limiter is neither a Limiter nor None")

    def to_dict(self):
        values = {name: getattr(self, name) for name in PARAMETER_FIELDS}
        values["tuning"] = self.tuning.to_dict()
        values["limiter"] = None if self.limiter is None else self.limiter.to_dict()
        return values

    @classmethod
    def from_dict(cls, values):
        fields = _fields(values, PARAMETER_FIELDS + ("tuning", "limiter"), "parameters")
        fields["tuning"] = Tuning(fields["tuning"])
        if fields["limiter"] is not None:
            fields["limiter"] = Limiter.from_dict(fields["limiter"])
        return cls(**fields)

    def save(self, path):
        # math.inf (a memory of absolute trip levels) is written as Infinity, which json reads back
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except (OSError, ValueError) as failure:
            raise ModelError(f"{path}: {failure}") from None
        return cls.from_dict(values)


def nominal_parameters(vdd=0.7):
    """Parameters from the plan's nominal values and the filter cell's own, for testbenches that run at no corner.

    The tuning is not a measurement. Its bands are spaced evenly in log frequency from 2.6 to 5.6 GHz at
    mid-window, each tuning 0.85 of its frequency per volt across the window, and drifting down 2 % from
    25 to 125 C. The PFD reset and the delay from the ring to fb are those that benches/blocks.py measured
    once at tt (56.5 ps, and 14 ps in the ring buffer plus 16 ps in the divider). The preset resistance is
    that of the filter's 50 kOhm divider.
    """
    voltages = [round(vdd * fraction, 6) for fraction in (0.3, 0.4, 0.5, 0.6, 0.7)]
    temperatures = [-40.0, 25.0, 125.0]
    bands = {}
    for band in range(BANDS):
        middle = 2.6e9 * (5.6 / 2.6) ** (band / (BANDS - 1))
        rows = [[middle * (1 + 0.85 * (voltage - 0.5 * vdd)) * (1 - 2e-4 * (temperature - 25))
                 for voltage in voltages] for temperature in temperatures]
        bands[str(band)] = {"voltages_v": voltages, "temperatures_c": temperatures, "frequencies_hz": rows}
    limiter = Limiter(rs_ohm=5e3, trip_high_v=0.1, trip_low_v=-0.1, memory_s=50e-9, hold_s=2e-9,
                      strike_peak_a=1e-3, charge_positive_c=3e-15, charge_negative_c=-3e-15)
    return Parameters(vdd=vdd, reference_hz=250e6, up_a=10e-6, down_a=10e-6, reset_s=56.5e-12,
                      divider_delay_s=30e-12, resistance_ohm=8.45e3, c1_f=56.2e-12, c2_f=1.2e-12,
                      preset_v=0.5 * vdd, preset_resistance_ohm=25e3, tuning=Tuning(bands), limiter=limiter)


# Loop

class Loop:
    """The loop stepped from edge to edge of the reference and feedback clocks.

    Between events the pump current is constant. The filter (R in series with C1, and C2, on vctrl) then
    follows its exact solution: the charge on C1 and C2 grows as I*t, and the voltage across R settles to
    I*R*C1/(C1+C2) with the time constant R*C1*C2/(C1+C2). The ring's phase is the integral of its tuning
    curve along that vctrl, and a feedback edge follows, by the divider delay, the moment the ring completes
    `ratio` cycles. Times are in seconds from the start, where the filter is settled at vctrl and the first
    reference edge is one period away.

    While vc_preset is asserted, vctrl and C1 relax together to the preset voltage with the time constant
    preset_resistance_ohm*(C1+C2), and the ring's phase follows that exponential.

    vctrl defaults to the voltage at which the band runs at ratio times the reference, or to the preset
    voltage where the band does not reach it. A positive phase_error_s puts the first feedback edge after
    the first reference edge.
    """

    def __init__(self, parameters, ratio, band, vctrl=None, temperature=25.0, phase_error_s=0.0):
        if not isinstance(parameters, Parameters):
            raise ModelError("parameters is not a Parameters")
        self.parameters = parameters

        # Controls
        self.ratio = ratio
        self.band = band
        self.cp_en = True
        self.vc_preset = False
        self.ring_en = True
        self.temperature = temperature
        self.pinned_hz = None
        self.reference_hz = parameters.reference_hz
        self.reference_offset_s = 0.0
        self.keep_samples = False

        # Outputs
        self.time = 0.0
        self.fb_edges = []
        self.reference_edges = []
        self.fb_slow_changes = []
        self.divert_count_changes = []
        self.samples = []
        self.diverts = 0
        self.slips = 0
        self.ring_cycles = 0.0

        # Filter constants
        p = parameters
        self._total_c = p.c1_f + p.c2_f
        self._tau = p.resistance_ohm * p.c1_f * p.c2_f / self._total_c
        self._preset_tau = p.preset_resistance_ohm * self._total_c
        self._share = p.c1_f / self._total_c
        self._resistance = p.resistance_ohm
        self._rs = p.limiter.rs_ohm if p.limiter else 0.0
        self._memory_tau = p.limiter.memory_s if p.limiter else math.inf
        self._checked = None
        self._check_controls()
        temperature_now = self._temperature_at(0.0)
        self._curve = p.tuning.curve(self.band, temperature_now)
        if vctrl is None:
            try:
                vctrl = p.tuning.solve(self.band, self.ratio * self.reference_hz, temperature_now)
            except ModelError:
                vctrl = p.preset_v
        self._mean_v = number(vctrl, "vctrl")
        self._across_r = 0.0

        # Reference and divider
        period = 1 / self.reference_hz
        self._reference_base = period
        self._next_reference = period + self.reference_offset_s
        self._applied_offset = self.reference_offset_s
        crossing = period + number(phase_error_s, "phase_error_s") - p.divider_delay_s
        if crossing <= 0:
            raise ModelError("the first feedback edge would fall before the start")
        self._ring_left = self._curve.evaluate(self._mean_v) * crossing
        self._pending = []
        self._fb_count = 0
        self._fb_slow = 0

        # PFD, limiter and strikes
        self._up = self._down = False
        self._reset_end = math.inf
        self._memory = 0.0
        self._tripped = 0
        self._release = math.inf
        self._diverting = False
        self._divert_end = math.inf
        self._divert_count = 0
        self._strikes = []
        self._active = []

        self._closed = False
        self._pump = 0.0
        self._into_filter = 0.0
        self._sync()

    # Controls

    def _check_controls(self):
        state = (self.ratio, self.band, self.pinned_hz, self.reference_hz, self.reference_offset_s)
        if state == self._checked:
            return
        if self.ratio not in RATIOS:
            raise ModelError(f"ratio {self.ratio!r} is not one of {RATIOS}")
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band < BANDS:
            raise ModelError(f"band {self.band!r} is not one of 0 to {BANDS - 1}")
        number(self.reference_hz, "reference_hz", positive=True, allow_zero=False)
        number(self.reference_offset_s, "reference_offset_s")
        if self.pinned_hz is not None:
            number(self.pinned_hz, "pinned_hz", positive=True, allow_zero=False)
        self._checked = state

    def _temperature_at(self, time):
        value = self.temperature(time) if callable(self.temperature) else self.temperature
        if isinstance(value, float) and math.isfinite(value):
            return value
        return number(value, "temperature")

    def _update_curve(self, time):
        temperature = self._temperature_at(time)
        if self.band != self._curve.band:
            self._curve = self.parameters.tuning.curve(self.band, temperature)
        else:
            self._curve.move_to(temperature)

    def _sync(self):
        """Take up the controls as they stand now."""
        self._check_controls()
        self._update_curve(self.time)
        if self.reference_offset_s != self._applied_offset:
            moved = self._reference_base + self.reference_offset_s
            if moved < self.time:
                raise ModelError("the reference offset moves the next reference edge into the past")
            self._next_reference, self._applied_offset = moved, self.reference_offset_s
        closed = bool(self.cp_en and self.ring_en and not self.vc_preset)
        if closed and not self._closed:
            self.slips = 0
        self._closed = closed
        self._ring_now = self._ring()
        self._set_pump()

    # Filter

    @property
    def vctrl(self):
        return self._mean_v + self._share * self._across_r

    @property
    def c1_voltage(self):
        return self._mean_v - (1 - self._share) * self._across_r

    def _deposit(self, charge):
        """Put a charge on vctrl at once, on C2."""
        # Drop it under the preset, whose gate on vctrl returns C2 to the tap within about R_preset*C2 (30 ns),
        # far sooner than the single preset time constant would
        if self.vc_preset:
            return
        self._mean_v += charge / self._total_c
        self._across_r += charge / self.parameters.c2_f

    # Ring

    def _ring(self):
        """The tuning curve's evaluation, or None and a constant frequency for a pinned or stopped ring."""
        if not self.ring_en:
            return None, 0.0
        if self.pinned_hz is not None:
            return None, float(self.pinned_hz)
        return self._curve.evaluate, 0.0

    def _ring_phase(self, terms, duration, evaluate):
        """Ring cycles over a time from the start of the terms' interval."""
        a, b, d, tau = terms
        if duration <= tau and abs(b) * duration - abs(d) * math.expm1(-duration / tau) <= QUIET_V:
            if duration <= SHORT_S:
                half = 0.5 * duration
                return evaluate(a + b * half + d * math.exp(-half / tau)) * duration
            early, late = GAUSS2[0] * duration, GAUSS2[1] * duration
            return 0.5 * duration * (evaluate(a + b * early + d * math.exp(-early / tau))
                                     + evaluate(a + b * late + d * math.exp(-late / tau)))

        # Three-point pieces, growing by half across an exponential that settles within the interval, then
        # even pieces that each move vctrl by PIECE_V at most
        bounds = [0.0]
        if duration > tau and d != 0.0:
            t = tau / 8
            while t < duration and abs(d) * math.exp(-t / tau) > EXPONENTIAL_FLOOR_V:
                bounds.append(t)
                t *= 1.5
        rest = duration - bounds[-1]
        move = abs(b) * rest + abs(d) * (math.exp(-bounds[-1] / tau) - math.exp(-duration / tau))
        count = max(1, math.ceil(move / PIECE_V))
        bounds += [bounds[-1] + rest * (index + 1) / count for index in range(count)]
        total = 0.0
        for low, high in zip(bounds[:-1], bounds[1:]):
            width = high - low
            for node, weight in GAUSS3:
                t = low + node * width
                total += weight * width * evaluate(a + b * t + d * math.exp(-t / tau))
        return total

    def _crossing(self, terms, duration, gained, evaluate):
        """Time into the interval at which the ring has run _ring_left cycles, by Newton's method."""
        a, b, d, tau = terms
        target = self._ring_left
        t = duration * target / gained
        for _ in range(NEWTON_STEPS):
            rate = evaluate(a + b * t + d * math.exp(-t / tau))
            step = (target - self._ring_phase(terms, t, evaluate)) / rate
            t = min(max(t + step, 0.0), duration)
            if abs(step) < NEWTON_TOLERANCE_S:
                return t
        raise ModelError(f"no feedback crossing found near {self.time + t:.6e} s")

    def _interval(self, end):
        """Run filter, ring and limiter memory at constant pump current up to `end`, or to a feedback edge
        that falls before it."""
        start = self.time
        duration = end - start
        current = self._into_filter
        evaluate, constant = self._ring_now

        # Take vctrl(t) = A + B*t + D*exp(-t/tau): the charge on C1 and C2 grows as I*t, and the voltage
        # across R settles to I*R*C1/(C1+C2). Under the preset, both relax to preset_v.
        share = self._share
        preset = self.parameters.preset_v
        if self.vc_preset:
            terms = (preset, 0.0, self.vctrl - preset, self._preset_tau)
        else:
            settled = current * self._resistance * share
            terms = (self._mean_v + share * settled, current / self._total_c, share * (self._across_r - settled),
                     self._tau)

        # Run the ring along it, and stop at a feedback edge inside the interval
        gained = self._ring_phase(terms, duration, evaluate) if evaluate else constant * duration
        reached = end
        if gained > 0 and gained >= self._ring_left:
            target = self._ring_left
            delay = self.parameters.divider_delay_s
            crossing = self._crossing(terms, duration, gained, evaluate) if evaluate else target / constant
            edge = crossing + delay
            if edge < duration:
                duration = edge
                reached = start + edge
                if evaluate:
                    a, b, d, tau = terms
                    shifted = (a + b * crossing, b, d * math.exp(-crossing / tau), tau)
                    gained = target + self._ring_phase(shifted, delay, evaluate)
                else:
                    gained = target + constant * delay
            self._ring_left = self.ratio - (gained - target)
            self._pending.append(start + edge)
        else:
            self._ring_left -= gained
        self.ring_cycles += gained

        # Step the filter and the comparators' memory exactly
        if self.vc_preset:
            decay = math.exp(-duration / self._preset_tau)
            self._mean_v = preset + (self._mean_v - preset) * decay
            self._across_r *= decay
        else:
            self._mean_v += current * duration / self._total_c
            self._across_r = settled + (self._across_r - settled) * math.exp(-duration / self._tau)
        if self._memory_tau < math.inf:
            sense = self._rs * self._pump
            self._memory = sense + (self._memory - sense) * math.exp(-duration / self._memory_tau)
        self.time = reached

    # Pump and limiter

    def _set_pump(self):
        """Pump current from the PFD state, the enable and the pump's headroom, and where it goes."""
        current = 0.0
        if self.cp_en and (self._up or self._down):
            p = self.parameters
            vctrl = self.vctrl
            if self._up and vctrl < self._curve.high:
                current += p.up_a
            if self._down and vctrl > self._curve.low:
                current -= p.down_a
        self._pump = current
        self._into_filter = 0.0 if self._diverting else current

    def _strike_current(self, time):
        """Current of the strikes still flowing, each at its peak at its own event time."""
        total = 0.0
        peak_time = strike_peak_time()
        for start, amplitude in self._active:
            age = time - start + peak_time
            total += amplitude * (math.exp(-age / STRIKE_FALL_S) - math.exp(-age / STRIKE_RISE_S))
        return total

    def _beyond(self, time, limiter, sense):
        """How far the comparator input lies past its level (positive while tripped), and its side."""
        over = sense - self._memory
        if self._active:
            over += limiter.rs_ohm * self._strike_current(time)
        if over > 0:
            return over - limiter.trip_high_v, 1
        return limiter.trip_low_v - over, -1

    def _release_time(self, time, limiter, sense):
        """When the tripped comparator will release if the pump current holds, math.inf if never."""
        level = limiter.trip_high_v if self._tripped > 0 else limiter.trip_low_v
        excess = sense - self._memory
        if excess * self._tripped > abs(level):
            pump_release = (math.inf if math.isinf(limiter.memory_s)
                            else time + limiter.memory_s * math.log(excess / level))
        else:
            pump_release = time
        if not self._active or math.isinf(pump_release):
            return pump_release

        # Bisect on the strike's tail, which falls far faster than the memory moves
        def tripped_at(moment):
            memory = sense + (self._memory - sense) * math.exp(-(moment - time) / limiter.memory_s)
            over = sense - memory + limiter.rs_ohm * self._strike_current(moment)
            return over * self._tripped > abs(level)

        low, high = time, pump_release + 60 * STRIKE_FALL_S
        for _ in range(60):
            middle = 0.5 * (low + high)
            if tripped_at(middle):
                low = middle
            else:
                high = middle
        return high

    def _limit(self, time):
        """Trip, hold and release the divert from the comparators at an event."""
        limiter = self.parameters.limiter
        sense = limiter.rs_ohm * self._pump
        if self._tripped and self._release <= time:
            self._tripped = 0
        if not self._tripped and not self._active and limiter.trip_low_v < sense - self._memory < limiter.trip_high_v:
            return
        margin, side = self._beyond(time, limiter, sense)
        if margin > 0:
            if not self._diverting:
                self._diverting = True
                self.diverts += 1
                self._divert_count = (self._divert_count + 1) % len(DIVERT_GRAY)
                self.divert_count_changes.append((time, DIVERT_GRAY[self._divert_count]))
            self._tripped = side
            self._release = self._release_time(time, limiter, sense)
            self._divert_end = self._release + limiter.hold_s
        elif self._tripped:
            self._tripped = 0
            self._release = math.inf
            self._divert_end = time + limiter.hold_s
        self._active = [(start, amplitude) for start, amplitude in self._active
                        if time - start < 60 * STRIKE_FALL_S]
        self._into_filter = 0.0 if self._diverting else self._pump

    # Events

    def strike(self, time_s, peak_a):
        """Schedule a double-exponential strike of a signed peak at pump_out."""
        time_s = number(time_s, "strike time")
        peak_a = number(peak_a, "strike peak")
        if time_s < self.time:
            raise ModelError(f"a strike at {time_s:.6e} s lies before the model's time {self.time:.6e} s")
        if peak_a == 0:
            raise ModelError("a strike needs a peak other than zero")
        bisect.insort(self._strikes, (time_s, peak_a))

    def _apply_strike(self, time, peak):
        """A strike's charge: the measured leftover if it trips the limiter, else all of it on vctrl."""
        limiter = self.parameters.limiter
        if limiter is None:
            self._deposit(strike_charge(peak))
            return
        self._active.append((time, strike_amplitude(peak)))
        margin, _ = self._beyond(time, limiter, limiter.rs_ohm * self._pump)
        self._deposit(limiter.charge(peak) if margin > 0 else strike_charge(peak))

    def _reference_edge(self, time):
        self.reference_edges.append(time)
        if self.keep_samples:
            self.samples.append((time, self.vctrl, self.ring_cycles))
        if self._up:
            self.slips += self._closed
        else:
            self._up = True
            if self._down:
                self._reset_end = time + self.parameters.reset_s
        self._reference_base += 1 / self.reference_hz
        self._next_reference = self._reference_base + self.reference_offset_s
        if callable(self.temperature):
            self._update_curve(time)

    def _feedback_edge(self, time):
        self.fb_edges.append(time)
        self._fb_count += 1
        if self._fb_count % (FB_SLOW_DIVIDE // 2) == 0:
            self._fb_slow ^= 1
            self.fb_slow_changes.append((time, self._fb_slow))
        if self._down:
            self.slips += self._closed
        else:
            self._down = True
            if self._up:
                self._reset_end = time + self.parameters.reset_s

    def _events(self, time):
        """Every event due at this time, the ends of reset and divert first."""
        due = False
        if self._reset_end <= time:
            self._up = self._down = False
            self._reset_end = math.inf
            due = True
        if self._diverting and self._divert_end <= time:
            self._diverting = False
            self._divert_end = math.inf
            due = True
        while self._strikes and self._strikes[0][0] <= time:
            self._apply_strike(time, self._strikes.pop(0)[1])
            due = True
        if self._next_reference <= time:
            self._reference_edge(time)
            due = True
        while self._pending and self._pending[0] <= time:
            self._feedback_edge(self._pending.pop(0))
            due = True
        if not due:
            return
        self._set_pump()
        if self.parameters.limiter is not None:
            self._limit(time)

    def _next_event(self, until):
        end = self._next_reference if self._next_reference < until else until
        if self._pending and self._pending[0] < end:
            end = self._pending[0]
        if self._reset_end < end:
            end = self._reset_end
        if self._diverting and self._divert_end < end:
            end = self._divert_end
        if self._strikes and self._strikes[0][0] < end:
            end = self._strikes[0][0]
        return end

    def advance(self, until_s):
        """Run edge by edge up to until_s, the events at until_s included."""
        until_s = number(until_s, "until_s")
        if until_s < self.time:
            raise ModelError(f"cannot advance back to {until_s:.6e} s from {self.time:.6e} s")
        self._sync()
        while True:
            # An interval ends at the next event, or early at a feedback edge, which is an event too
            end = self._next_event(until_s)
            if end > self.time:
                self._interval(end)
            self._events(self.time)
            if self.time >= until_s and self._next_event(math.inf) > until_s:
                return
