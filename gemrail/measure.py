import math

LSB_MV = 20.0 / 512
CLOCK_NS = 125.0
CLOCKS_PER_CONVERSION = 80


class MeasureError(Exception):
    """A waveform file or a figure that cannot be trusted."""


def read_columns(path, count):
    """Read an ngspice wrdata file of COUNT vectors: one time axis and COUNT value columns.

    Lines that start with # are notes of a test case and are skipped."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} holds no samples")
    time, values = [], [[] for _ in range(count)]
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 * count:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {2 * count}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if any(math.isnan(x) for x in numbers):
            raise MeasureError(f"{path} line {number}: not a number")
        time.append(numbers[0])
        for column in range(count):
            values[column].append(numbers[2 * column + 1])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rising_edges(time, signal, level):
    """Times at which SIGNAL rises through LEVEL, interpolated."""
    return crossings(time, signal, level, direction=1)


def logic_edges(time, signal, level, high, edge_s=1e-9):
    """PWL points that redraw SIGNAL as a logic level of 0 or HIGH, each crossing of LEVEL an edge."""
    if not time:
        raise MeasureError("no samples to redraw")
    state = signal[0] > level
    points = [(0.0, high if state else 0.0)]
    for t, v in zip(time[1:], signal[1:]):
        now = v > level
        if now != state:
            points.append((t, high if state else 0.0))
            points.append((t + edge_s, high if now else 0.0))
            state = now
    return points


def value_after(time, signal, when):
    """The first sample of SIGNAL at or after WHEN."""
    for t, v in zip(time, signal):
        if t >= when:
            return v
    raise MeasureError(f"no sample after {when:.4g} s")


def conversions(time, done, code, level, settle_s=30e-9):
    """Code registered at each rising edge of DONE, as (edge time, code) pairs."""
    results = []
    for edge in rising_edges(time, done, level):
        value = value_after(time, code, edge + settle_s)
        if abs(value - round(value)) > 0.01 or not 0 <= value <= 511:
            raise MeasureError(f"code {value} at {edge:.4g} s is no 9-bit value")
        results.append((edge, int(round(value))))
    return results


def ideal_code(input_mv):
    return input_mv / LSB_MV


def largest_error(codes, inputs_mv):
    """The code error of largest magnitude, in LSB, with its sign."""
    if len(codes) != len(inputs_mv) or not codes:
        raise MeasureError(f"{len(codes)} codes for {len(inputs_mv)} inputs")
    errors = [code - ideal_code(vin) for code, vin in zip(codes, inputs_mv)]
    return max(errors, key=abs)


def clocks_per_conversion(edges):
    """The longest spacing of successive results, in whole bench clocks."""
    if len(edges) < 2:
        raise MeasureError("fewer than two results")
    spacings = [(later - earlier) / (CLOCK_NS * 1e-9) for earlier, later in zip(edges, edges[1:])]
    for spacing in spacings:
        if abs(spacing - round(spacing)) > 0.05:
            raise MeasureError(f"results {spacing:.3f} clocks apart, off the clock edges")
    return round(max(spacings))


# WAVEFORM FILES OF THE BLOCK BENCHES
def read_vectors(path, count, minimum=1, increasing=True):
    """The scale and COUNT real vectors of a wrdata file, with at least MINIMUM points.

    INCREASING is false for a file appended by one wrdata a line, whose scale stands still."""
    scale, columns = _read_table(path, count, 2, minimum, increasing)
    return scale, [real for real, in columns]


def read_complex(path, count, minimum=1):
    """The scale and COUNT complex vectors of a wrdata file of an AC analysis."""
    scale, columns = _read_table(path, count, 3, minimum, True)
    return scale, [[complex(re, im) for re, im in zip(real, imaginary)] for real, imaginary in columns]


def _read_table(path, count, width, minimum, increasing):
    # wrdata repeats the scale before every vector and writes a complex vector as two columns
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < minimum:
        raise MeasureError(f"{path}: {len(lines)} points, expected at least {minimum}")
    stride = width * count
    for number, line in enumerate(lines, 1):
        fields = len(line.split())
        if fields != stride:
            raise MeasureError(f"{path} line {number}: {fields} fields, expected {stride}")
    try:
        numbers = list(map(float, " ".join(lines).split()))
    except ValueError:
        numbers = None
    if numbers is None or not all(map(math.isfinite, numbers)):
        for number, fields in enumerate((line.split() for line in lines), 1):
            try:
                finite = all(math.isfinite(float(field)) for field in fields)
            except ValueError as error:
                raise MeasureError(f"{path} line {number}: {error}") from error
            if not finite:
                raise MeasureError(f"{path} line {number}: not a finite number")
    scale = numbers[::stride]
    for column in range(1, count):
        if numbers[width * column::stride] != scale:
            raise MeasureError(f"{path}: the vectors disagree in their scale")
    if increasing and any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale does not increase")
    columns = [[numbers[width * column + part::stride] for part in range(1, width)] for column in range(count)]
    return scale, columns


def value_at(scale, signal, at):
    """SIGNAL at AT, interpolated between the samples on either side, as ngspice's find at does."""
    if not scale or not scale[0] <= at <= scale[-1]:
        raise MeasureError(f"{at:.6g} lies outside the sweep")
    for i in range(1, len(scale)):
        if scale[i] >= at:
            share = (at - scale[i - 1]) / (scale[i] - scale[i - 1])
            return signal[i - 1] + share * (signal[i] - signal[i - 1])
    return signal[0]


def crossings(scale, signal, level, direction=0):
    """Where SIGNAL passes LEVEL (direction 1 rising, -1 falling, 0 either), interpolated."""
    found = []
    for i in range(1, len(scale)):
        before, after = signal[i - 1] - level, signal[i] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (rising and direction >= 0) or (falling and direction <= 0):
            share = before / (before - after)
            found.append(scale[i - 1] + share * (scale[i] - scale[i - 1]))
    return found


def first_crossing(scale, signal, level, direction=0):
    found = crossings(scale, signal, level, direction)
    if not found:
        raise MeasureError(f"no crossing of {level:.6g} found")
    return found[0]


def last_crossing(scale, signal, level):
    found = crossings(scale, signal, level)
    if not found:
        raise MeasureError(f"no crossing of {level:.6g} found")
    return found[-1]


def unwrapped_phase_deg(values):
    """Phase of complex VALUES in degrees, continuous from the first point, as ngspice's cph."""
    if not values:
        raise MeasureError("no points for a phase")
    phases = [math.atan2(values[0].imag, values[0].real)]
    for value in values[1:]:
        step = math.atan2(value.imag, value.real) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    return [math.degrees(phase) for phase in phases]


def worst(values):
    """The largest of VALUES; a missing value fails."""
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values)
