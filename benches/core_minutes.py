#!/usr/bin/env python3
"""Run a command and print the CPU time that it and its children used, in core-minutes.

A run over the budget fails unless signoff/pending lists it as ci_core_minutes.
"""

import resource
import subprocess
import sys
import time
from pathlib import Path

BUDGET = 200
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
ROW = "ci_core_minutes"


def listed():
    rows = [line.split() for line in PENDING.read_text().splitlines()]
    return any(row and row[0] == ROW for row in rows)


def main():
    if len(sys.argv) < 3:
        print("usage: core_minutes.py LABEL COMMAND...", file=sys.stderr)
        return 2
    label, command = sys.argv[1], sys.argv[2:]
    start = time.monotonic()
    status = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall = (time.monotonic() - start) / 60
    print(f"{label}: {minutes:.1f} core-minutes of CPU in {wall:.1f} minutes "
          f"(budget {BUDGET} core-minutes)")
    if minutes > BUDGET:
        if not listed():
            print(f"{label}: over the budget of {BUDGET} core-minutes, and {ROW} is not "
                  "in signoff/pending")
            return status or 1
        print(f"{label}: over the budget, listed in signoff/pending as {ROW}")
    elif listed():
        print(f"{label}: within the budget, so the pending row {ROW} can go")
    return status


if __name__ == "__main__":
    sys.exit(main())
