#!/usr/bin/env python3
"""Run time of each sign-off check, from a finished run's folder."""
import json
import os
import sys


def fail(msg):
    print(f"signoff_times: {msg}", file=sys.stderr)
    sys.exit(1)


def runs_under(folder):
    """Seconds of each simulator run under folder: its log's last write less its command file's."""
    out = []
    for here, _, files in sorted(os.walk(folder)):
        # a fault's own folder logs its whole re-run, which the runs beneath it already count
        if "run.log.cmd" not in files or "run.sp" not in files:
            continue
        if "run.log" not in files:
            fail(f"{here}: a run started and wrote no log")
        start = os.stat(os.path.join(here, "run.log.cmd")).st_mtime
        end = os.stat(os.path.join(here, "run.log")).st_mtime
        if end < start:
            fail(f"{here}: the log is older than the run's command")
        out.append(end - start)
    return out


def main(argv):
    if len(argv) != 2:
        fail("usage: python3 tests/budget/signoff_times.py BUILD_SIGNOFF_FOLDER")
    top = argv[1]
    path = os.path.join(top, "report.json")
    try:
        with open(path) as f:
            report = json.load(f)
        checks = report["checks"]
        assert isinstance(checks, dict) and checks
    except (OSError, ValueError, KeyError, AssertionError):
        fail(f"{path}: no report with checks")
    total_core = 0.0
    total_runs = 0
    for name, check in checks.items():
        wall = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(wall, (int, float)) or wall < 0:
            fail(f"{path}: check {name} has no run time")
        # a check whose simulator runs are not in their own folders ran as one process
        runs = runs_under(os.path.join(top, name)) if name in ("spec", "faults") else []
        core = sum(runs) if runs else float(wall)
        total_core += core
        total_runs += len(runs)
        print(f"signoff time {name}: {len(runs)} runs, {core:.0f} core-s, wall {wall:.0f} s")
    print(f"signoff time all: {total_runs} runs, {total_core / 60:.1f} core-min")


if __name__ == "__main__":
    main(sys.argv)
