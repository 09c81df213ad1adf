#!/usr/bin/env python3
"""Run a command and print the CPU time that it and its children used, in core-minutes."""

import resource
import subprocess
import sys
import time

BUDGET = 200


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
    return status


if __name__ == "__main__":
    sys.exit(main())
