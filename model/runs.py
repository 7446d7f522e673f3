import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ngrun  # noqa: E402

import fit  # noqa: E402

MODEL = ROOT / "model" / "dll_model.spice"
WRAPPER = ROOT / "model" / "dll_ctrl_cosim.sv"
LOGIC = ROOT / "rtl" / "dll_ctrl.sv"
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
WORKERS = 2

# REGISTERS
CONTROL, REGULATOR_WAIT, STATE = 0, 5, 7
REGULATE = 2
ENABLE, CALIBRATE, FORCE_LINE, FAST_LINE, WARM_START = 1, 2, 4, 8, 16

# The model does not simulate the regulator's start, so the sequencer's regulator wait is cut to one unit of 8
# ticks. Lock time is taken from the end of that wait.
SHORT_WAIT = 1
HOLD_AFTER_LOCK = 100e-9

# Shape of the model's reference (see dll_model.spice): the tanh steepness, about 40 ps edges at 800 MHz.
STEEP = 12


@dataclass
class Run:
    name: str
    period: float
    duty: float = 0.5
    vstart: float = 1.0
    line: str = "fast"
    logic: bool = True
    warm: bool = False
    forced: bool = False
    stop: float = 5e-6
    code: int = 0
    kick_at: float = None
    enable_at: float = 0.0
    waves: bool = False
    state_from: float = 0.0
    reset_from: float = 0.0
    figures: dict = field(default_factory=dict)


# BUILD

def build_logic(folder):
    """dll_ctrl behind its d_cosim wrapper, compiled by Verilator into folder; returns the library and CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in (WRAPPER, LOGIC):
        if not source.is_file():
            raise ngrun.RunError(f"no {source}")
    before = _children_cpu()
    # vlnggen runs Verilator and builds the objects; the library is linked here, under a name of our own.
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--top-module", "dll_ctrl_cosim", str(WRAPPER), str(LOGIC)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    objects = folder / "_obj_dir"
    archive = objects / "Vlng__ALL.a"
    if result.returncode != 0 or not archive.is_file():
        raise ngrun.RunError(f"Verilator build failed; see {folder / 'vlnggen.log'}")
    library = folder / "dll_ctrl_cosim.so"
    link = ["g++", "--shared", str(objects / "verilator_shim.o"), str(objects / "verilated.o"),
            str(objects / "verilated_threads.o"), str(archive), "-pthread", "-lpthread", "-o", str(library)]
    result = subprocess.run(link, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ngrun.RunError(f"linking the logic failed: {result.stderr.strip()}")
    return library, _children_cpu() - before


def _children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# DECKS

def tuning_function(params, line):
    """The tuning table as a literal pwl, which ngspice needs, in nanoseconds, held beyond its ends."""
    table = fit.tuning_table(params, line)
    points = ", ".join(f"{voltage:.6g},{delay * 1e9:.6g}" for voltage, delay in table)
    return (f".func tune_{line}(v) {{pwl(max({table[0][0]:.6g}, min({table[-1][0]:.6g}, v)), {points})}}")


def charge_functions(params):
    """pfd_charge(c, e) in fC for an error of e ps, as literal pwl tables by code, which ngspice needs.

    Beyond the measured errors the charge grows at the DC current of the side that is on.
    """
    lines = []
    for code in fit.CODES:
        law = fit.charge_table(params, code)
        first, last = law[0][0] * 1e12, law[-1][0] * 1e12
        points = ", ".join(f"{error * 1e12:.6g},{charge * 1e15:.6g}" for error, charge in law)
        lines.append(f".func pfd_q{code}(e) {{pwl(max({first:.6g}, min({last:.6g}, e)), {points})"
                     f" + max(0, e - {last:.6g})*{params[f'pump_up_{code}'] * 1e3:.6g}"
                     f" - max(0, {first:.6g} - e)*{params[f'pump_dn_{code}'] * 1e3:.6g}}}")
    terms = " + ".join(f"max(0, 1 - abs(c - {code}))*pfd_q{code}(e)" for code in fit.CODES)
    lines.append(f".func pfd_charge(c, e) {{{terms}}}")
    return "\n".join(lines)


def ref_area(period, duty, steps=4000):
    """Integral over one cycle of the model's smooth reference level, for the PFD's charge of each cycle."""
    total = 0.0
    for index in range(steps):
        moment = (index + 0.5) / steps * period
        level = 0.5 + 0.5 * math.tanh(STEEP * (math.cos(2 * math.pi * (moment - duty * period / 2) / period)
                                                - math.cos(math.pi * duty)))
        total += level * period / steps
    return total


def register_file(run, clock_edges):
    """d_source vectors: reset for two logic ticks, then the control register with enable clear, the regulator wait
    and the control register with enable set.

    Each write is set up at a falling edge of clk_div and taken at the rising edge after it. The sequencer leaves OFF
    on its own as soon as reset ends and takes the forced line only on leaving OFF, so the first write stops it and
    the last one starts it again with the run's bits.
    """
    control = ENABLE | CALIBRATE
    if run.warm:
        control |= WARM_START
    if run.forced:
        control |= FORCE_LINE | (FAST_LINE if run.line == "fast" else 0)
    writes = [(CONTROL, control & ~ENABLE), (REGULATOR_WAIT, SHORT_WAIT), (CONTROL, control)]
    rows = [(0.0, 0, 0, 0, 0), (clock_edges(2) - 4 * run.period, 1, 0, 0, 0)]
    # The logic leaves reset two ticks after rst_n through its synchroniser.
    tick = 5
    # vctrl_rst follows the warm-start bit from the tick after the first write is taken.
    run.reset_from = clock_edges(tick + 2)
    for address, value in writes:
        rows.append((clock_edges(tick) + 4 * run.period, 1, 1, address, value))
        tick += 1
    # The read port then shows the sequencer's state, which tells when the regulator wait ends.
    rows.append((clock_edges(tick) + 4 * run.period, 1, 0, STATE, 0))
    run.state_from = clock_edges(tick + 1)
    lines = []
    for moment, reset, write, address, value in rows:
        bits = [reset, write] + [address >> bit & 1 for bit in (2, 1, 0)] + [value >> bit & 1 for bit in range(7, -1, -1)]
        lines.append(f"{moment:.6g} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


def held_file(run):
    """d_source vectors of held controls: the line, the code, aflc_en from enable_at, and the kick request for
    eight cycles."""
    def row(moment):
        enable = int(moment >= run.enable_at)
        kick = int(run.kick_at is not None and run.kick_at <= moment < run.kick_at + 8 * run.period)
        bits = [int(run.line == "fast")] + [run.code >> bit & 1 for bit in (2, 1, 0)] + [0, enable, kick, 0]
        return f"{moment:.6g} " + " ".join(f"{bit}s" for bit in bits)
    moments = {0.0, run.enable_at}
    if run.kick_at is not None:
        moments |= {run.kick_at, run.kick_at + 8 * run.period}
    return "\n".join(row(moment) for moment in sorted(moments)) + "\n"


def deck(run, params_file, params, library, folder, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    start_delay = fit.interpolate(fit.tuning_table(params, run.line), run.vstart) * 1e9
    if run.logic:
        # clk_div rises with every eighth reference edge, the first at 0 s.
        (folder / "registers.txt").write_text(register_file(run, lambda tick: tick * 8 * run.period))
        controls = f"""
* DLL_CTRL, CO-SIMULATED
aregisters [rst_n reg_we a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] registers
.model registers d_source(input_file="registers.txt")
actrl [clk_div rst_n reg_we a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 cmp_hi cmp_lo in_win late7 late3 upper under edge_clk]
+ [r7 r6 r5 r4 r3 r2 r1 r0 bias_en ldo_en aflc_en sel_fast code2 code1 code0 vctrl_rst kick flag_clr
+ locked lock_lost cal_fail range_fail] dll_ctrl
.model dll_ctrl d_cosim(simulation="{library}")
astatus [locked cal_fail range_fail lock_lost r3 r2 r1 r0] [locked_a cal_fail_a range_fail_a lock_lost_a
+ state3 state2 state1 state0] level_out
bstate state 0 v = 8*v(state3) + 4*v(state2) + 2*v(state1) + v(state0)
"""
        stop_rule = "stop when v(locked_a) > 0.5"
    else:
        (folder / "held.txt").write_text(held_file(run))
        controls = """
* CONTROLS HELD
aheld [sel_fast code2 code1 code0 vctrl_rst aflc_en kick flag_clr] held
.model held d_source(input_file="held.txt")
"""
        stop_rule = ""
    probes = "v(d) v(vctrl) v(code) v(sel) v(dvreg)" if run.waves else ""
    text = f"""model run {run.name}
.include {params_file}
.param period={run.period:.6g} duty={run.duty:.4g} steep={STEEP} ref_area={ref_area(run.period, run.duty):.6g}
.param reset_from={run.reset_from if run.logic and run.warm else 0:.6g}
{tuning_function(params, "fast")}
{tuning_function(params, "slow")}
{charge_functions(params)}
.include {MODEL}
{controls}
{chr(10).join(extra)}
.ic v(vctrl)={run.vstart:.5f} v(d)={start_delay:.6g} v(d_first)={start_delay:.6g} v(dvreg)=0

.control
option method=trap
{stop_rule}
tran 10p {run.stop:.6g} 0 {run.period / 4:.6g}
let last = length(time) - 1
let t_end = time[last]
{"" if not run.logic else f'''if v(locked_a)[last] > 0.5
  delete all
  let hold = t_end + {HOLD_AFTER_LOCK:.6g}
  stop when time > $&hold
  resume
end
let last = length(time) - 1
let t_end = time[last]'''}
let points = length(time)
echo "points = $&points"
echo "t_end = $&t_end"
let d_end = v(d)[last]*1e-9
echo "d_end = $&d_end"
let vctrl_end = v(vctrl)[last]
echo "vctrl_end = $&vctrl_end"
let code_end = v(code)[last]
echo "code_end = $&code_end"
let sel_end = v(sel)[last]
echo "sel_end = $&sel_end"
{"" if not run.logic else f'''let locked_end = v(locked_a)[last]
echo "locked_end = $&locked_end"
let cal_fail_end = v(cal_fail_a)[last]
echo "cal_fail_end = $&cal_fail_end"
let range_fail_end = v(range_fail_a)[last]
echo "range_fail_end = $&range_fail_end"
let t_lock = -1
meas tran t_lock when v(locked_a)=0.5 rise=1
echo "t_lock = $&t_lock"
let t_reset = -1
meas tran t_reset when v(state)={REGULATE + 0.5} rise=1 td={run.state_from:.6g}
echo "t_reset = $&t_reset"
let t_switch = -1
meas tran t_switch when v(sel)=0.5 cross=2
echo "t_switch = $&t_switch"'''}
{"" if not probes else f'''set wr_singlescale
set wr_vecnames
wrdata wave.txt {probes}'''}
.endc
.end
"""
    path = folder / "run.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return path


def finish(process, handle, log, needed):
    """Wait for one model run and read its figures.

    A run that stops at the lock flag and resumes for the hold prints 'doAnalyses: pause requested', which is no
    error here; every other error line still voids the run.
    """
    _, status, usage = os.wait4(process.pid, 0)
    handle.close()
    if os.waitstatus_to_exitcode(status) != 0:
        raise ngrun.RunError(f"ngspice exited with {os.waitstatus_to_exitcode(status)}; see {log}")
    text = "\n".join(line for line in log.read_text(errors="replace").splitlines()
                     if line.strip() != "doAnalyses: pause requested")
    return ngrun.read_log(text, needed, MAY_FAIL, log), usage.ru_utime + usage.ru_stime


NEEDED = ["points", "t_end", "d_end", "vctrl_end", "code_end", "sel_end"]
NEEDED_LOGIC = NEEDED + ["locked_end", "cal_fail_end", "range_fail_end", "t_lock", "t_reset", "t_switch"]
MAY_FAIL = ["t_lock", "t_reset", "t_switch"]


def run_all(runs, params_file, params, library, folder, extra=()):
    """Run every model run, WORKERS at a time; each gets its figures, and any failure raises at the end.

    extra holds deck lines added to every run, such as a bench source.
    """
    def one(run):
        path = deck(run, params_file, params, library, folder / run.name, extra)
        process, handle, log = ngrun.start(path)
        try:
            figures, cpu = finish(process, handle, log, NEEDED_LOGIC if run.logic else NEEDED)
        except ngrun.RunError as error:
            return error
        run.figures = dict(figures, cpu=cpu)
        return figures

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, runs))
    failures = [str(result) for result in results if isinstance(result, Exception)]
    if failures:
        raise ngrun.RunError("; ".join(failures))
    return results


# VERDICTS

def good_lock(run, params):
    """True when a run ended locked on the reference's own period, with no calibration or range failure."""
    figures = run.figures
    if figures["locked_end"] < 0.5 or figures["cal_fail_end"] > 0.5 or figures["range_fail_end"] > 0.5:
        return False
    return abs(figures["d_end"] - run.period) < params["window"]


def pole(run, params):
    """f_ref / f_pole of the model's loop where a run ended, a = K_DL * pfd_current(code) / C_loop, the gain, the line
    and the code. A gain above 1 overshoots every cycle, and its ratio is 2 or less."""
    figures = run.figures
    line = "fast" if figures["sel_end"] > 0.5 else "slow"
    code = round(figures["code_end"])
    kdl = fit.slope(fit.tuning_table(params, line), figures["vctrl_end"])
    gain = fit.loop_gain(kdl, params[f"pfd_current_{code}"], params["c_loop"])
    return fit.ref_over_pole(gain), gain, line, code


def read_wave(run, folder):
    return measure.read_table(folder / run.name / "wave.txt")
