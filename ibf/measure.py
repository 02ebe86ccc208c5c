# Filter measurements

import math

import numpy as np

from ibf.waveform import WaveformError, require_span

# Half-power drop, 3.0103 dB
HALF_POWER_DB = 10.0 * math.log10(2.0)

# Resampling density, points per period of the highest frequency kept
SAMPLES_PER_PERIOD = 32

# Noise integration grid, points over the band
NOISE_GRID_POINTS = 4097


def dc_gain_db(f, mag, span=None):
    """Gain at the lowest frequency of the sweep, in dB (mag is linear magnitude).

    `span` = (start, stop), if given, is the frequency range the sweep must cover.
    """
    frequency, gain = _frequency_response(f, mag, span)
    return float(gain[0])


def cutoff_hz(f, mag, span=None):
    """First frequency where the gain is 3.0103 dB below the DC gain.

    Interpolated linearly in (log f, dB) between the two points that bracket it.
    """
    frequency, gain = _frequency_response(f, mag, span)
    return _cutoff(frequency, gain)[0]


def peaking_db(f, mag, span=None):
    """Highest passband gain above the DC gain, in dB (0 when the gain never rises).

    The passband ends at the cutoff, which the sweep must reach: a sweep that stops inside
    the passband could hide its peak, so it raises instead.
    """
    frequency, gain = _frequency_response(f, mag, span)
    cutoff, crossing = _cutoff(frequency, gain)
    return max(0.0, float(np.max(gain[:crossing]) - gain[0]))


def thd_pct(t, v, f0, t_start, harmonics=9, t_stop=None):
    """Total harmonic distortion of a tone at f0, in %.

    Resamples the transient onto a uniform grid over as many whole periods of f0 as
    [t_start, t_stop] holds (t_stop defaults to the end of the record; pass it to catch a
    truncated record), at least 2, and takes one FFT with a rectangular window:
    THD = sqrt(sum of harmonics 2..N power) / fundamental.
    """
    time, value = _time_record(t, v)
    f0 = _positive("f0", f0)
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, not {harmonics}")
    harmonics = int(harmonics)

    # Bound the window
    stop = time[-1] if t_stop is None else float(t_stop)
    require_span(time, t_start, stop, source="transient")
    periods = math.floor((stop - t_start) * f0 * (1.0 + 1e-9))
    if periods < 2:
        raise WaveformError(
            f"transient: [{t_start:.6g}, {stop:.6g}] s holds {periods} whole periods of "
            f"{f0:.6g} Hz; THD needs at least 2")
    duration = min(periods / f0, time[-1] - t_start)

    # Take the harmonic amplitudes
    amplitude = _spectrum(time, value, t_start, duration, harmonics * periods)
    fundamental = amplitude[periods]
    if not fundamental > 0.0:
        raise ValueError(f"no fundamental at {f0:.6g} Hz in the record")
    distortion = amplitude[[order * periods for order in range(2, harmonics + 1)]]
    return float(100.0 * math.sqrt(float(np.sum(distortion**2))) / fundamental)


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Amplitudes of the given tones from one FFT over [t_start, t_stop].

    The window must hold a whole number of periods of every tone (within 1e-6 relative).
    """
    time, value = _time_record(t, v)
    frequencies = np.atleast_1d(np.asarray(freqs, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError(f"tone frequencies must be positive and finite: {freqs}")
    require_span(time, t_start, t_stop, source="transient")
    duration = float(t_stop) - float(t_start)

    # Place each tone on a bin
    bins = []
    for frequency in frequencies:
        cycles = frequency * duration
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > 1e-6 * cycles:
            raise ValueError(
                f"[{t_start:.6g}, {t_stop:.6g}] s holds {cycles:.9g} periods of "
                f"{frequency:.6g} Hz, not a whole number")
        bins.append(whole)
    if len(set(bins)) != len(bins):
        raise ValueError(f"tones {freqs} share a bin of the {duration:.6g} s window")

    # Read the bins
    duration = min(duration, time[-1] - t_start)
    amplitude = _spectrum(time, value, t_start, duration, max(bins))
    return amplitude[bins]


def rms_noise(f, density, f_lo, f_hi):
    """Integrated noise over [f_lo, f_hi], in Vrms, from a density in V/sqrt(Hz).

    The density is interpolated as a power law between points (linear in log-log, exact for
    a flat or 1/f spectrum) onto a fine grid and its square integrated by the trapezoid rule.
    """
    frequency = _real_array("frequency", f, 2)
    value = _real_array("density", density, 2)
    if value.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies but {value.size} densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if np.any(value <= 0):
        raise ValueError("noise density must be positive")
    f_lo = _positive("f_lo", f_lo)
    f_hi = _positive("f_hi", f_hi)
    require_span(frequency, f_lo, f_hi, source="noise sweep")

    # Build the fine grid
    inside = frequency[(frequency > f_lo) & (frequency < f_hi)]
    grid = np.unique(np.concatenate([np.geomspace(f_lo, f_hi, NOISE_GRID_POINTS), inside]))

    # Interpolate in log-log
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(value)))

    # Integrate the power
    power = np.sum(0.5 * (fine[1:] ** 2 + fine[:-1] ** 2) * np.diff(grid))
    return float(math.sqrt(power))


class ToneNotAttenuated(ValueError):
    """A tone that the filter passes at or above its reference level: the cutoff lies beyond reach.

    Passband peaking can lift a tone well below the cutoff above the reference.
    """


def fc_from_tone(f_ref, a_ref, f_tone, a_tone, order=3):
    """Cutoff of a Butterworth of that order with the measured gain ratio a_tone / a_ref.

    f_ref sits well inside the passband and f_tone near or above the cutoff. The first
    estimate f_tone / ((a_ref/a_tone)^2 - 1)^(1/(2 order)) ignores the droop at f_ref;
    correcting for it converges to the closed form used here, which is exact.
    """
    f_ref = _positive("f_ref", f_ref)
    a_ref = _positive("a_ref", a_ref)
    f_tone = _positive("f_tone", f_tone)
    a_tone = _positive("a_tone", a_tone)
    if int(order) != order or order < 1:
        raise ValueError(f"order must be a positive integer, not {order}")
    if not f_tone > f_ref:
        raise ValueError(f"f_tone {f_tone:.6g} Hz must lie above f_ref {f_ref:.6g} Hz")
    if not a_tone < a_ref:
        raise ToneNotAttenuated(
            f"tone amplitude {a_tone:.6g} is not below the reference {a_ref:.6g}: no cutoff")

    # Solve 1 + (f_tone/fc)^2n = r^2 (1 + (f_ref/fc)^2n)
    exponent = 2 * int(order)
    ratio_squared = (a_ref / a_tone) ** 2
    numerator = f_tone**exponent - ratio_squared * f_ref**exponent
    if not numerator > 0:
        raise ValueError(
            f"gain ratio {a_ref / a_tone:.6g} between {f_ref:.6g} and {f_tone:.6g} Hz is "
            f"steeper than a Butterworth of order {order} can fall")
    return float((numerator / (ratio_squared - 1.0)) ** (1.0 / exponent))


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _real_array(name, values, minimum):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} is complex; pass a real array")
    array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points; at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _frequency_response(f, mag, span):
    """Check a sweep and return (frequency, gain in dB)."""
    frequency = _real_array("frequency", f, 3)

    # Accept a complex response as its magnitude
    magnitude = np.asarray(mag)
    magnitude = np.abs(magnitude) if np.iscomplexobj(magnitude) else magnitude
    magnitude = _real_array("magnitude", magnitude, 3)

    # Check the sweep
    if magnitude.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies but {magnitude.size} magnitudes")
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive (linear, not dB)")
    if span is not None:
        require_span(frequency, span[0], span[1], source="frequency sweep")
    return frequency, 20.0 * np.log10(magnitude)


def _cutoff(frequency, gain):
    """Return the interpolated cutoff and the index of the first point below it."""
    level = gain[0] - HALF_POWER_DB
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise WaveformError(
            f"frequency sweep: no -3 dB crossing up to {frequency[-1]:.6g} Hz "
            f"(gain {gain[-1] - gain[0]:.3f} dB from DC there)")
    crossing = int(below[0])

    # Interpolate in log f
    low, high = crossing - 1, crossing
    fraction = (gain[low] - level) / (gain[low] - gain[high])
    log_f = np.log10(frequency[[low, high]])
    return float(10.0 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))), crossing


def _time_record(t, v):
    """Check a transient and return (time, value)."""
    time = _real_array("time", t, 4)
    value = _real_array("signal", v, 4)
    if value.size != time.size:
        raise ValueError(f"{time.size} time points but {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, value


def _spectrum(time, value, start, duration, highest_bin):
    """Amplitude of each bin of one rectangular FFT over [start, start + duration).

    Bin k is k / duration; the record must be dense enough for highest_bin.
    """
    # Check the record density
    # Half a period of the highest frequency kept is the coarsest step that can hold it.
    inside = (time >= start) & (time <= start + duration)
    first = max(int(np.argmax(inside)) - 1, 0)
    last = min(int(len(time) - 1 - np.argmax(inside[::-1])) + 1, len(time) - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > duration / (2.0 * highest_bin):
        raise WaveformError(
            f"transient: a step of {widest:.3g} s is too coarse for "
            f"{highest_bin / duration:.6g} Hz")

    # Resample on a uniform grid
    count = max(SAMPLES_PER_PERIOD * highest_bin, 2 * int(np.count_nonzero(inside)))
    grid = start + duration * np.arange(count) / count
    samples = _hermite(time, value, grid)

    # Transform with a rectangular window
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / count
    amplitude[0] /= 2.0
    return amplitude


def _hermite(time, value, grid):
    """Cubic Hermite interpolation with second-order slopes on a non-uniform grid."""
    slope = np.gradient(value, time, edge_order=2)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    fraction = (grid - time[index]) / step
    return ((2 * fraction**3 - 3 * fraction**2 + 1) * value[index]
            + (fraction**3 - 2 * fraction**2 + fraction) * step * slope[index]
            + (-2 * fraction**3 + 3 * fraction**2) * value[index + 1]
            + (fraction**3 - fraction**2) * step * slope[index + 1])
