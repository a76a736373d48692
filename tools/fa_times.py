#!/usr/bin/env python3
# ==============================================================================
# fa_times.py   run time of each bench in a sign-off run
# ==============================================================================

import argparse
import sys
from pathlib import Path

class TimesError(Exception):
    pass


def run_seconds(log):
    """Wall time of one run: its command file is written at the start and its
    log last at the end. ngspice reports no elapsed time for a run from a
    .control section, so the file times serve every kind of run alike."""
    command = log.with_name(log.name + ".cmd")
    try:
        start = command.stat().st_mtime
        end = log.stat().st_mtime
    except OSError as error:
        raise TimesError(f"cannot read the times of {log}: {error.strerror}") from None
    if end < start:
        raise TimesError(f"{log} is older than its command file")
    return end - start


def bench_times(folder):
    """{group bench: (runs, total seconds, longest seconds)} below a sign-off output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder} is not a folder")
    times = {}
    for log in sorted(list(folder.glob("**/run.log")) + list(folder.glob("**/command.log"))):
        parts = log.relative_to(folder).parts
        if len(parts) < 4:
            continue
        # a command bench's own decks run inside its folder, within its time
        if any((parent / "command.log").exists() for parent in log.parent.parents
               if folder in parent.parents):
            continue
        if parts[0] == "faults":
            key = f"fault {parts[1]}"
        else:
            key = f"{parts[0]} {parts[1]}"
        seconds = run_seconds(log)
        runs, total, longest = times.get(key, (0, 0.0, 0.0))
        times[key] = (runs + 1, total + seconds, max(longest, seconds))
    if not times:
        raise TimesError(f"no ngspice run logs below {folder}")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run time of each bench in a sign-off run.")
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/channel")
    arguments = parser.parse_args(argv)

    try:
        print(f"{'bench':40s} {'runs':>5s} {'total s':>9s} {'longest s':>10s}")
        grand = 0.0
        for folder in arguments.folders:
            for key, (runs, total, longest) in sorted(bench_times(folder).items()):
                print(f"{Path(folder).name + ' ' + key:40s} {runs:5d} {total:9.0f} {longest:10.1f}")
                grand += total
        print(f"{'all':40s} {'':5s} {grand:9.0f}")
    except TimesError as error:
        print(f"fa_times: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
