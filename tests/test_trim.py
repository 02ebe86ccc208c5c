# Trim search tests

import math

import pytest

from ibf.trim import TrimError, TrimOutOfRange, search, store_target

TARGET_HZ = 150.0
CODES = range(32)

# Allow the ends, five halvings of 31 steps and two neighbours
BUDGET = 2 + math.ceil(math.log2(31)) + 2


def plant(offset, compressed=False, falling=False):
    """Synthetic cutoff against code, with a gm/C offset.

    fc = 150 Hz * (46.5 + code) / 62.5 / (1 + offset); compressed shrinks the steps above
    code 16 to 0.3 of their size; falling runs the codes backwards.
    """
    def cutoff(code):
        step = 31 - code if falling else code
        if compressed:
            step = min(step, 16) + 0.3 * max(step - 16, 0)
        return TARGET_HZ * (46.5 + step) / 62.5 / (1.0 + offset)
    return cutoff


class Counter:
    """A measurement that records each code it is asked for."""

    def __init__(self, cutoff):
        self.cutoff = cutoff
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.cutoff(code)


def brute_force(cutoff):
    return min(CODES, key=lambda code: (abs(cutoff(code) - TARGET_HZ), code))


def check_search(cutoff):
    measure = Counter(cutoff)
    result = search(measure, TARGET_HZ, CODES)
    assert result.code == brute_force(cutoff)
    assert result.fc_hz == cutoff(result.code)
    assert measure.calls[:2] == [0, 31]
    assert len(measure.calls) == len(set(measure.calls)) == result.measurements <= BUDGET
    assert result.measured == {code: cutoff(code) for code in measure.calls}
    return result


@pytest.mark.parametrize("offset", [0.20, -0.20], ids=["+20 %", "-20 %"])
def test_offset_returns_known_code(offset):
    # Check the case: at +-20 % the target falls midway between two codes (28.5 and 3.5), so
    # both lie 1 Hz off and the last bit of each figure picks the brute-force code.
    cutoff = plant(offset)
    pair = (28, 29) if offset > 0 else (3, 4)
    assert abs(cutoff(pair[0]) - TARGET_HZ) == pytest.approx(abs(cutoff(pair[1]) - TARGET_HZ))
    assert check_search(cutoff).code in pair


@pytest.mark.parametrize("offset", [step / 100 for step in range(-22, 23)])
def test_offsets_across_range_return_known_code(offset):
    check_search(plant(offset))


@pytest.mark.parametrize("offset", [0.35, -0.35], ids=["+35 %", "-35 %"])
def test_offset_beyond_range_fails(offset):
    cutoff = plant(offset)
    measure = Counter(cutoff)
    with pytest.raises(TrimOutOfRange) as failure:
        search(measure, TARGET_HZ, CODES)
    assert f"{cutoff(0):.6g} Hz" in str(failure.value)
    assert f"{cutoff(31):.6g} Hz" in str(failure.value)
    assert measure.calls == [0, 31]

    # Check that it stops at the end nearer the target
    end = 31 if offset > 0 else 0
    assert (failure.value.code, failure.value.fc_hz) == (end, cutoff(end))
    assert failure.value.measured == {0: cutoff(0), 31: cutoff(31)}


@pytest.mark.parametrize("offset", [step / 100 for step in range(-20, 8)])
def test_compressed_steps_return_known_code(offset):
    check_search(plant(offset, compressed=True))


def test_compressed_steps_defeat_nominal_step():
    # Check the case: a code from the nominal 2.4 Hz step would land 7 codes low
    cutoff = plant(0.05, compressed=True)
    nominal = round((TARGET_HZ - cutoff(0)) / (cutoff(1) - cutoff(0)))
    result = check_search(cutoff)
    assert result.code == 26 and nominal == 19


def test_compressed_steps_out_of_reach_fail():
    with pytest.raises(TrimOutOfRange):
        search(plant(0.10, compressed=True), TARGET_HZ, CODES)


@pytest.mark.parametrize("offset", [0.20, -0.20, 0.07, -0.13], ids=str)
def test_falling_plant_returns_known_code(offset):
    check_search(plant(offset, falling=True))


def test_major_carry_glitch_uses_neighbours():
    # Make the top bit 1.8 steps short, so that code 16 reads below code 15
    def cutoff(code):
        return 150.0 + 2.4 * (code - 15) - (4.4 if code >= 16 else 0.0)

    # Check the case: bisection ends on the bracket 16-17, the nearest code is 15
    measure = Counter(cutoff)
    result = search(measure, 150.1, CODES)
    assert cutoff(16) <= 150.1 < cutoff(17)
    assert result.code == min(CODES, key=lambda code: abs(cutoff(code) - 150.1)) == 15
    assert len(measure.calls) <= BUDGET


def test_target_at_an_end_returns_that_code():
    cutoff = plant(0.0)
    assert search(cutoff, cutoff(31), CODES).code == 31
    assert search(cutoff, cutoff(0), CODES).code == 0


def test_fewer_codes():
    cutoff = plant(0.0)
    codes = range(4, 12)
    result = search(cutoff, cutoff(8) + 0.4, codes)
    assert result.code == 8 and set(result.measured) <= set(codes)


def test_cutoffs_beyond_reach_at_the_high_codes():
    # Take the codes above 27 as beyond the measurement's reach, as the tones read them under peaking
    plain = plant(-0.15)

    def cutoff(code):
        return math.inf if code > 27 else plain(code)
    result = search(cutoff, TARGET_HZ, CODES)
    assert result.code == brute_force(plain)
    assert result.measured[31] == math.inf


@pytest.mark.parametrize("value", [float("nan"), 0.0, -150.0, -math.inf])
def test_unusable_measurement_fails(value):
    with pytest.raises(TrimError, match="code 0 measured"):
        search(lambda code: value, TARGET_HZ, CODES)


def test_trim_without_effect_fails():
    with pytest.raises(TrimError, match="does not act"):
        search(lambda code: 150.0, TARGET_HZ, CODES)


@pytest.mark.parametrize("codes", [[5], [], [0, 1.5]], ids=["one", "none", "fraction"])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        search(plant(0.0), TARGET_HZ, codes)


def test_store_target_takes_a_measured_count():
    assert store_target(313) == 313


@pytest.mark.parametrize("count", [0, 3, 8191, 16384, -1, 313.0], ids=["zero", "tiny", "above", "wide", "negative", "float"])
def test_store_target_refuses_no_measurement(count):
    with pytest.raises(TrimError):
        store_target(count)
