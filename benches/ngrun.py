"""Running ngspice decks for the command benches: one thread a run, one folder a run."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(Exception):
    """A simulation that failed, or printed less than the bench needs."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that signoff asks for, from its SIGNOFF_* variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise RunError(f"not started by signoff: {', '.join(missing)} unset")
    return Corner(
        name=os.environ.get("SIGNOFF_CORNER", "unknown"),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


def write_deck(folder, title, corner, body, includes=()):
    """Write folder/run.sp with the corner's header, the cells, extra includes and the body."""
    folder.mkdir(parents=True, exist_ok=True)
    if not KIT_INIT.is_file():
        raise RunError(f"no ngspice initialisation file at {KIT_INIT}")
    (folder / ".spiceinit").write_text(KIT_INIT.read_text() + "set num_threads=1\n")
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += [f".param vdd={corner.vdd}", body, ".end", ""]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines))
    return deck


@dataclass
class Result:
    figures: dict
    cpu_seconds: float
    log: Path


def start(deck):
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT)
    return process, handle, log


def finish(process, handle, log, needed, may_fail=()):
    """Wait for one ngspice run; its CPU time comes from the kernel's account of that child alone.

    A failed measure is an error unless its name is in may_fail, where the deck has preset a failing value.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode}; see {log}")
    figures = read_log(log.read_text(errors="replace"), needed, may_fail, log)
    return Result(figures, usage.ru_utime + usage.ru_stime, log)


def read_log(text, needed, may_fail=(), log="the log"):
    """Figures printed as 'name = number', after checking the log for any error that voids the run."""
    allowed = tuple(f"Error: measure  {name} " for name in may_fail)
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(allowed):
            continue
        # The first Newton steps of an operating point can overflow the body expression of the kit's poly
        # resistors (brbody); ngspice prints that as an error, falls back to gmin stepping and converges.
        following = lines[number + 1] if number + 1 < len(lines) else ""
        if "out of range for ^" in line and following.strip().startswith("in line b.") and "brbody" in following:
            continue
        for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small", "doAnalyses"):
            if marker in line:
                raise RunError(f"ngspice reported '{line.strip()}'; see {log}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    absent = [name for name in needed if name not in figures]
    if absent:
        raise RunError(f"{log} lacks {', '.join(absent)}")
    return figures


def run_all(decks_and_needs, may_fail=()):
    """Run decks side by side, each ngspice on one thread, and wait for all of them."""
    started = [(start(deck), needed) for deck, needed in decks_and_needs]
    results, failures = [], []
    for (process, handle, log), needed in started:
        try:
            results.append(finish(process, handle, log, needed, may_fail))
        except RunError as error:
            failures.append(str(error))
            results.append(None)
    if failures:
        raise RunError("; ".join(failures))
    return results


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
