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


def worst_of_lines(figures, key, pick):
    """The worse of both lines' figure under key; pick is min or max."""
    values = [line[key] for line in figures.values() if key in line]
    if len(values) != len(figures) or not values:
        raise MeasureError(f"{key} is missing on a line")
    return pick(values)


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


# LINE TIMING

def edge_chain(tap_edges, start, limit):
    """One edge followed through taps 0..N: the first tap-0 edge at or after start, then on each tap the first edge
    after the tap before, taken only if it follows within limit. Returns the list of times, or None when a tap has
    no such edge."""
    if len(tap_edges) < 2:
        raise MeasureError("need at least two taps")
    first = [moment for moment in tap_edges[0] if moment >= start]
    if not first:
        return None
    chain = [first[0]]
    for edges in tap_edges[1:]:
        later = [moment for moment in edges if moment > chain[-1]]
        if not later or later[0] - chain[-1] > limit:
            return None
        chain.append(later[0])
    return chain


def edge_chains(tap_edges, start, limit):
    """Every complete chain whose tap-0 edge lies at or after start, in order."""
    chains = []
    for launch in tap_edges[0]:
        if launch < start:
            continue
        chain = edge_chain(tap_edges, launch, limit)
        if chain is not None:
            chains.append(chain)
    return chains


def stage_delays(chain):
    return [later - earlier for earlier, later in zip(chain, chain[1:])]


def edges_kept(tap_edges, start, period, count):
    """True when every tap has at least count rising edges after start and none of their gaps departs from the
    period by more than half a period, so no edge was lost or doubled."""
    for edges in tap_edges:
        kept = [moment for moment in edges if moment >= start]
        if len(kept) < count:
            return False
        if any(abs(later - earlier - period) > period / 2 for earlier, later in zip(kept, kept[1:])):
            return False
    return True


def worst_mismatch(first, second):
    """Largest |a - b| over pairs, relative to the mean of the pair; both lists in the same order."""
    if not first or len(first) != len(second):
        raise MeasureError("mismatch needs two lists of the same, non-zero length")
    worst = 0.0
    for a, b in zip(first, second):
        mean = (a + b) / 2
        if mean <= 0:
            raise MeasureError("mismatch of non-positive delays")
        worst = max(worst, abs(a - b) / mean)
    return worst


def spacing_spread(stages):
    """Largest |stage - mean stage| of one edge through the taps."""
    if not stages:
        raise MeasureError("no stages")
    mean = sum(stages) / len(stages)
    return max(abs(stage - mean) for stage in stages)


def edge_limit(points):
    """Longest delay-to-period ratio carried before the first lost edge.

    points holds (ratio, carried) in order of rising delay; the ratio of a point that lost edges may be None, since
    its delay cannot be measured. Fails when the first point already loses edges.
    """
    if not points:
        raise MeasureError("no edge points")
    best = None
    for ratio, carried in points:
        if not carried:
            break
        if ratio is None:
            raise MeasureError("a carried point without a delay")
        best = ratio if best is None else max(best, ratio)
    if best is None:
        raise MeasureError("the line loses edges at the first point")
    return best


# CONTROL LAG

def lag_response(launches, delays, step_time, tau):
    """Share of the final change in each delay, for a state that follows a step at step_time with time constant tau.

    An edge launched at t with delay D sees the state averaged over its own passage from t to t + D.
    """
    shares = []
    for launch, delay in zip(launches, delays):
        begin, end = launch - step_time, launch - step_time + delay
        if end <= 0:
            shares.append(0.0)
            continue
        begin = max(begin, 0.0)
        integral = (end - begin) - tau * (math.exp(-begin / tau) - math.exp(-end / tau))
        shares.append(integral / delay)
    return shares


def lag_fit(launches, delays, step_time):
    """Time constant of the line delay after a control step, least squares over a grid and a golden-section refine.

    Needs edges launched well before and after the step.
    """
    if len(launches) != len(delays) or len(launches) < 4:
        raise MeasureError("lag fit needs at least four edges with their delays")
    if not any(launch + delay < step_time for launch, delay in zip(launches, delays)):
        raise MeasureError("no edge passed the line before the step")
    if not any(launch > step_time for launch in launches):
        raise MeasureError("no edge was launched after the step")
    mean_delay = sum(delays) / len(delays)

    def residual(tau):
        shares = lag_response(launches, delays, step_time, tau)
        count = len(shares)
        sum_x, sum_y = sum(shares), sum(delays)
        sum_xx = sum(x * x for x in shares)
        sum_xy = sum(x * y for x, y in zip(shares, delays))
        determinant = count * sum_xx - sum_x * sum_x
        if determinant <= 0:
            return float("inf"), 0.0
        change = (count * sum_xy - sum_x * sum_y) / determinant
        start = (sum_y - change * sum_x) / count
        error = sum((start + change * x - y) ** 2 for x, y in zip(shares, delays))
        return error, change

    grid = [mean_delay * 1e-3 * 1.25 ** n for n in range(60)]
    errors = [residual(tau)[0] for tau in grid]
    best = min(range(len(grid)), key=errors.__getitem__)
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    tau = (low + high) / 2
    if residual(tau)[1] == 0:
        raise MeasureError("the delay did not move after the step")
    return tau


def lag_settling(launches, delays, step_time, tolerance=0.1):
    """Time from the step until the delay stays within tolerance of its whole change.

    Each delay is stamped at the middle of its passage. The change runs from the mean of the edges that passed
    before the step to the last edge, and the crossing is interpolated in the logarithm of the residual.
    """
    if len(launches) != len(delays) or len(launches) < 4:
        raise MeasureError("settling needs at least four edges with their delays")
    before = [delay for launch, delay in zip(launches, delays) if launch + delay < step_time]
    after = [(launch + delay / 2 - step_time, delay) for launch, delay in zip(launches, delays) if launch > step_time]
    if not before or len(after) < 3:
        raise MeasureError("settling needs edges before the step and three after it")
    initial, final = sum(before) / len(before), after[-1][1]
    change = final - initial
    if change == 0:
        raise MeasureError("the delay did not move after the step")
    residuals = [(stamp, abs((delay - final) / change)) for stamp, delay in after]
    if residuals[-2][1] > tolerance:
        raise MeasureError("the delay has not settled by the end of the run")
    outside = [index for index, (_, share) in enumerate(residuals[:-1]) if share > tolerance]
    if not outside:
        return residuals[0][0]
    index = outside[-1]
    (t1, r1), (t2, r2) = residuals[index], residuals[index + 1]
    if r2 <= 0:
        return t2
    return t1 + (t2 - t1) * math.log(r1 / tolerance) / math.log(r1 / r2)


def settling_time(tau, tolerance=0.1):
    """Time for a first-order lag to come within tolerance of its final value."""
    if tau <= 0 or not 0 < tolerance < 1:
        raise MeasureError("settling needs a positive time constant and a tolerance between 0 and 1")
    return tau * math.log(1 / tolerance)


def control_for_delay(curve, delay):
    """Control voltage at which a falling delay curve reaches delay, linear in log(delay) between points.

    curve holds (vctrl, delay) pairs; beyond the ends the outer segment is extended.
    """
    points = sorted(curve)
    if len(points) < 2:
        raise MeasureError("need two points of the tuning curve")
    if any(later[1] >= earlier[1] for earlier, later in zip(points, points[1:])):
        raise MeasureError("the delay does not fall with the control voltage")
    if delay <= 0:
        raise MeasureError("delay must be positive")
    target = math.log(delay)
    logs = [(v, math.log(d)) for v, d in points]
    for (v1, l1), (v2, l2) in zip(logs, logs[1:]):
        if l2 <= target <= l1:
            break
    else:
        (v1, l1), (v2, l2) = (logs[0], logs[1]) if target > logs[0][1] else (logs[-2], logs[-1])
    return v1 + (target - l1) * (v2 - v1) / (l2 - l1)
