import argparse
import sys
from collections import defaultdict
from pathlib import Path

# signoff writes the cells first in every job folder, before the bench starts, and the
# header too where a command bench runs
JOB_MARKERS = ("cells.spice", "header.spice")


def job_folders(run):
    """Every job folder of a whole sign-off run, as (group, bench, case, folder)."""
    jobs = []
    for marker in sorted(run.rglob(JOB_MARKERS[0])):
        folder = marker.parent
        parts = folder.relative_to(run).parts
        if len(parts) < 3:
            raise ValueError(f"{folder}: a job folder is group/bench/case, not {'/'.join(parts)}")
        jobs.append((parts[0], "/".join(parts[1:-1]), parts[-1], folder))
    if not jobs:
        raise ValueError(f"{run}: no job folders (no {JOB_MARKERS[0]} below it)")
    return jobs


def job_minutes(folder):
    """Minutes from the job's first file to its last, one core a job."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    start = min(path.stat().st_mtime for path in (folder / name for name in JOB_MARKERS) if path.exists())
    return (max(times) - start) / 60


def table(run):
    rows = [(group, bench, case, job_minutes(folder)) for group, bench, case, folder in job_folders(run)]
    totals = defaultdict(float)
    for group, bench, _, minutes in rows:
        totals[(group, bench)] += minutes
    return rows, totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.job_table",
                                     description="job table of a whole sign-off run, from its job folders")
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/lane"))
    args = parser.parse_args(argv)
    try:
        rows, totals = table(args.run)
    except (OSError, ValueError) as error:
        sys.exit(f"job_table: error: {error}")

    print("| group | bench | case | minutes |")
    print("|---|---|---|---|")
    for group, bench, case, minutes in rows:
        print(f"| {group} | {bench} | {case} | {minutes:.2f} |")
    print()
    print("| group | bench | jobs | minutes |")
    print("|---|---|---|---|")
    for (group, bench), minutes in sorted(totals.items()):
        count = sum(1 for row in rows if row[:2] == (group, bench))
        print(f"| {group} | {bench} | {count} | {minutes:.1f} |")
    print(f"\ntotal = {sum(totals.values()):.1f} job minutes in {len(rows)} jobs")


if __name__ == "__main__":
    main()
