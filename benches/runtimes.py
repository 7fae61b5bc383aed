"""Per-bench CPU time of one signoff run, read from its run folders, as an RST table sorted by total time.

A deck's run folder holds the deck (run.sp) and the log (run.log) that ngspice wrote from its start to its end.
Signoff writes the deck before the run waits for a free core, and opens the log once it has one, so a run is
timed from the log's creation to its last write, never from the deck. Each run is one single-threaded ngspice
process on its own core, so that time is the run's CPU time.

A command bench's run folder holds signoff's record of the command line (command.log.cmd), written just before
the command started, and its output (command.log). Signoff keeps no CPU time of a command, and a command may
run several tools at once, so every command bench prints its own as the figure cpu_s, which no row judges.
"""

import collections
import pathlib
import re
import resource
import subprocess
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

def log_times(logs):
    """{log: (made, last written)} in seconds. Python's os.stat gives no creation time on Linux, so GNU stat reads it."""
    logs = [pathlib.Path(log) for log in logs]
    if not logs:
        return {}
    done = subprocess.run(["stat", "--format=%.9W %.9Y", "--", *map(str, logs)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimesError(f"stat: {done.stderr.strip()}")
    times = {}
    for log, line in zip(logs, done.stdout.splitlines()):
        try:
            made, written = (float(word) for word in line.split())
        except ValueError:
            raise RuntimesError(f"{log}: stat gave {line!r}") from None
        if not made > 0:
            raise RuntimesError(f"{log}: the file system records no creation time")
        times[log] = (made, written)
    if len(times) != len(logs):
        raise RuntimesError(f"stat gave {len(times)} times for {len(logs)} files")
    return times


def run_seconds(folder, times=None):
    folder = pathlib.Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise RuntimesError(f"{folder}: a run folder needs run.sp and run.log")
    made, written = (times or log_times([log]))[log]
    if written < made:
        raise RuntimesError(f"{folder}: run.log was last written before it was made")
    return written - made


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
    decks = sorted(path.parent for path in root.rglob("run.sp"))
    commands = sorted(path.parent for path in root.rglob("command.log.cmd"))
    if not decks and not commands:
        raise RuntimesError(f"{root}: no run folders")
    logs = log_times(folder / "run.log" for folder in decks if (folder / "run.log").is_file())
    found = [(folder, run_seconds(folder, logs)) for folder in decks]
    found += [(folder, command_seconds(folder)) for folder in commands]
    times = collections.defaultdict(list)
    for folder, seconds in sorted(found):
        times[folder.parent.name].append(seconds)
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
