"""Measurements on ngspice transient output: edges, phase error, spacing, power, line gain."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


# WAVEFORM TABLES

def read_table(path):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats. The first column is the scale (time).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: the scale column {names[0]} does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {sorted(table)}")
    return table[name]


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or are too short")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def settled_edges(time, value, level, edge="rise", min_gap=0.0):
    """Crossings with glitches removed: an edge closer than min_gap to the one kept before is dropped."""
    kept = []
    for moment in crossings(time, value, level, edge):
        if not kept or moment - kept[-1] >= min_gap:
            kept.append(moment)
    return kept


# PHASE ERROR

def phase_errors(clk0_edges, clk8_edges):
    """Error of each CLK8 edge against the nearest CLK0 edge, as (time, CLK8 - CLK0) pairs.

    In lock CLK8 of reference edge k coincides with CLK0 of edge k+1, so the nearest CLK0 edge is the one that the
    phase detector pairs it with whenever the error is under half a period. Positive means the line is too slow.
    """
    if not clk0_edges or not clk8_edges:
        raise MeasureError("no edges on CLK0 or CLK8")
    errors = []
    for moment in clk8_edges:
        nearest = min(clk0_edges, key=lambda reference: abs(moment - reference))
        errors.append((moment, moment - nearest))
    return errors


def worst_abs(values):
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(abs(value) for value in values)


def lock_held(errors, window, hold_from):
    """True when every error after hold_from lies within +-window, and there is at least one."""
    held = [error for moment, error in errors if moment >= hold_from]
    if not held:
        raise MeasureError(f"no CLK8 edge after {hold_from:g} s")
    return all(abs(error) <= window for error in held)


def first_settled(errors, window):
    """Time of the edge from which every later error lies within +-window, or None."""
    settled = None
    for moment, error in errors:
        if abs(error) <= window:
            if settled is None:
                settled = moment
        else:
            settled = None
    return settled


# SPACING

def spacing_errors(tap_edges, period):
    """Adjacent spacing error of taps 0..N for each reference edge, against period/8.

    tap_edges holds one list of rising edges per tap, CLK0 first. Tap n's edge belonging to CLK0 edge t is the first
    edge at or after the previous tap's.
    """
    if len(tap_edges) < 2:
        raise MeasureError("need at least two taps")
    step = period / 8
    errors = []
    for start in tap_edges[0]:
        previous = start
        for edges in tap_edges[1:]:
            later = [moment for moment in edges if moment >= previous]
            if not later:
                break
            errors.append(later[0] - previous - step)
            previous = later[0]
    if not errors:
        raise MeasureError("no complete set of tap edges")
    return errors


# POWER

def mean_power(time, voltage, current, start, stop):
    """Mean of voltage * current between start and stop, trapezoidal; current flowing out of the supply is positive."""
    if not start < stop:
        raise MeasureError(f"empty interval {start:g} to {stop:g}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"interval {start:g} to {stop:g} is outside the run")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment, index=index, span=span):
            share = (moment - time[index - 1]) / span
            power_before = voltage[index - 1] * current[index - 1]
            power_after = voltage[index] * current[index]
            return power_before + share * (power_after - power_before)

        energy += 0.5 * (at(left) + at(right)) * (right - left)
    return energy / (stop - start)


# LINE GAIN

def line_gain(v_low, d_low, v_high, d_high):
    """K_DL in seconds per volt, as a positive number for a line that gets faster with vctrl."""
    if v_high == v_low:
        raise MeasureError("K_DL needs two different control voltages")
    return (d_low - d_high) / (v_high - v_low)


def hyperbolic_fit(points):
    """Fit D = D_f + c/(v - v0) through three (v, D) points; returns (D_f, c, v0)."""
    if len(points) != 3:
        raise MeasureError("the fit takes exactly three points")
    (v1, d1), (v2, d2), (v3, d3) = sorted(points)
    if not (v1 < v2 < v3):
        raise MeasureError("the fit needs three different control voltages")
    if d2 == d3:
        raise MeasureError("flat tuning curve between the upper points")
    ratio = (d1 - d2) / (d2 - d3)
    denominator = (v2 - v1) - ratio * (v3 - v2)
    if denominator == 0:
        raise MeasureError("the points lie on a straight line: no hyperbola")
    v0 = ((v2 - v1) * v3 - ratio * (v3 - v2) * v1) / denominator
    if v0 >= v1:
        raise MeasureError(f"pole of the fit at {v0:.3f} V, not below the points")
    c = (d1 - d2) * (v1 - v0) * (v2 - v0) / (v2 - v1)
    if c <= 0:
        raise MeasureError("the delay does not fall with the control voltage")
    d_f = d1 - c / (v1 - v0)
    if d_f < 0:
        raise MeasureError("the fit needs a negative fixed delay: the curve is not a starved-inverter hyperbola")
    return d_f, c, v0


def starved_share(fit, v):
    """Share of the line delay that the starving current sets, at control voltage v."""
    d_f, c, v0 = fit
    starved = c / (v - v0)
    return starved / (d_f + starved)
