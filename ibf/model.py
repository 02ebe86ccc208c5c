# Model fit

import math
from dataclasses import dataclass, fields

import numpy as np

# Reference temperature of the fitted law, C
TREF = 27.0

# Codes of the trim DAC
CODES = 32
MID_CODE = 16

# Band where one pole stands for the OTA's excess phase (around the cutoff and the interferer)
POLE_BAND_HZ = (30.0, 600.0)

# Frequency where the capacitances are read
CAP_HZ = 150.0

# Input-referred noise band of the fit
NOISE_BAND_HZ = (0.3, 1000.0)

# Grids of the large-signal fit
VL_GRID_V = np.geomspace(0.01, 0.3, 241)
M_GRID = np.linspace(0.05, 0.95, 181)

# Largest tolerated disagreement of the DC sweep's slope with the AC gm
SLOPE_TOLERANCE = 0.05

# EEG range: the OTA current's ratio to ECG must lie in this window (1/3.2 by design), and each
# quantity's factor beyond the current in the other, or it no longer follows the current
EEG_CURRENT_WINDOW = (0.15, 0.6)
EEG_FACTOR_WINDOW = (0.5, 2.0)

# Quantities of one OTA characterised in each range, and how each goes with the current
RANGE_QUANTITIES = {"current": 0, "gm": 1, "gout": 1, "fp": 1, "sw": -1, "kf": 0}


class ModelFitError(ValueError):
    """Bench data that are garbled, truncated or do not fit the model's form."""


@dataclass(frozen=True)
class Parameters:
    """Parameters of model/ibf_filter.va, by its names, in SI units."""

    gm16: float
    c0: float
    tc_gm: float
    gout16: float
    tc_gout: float
    fp16: float
    tc_fp: float
    vl: float
    m: float
    cin_d: float
    cin_p: float
    cin_n: float
    cout: float
    c1: float
    c2: float
    c3: float
    sw16: float
    kf: float
    ki_eeg: float
    kgm_eeg: float
    kgout_eeg: float
    kfp_eeg: float
    ksw_eeg: float
    kkf_eeg: float
    tref: float = TREF

    def card(self, name="ibfm"):
        """The .model line of the compiled model."""
        values = " ".join(f"{item.name}={getattr(self, item.name):.8g}" for item in fields(self))
        return f".model {name} ibf_filter {values}"

    @classmethod
    def from_card(cls, text):
        """Parameters back from a .model line that card() wrote."""
        words = text.split()
        if len(words) < 3 or words[0].lower() != ".model" or words[2] != "ibf_filter":
            raise ModelFitError(f"not a .model line of ibf_filter: {text[:60]}")
        values = {}
        for word in words[3:]:
            name, equals, number = word.partition("=")
            try:
                values[name] = float(number)
            except ValueError:
                raise ModelFitError(f"cannot read {word} in a .model line") from None
        names = {item.name for item in fields(cls)}
        if set(values) != names:
            raise ModelFitError(f".model line lacks {sorted(names - set(values))} or adds "
                                f"{sorted(set(values) - names)}")
        return cls(**values)

    def at(self, temp):
        """gm, g_out and the pole at code 16 and a temperature in C."""
        dt = temp - self.tref
        return (self.gm16 * (1 + self.tc_gm * dt), self.gout16 * (1 + self.tc_gout * dt),
                self.fp16 * (1 + self.tc_fp * dt))


def dac_offset(codes, currents):
    """Offset c0 of the straight line I(code) = k (c0 + code) through the measured codes.

    Returns c0 and the worst distance of a code from the line, in LSB. A DAC that does not rise
    from code to code fails: the model's gm(code) law would not hold.
    """
    code = _real_array("DAC codes", codes, 3)
    current = _real_array("DAC current", currents, 3)
    if current.size != code.size:
        raise ModelFitError(f"DAC current: {current.size} values against {code.size} codes")
    if np.any(np.diff(code) <= 0) or code[0] < 0 or code[-1] > CODES - 1 or np.any(code != np.round(code)):
        raise ModelFitError(f"DAC codes must be increasing integers from 0 to {CODES - 1}: {code.tolist()}")
    if np.any(current <= 0):
        raise ModelFitError("DAC current: a code reads zero or negative current")
    steps = np.diff(current)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise ModelFitError(f"DAC current falls from code {code[bad]:g} to {code[bad + 1]:g}: not monotonic")

    # Fit the straight line
    slope, intercept = np.polyfit(code, current, 1)
    residual = float(np.max(np.abs(current - (intercept + slope * code))) / slope)
    return float(intercept / slope), residual


def transconductance(f, gm_p, gm_n, band=POLE_BAND_HZ):
    """Differential gm at the lowest frequency and the one pole that gives its phase in band.

    gm_p and gm_n are the output short-circuit currents per volt on the + and the - input, the
    latter already negated. The pole's time constant is the least-squares tau of
    tan(lag) = 2 pi f tau over the band.
    """
    frequency = _frequency(f)
    plus = _complex_array("gm of the + input", gm_p, frequency.size)
    minus = _complex_array("gm of the - input", gm_n, frequency.size)
    gm = 0.5 * (plus + minus)
    if not gm[0].real > 0:
        raise ModelFitError(f"gm at {frequency[0]:.3g} Hz is {gm[0].real:.3g} S, not positive")
    if frequency[0] > 0.1 * band[0] or frequency[-1] < band[1]:
        raise ModelFitError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                            f"DC and the pole band {band[0]:g} to {band[1]:g} Hz")

    # Fit tau to the lag in band
    lag = -np.angle(gm / gm[0])
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ModelFitError(f"fewer than 3 points in the pole band {band[0]:g} to {band[1]:g} Hz")
    omega = 2 * math.pi * frequency[inside]
    if np.any(lag[inside] <= 0) or np.any(lag[inside] >= math.pi / 4):
        raise ModelFitError("gm phase in the pole band is not a lag under 45 deg: one pole cannot stand for it")
    tangent = np.tan(lag[inside])
    tau = float(np.sum(omega * tangent) / np.sum(omega**2))
    worst = float(np.max(np.abs(np.degrees(np.arctan(omega * tau) - lag[inside]))))
    return float(abs(gm[0])), 1 / (2 * math.pi * tau), worst


def capacitances(f, y_pp, y_np, y_pn, y_nn, y_oo, at_hz=CAP_HZ):
    """OTA capacitances and output conductance from the admittances at the three ports.

    y_ab is the current into port a per volt on port b, the other ports held: p and n the
    inputs, o the output. The inputs form a floating capacitance between them and one to
    ground each. Returns cin_d, cin_p, cin_n, cout and gout (at the lowest frequency).
    """
    frequency = _frequency(f)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ModelFitError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {at_hz:g} Hz")
    values = {}
    for name, y in (("pp", y_pp), ("np", y_np), ("pn", y_pn), ("nn", y_nn), ("oo", y_oo)):
        admittance = _complex_array(f"y_{name}", y, frequency.size)
        susceptance = np.interp(math.log(at_hz), np.log(frequency), admittance.imag)
        values[name] = susceptance / (2 * math.pi * at_hz)
        values[f"g{name}"] = admittance[0].real
    floating = -0.5 * (values["np"] + values["pn"])
    result = {"cin_d": floating, "cin_p": values["pp"] - floating, "cin_n": values["nn"] - floating,
              "cout": values["oo"], "gout": values["goo"]}
    negative = [name for name, value in result.items() if not value > 0]
    if negative:
        raise ModelFitError(f"capacitances and g_out must be positive: {', '.join(negative)} "
                            f"= {', '.join(f'{result[name]:.3g}' for name in negative)}")
    return result


def transfer(vd, iout, gm):
    """Linear range vl and shunt ratio m of the DC transfer, with gm from the AC run.

    Fits I = A vl kink(tanh((vd - vos) / vl), m) on a grid of vl and m, A by least squares and
    vos from the zero crossing. Returns vl, m, vos, the worst residual as a share of the
    largest current, and A / gm, which must lie within SLOPE_TOLERANCE of 1.
    """
    voltage = _real_array("vd", vd, 21)
    current = _real_array("iout", iout, 21)
    if current.size != voltage.size:
        raise ModelFitError(f"iout has {current.size} points against {voltage.size} of vd")
    if np.any(np.diff(voltage) <= 0):
        raise ModelFitError("vd does not increase")
    if not gm > 0:
        raise ModelFitError(f"gm must be positive, not {gm}")
    if not (voltage[0] < 0 < voltage[-1]):
        raise ModelFitError("the sweep does not span vd = 0")

    # Centre on the zero crossing
    crossing = np.nonzero(np.diff(np.sign(current)))[0]
    if crossing.size != 1:
        raise ModelFitError(f"iout crosses zero {crossing.size} times, not once")
    k = int(crossing[0])
    vos = float(voltage[k] - current[k] * (voltage[k + 1] - voltage[k]) / (current[k + 1] - current[k]))
    shifted = voltage - vos

    # Search vl and m
    best = None
    for vl in VL_GRID_V:
        t = np.tanh(shifted / vl)
        for m in M_GRID:
            shape = vl * _kink(t, m)
            amplitude = float(np.dot(shape, current) / np.dot(shape, shape))
            error = float(np.sum((amplitude * shape - current) ** 2))
            if best is None or error < best[0]:
                best = (error, vl, m, amplitude)
    error, vl, m, amplitude = best
    residual = float(np.max(np.abs(amplitude * vl * _kink(np.tanh(shifted / vl), m) - current))
                     / np.max(np.abs(current)))
    ratio = amplitude / gm
    if abs(ratio - 1) > SLOPE_TOLERANCE:
        raise ModelFitError(f"the DC transfer's gm is {ratio:.3f} of the AC gm: the runs disagree")
    if vl in (VL_GRID_V[0], VL_GRID_V[-1]) or m in (M_GRID[0], M_GRID[-1]):
        raise ModelFitError(f"the fit ends on the edge of its grid: vl = {vl:.4g} V, m = {m:.3g}")
    return float(vl), float(m), vos, residual, float(ratio)


def noise(f, density, band=NOISE_BAND_HZ):
    """White and 1/f parts of an input-referred noise density, S = sw + kf / f.

    density is in V/sqrt(Hz). The fit weighs each point by its own size, so both ends count.
    Returns sw (V^2/Hz), kf (V^2) and the worst error of the fitted density, as a share.
    """
    frequency = _frequency(f)
    value = _real_array("noise density", density, frequency.size)
    if value.size != frequency.size:
        raise ModelFitError(f"noise density has {value.size} points against {frequency.size} frequencies")
    if np.any(value <= 0):
        raise ModelFitError("noise density holds zero or negative values")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99 or np.count_nonzero(inside) < 5:
        raise ModelFitError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                            f"{band[0]:g} to {band[1]:g} Hz")

    # Solve the weighted least squares
    psd = value[inside] ** 2
    rows = np.column_stack([1 / psd, 1 / (frequency[inside] * psd)])
    (sw, kf), *_ = np.linalg.lstsq(rows, np.ones(psd.size), rcond=None)
    if sw < 0 or kf < 0:
        raise ModelFitError(f"noise fit gives a negative part: sw = {sw:.3g}, kf = {kf:.3g}")
    worst = float(np.max(np.abs(np.sqrt((sw + kf / frequency[inside]) / psd) - 1)))
    return float(sw), float(kf), worst


def temperature_law(temps, values, tref=TREF):
    """Value at tref and relative slope per K of a straight line through two temperatures."""
    if len(temps) != 2 or len(values) != 2:
        raise ModelFitError(f"a slope needs two temperatures, not {list(temps)}")
    (t1, t2), (x1, x2) = (float(t) for t in temps), (float(x) for x in values)
    if not (all(math.isfinite(v) for v in (t1, t2, x1, x2)) and x1 > 0 and x2 > 0):
        raise ModelFitError(f"temperature law from {list(values)} at {list(temps)} C")
    if abs(t2 - t1) < 10:
        raise ModelFitError(f"temperatures {t1:g} and {t2:g} C lie too close for a slope")
    slope = (x2 - x1) / (t2 - t1)
    at_ref = x1 + slope * (tref - t1)
    return at_ref, slope / at_ref


def range_factors(ecg, eeg):
    """Factors of the EEG range from one OTA characterised in both ranges at the same code.

    ecg and eeg map each of RANGE_QUANTITIES to its value: the OTA's supply current, gm, g_out,
    the pole, the white noise sw and the 1/f noise kf. The model scales every OTA current by
    ki_eeg; gm, g_out and the pole go as the current and sw as its inverse, so each factor is
    the quantity's own ratio over what the current alone gives. kf does not follow the current.
    Returns ki_eeg, kgm_eeg, kgout_eeg, kfp_eeg, ksw_eeg and kkf_eeg.
    """
    values = {}
    for name, table in (("ECG", ecg), ("EEG", eeg)):
        missing = [key for key in RANGE_QUANTITIES if key not in table]
        if missing:
            raise ModelFitError(f"{name} run lacks {', '.join(missing)}")
        for key in RANGE_QUANTITIES:
            try:
                number = float(table[key])
            except (TypeError, ValueError):
                raise ModelFitError(f"{name} {key}: not a number: {table[key]!r}") from None
            if not (math.isfinite(number) and number > 0):
                raise ModelFitError(f"{name} {key} is {number:.4g}, not a positive number")
            values[name, key] = number

    # Take the current's ratio
    ki = values["EEG", "current"] / values["ECG", "current"]
    low, high = EEG_CURRENT_WINDOW
    if not low <= ki <= high:
        raise ModelFitError(f"the OTA current in EEG is {ki:.3g} of ECG, outside {low:g} to {high:g}: "
                            "the range did not switch, or the runs are swapped")

    # Divide out the current's share of each ratio
    factors = {"ki_eeg": ki}
    for key, power in RANGE_QUANTITIES.items():
        if key == "current":
            continue
        factor = values["EEG", key] / values["ECG", key] / ki**power
        low, high = EEG_FACTOR_WINDOW
        if not low <= factor <= high:
            raise ModelFitError(f"{key} in EEG is {factor:.3g} times what the current gives, outside "
                                f"{low:g} to {high:g}: one range factor cannot stand for it")
        factors[f"k{key}_eeg"] = factor
    return factors


def _kink(t, m):
    """The OTA transfer after tanh: slope 1, halved beyond |t| = 1 - m."""
    edge = 1 - m
    return np.where(np.abs(t) > edge, np.sign(t) * (edge + 0.5 * (np.abs(t) - edge)), t)


def _frequency(f):
    frequency = _real_array("frequency", f, 3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelFitError("frequencies must be positive and increasing")
    return frequency


def _real_array(name, values, minimum):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"{name}: not numbers: {error}") from None
    if np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise ModelFitError(f"{name}: complex values where real ones belong")
        array = array.real
    try:
        array = array.astype(float)
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"{name}: not numbers: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ModelFitError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ModelFitError(f"{name}: values that are not finite numbers")
    return array


def _complex_array(name, values, size):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"{name}: not numbers: {error}") from None
    if array.ndim != 1 or array.size != size:
        raise ModelFitError(f"{name}: {array.size} values against {size} frequencies")
    if not np.all(np.isfinite(array)):
        raise ModelFitError(f"{name}: values that are not finite numbers")
    return array
