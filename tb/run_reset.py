#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    program.unlink(missing_ok=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb" / "reset_test.sv"), str(ROOT / "rtl" / "dll_ctrl.sv")],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        raise RuntimeError("the Icarus build failed")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0 or not re.search(r"^unknown_outputs = \d+$", run.stdout, re.MULTILINE):
        raise RuntimeError("the reset test did not finish")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
