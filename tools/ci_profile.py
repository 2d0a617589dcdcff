"""Simulation time of a sign-off run, by configuration and bench, from the run folders that signoff leaves.

    python3 tools/ci_profile.py build/signoff

A run's time is the span between the oldest and the newest file of its folder (the deck that signoff writes
and the last line that ngspice or the command bench wrote). With every core busy it is close to the run's CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


class ProfileError(Exception):
    pass


def run_seconds(folder):
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise ProfileError(f"{folder}: fewer than two files, so no span")
    return max(times) - min(times)


def runs(root):
    """{(configuration, bench): [seconds of each run]} for every spec/BENCH/RUN folder under root, a planted
    fault's runs under the configuration's name and the fault's."""
    root = Path(root)
    found = defaultdict(list)
    for folder in sorted([*root.glob("*/spec/*/*"), *root.glob("*/faults/*/run/spec/*/*")]):
        if folder.is_dir():
            parts = folder.relative_to(root).parts
            configuration = parts[0] if len(parts) == 4 else f"{parts[0]} fault {parts[2]}"
            found[configuration, parts[-2]].append(run_seconds(folder))
    if not found:
        raise ProfileError(f"{root}: no run folders")
    return dict(found)


def table(found):
    lines = ["| configuration | bench | runs | seconds | longest run |", "|---|---|---|---|---|"]
    totals = defaultdict(list)
    for (configuration, bench), seconds in sorted(found.items(), key=lambda item: (item[0][0], -sum(item[1]))):
        totals[configuration] += seconds
        lines.append(f"| {configuration} | {bench} | {len(seconds)} | {sum(seconds):.0f} | {max(seconds):.0f} |")
    for configuration, seconds in sorted(totals.items()):
        lines.append(f"| {configuration} | all | {len(seconds)} | {sum(seconds):.0f} | |")
    every = [second for seconds in totals.values() for second in seconds]
    lines.append(f"| all | all | {len(every)} | {sum(every):.0f} | |")
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print("\n".join(table(runs(argv[1]))))
    except (ProfileError, OSError) as problem:
        print(f"ci profile: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
