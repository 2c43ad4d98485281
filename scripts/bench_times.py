#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench_times.py  run time of every bench run of a sign-off
# ---------------------------------------------------------------------------
"""Print the longest and total run time of each bench from its run folders, and their sum.

A run's time is taken from its deck (or header), written when the run starts,
to its last log or data file, written when it ends.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in (folder / "run.sp", folder / "header.spice") if path.exists()]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not starts or not ends:
        return None
    return max(ends) - min(starts)


# CPU minutes for every testbench run of a sign-off together, each run on one thread
BUDGET_MINUTES = 200


def main(top):
    found = False
    runs = 0
    total = 0.0
    for spec in sorted(Path(top).glob("*/spec")):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            times = {run.name: run_seconds(run) for run in bench.iterdir() if run.is_dir()}
            times = {name: value for name, value in times.items() if value is not None}
            if not times:
                continue
            found = True
            runs += len(times)
            total += sum(times.values())
            worst = max(times, key=times.get)
            print(f"bench time {spec.parent.name}/{bench.name}: {len(times)} runs, "
                  f"longest {times[worst]:.0f} s ({worst}), total {sum(times.values()):.0f} s")
    if not found:
        print(f"bench times: no run folders under {top}", file=sys.stderr)
        sys.exit(1)
    verdict = "within" if total <= 60 * BUDGET_MINUTES else "over"
    print(f"bench time, every testbench: {runs} runs, {total / 60:.1f} CPU minutes, "
          f"{verdict} the budget of {BUDGET_MINUTES}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
