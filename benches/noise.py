import cmath
import math
from pathlib import Path

from measure import MeasureError


# EDGE SHIFTS

def nearest_index(edges, moment):
    if not edges:
        raise MeasureError("no edges")
    return min(range(len(edges)), key=lambda index: abs(edges[index] - moment))


def kick_shift(edges, target, period, tolerance=0.25):
    """Shift of the edge nearest target against the edges either side of it, which must carry no kick.

    With three edges on each side the reference is the cubic through the edges one and three periods away
    (weights -1, 9, 9, -1 over 16), so the line's slow creep after its start drops out; nearer an end it is the mean
    of the two neighbours, which removes a linear drift only. Every gap used must lie within tolerance of the
    period, so a lost or doubled edge fails instead of reading as a shift.
    """
    index = nearest_index(edges, target)
    if index == 0 or index == len(edges) - 1:
        raise MeasureError(f"the edge near {target:g} s has no unkicked edge on both sides")
    span = 3 if 3 <= index <= len(edges) - 4 else 1
    used = edges[index - span:index + span + 1]
    for earlier, later in zip(used, used[1:]):
        if abs(later - earlier - period) > tolerance * period:
            raise MeasureError(f"edges {later - earlier:g} s apart near {target:g} s, the period is {period:g} s")
    if span == 3:
        reference = (-edges[index - 3] + 9 * edges[index - 1] + 9 * edges[index + 1] - edges[index + 3]) / 16
    else:
        reference = (edges[index - 1] + edges[index + 1]) / 2
    return edges[index] - reference


def isf_integrals(phases, sensitivities):
    """(integral of g, integral of g squared) over the kick phase, g in seconds per coulomb.

    The samples are joined by straight lines and g is taken to fall to zero one mean spacing beyond the outer
    kicks, so the outer kicks should lie where the node no longer moves the edge.
    """
    if len(phases) != len(sensitivities) or len(phases) < 2:
        raise MeasureError("an ISF needs at least two kick phases, each with its sensitivity")
    points = sorted(zip(phases, sensitivities))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError("two kicks at the same phase")
    spacing = (points[-1][0] - points[0][0]) / (len(points) - 1)
    points = [(points[0][0] - spacing, 0.0)] + points + [(points[-1][0] + spacing, 0.0)]
    first = second = 0.0
    for (t1, g1), (t2, g2) in zip(points, points[1:]):
        width = t2 - t1
        first += width * (g1 + g2) / 2
        second += width * (g1 * g1 + g1 * g2 + g2 * g2) / 3
    return first, second


def linearity_error(reference, others):
    """Largest relative departure of the sensitivities in others from reference."""
    if reference == 0 or not others:
        raise MeasureError("linearity needs a non-zero reference sensitivity and another to compare")
    return max(abs(other / reference - 1) for other in others)


# NOISE SPECTRA

def read_spectra(path):
    """Columns of a wrdata file of a noise plot; a repeated name (the scale written twice) keeps its first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = rows[0]
    table = {}
    for position, name in enumerate(names):
        if name in table:
            continue
        values = []
        for number, fields in enumerate(rows[1:], start=2):
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                value = float(fields[position])
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{fields[position]}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {fields[position]}")
            values.append(value)
        table[name] = values
    if "frequency" not in table:
        raise MeasureError(f"{path}: no frequency column")
    return table


def block_spectra(table, blocks, output="onoise"):
    """Noise power density at the output of each block, split into flicker and the rest.

    blocks maps a block name to the instance names whose devices belong to it; a device belongs to the block of the
    first instance in its path (onoise.m.xldo.xmpass.m... is in xldo). Returns {block: (white, flicker)}, each a
    list over frequency in output units squared per hertz. A component below zero fails: the kit gives some
    devices a negative thermal noise, which would otherwise read as a quiet circuit.
    """
    owner = {instance: block for block, instances in blocks.items() for instance in instances}
    length = len(table["frequency"])
    sums = {block: ([0.0] * length, [0.0] * length) for block in blocks}
    names = [name for name in table if name.split(".")[0] == output and name.count(".") >= 2]
    # A device's own total is followed by its components (onoise.m.x1.m..., then .id, .1overf); only leaves count.
    parents = {name.rsplit(".", 1)[0] for name in names}
    found = set()
    for name in names:
        values = table[name]
        if any(value < 0 for value in values):
            raise MeasureError(f"{name} is negative")
        if name in parents:
            continue
        block = owner.get(name.split(".")[2])
        if block is None:
            continue
        found.add(block)
        target = sums[block][1] if name.endswith(".1overf") else sums[block][0]
        for index, value in enumerate(values):
            target[index] += value * value
    missing = [block for block in blocks if block not in found]
    if missing:
        raise MeasureError(f"no noise from {', '.join(missing)}")
    return sums


def referral(table, output="onoise", source="inoise"):
    """(input / output)^2 at each frequency: multiplies an output density into one referred to the input source,
    which for a current source on a node is the noise current that the node's devices put into it."""
    out = table.get(f"{output}_spectrum")
    into = table.get(f"{source}_spectrum")
    if out is None or into is None:
        raise MeasureError(f"no {output}_spectrum or {source}_spectrum")
    ratios = []
    for high, low in zip(out, into):
        if high <= 0:
            raise MeasureError("an output noise density of zero cannot be referred to the input")
        ratios.append((low / high) ** 2)
    return ratios


def scaled(values, factors):
    return [value * factor for value, factor in zip(values, factors)]


def log_interpolate(frequencies, values, frequency):
    """values at frequency, straight in log-log between the points and held beyond the ends; zeros stay zero."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise MeasureError("interpolation needs two or more points")
    if frequency <= frequencies[0]:
        return values[0]
    if frequency >= frequencies[-1]:
        return values[-1]
    for (f1, v1), (f2, v2) in zip(zip(frequencies, values), zip(frequencies[1:], values[1:])):
        if f1 <= frequency <= f2:
            if v1 <= 0 or v2 <= 0:
                return v1 + (v2 - v1) * (frequency - f1) / (f2 - f1)
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(v1) + share * math.log(v2 / v1))
    raise MeasureError("frequencies not sorted")


def on_grid(frequencies, values, grid):
    return [log_interpolate(frequencies, values, frequency) for frequency in grid]


def white_level(frequencies, values, low, high):
    """Median density between low and high, the flat part of a thermal spectrum."""
    inside = sorted(value for frequency, value in zip(frequencies, values) if low <= frequency <= high)
    if not inside:
        raise MeasureError(f"no noise points between {low:g} and {high:g} Hz")
    middle = len(inside) // 2
    return inside[middle] if len(inside) % 2 else (inside[middle - 1] + inside[middle]) / 2


# SAMPLED LOOP

def unit_circle(frequency, period):
    return cmath.exp(2j * math.pi * frequency * period)


def line_transfer(frequency, gain, period):
    """|J/N|^2 for delay noise N added inside the loop (between CLK0 and CLK8): (z - 1)/(z - 1 + a)."""
    z = unit_circle(frequency, period)
    return abs((z - 1) / (z - 1 + gain)) ** 2


def control_transfer(frequency, gain, period):
    """|J/W|^2 for a change W of the line delay made each cycle on the control (pump charge): 1/(z - 1 + a)."""
    z = unit_circle(frequency, period)
    return abs(1 / (z - 1 + gain)) ** 2


def detector_transfer(frequency, gain, period):
    """|J/E|^2 for timing noise E at the phase detector's input: a/(z - 1 + a)."""
    z = unit_circle(frequency, period)
    return abs(gain / (z - 1 + gain)) ** 2


def common_transfer(frequency, gain, period):
    """|J/C|^2 for delay noise C ahead of CLK0, which the detector sees as C[n] - C[n+1]:
    ((1 + a) z - 1)/(z - 1 + a)."""
    z = unit_circle(frequency, period)
    return abs(((1 + gain) * z - 1) / (z - 1 + gain)) ** 2


def check_gain(gain):
    if not 0 < gain < 2:
        raise MeasureError(f"loop gain {gain:.3f} is outside (0, 2): the sampled loop is not stable")
    return gain


# INTEGRATION

def log_grid(low, high, per_decade):
    if not 0 < low < high or per_decade < 1:
        raise MeasureError("a grid needs 0 < low < high and at least one point a decade")
    count = max(2, round(math.log10(high / low) * per_decade) + 1)
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def integrate(frequencies, density, low, high):
    """Integral of a one-sided density from low to high, trapezoidal in linear frequency; the band must lie within
    the points."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("integration needs two or more points with a density each")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is outside the points")
    if any(value < 0 for value in density):
        raise MeasureError("a negative noise density")
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        left, right = max(f1, low), min(f2, high)
        if right <= left:
            continue
        slope = (s2 - s1) / (f2 - f1)
        at_left, at_right = s1 + slope * (left - f1), s1 + slope * (right - f1)
        total += (at_left + at_right) / 2 * (right - left)
    return total


def phase_noise_dbc(jitter_density, carrier):
    """Single-sideband phase noise in dBc/Hz of a timing-jitter density in s^2/Hz on a carrier."""
    if jitter_density <= 0:
        return -400.0
    return 10 * math.log10((2 * math.pi * carrier) ** 2 * jitter_density / 2)


def worst(variances):
    """Key of the largest variance."""
    if not variances:
        raise MeasureError("no variances to take the worst of")
    return max(variances, key=variances.get)


def rms(variance):
    if variance < 0:
        raise MeasureError("a negative variance")
    return math.sqrt(variance)
