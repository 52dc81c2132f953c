#!/usr/bin/env python3
# ==========================================================================
# cpu_minutes.py   CPU-minutes of each bench from a sign-off run
# ==========================================================================
import collections
import os
import sys

# Each run is one single-threaded ngspice from its deck's writing (run.sp)
# to its log's last line (run.log). With no more runs than cores at a time,
# that wall time is its CPU time.


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    per = collections.defaultdict(lambda: collections.defaultdict(float))
    for dirpath, _, files in os.walk(root):
        if "run.sp" not in files or "run.log" not in files:
            continue
        parts = dirpath.split(os.sep)
        if "spec" not in parts:
            continue
        i = parts.index("spec")
        config, bench, where = parts[i - 1], parts[i + 1], parts[i + 2]
        corner = where.split("_sample_")[0]
        seconds = os.path.getmtime(os.path.join(dirpath, "run.log")) - os.path.getmtime(os.path.join(dirpath, "run.sp"))
        per[(config, bench)][corner] += seconds
    if not per:
        sys.exit(f"no runs under {root}")

    corners = sorted({c for v in per.values() for c in v})
    print("| configuration | bench | " + " | ".join(corners) + " | total |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    grand = 0.0
    for (config, bench), v in sorted(per.items()):
        total = sum(v.values()) / 60
        grand += total
        cells = [f"{v[c] / 60:.1f}" if c in v else "" for c in corners]
        print(f"| {config} | {bench} | " + " | ".join(cells) + f" | {total:.1f} |")
    print(f"total CPU-minutes of the benches: {grand:.1f}")


if __name__ == "__main__":
    main()
