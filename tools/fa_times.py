#!/usr/bin/env python3
# ==============================================================================
# fa_times.py   ngspice time of each bench in a sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +(\S+)", re.MULTILINE)


class TimesError(Exception):
    pass


def run_seconds(log):
    """Elapsed seconds that ngspice reports at the end of one run's log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TimesError(f"cannot read {log}: {error.strerror}") from None
    found = ELAPSED.findall(text)
    if not found:
        raise TimesError(f"{log} has no elapsed time, so the run did not finish")
    try:
        return float(found[-1])
    except ValueError:
        raise TimesError(f"{log}: elapsed time '{found[-1]}' is not a number") from None


def bench_times(folder):
    """{group/bench: (runs, total seconds, longest seconds)} below a sign-off output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder} is not a folder")
    times = {}
    for log in sorted(folder.glob("**/run.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 4:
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
    parser = argparse.ArgumentParser(description="ngspice time of each bench in a sign-off run.")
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
