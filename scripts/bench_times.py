#!/usr/bin/env python3
"""Prints each bench's run time from the run folders of a sign-off run."""
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from the first file written into a run folder to its log's last write."""
    log = next((folder / name for name in LOGS if (folder / name).exists()), None)
    if log is None:
        raise ValueError(f"{folder} holds no run log")
    inputs = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and path.name not in LOGS]
    if not inputs:
        raise ValueError(f"{folder} holds no deck")
    return max(0.0, log.stat().st_mtime - min(inputs))


def bench_times(spec):
    """For each bench: its number of runs, their total and their longest, in seconds."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(log.parent) for name in LOGS for log in bench.rglob(name)]
        if runs:
            times[bench.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise ValueError(f"{spec} holds no bench runs")
    return times


def main(arguments):
    spec = Path(arguments[0]) if arguments else Path("build/signoff/bril/spec")
    if not spec.is_dir():
        print(f"bench_times: {spec} is missing", file=sys.stderr)
        return 1
    try:
        times = bench_times(spec)
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("Bench run times (each run one thread):")
    for bench, (runs, total, longest) in times.items():
        print(f"  {bench:12s} {runs:3d} runs  {total:8.1f} s in all  {longest:7.1f} s longest")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
