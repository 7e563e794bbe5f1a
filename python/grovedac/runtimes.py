"""Wall and CPU minutes spent by each bench of a sign-off run, from the command and log files that it leaves.

Every tool run that signoff starts writes NAME.cmd when it is launched and NAME when it ends, so
the time between the two is that run's wall time. The CPU time of a run is what ngspice reports as
its total analysis time at the end of each deck, or what a command bench reports for ngspice and the
model together. Other tools (Magic, netgen, the flow, the post scripts) report no CPU time, and GNU
time's total of .ci/run holds them.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)|took ([0-9.]+) CPU seconds", re.M)


def cpu_seconds(log):
    """CPU seconds that a finished run reports last, or None where it reports none."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    analysis, command = found[-1]
    return float(analysis or command)


def run_minutes(folder):
    """Runs, wall minutes, CPU minutes and runs that report CPU, of every finished tool run under folder,
    grouped by bench, by planted fault (with the benches it runs on its patched copy), or by check
    outside spec/."""
    groups = defaultdict(lambda: [0, 0.0, 0.0, 0])
    for command in sorted(Path(folder).rglob("*.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise ValueError(f"{command}: the run never wrote {log.name}")
        parts = command.relative_to(folder).parts
        if parts[0] == "faults" and len(parts) > 2:
            # every run of a planted fault, its patched benches included, counts to that fault
            group = "/".join(parts[:2])
        elif "spec" in parts[:-2]:
            group = parts[parts.index("spec") + 1]
        else:
            group = "/".join(parts[:-1]) or "."
        groups[group][0] += 1
        groups[group][1] += max(0.0, log.stat().st_mtime - command.stat().st_mtime) / 60
        seconds = cpu_seconds(log)
        if seconds is not None:
            groups[group][2] += seconds / 60
            groups[group][3] += 1
    return dict(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall minutes of each bench of sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME folders")
    args = parser.parse_args(argv)
    total = cpu_total = 0.0
    for folder in args.folders:
        if not folder.is_dir():
            print(f"error: no run folder {folder}", file=sys.stderr)
            return 1
        groups = run_minutes(folder)
        if not groups:
            print(f"error: {folder} holds no finished run", file=sys.stderr)
            return 1
        for group, (count, minutes, cpu, reported) in sorted(groups.items()):
            cpu_text = f"{cpu:8.2f} CPU min ({reported} of {count} runs report it)" if reported else "no CPU reported"
            print(f"{folder.name:12s} {group:40s} {count:4d} runs {minutes:8.2f} wall min {cpu_text}")
            total += minutes
            cpu_total += cpu
    print(f"{'total':12s} {'':40s} {'':9s} {total:8.2f} wall min {cpu_total:8.2f} CPU min reported")
    return 0


if __name__ == "__main__":
    sys.exit(main())
