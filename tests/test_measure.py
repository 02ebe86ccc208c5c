# Filter measurement tests

import math

import numpy as np
import pytest

from ibf.measure import (
    cutoff_hz, dc_gain_db, fc_from_tone, peaking_db, rms_noise, thd_pct, tone_amplitudes)
from ibf.waveform import WaveformError, read_table

# Sweep 1 Hz to 10 kHz, 100 points a decade
FREQUENCY = np.logspace(0, 4, 401)


def butterworth(frequency, fc, order=3, gain=0.5):
    return gain / np.sqrt(1.0 + (np.asarray(frequency) / fc) ** (2 * order))


def chebyshev(frequency, fc, order, ripple_db, gain=1.0):
    epsilon_squared = 10.0 ** (ripple_db / 10.0) - 1.0
    x = np.asarray(frequency) / fc
    polynomial = np.cos(order * np.arccos(np.clip(x, -1, 1)))
    beyond = x > 1
    polynomial[beyond] = np.cosh(order * np.arccosh(x[beyond]))
    return gain / np.sqrt(1.0 + epsilon_squared * polynomial**2)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def jittered_time(stop, step, seed=7):
    """A non-uniform grid like ngspice's: steps between 0.3 and 1.7 times `step`."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


# ---- Gain, cutoff and peaking ----------------------------------------------------------------

@pytest.mark.parametrize("fc", [75.0, 150.0, 300.0])
def test_cutoff_of_analytic_butterworth(fc):
    assert cutoff_hz(FREQUENCY, butterworth(FREQUENCY, fc)) == pytest.approx(fc, rel=0.002)


@pytest.mark.parametrize("gain", [1.0, 0.5, 0.01])
def test_cutoff_is_relative_to_dc_gain(gain):
    assert cutoff_hz(FREQUENCY, butterworth(FREQUENCY, 150, gain=gain)) == pytest.approx(
        150, rel=0.002)


def test_cutoff_of_complex_response():
    x = 1j * FREQUENCY / 150.0
    response = 0.5 / ((1 + x) * (1 + x + x * x))
    assert cutoff_hz(FREQUENCY, response) == pytest.approx(150, rel=0.002)


def test_cutoff_with_reversed_frequency_fails():
    with pytest.raises(ValueError, match="strictly increasing"):
        cutoff_hz(FREQUENCY[::-1], butterworth(FREQUENCY[::-1], 150))


def test_cutoff_without_crossing_fails():
    frequency = FREQUENCY[FREQUENCY < 120]
    with pytest.raises(WaveformError, match="no -3 dB crossing"):
        cutoff_hz(frequency, butterworth(frequency, 150))


@pytest.mark.parametrize("damage", ["nan", "two points", "dB values", "zero frequency"])
def test_cutoff_with_bad_input_fails(damage):
    frequency, magnitude = FREQUENCY.copy(), butterworth(FREQUENCY, 150)
    if damage == "nan":
        magnitude[50] = np.nan
    elif damage == "two points":
        frequency, magnitude = frequency[:2], magnitude[:2]
    elif damage == "dB values":
        magnitude = 20 * np.log10(magnitude)
    else:
        frequency = np.concatenate([[0.0], frequency[1:]])
    with pytest.raises(ValueError):
        cutoff_hz(frequency, magnitude)


def test_dc_gain_of_half():
    assert dc_gain_db(FREQUENCY, butterworth(FREQUENCY, 150)) == pytest.approx(
        -6.0206, abs=1e-4)
    assert dc_gain_db(FREQUENCY, butterworth(FREQUENCY, 150, gain=2.0)) == pytest.approx(
        6.0206, abs=1e-4)


def test_dc_gain_on_uncovered_span_fails():
    with pytest.raises(WaveformError, match="record truncated"):
        dc_gain_db(FREQUENCY[:200], butterworth(FREQUENCY[:200], 150), span=(1, 1e4))


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_peaking_of_known_half_decibel(gain):
    # Use an even Chebyshev: its DC gain sits at the bottom of a 0.5 dB ripple
    frequency = np.logspace(-2, 4, 6001)
    response = chebyshev(frequency, 150, order=2, ripple_db=0.5, gain=gain)
    assert dc_gain_db(frequency, response) == pytest.approx(20 * math.log10(gain) - 0.5, abs=1e-6)
    assert peaking_db(frequency, response) == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("response", ["butterworth", "odd chebyshev"])
def test_peaking_without_peak_is_zero(response):
    if response == "butterworth":
        magnitude = butterworth(FREQUENCY, 150)
    else:
        magnitude = chebyshev(FREQUENCY, 150, order=3, ripple_db=0.5)
    assert peaking_db(FREQUENCY, magnitude) == 0.0


def test_peaking_ignores_stopband_rise():
    magnitude = butterworth(FREQUENCY, 150) + (FREQUENCY / 1e4) ** 6
    assert magnitude[-1] > magnitude[0]
    assert peaking_db(FREQUENCY, magnitude) == 0.0


def test_peaking_without_crossing_fails():
    frequency = np.logspace(0, 2, 201)
    with pytest.raises(WaveformError, match="no -3 dB crossing"):
        peaking_db(frequency, chebyshev(frequency, 150, order=2, ripple_db=0.5))


# ---- Distortion and tones --------------------------------------------------------------------

@pytest.mark.parametrize("second, third", [(0.01, 0.002), (0.002, 0.01)],
                         ids=["second larger", "third larger"])
def test_thd_of_known_harmonics(second, third):
    time = np.linspace(0, 0.25, 25001)
    signal = (tone(time, 0.03, 10) + tone(time, 0.03 * second, 20, 0.4)
              + tone(time, 0.03 * third, 30, 1.1) + 0.6)
    assert thd_pct(time, signal, 10, 0.0123) == pytest.approx(math.sqrt(1.04), rel=1e-4)


@pytest.mark.parametrize("second, third", [(0.01, 0.002), (0.002, 0.01)],
                         ids=["second larger", "third larger"])
def test_thd_on_non_uniform_grid(second, third):
    time = jittered_time(0.3, 0.5e-3)
    signal = tone(time, 0.03, 10) + tone(time, 0.03 * second, 20) + tone(time, 0.03 * third, 30)
    assert thd_pct(time, signal, 10, 0.05) == pytest.approx(math.sqrt(1.04), rel=1e-3)


def test_thd_counts_harmonics_up_to_ninth():
    time = np.linspace(0, 0.2, 20001)
    ninth = tone(time, 1.0, 10) + tone(time, 0.01, 90)
    tenth = tone(time, 1.0, 10) + tone(time, 0.01, 100)
    assert thd_pct(time, ninth, 10, 0.0) == pytest.approx(1.0, rel=1e-4)
    assert thd_pct(time, tenth, 10, 0.0) < 1e-4
    assert thd_pct(time, tenth, 10, 0.0, harmonics=10) == pytest.approx(1.0, rel=1e-4)


def test_thd_of_fewer_than_two_periods_fails():
    time = np.linspace(0, 0.19, 2000)
    with pytest.raises(WaveformError, match="holds 1 whole periods"):
        thd_pct(time, tone(time, 0.03, 10), 10, 0.0)


def test_thd_of_record_shorter_than_stop_fails():
    time = np.linspace(0, 0.25, 2500)
    with pytest.raises(WaveformError, match="record truncated"):
        thd_pct(time, tone(time, 0.03, 10), 10, 0.0, t_stop=0.3)


def test_thd_of_coarse_record_fails():
    time = np.linspace(0, 0.2, 21)
    with pytest.raises(WaveformError, match="too coarse"):
        thd_pct(time, tone(time, 0.03, 10), 10, 0.0)


def test_thd_of_nan_fails():
    time = np.linspace(0, 0.2, 2001)
    signal = tone(time, 0.03, 10)
    signal[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        thd_pct(time, signal, 10, 0.0)


@pytest.mark.parametrize("low, high", [(0.03, 0.0015), (0.002, 0.02)],
                         ids=["low tone larger", "high tone larger"])
def test_tone_amplitudes_of_two_tones(low, high):
    time = jittered_time(0.2, 0.1e-3)
    signal = tone(time, low, 10, 0.3) + tone(time, high, 300, 2.0) - 0.1
    amplitudes = tone_amplitudes(time, signal, [10, 300], 0.1, 0.2)
    assert amplitudes == pytest.approx([low, high], rel=1e-3)
    rejection = 20 * math.log10(amplitudes[0] / 0.03) - 20 * math.log10(amplitudes[1] / 0.003)
    expected = 20 * math.log10(low / 0.03) - 20 * math.log10(high / 0.003)
    assert rejection == pytest.approx(expected, abs=0.01)


def test_tone_amplitudes_of_partial_periods_fail():
    time = np.linspace(0, 0.2, 4001)
    with pytest.raises(ValueError, match="not a whole number"):
        tone_amplitudes(time, tone(time, 0.03, 10), [10, 300], 0.1, 0.195)


def test_tone_amplitudes_beyond_record_fail():
    time = np.linspace(0, 0.15, 3001)
    with pytest.raises(WaveformError, match="record truncated"):
        tone_amplitudes(time, tone(time, 0.03, 10), [10, 300], 0.1, 0.2)


# ---- Noise -----------------------------------------------------------------------------------

def test_rms_noise_of_flat_density():
    frequency = np.logspace(-1, 3, 41)
    density = np.full(frequency.size, 10e-9)
    assert rms_noise(frequency, density, 0.5, 150) == pytest.approx(
        10e-9 * math.sqrt(149.5), rel=1e-9)


def test_rms_noise_of_one_over_f():
    frequency = np.logspace(-1, 3, 41)
    density = 100e-9 / np.sqrt(frequency)
    assert rms_noise(frequency, density, 0.5, 150) == pytest.approx(
        100e-9 * math.sqrt(math.log(300)), rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.05, 150), (0.5, 2000)], ids=["below", "above"])
def test_rms_noise_outside_data_fails(low, high):
    frequency = np.logspace(-1, 3, 41)
    with pytest.raises(WaveformError, match="noise sweep"):
        rms_noise(frequency, np.full(frequency.size, 10e-9), low, high)


@pytest.mark.parametrize("damage", ["negative", "nan", "empty band"])
def test_rms_noise_with_bad_input_fails(damage):
    frequency = np.logspace(-1, 3, 41)
    density = np.full(frequency.size, 10e-9)
    low, high = 0.5, 150
    if damage == "negative":
        density[5] = -1e-9
    elif damage == "nan":
        density[5] = np.nan
    else:
        low = high
    with pytest.raises(ValueError):
        rms_noise(frequency, density, low, high)


# ---- Cutoff from two tones -------------------------------------------------------------------

@pytest.mark.parametrize("fc", [120.0, 150.0, 190.0])
@pytest.mark.parametrize("f_ref, f_tone", [(10, 150), (10, 300), (75, 150)])
def test_fc_from_tone_matches_analytic(fc, f_ref, f_tone):
    a_ref, a_tone = butterworth(f_ref, fc), butterworth(f_tone, fc)
    assert fc_from_tone(f_ref, a_ref, f_tone, a_tone) == pytest.approx(fc, rel=1e-9)


def test_fc_from_tone_corrects_reference_droop():
    # Check the case: ignoring the droop at 75 Hz would read 0.1 % off
    a_ref, a_tone = butterworth(75, 150), butterworth(150, 150)
    uncorrected = 150 / ((a_ref / a_tone) ** 2 - 1) ** (1 / 6)
    assert abs(uncorrected / 150 - 1) > 1e-3
    assert fc_from_tone(75, a_ref, 150, a_tone) == pytest.approx(150, rel=1e-9)


def test_fc_from_tone_of_first_order():
    a_ref, a_tone = butterworth(10, 150, order=1), butterworth(300, 150, order=1)
    assert fc_from_tone(10, a_ref, 300, a_tone, order=1) == pytest.approx(150, rel=1e-9)


@pytest.mark.parametrize("f_ref, a_ref, f_tone, a_tone", [
    (10, 0.5, 150, 0.5), (10, 0.3, 150, 0.5), (150, 0.5, 10, 0.3), (10, 0.5, 150, float("nan")),
    (10, 0.5, 150, 0.0), (10, 0.5, 20, 1e-6)],
    ids=["equal", "tone above reference", "swapped", "nan", "zero", "steeper than order"])
def test_fc_from_tone_with_bad_input_fails(f_ref, a_ref, f_tone, a_tone):
    with pytest.raises(ValueError):
        fc_from_tone(f_ref, a_ref, f_tone, a_tone)


# ---- Committed ngspice records ---------------------------------------------------------------

def sweep(path):
    table = read_table(path, columns=["v(n2)"])
    return table["frequency"], np.abs(table["v(n2)"])


def measure_dc_gain(path):
    return dc_gain_db(*sweep(path), span=(1, 1e4))


def measure_cutoff(path):
    return cutoff_hz(*sweep(path), span=(1, 1e4))


def measure_peaking(path):
    return peaking_db(*sweep(path), span=(1, 1e4))


def measure_rejection(path):
    table = read_table(path, columns=["v(n2)"])
    amplitudes = tone_amplitudes(table["time"], table["v(n2)"], [10, 300], 0.05, 0.15)
    return 20 * math.log10(amplitudes[0] / 0.03) - 20 * math.log10(amplitudes[1] / 0.003)


def measure_distortion(path):
    table = read_table(path, columns=["v(distorted)"])
    return thd_pct(table["time"], table["v(distorted)"], 10, 0.0, t_stop=0.2)


def measure_noise(path):
    table = read_table(path, columns=["onoise_spectrum"])
    return rms_noise(table["frequency"], table["onoise_spectrum"], 0.5, 150)


MEASUREMENTS = {
    "dc gain": (measure_dc_gain, "ladder_ac"),
    "cutoff": (measure_cutoff, "ladder_ac"),
    "peaking": (measure_peaking, "ladder_ac"),
    "rejection": (measure_rejection, "ladder_tones"),
    "distortion": (measure_distortion, "ladder_distortion"),
    "noise": (measure_noise, "ladder_noise"),
}


def test_ladder_sweep_figures(cases):
    assert measure_dc_gain(cases / "ladder_ac.txt") == pytest.approx(-6.0206, abs=0.001)
    assert measure_cutoff(cases / "ladder_ac.txt") == pytest.approx(150, rel=0.002)
    assert measure_peaking(cases / "ladder_ac.txt") < 0.001


def test_ladder_tone_figures(cases):
    # Allow the trapezoidal warping at 300 Hz: the record reads 0.08 dB high
    expected = 10 * math.log10(1 + 2**6) - 10 * math.log10(1 + (10 / 150) ** 6)
    assert measure_rejection(cases / "ladder_tones.txt") == pytest.approx(expected, abs=0.15)


def test_ladder_distortion_figure(cases):
    # Scale by the fundamental, which the cubic term lifts by 0.6 %
    expected = 100 * math.hypot(0.01, 0.002) / (1 + 0.75 * (80 / 9) * 0.03**2)
    assert measure_distortion(cases / "ladder_distortion.txt") == pytest.approx(expected, rel=0.005)


def test_ladder_noise_figure(cases):
    # Check the low band against the flat 4kT * 5 kOhm density
    table = read_table(cases / "ladder_noise.txt")
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3)
    assert rms_noise(table["frequency"], table["onoise_spectrum"], 0.1, 10) == pytest.approx(
        density * math.sqrt(9.9), rel=1e-3)
    assert measure_noise(cases / "ladder_noise.txt") > density * math.sqrt(149.5)


@pytest.mark.parametrize("name", MEASUREMENTS)
def test_measurement_of_whole_record_runs(cases, name):
    measurement, stem = MEASUREMENTS[name]
    assert math.isfinite(measurement(cases / f"{stem}.txt"))


@pytest.mark.parametrize("copy", ["cut", "short"])
@pytest.mark.parametrize("name", MEASUREMENTS)
def test_measurement_of_truncated_record_fails(cases, name, copy):
    measurement, stem = MEASUREMENTS[name]
    with pytest.raises(WaveformError):
        measurement(cases / f"{stem}_{copy}.txt")


@pytest.mark.parametrize("name", MEASUREMENTS)
def test_measurement_of_missing_record_fails(tmp_path, name):
    measurement, stem = MEASUREMENTS[name]
    with pytest.raises(WaveformError, match="no such file"):
        measurement(tmp_path / f"{stem}.txt")


@pytest.mark.parametrize("name", ["dc gain", "cutoff", "peaking"])
def test_measurement_of_garbled_record_fails(cases, name):
    measurement, stem = MEASUREMENTS[name]
    with pytest.raises(WaveformError, match="garbled number"):
        measurement(cases / f"{stem}_garbled.txt")
