"""Per-bench run times of one signoff run, read from its run folders, as an RST table sorted by total time.

A run folder holds the deck signoff wrote (run.sp) before it started ngspice, and the log (run.log) that ngspice
wrote until it ended. Each run is one single-threaded ngspice process on its own core, so the time between the
two files is that run's CPU time.
"""

import collections
import pathlib
import sys


class RuntimesError(Exception):
    pass


def run_seconds(folder):
    folder = pathlib.Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise RuntimesError(f"{folder}: a run folder needs run.sp and run.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RuntimesError(f"{folder}: run.log is older than run.sp")
    return seconds


def bench_times(root):
    """{bench: [seconds of each run]}, where a run folder's bench is the folder above it."""
    root = pathlib.Path(root)
    decks = sorted(root.rglob("run.sp"))
    if not decks:
        raise RuntimesError(f"{root}: no run folders")
    times = collections.defaultdict(list)
    for deck in decks:
        times[deck.parent.parent.name].append(run_seconds(deck.parent))
    return dict(times)


def table(times):
    rows = sorted(times.items(), key=lambda item: (-sum(item[1]), item[0]))
    lines = ["========================  =====  ===========  ============",
             "Bench                     Runs   CPU minutes  Longest, min",
             "========================  =====  ===========  ============"]
    for bench, seconds in rows:
        lines.append(f"{bench:<24}  {len(seconds):>5}  {sum(seconds) / 60:>11.1f}  {max(seconds) / 60:>12.2f}")
    total = [second for seconds in times.values() for second in seconds]
    lines.append(f"{'all':<24}  {len(total):>5}  {sum(total) / 60:>11.1f}  {max(total) / 60:>12.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(bench_times(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram")))
    except RuntimesError as error:
        sys.exit(f"runtimes: {error}")
