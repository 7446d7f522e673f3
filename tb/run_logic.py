#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": "tt", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}


class BenchError(Exception):
    pass


def parameter_file(corner):
    generated = ROOT / "model" / "params" / f"{corner}.spice"
    if not generated.is_file():
        raise BenchError(f"no parameter file {generated.relative_to(ROOT)}; make params writes it")
    return generated


def build(folder):
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = [
        "verilator", "--cc", "--exe", "--build", "-j", "1", "-O2", "-Wall",
        "-CFLAGS", "-O2 -std=c++17",
        "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2",
        "--Mdir", str(objects), "-o", "logic_bench",
        str(ROOT / "rtl" / "dll_ctrl.sv"), str(ROOT / "tb" / "logic_bench.cpp"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError("the Verilator build failed")
    return objects / "logic_bench"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    files = {key: parameter_file(corner) for key, corner in CORNERS.items()}
    for key, path in files.items():
        print(f"parameters {key}: {path.relative_to(ROOT)}")
    program = build(folder)

    arguments = [str(program)]
    for key, path in files.items():
        arguments += [f"--{key}", str(path)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or "\nfailures = " not in "\n" + result.stdout:
        raise BenchError("the bench did not finish")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
