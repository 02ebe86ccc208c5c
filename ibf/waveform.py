# ngspice wrdata tables

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, garbled, truncated or too short for its measurement."""


# Name the scales of real plots
# Transient and DC sweeps; their columns are never complex pairs.
REAL_SCALES = ("time", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")


def read_table(path, columns=None, repeated_times=False):
    """Read a wrdata table into a dict of name -> array, the scale first.

    The table is what ngspice writes with `set wr_singlescale` and `set wr_vecnames`: a header
    of names, the scale first, then rows of numbers, each ended by a newline. A complex vector
    (AC) takes two adjacent columns, real then imaginary, both under its name, and comes back
    as a complex array. In an AC or noise plot the header cannot tell a complex vector from a
    real one written twice, so write each vector once; in a transient or DC plot a repeated
    name fails. `columns` names the vectors the caller needs: each must be present, and only
    those (and the scale) are returned. With `repeated_times`, a row whose scale equals the next
    row's is dropped (XSPICE events can land twice on one printed time); a falling scale still
    fails.
    """
    path = Path(path)

    # Read the whole file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise WaveformError(f"{path}: empty file")

    # Catch a cut last row
    # ngspice ends every row with a newline; a file that does not was cut while written.
    lines = text.split("\n")
    if lines[-1].strip():
        raise WaveformError(f"{path}:{len(lines)}: partial last row (no newline): file truncated")

    # Parse the header
    names = lines[0].split()
    if not names:
        raise WaveformError(f"{path}:1: no header line of vector names")
    if _is_number(names[0]):
        raise WaveformError(f"{path}:1: no header: set wr_vecnames before wrdata")
    layout = _column_layout(path, names)

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}: "
                "ragged or truncated row")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: garbled number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows; a table needs at least 2")
    data = np.array(rows)

    # Check the scale
    scale_name = names[0]
    if repeated_times:
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[keep]
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}:{row}: scale {scale_name} not strictly increasing")

    # Assemble the vectors
    table = {scale_name: scale}
    for name, (first, width) in layout.items():
        if width == 2:
            table[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            table[name] = data[:, first]

    # Select the requested vectors
    if columns is None:
        return table
    if isinstance(columns, str):
        columns = [columns]
    missing = [name for name in columns if name not in table]
    if missing:
        raise WaveformError(
            f"{path}:1: no column {', '.join(missing)}; the header has {', '.join(table)}")
    return {scale_name: scale, **{name: table[name] for name in columns if name != scale_name}}


def require_span(scale, start, stop, source="record"):
    """Raise WaveformError unless the scale covers [start, stop].

    This is how a truncated record is caught: pass the span that the measurement needs, such
    as the stop time of the transient.
    """
    scale = np.asarray(scale, dtype=float)

    # Check the arguments
    if scale.ndim != 1 or scale.size < 2:
        raise WaveformError(f"{source}: a scale of {scale.size} points covers no span")
    if not np.all(np.isfinite(scale)):
        raise WaveformError(f"{source}: non-finite value in the scale")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise WaveformError(f"{source}: span [{start}, {stop}] is empty")

    # Allow the rounding of printed values
    # wrdata prints nine significant digits, so an end point may differ from the deck's value
    # in the last of them.
    tolerance = 1e-8 * max(abs(start), abs(stop), stop - start)
    if scale[0] > start + tolerance:
        raise WaveformError(f"{source}: starts at {scale[0]:.9g}, after the needed {start:.9g}")
    if scale[-1] < stop - tolerance:
        raise WaveformError(
            f"{source}: ends at {scale[-1]:.9g}, before the needed {stop:.9g}: record truncated")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _column_layout(path, names):
    """Map each vector name to (first column, 1 for real or 2 for complex)."""
    scale_name = names[0]
    real_plot = scale_name.lower() in REAL_SCALES
    layout = {}
    column = 1
    while column < len(names):
        name = names[column]

        # Reject the scale written again
        # Without wr_singlescale, wrdata repeats the scale before every vector.
        if name == scale_name:
            raise WaveformError(
                f"{path}:1: scale {scale_name} repeated: set wr_singlescale before wrdata")

        # Take a complex pair or a real column
        pair = column + 1 < len(names) and names[column + 1] == name
        if pair and real_plot:
            raise WaveformError(f"{path}:1: column {name} repeated in a real {scale_name} plot")
        if name in layout:
            raise WaveformError(f"{path}:1: column {name} appears twice")
        layout[name] = (column, 2 if pair else 1)
        column += 2 if pair else 1
    if not layout:
        raise WaveformError(f"{path}:1: only the scale {scale_name}, no vectors")
    return layout
