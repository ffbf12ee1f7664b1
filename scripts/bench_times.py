#!/usr/bin/env python3
"""Prints each bench's run time from the run folders of a sign-off run, and their sum."""
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from the first file written into a run folder to its log's last write."""
    log = next((folder / name for name in LOGS if (folder / name).exists()), None)
    if log is None:
        raise ValueError(f"{folder} holds no run log")
    # A link (the co-simulated controller) keeps the time of its target, which was built before the run.
    inputs = [path.lstat().st_mtime for path in folder.iterdir()
              if path.is_file() and not path.is_symlink() and path.name not in LOGS]
    if not inputs:
        raise ValueError(f"{folder} holds no deck")
    return max(0.0, log.stat().st_mtime - min(inputs))


def bench_name(root, folder):
    """The bench a run folder belongs to: the folder under the last 'spec', with any fault path above it."""
    parts = folder.relative_to(root).parts
    if "spec" in parts[:-1]:
        index = len(parts) - 1 - parts[::-1].index("spec")
        return "/".join(parts[:index] + parts[index + 1:index + 2])
    return parts[0]


def bench_times(root):
    """For each bench: its number of runs, their total and their longest, in seconds."""
    times = {}
    folders = sorted({log.parent for name in LOGS for log in root.rglob(name)})
    # A fault's own log spans the runs of the patched copy below it, which are counted
    # themselves, so a folder that holds other runs is no run.
    folders = [folder for folder in folders if not any(other != folder and folder in other.parents for other in folders)]
    for folder in folders:
        bench = bench_name(root, folder)
        seconds = run_seconds(folder)
        runs, total, longest = times.get(bench, (0, 0.0, 0.0))
        times[bench] = (runs + 1, total + seconds, max(longest, seconds))
    if not times:
        raise ValueError(f"{root} holds no bench runs")
    return times


def main(arguments):
    roots = [Path(argument) for argument in arguments] or [Path("build/signoff/bril")]
    missing = [root for root in roots if not root.is_dir()]
    if missing:
        print(f"bench_times: {missing[0]} is missing", file=sys.stderr)
        return 1
    try:
        found = [(root, bench_times(root)) for root in roots]
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("Bench run times (each run one thread):")
    grand = 0.0
    for root, times in found:
        for bench, (runs, total, longest) in times.items():
            print(f"  {root.name}/{bench:28s} {runs:3d} runs  {total:8.1f} s in all  {longest:7.1f} s longest")
            grand += total
    print(f"  total {grand / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
