"""Wall minutes spent by each bench of a sign-off run, from the command and log files that it leaves.

Every tool run that signoff starts writes NAME.cmd when it is launched and NAME when it ends, so
the time between the two is that run's wall time. ngspice runs on one thread and signoff starts no
more runs than cores, so a simulation's wall time is close to its CPU time, but not the same: GNU
time's total of .ci/run is the CPU figure.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    """Minutes of every finished tool run under folder, grouped by bench (or by check outside spec/)."""
    groups = defaultdict(lambda: [0, 0.0])
    for command in sorted(Path(folder).rglob("*.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise ValueError(f"{command}: the run never wrote {log.name}")
        parts = command.relative_to(folder).parts
        group = parts[parts.index("spec") + 1] if "spec" in parts[:-2] else "/".join(parts[:-1]) or "."
        groups[group][0] += 1
        groups[group][1] += max(0.0, log.stat().st_mtime - command.stat().st_mtime) / 60
    return dict(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall minutes of each bench of sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME folders")
    args = parser.parse_args(argv)
    total = 0.0
    for folder in args.folders:
        if not folder.is_dir():
            print(f"error: no run folder {folder}", file=sys.stderr)
            return 1
        groups = run_minutes(folder)
        if not groups:
            print(f"error: {folder} holds no finished run", file=sys.stderr)
            return 1
        for group, (count, minutes) in sorted(groups.items()):
            print(f"{folder.name:12s} {group:40s} {count:4d} runs {minutes:8.2f} wall min")
            total += minutes
    print(f"{'total':12s} {'':40s} {'':9s} {total:8.2f} wall min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
