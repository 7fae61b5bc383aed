"""Per-bench CPU time of one signoff run, read from its run folders, as an RST table sorted by total time.

A deck's run folder holds the deck that signoff wrote (run.sp) before it started ngspice, and the log (run.log)
that ngspice wrote until it ended. Each run is one single-threaded ngspice process on its own core, so the time
between the two files is that run's CPU time.

A command bench's run folder holds signoff's record of the command line (command.log.cmd), written just before
the command started, and its output (command.log). Signoff keeps no CPU time of a command, and a command may
run several tools at once, so every command bench prints its own as the figure cpu_s, which no row judges.
"""

import collections
import pathlib
import re
import resource
import sys

CPU_FIGURE = "cpu_s"


class RuntimesError(Exception):
    pass


def own_cpu_seconds():
    """User and system time of this process and of every child that it has waited for."""
    return sum(getattr(resource.getrusage(who), field)
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) for field in ("ru_utime", "ru_stime"))


def cpu_line():
    return f"{CPU_FIGURE} = {own_cpu_seconds():.1f}"


# RUN FOLDERS

def run_seconds(folder):
    folder = pathlib.Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise RuntimesError(f"{folder}: a run folder needs run.sp and run.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RuntimesError(f"{folder}: run.log is older than run.sp")
    return seconds


def command_seconds(folder):
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise RuntimesError(f"{folder}: a command's run folder needs command.log")
    found = re.findall(rf"(?m)^{CPU_FIGURE}\s*=(.*)$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise RuntimesError(f"{log}: expected one '{CPU_FIGURE} = N' line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise RuntimesError(f"{log}: garbled {CPU_FIGURE} line {found[0].strip()!r}") from None
    if not seconds >= 0:
        raise RuntimesError(f"{log}: {CPU_FIGURE} is {seconds}")
    return seconds


def bench_times(root):
    """{bench: [seconds of each run]}, where a run folder's bench is the folder above it."""
    root = pathlib.Path(root)
    decks = [(path.parent, run_seconds) for path in root.rglob("run.sp")]
    commands = [(path.parent, command_seconds) for path in root.rglob("command.log.cmd")]
    if not decks and not commands:
        raise RuntimesError(f"{root}: no run folders")
    times = collections.defaultdict(list)
    for folder, seconds in sorted(decks + commands, key=lambda entry: entry[0]):
        times[folder.parent.name].append(seconds(folder))
    return dict(times)


# TABLE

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
