# Production trim search

import math
from dataclasses import dataclass


class TrimError(ValueError):
    """A trim search that cannot proceed on what it measured."""


class TrimOutOfRange(TrimError):
    """The target cutoff lies outside what the lowest and highest codes measure.

    It carries the end code nearer the target, its cutoff and every code measured, so that a
    bench can go on and measure the die at the code it stopped at.
    """

    def __init__(self, message, code, fc_hz, measured):
        super().__init__(message)
        self.code = code
        self.fc_hz = fc_hz
        self.measured = dict(measured)


@dataclass(frozen=True)
class TrimResult:
    """The chosen code, its measured cutoff, and every code measured on the way."""

    code: int
    fc_hz: float
    measured: dict

    @property
    def measurements(self):
        return len(self.measured)


def search(measure, target_hz, codes=range(32)):
    """Find the code whose measured cutoff lies nearest target_hz, closed loop.

    `measure(code)` returns the cutoff in Hz measured at that code, or math.inf where the
    measurement can only tell that the cutoff lies above its reach. The search measures the
    lowest and highest codes, raises TrimOutOfRange (with the end code nearer the target) when
    the target lies outside them, takes
    the direction (cutoff rising or falling with code) from those two, bisects on measured
    cutoffs, then measures the codes either side of the final bracket and keeps the nearest
    (the lower code on a tie). Each code is measured once; no code is computed from a
    nominal step.
    """
    target = float(target_hz)
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target must be a positive frequency, not {target_hz}")

    # Order the codes
    codes = list(codes)
    if any(int(code) != code for code in codes):
        raise ValueError(f"codes must be integers: {codes}")
    codes = sorted({int(code) for code in codes})
    if len(codes) < 2:
        raise ValueError(f"a trim needs at least two codes, not {codes}")

    # Measure each code once
    measured = {}

    def cutoff(index):
        code = codes[index]
        if code not in measured:
            value = float(measure(code))
            # Refuse nan, zero and negatives; +inf stands for a cutoff beyond the measurement's reach
            if not value > 0:
                raise TrimError(f"code {code} measured a cutoff of {value} Hz")
            measured[code] = value
        return measured[code]

    # Measure both ends
    low, high = 0, len(codes) - 1
    cutoff_low, cutoff_high = cutoff(low), cutoff(high)
    if cutoff_low == cutoff_high:
        raise TrimError(
            f"codes {codes[low]} and {codes[high]} both measure {cutoff_low:.6g} Hz: "
            "the trim does not act")
    if not min(cutoff_low, cutoff_high) <= target <= max(cutoff_low, cutoff_high):
        end = min((low, high), key=lambda index: abs(cutoff(index) - target))
        raise TrimOutOfRange(
            f"target {target:.6g} Hz lies outside the trim range: code {codes[low]} measures "
            f"{cutoff_low:.6g} Hz and code {codes[high]} measures {cutoff_high:.6g} Hz",
            codes[end], cutoff(end), measured)

    # Take the direction from the ends
    direction = 1.0 if cutoff_high > cutoff_low else -1.0

    # Bisect on measured cutoffs
    while high - low > 1:
        middle = (low + high) // 2
        if direction * (cutoff(middle) - target) <= 0:
            low = middle
        else:
            high = middle

    # Compare the bracket and its neighbours
    # A step that is not monotonic (a major carry under mismatch) can put the nearest code
    # just outside the bracket.
    candidates = [index for index in (low - 1, low, high, high + 1) if 0 <= index < len(codes)]
    best = min(candidates, key=lambda index: (abs(cutoff(index) - target), codes[index]))
    return TrimResult(code=codes[best], fc_hz=measured[codes[best]], measured=dict(measured))


# Target count T of the start-up search: 14 bits, in quarter clock cycles
TARGET_BITS = 14
# A count outside this range is no measurement: about 313 at a trimmed die, 4095 cycles a half period
# at most, and a b/(a + b) of at least a cycle
TARGET_MIN = 4
TARGET_MAX = 4 * 4095 // 2


def store_target(count):
    """T to store for a die: the count[13:0] that the controller's test mode reports at the die's
    trimmed code, 4ab/(a + b) rounded, in quarter cycles. Refuses a count that is no measurement."""
    if not isinstance(count, int) or not 0 <= count < 2 ** TARGET_BITS:
        raise TrimError(f"count {count!r} is not a {TARGET_BITS}-bit value")
    if not TARGET_MIN <= count <= TARGET_MAX:
        raise TrimError(f"count {count} lies outside {TARGET_MIN} to {TARGET_MAX}: the test mode measured "
                        "no oscillation at the trimmed code")
    return count
