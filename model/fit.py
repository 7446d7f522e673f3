import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402

LINES = ("fast", "slow")
CODES = range(8)


# TABLES

def interpolate(points, x):
    """Linear interpolation in (x, y) points sorted by x, held beyond the ends."""
    if not points:
        raise MeasureError("no points to interpolate")
    if x <= points[0][0]:
        return points[0][1]
    if x >= points[-1][0]:
        return points[-1][1]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 <= x <= x2:
            return y1 + (x - x1) * (y2 - y1) / (x2 - x1)
    raise MeasureError(f"points not sorted around {x}")


def voltage_for_delay(table, delay):
    """vctrl at which a falling tuning table reaches delay, or None beyond its ends."""
    for (v1, d1), (v2, d2) in zip(table, table[1:]):
        if (d1 - delay) * (d2 - delay) <= 0 and d1 != d2:
            return v1 + (delay - d1) * (v2 - v1) / (d2 - d1)
    return None


def slope(table, voltage):
    """K_DL = -dD/dvctrl at voltage, from the table segment that holds it."""
    for (v1, d1), (v2, d2) in zip(table, table[1:]):
        if v1 <= voltage <= v2:
            return -(d2 - d1) / (v2 - v1)
    raise MeasureError(f"{voltage:.3f} V is outside the tuning table")


def check_table(table, name):
    """A tuning table must rise in vctrl and hold positive delays. It may be flat, or even rise a little, where
    the line is fully starved."""
    if len(table) < 3:
        raise MeasureError(f"the {name} tuning table has {len(table)} points")
    for (v1, d1), (v2, d2) in zip(table, table[1:]):
        if v2 <= v1:
            raise MeasureError(f"the {name} tuning table is not sorted at {v1:.3f} V")
    if any(delay <= 0 for _, delay in table):
        raise MeasureError(f"the {name} tuning table holds a delay that is not positive")


# EDGES AND DELAYS

def paired_delays(clk0, clk8, start, end, guess, acceptance=0.45):
    """(launch, CLK8 - CLK0) of each edge launched in [start, end) that reaches CLK8 before end.

    Each CLK0 edge is paired with the CLK8 edge nearest to its launch plus the last delay found, within acceptance
    times the spacing of CLK0 edges. guess, a delay or a function of the launch time, is used for the first edge and
    after an edge with no partner, which is left out: a line that has lost edges for a while must not be paired
    with the edge of the next launch when it resumes.
    """
    expect = guess if callable(guess) else (lambda launch: guess)
    launches = [moment for moment in clk0 if start <= moment < end]
    found, delay = [], None
    for index, launch in enumerate(launches):
        if delay is None:
            delay = expect(launch)
        spacing = launches[index + 1] - launch if index + 1 < len(launches) else (
            launch - launches[index - 1] if index else delay)
        expected = launch + delay
        nearest = min(clk8, key=lambda moment: abs(moment - expected), default=None)
        if nearest is None or abs(nearest - expected) > acceptance * spacing or nearest >= end:
            delay = None
            continue
        delay = nearest - launch
        found.append((launch, delay))
    return found


def launch_latency(references, clk0, period):
    """Median delay from each reference edge to the first CLK0 edge after it, which must come within a period."""
    delays = []
    for reference in references:
        later = [moment - reference for moment in clk0 if reference < moment < reference + period]
        if not later:
            raise MeasureError("a reference edge gave no CLK0 edge within a period")
        delays.append(later[0])
    delays.sort()
    return delays[len(delays) // 2]


def chirp_edge_loss(clk8, cycles, guess):
    """Largest D/T carried before the first missing CLK8 edge, as (ratio, lost), from (launch, period, part)
    of each cycle, 'rest' cycles first and then 'chirp' ones of shrinking period.

    Each launch is paired with the CLK8 edge nearest to it plus the last delay found (guess at first). When no edge
    went missing the ratio is the largest reached, a lower bound.
    """
    if not any(part == "rest" for _, _, part in cycles):
        raise MeasureError("no rest cycles before the chirp")
    if not clk8:
        raise MeasureError("no CLK8 edge")
    delay, best, settled = guess, 0.0, False
    for launch, period, part in cycles:
        expected = launch + delay
        nearest = min(clk8, key=lambda moment: abs(moment - expected))
        if abs(nearest - expected) > 0.3 * period:
            # The rest cycles let the line recover from the chirp before; only the last one must pass.
            if part == "rest":
                delay, settled = guess, False
                continue
            if not settled:
                raise MeasureError("the line did not carry the last cycle before the chirp")
            return best, True
        settled = True
        delay = nearest - launch
        if part == "chirp":
            best = max(best, delay / period)
    return best, False


def lag_constant(points):
    """Time constant of D after a vctrl step, from (time since the step, delay) of edges launched after it.

    D(t) = a + b exp(-t / tau): tau is scanned on a log grid and a, b come from least squares at each tau.
    """
    points = [(moment, delay) for moment, delay in points if moment >= 0]
    if len(points) < 4:
        raise MeasureError(f"the lag fit needs four edges after the step, has {len(points)}")
    best = None
    for index in range(400):
        tau = 20e-12 * 10 ** (index / 100)
        basis = [math.exp(-moment / tau) for moment, _ in points]
        count = len(points)
        sum_b, sum_bb = sum(basis), sum(value * value for value in basis)
        sum_d = sum(delay for _, delay in points)
        sum_bd = sum(value * delay for value, (_, delay) in zip(basis, points))
        determinant = count * sum_bb - sum_b * sum_b
        if determinant <= 0:
            continue
        b = (count * sum_bd - sum_b * sum_d) / determinant
        a = (sum_d - b * sum_b) / count
        error = sum((a + b * value - delay) ** 2 for value, (_, delay) in zip(basis, points))
        if best is None or error < best[0]:
            best = (error, tau)
    if best is None:
        raise MeasureError("the lag fit found no time constant")
    return best[1]


def settled_delay(points, tau):
    """Final value a of D(t) = a + b exp(-t / tau) through (time since the step, delay) points, tau known.

    A single point is returned as it is.
    """
    if not points:
        raise MeasureError("no edges to settle")
    if len(points) == 1:
        return points[0][1]
    basis = [math.exp(-moment / tau) for moment, _ in points]
    count = len(points)
    sum_b, sum_bb = sum(basis), sum(value * value for value in basis)
    sum_d = sum(delay for _, delay in points)
    sum_bd = sum(value * delay for value, (_, delay) in zip(basis, points))
    determinant = count * sum_bb - sum_b * sum_b
    if determinant <= 0:
        raise MeasureError("the edges of a level do not fix its settled delay")
    b = (count * sum_bd - sum_b * sum_d) / determinant
    return (sum_d - b * sum_b) / count


def ramp_lag(down, up, voltage, rate):
    """Lag of D behind vctrl from a downward and an upward ramp, at the delay the ramps pass near voltage.

    Each branch is (vctrl, D) sorted by vctrl. The upward ramp reaches a delay rate * lag later in vctrl than the
    settled curve, the downward one as much earlier.
    """
    delay = (interpolate(down, voltage) + interpolate(up, voltage)) / 2
    falling_down = [(d, v) for v, d in down]
    falling_up = [(d, v) for v, d in up]
    v_down = interpolate(sorted(falling_down), delay)
    v_up = interpolate(sorted(falling_up), delay)
    if v_up <= v_down:
        raise MeasureError("the upward ramp does not lag the downward one: no lag to fit")
    return (v_up - v_down) / 2 / rate


def cascade_step(moment, short, long):
    """Unit step response of two first-order lags in series, at a time after the step."""
    if moment <= 0:
        return 0.0
    if abs(long - short) < 1e-3 * long:
        return 1 - (1 + moment / long) * math.exp(-moment / long)
    return 1 - (long * math.exp(-moment / long) - short * math.exp(-moment / short)) / (long - short)


CASCADE_SHORT = [10e-12 * 1.3 ** index for index in range(21)]
CASCADE_LONG = [100e-12 * 1.2 ** index for index in range(29)]
CASCADE_STEP = 10e-12


def sampled(drive, first, last):
    """Levels of a drive of (time, level) points every CASCADE_STEP from first to last, taken mid-step."""
    levels, index, moment = [], 0, first
    while moment <= last:
        middle = moment + CASCADE_STEP / 2
        while index + 1 < len(drive) and drive[index + 1][0] < middle:
            index += 1
        if middle <= drive[0][0] or index + 1 >= len(drive):
            levels.append(drive[0][1] if middle <= drive[0][0] else drive[-1][1])
        else:
            (t1, v1), (t2, v2) = drive[index], drive[index + 1]
            levels.append(v1 + (middle - t1) * (v2 - v1) / (t2 - t1))
        moment += CASCADE_STEP
    return levels


def cascade_drive(levels, first, moments, short, long):
    """Response of two lags in series to a drive sampled every CASCADE_STEP from first, at each of the moments.

    The lags start settled at the first level, which also holds before first.
    """
    decay_short, decay_long = math.exp(-CASCADE_STEP / short), math.exp(-CASCADE_STEP / long)
    inner = outer = levels[0]
    trace = [outer]
    for level in levels:
        inner = level + (inner - level) * decay_short
        outer = inner + (outer - inner) * decay_long
        trace.append(outer)
    return [trace[max(0, min(len(trace) - 1, int((moment - first) / CASCADE_STEP)))] for moment in moments]


READ_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)


def cascade_lag(edges, drive, before):
    """Two lags in series (short, long), the settled delay after a change of vctrl, and the point of an edge's flight
    at which it reads the line, from (launch, delay) of the edges around the change, the change as (time, level)
    points rising from 0 to 1, and the delay settled before it.

    An edge's delay is the line's delay at its launch plus a fraction of its flight, READ_FRACTIONS being tried.
    Each pair of lags is scanned on log grids, and the settled delay comes from least squares at each pair.
    """
    start = next((moment for moment, level in drive if level > 0), None)
    if start is None or drive[0][1] != 0:
        raise MeasureError("the lag fit needs a drive that rises from 0")
    if sum(1 for launch, _ in edges if launch > start) < 6:
        raise MeasureError("the lag fit needs six edges after the step")
    first = drive[0][0]
    levels = sampled(drive, first, max(launch + delay for launch, delay in edges))

    def trial(short, long, fraction):
        moments = [(launch + fraction * delay, delay - before) for launch, delay in edges]
        basis = cascade_drive(levels, first, [moment for moment, _ in moments], short, long)
        norm = sum(value * value for value in basis)
        if norm <= 0:
            return None
        size = sum(value * change for value, (_, change) in zip(basis, moments)) / norm
        return sum((size * value - change) ** 2 for value, (_, change) in zip(basis, moments)), short, long, \
            before + size, fraction

    # A coarse scan, then a finer one around its best pair of lags at each reading point.
    found = [trial(short, long, fraction) for fraction in READ_FRACTIONS
             for short in CASCADE_SHORT for long in CASCADE_LONG if long >= short]
    found = [result for result in found if result is not None]
    if not found:
        raise MeasureError("the lag fit found no step")
    for fraction in READ_FRACTIONS:
        _, short, long, _, _ = min((result for result in found if result[4] == fraction), key=lambda result: result[0])
        found += [result for result in (trial(short * 1.3 ** (index / 4), long * 1.2 ** (other / 4), fraction)
                                         for index in range(-4, 5) for other in range(-4, 5)
                                         if long * 1.2 ** (other / 4) >= short * 1.3 ** (index / 4)) if result]
    best = min(found, key=lambda result: result[0])
    if best[3] == before:
        raise MeasureError("the lag fit found no step")
    return best[1:]


def voltage_time(points, voltage, begin, end):
    """First time in [begin, end] at which a (time, value) waveform passes voltage, or None."""
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t2 < begin or t1 > end:
            continue
        if (v1 - voltage) * (v2 - voltage) <= 0 and v1 != v2:
            return t1 + (voltage - v1) * (t2 - t1) / (v2 - v1)
    return None


# WAVEFORM FIGURES

def first_order_time(time, value, target):
    """Time for value to close all but 1/e of its distance to target, from the start of the run."""
    distance = target - value[0]
    if distance == 0:
        raise MeasureError("the waveform starts at its target")
    for moment, level in zip(time, value):
        if (target - level) / distance <= math.exp(-1):
            return moment - time[0]
    raise MeasureError("the waveform never came within 1/e of its target")


def dip_and_recovery(time, value, step_at):
    """Dip of vreg after a load step (positive when vreg falls) and its 1/e recovery time.

    Both are taken against vreg at the end of the run.
    """
    final = value[-1]
    after = [(moment, level) for moment, level in zip(time, value) if moment >= step_at]
    if len(after) < 3:
        raise MeasureError("no waveform after the load step")
    extreme_time, extreme = max(after, key=lambda point: abs(point[1] - final))
    dip = final - extreme
    if dip == 0:
        return 0.0, 0.0
    recovered = extreme_time
    for moment, level in after:
        if abs(level - final) > abs(dip) * math.exp(-1):
            recovered = moment
    return dip, recovered - step_at


def charge_law(levels):
    """Charge of one cycle against the phase error, from (error, charge) levels: sorted by error, with the error
    of zero charge and the slope of the segment that holds it.

    The charge must run from negative at the earliest error to positive at the latest. A law that crosses zero
    more than once settles the loop at the rising crossing nearest to zero error, which is the one returned.
    """
    law = sorted(levels)
    if len(law) < 4 or len({error for error, _ in law}) != len(law):
        raise MeasureError(f"the charge law needs four distinct errors, has {len(law)} levels")
    if not law[0][1] < 0 < law[-1][1]:
        raise MeasureError("the PFD charge does not run from DN at the earliest error to UP at the latest")
    crossings = [(zero_crossing(e1, q1, e2, q2), (q2 - q1) / (e2 - e1))
                 for (e1, q1), (e2, q2) in zip(law, law[1:]) if q1 < 0 <= q2]
    offset, current = min(crossings, key=lambda crossing: abs(crossing[0]))
    return law, offset, current


def zero_crossing(x1, y1, x2, y2):
    """x where the line through two points crosses zero."""
    if y1 == y2:
        raise MeasureError("no zero crossing between equal values")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def largest_dip(steps):
    """The (dip, recovery) of steps with the largest dip either way, and the longest recovery of all."""
    if not steps:
        raise MeasureError("no regulator steps")
    return max(steps, key=lambda step: abs(step[0]))[0], max(step[1] for step in steps)


# LOOP FIGURES

def loop_gain(kdl, current, capacitance):
    """a = K_DL * I_cp / C_loop."""
    return kdl * current / capacitance


def ref_over_pole(gain):
    """f_ref / f_pole = 2 pi / |ln(1 - a)| of the sampled loop's pole z = 1 - a.

    For 0 < a < 1 this is -2 pi / ln(1 - a). Above a = 1 the pole sits on the negative real axis and the error
    changes sign every cycle, so the pole lies at half the reference or beyond and the ratio is 2 at most.
    """
    if not gain > 0:
        raise MeasureError(f"loop gain {gain:.3f} gives no pole: the loop does not pull toward lock")
    if gain == 1:
        return 0.0
    return 2 * math.pi / abs(cmath.log(1 - gain))


# PARAMETER FILE

def parameter_names(params):
    names = []
    for line in LINES:
        count = int(params[f"tune_{line}_n"])
        names.append(f"tune_{line}_n")
        for index in range(count):
            names += [f"tune_{line}_v{index}", f"tune_{line}_d{index}"]
    for line in LINES:
        names += [f"lag_{line}", f"edge_loss_{line}_45", f"edge_loss_{line}_55", f"vreg_gain_{line}"]
    names += [f"lag_{line}_short" for line in LINES] + [f"lag_{line}_read" for line in LINES] + ["observer_skew"]
    names += [f"pump_up_{code}" for code in CODES] + [f"pump_dn_{code}" for code in CODES]
    names += ["pump_top", "pump_bottom", "c_loop", "phase_offset", "v_lo", "v_hi", "v_hyst", "vmid", "reset_tau",
              "window", "late7_ratio", "late3_ratio", "kick_watchdog", "reg_switch_dip", "reg_resume_dip", "reg_tau",
              "kick_short"]
    names += [f"kick_loss_{code}" for code in CODES]
    names += [f"pfd_current_{code}" for code in CODES] + [f"pfd_offset_{code}" for code in CODES]
    if "pfd_n" in params:
        count = int(params["pfd_n"])
        names += ["pfd_n"] + [f"pfd_e{index}" for index in range(count)]
        names += [f"pfd_q_{code}_{index}" for code in CODES for index in range(count)]
    return names


def write_params(path, params, comments):
    lines = [f"* {comment}" for comment in comments]
    for name in parameter_names(params):
        value = params[name]
        text = str(int(value)) if name.endswith("_n") else f"{value:.6g}"
        lines.append(f".param {name} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")


PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_params(path):
    """Parameters of a model file: '.param name = value' lines and '*' comments, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a '.param name = value' line")
        try:
            params[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
    for name in [f"tune_{line}_n" for line in LINES] + ["pfd_n"]:
        if name not in params:
            raise MeasureError(f"{path}: no {name}")
    missing = [name for name in parameter_names(params) if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params


def tuning_table(params, line):
    count = int(params[f"tune_{line}_n"])
    return [(params[f"tune_{line}_v{index}"], params[f"tune_{line}_d{index}"]) for index in range(count)]


def charge_table(params, code):
    """(error at the PFD, charge of one cycle) of the PFD and pump at a code, from a parameter file."""
    count = int(params["pfd_n"])
    return [(params[f"pfd_e{index}"], params[f"pfd_q_{code}_{index}"]) for index in range(count)]


def pump_end(points, nominal, vmid, side):
    """vctrl where a pump current first falls to half of nominal, going up from VMID ('top') or down from it
    ('bottom'), from (vctrl, current) points, or the end of the points when it never does."""
    half = nominal / 2
    if side == "top":
        path = sorted(point for point in points if point[0] >= vmid)
    elif side == "bottom":
        path = sorted((point for point in points if point[0] <= vmid), reverse=True)
    else:
        raise MeasureError(f"side must be top or bottom, not {side}")
    if not path or path[0][1] < half:
        raise MeasureError(f"the pump current is under half its value at VMID already ({side})")
    for (v1, i1), (v2, i2) in zip(path, path[1:]):
        if i2 < half <= i1:
            return v1 + (half - i1) * (v2 - v1) / (i2 - i1)
    return path[-1][0]


def branch_currents(measured):
    """Current at every code from codes 0, 1, 3 and 7, with a base branch and binary branches that add."""
    if set(measured) != {0, 1, 3, 7}:
        raise MeasureError(f"branch currents need codes 0, 1, 3 and 7, not {sorted(measured)}")
    base = measured[0]
    weights = [measured[1] - measured[0], measured[3] - measured[1], measured[7] - measured[3]]
    return {code: base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in CODES}


def window_edge(inside, outside):
    """Edge of the lock window, halfway between the largest offset inside and the smallest outside beyond it."""
    if not inside or not outside:
        raise MeasureError("the window ramp did not cross the window edge")
    largest = max(inside)
    beyond = [offset for offset in outside if offset > largest]
    if not beyond:
        raise MeasureError("in_win was high again after it first fell")
    return (largest + min(beyond)) / 2
