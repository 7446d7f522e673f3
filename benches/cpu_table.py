#!/usr/bin/env python3
"""CPU time of each bench run under a sign-off folder, from the cpu_s line every bench prints."""
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


def bench_cpu(log):
    """The CPU seconds a bench's command.log reports, or None when it reports none."""
    found = CPU_LINE.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def table(root):
    root = Path(root)
    rows = []
    for log in sorted(root.rglob("command.log")):
        rows.append((str(log.parent.relative_to(root)), bench_cpu(log)))
    return rows


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_dir():
        print("usage: cpu_table.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    rows = table(sys.argv[1])
    if not rows:
        print(f"cpu: no bench runs under {sys.argv[1]}", file=sys.stderr)
        return 1
    total = 0.0
    for run, cpu in rows:
        if cpu is None:
            print(f"cpu  {'not printed':>10}  {run}")
        else:
            total += cpu
            print(f"cpu  {cpu:10.1f}  {run}")
    print(f"cpu  {total:10.1f}  all runs above, seconds of ngspice, Verilator and Python as each bench counts them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
