import os
import re
import subprocess
import sys
import time

import pytest

from benches import runtimes


def make_run(root, bench, name, seconds, waited=0.0):
    """A deck's run folder whose log was last written the given seconds after it was made, and whose deck was
    written the given wait before the log."""
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    made, _ = runtimes.log_times([folder / "run.log"])[folder / "run.log"]
    os.utime(folder / "run.sp", (made - waited, made - waited))
    os.utime(folder / "run.log", (made + seconds, made + seconds))
    return folder


@pytest.mark.parametrize("order", [["access", "pattern"], ["pattern", "access"]])
def test_sums_and_sorts_by_total(tmp_path, order):
    runs = {"access": [60.0, 180.0], "pattern": [600.0]}
    for bench in order:
        for index, seconds in enumerate(runs[bench]):
            make_run(tmp_path, bench, f"ss_{index}", seconds)
    text = runtimes.table(runtimes.bench_times(tmp_path))
    lines = [line.split() for line in text.splitlines() if line.startswith(("access", "pattern", "all"))]
    assert lines == [["pattern", "1", "10.0", "10.00"], ["access", "2", "4.0", "3.00"], ["all", "3", "14.0", "10.00"]]


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "access", "tt", 10.0)
    (tmp_path / "spec" / "access" / "tt" / "run.log").unlink()
    with pytest.raises(runtimes.RuntimesError, match="run.log"):
        runtimes.bench_times(tmp_path)


def test_log_written_before_made_fails(tmp_path):
    make_run(tmp_path, "access", "tt", -5.0)
    with pytest.raises(runtimes.RuntimesError, match="before it was made"):
        runtimes.bench_times(tmp_path)


def test_wait_for_a_core_is_not_counted(tmp_path):
    make_run(tmp_path, "saoffset", "ss_sample_1", 3.0, waited=4.0)
    make_run(tmp_path, "saoffset", "ss_sample_2", 5.0, waited=0.5)
    seconds = runtimes.bench_times(tmp_path)["saoffset"]
    assert seconds == [pytest.approx(3.0, abs=1e-3), pytest.approx(5.0, abs=1e-3)]


def test_log_times_of_a_new_file(tmp_path):
    log = tmp_path / "run.log"
    before = time.time()
    log.write_text("log\n")
    made, written = runtimes.log_times([log])[log]
    assert before - 1 < made <= written < before + 5


def test_log_times_of_a_missing_file_fails(tmp_path):
    with pytest.raises(runtimes.RuntimesError, match="stat"):
        runtimes.log_times([tmp_path / "run.log"])


def test_no_runs_fails(tmp_path):
    with pytest.raises(runtimes.RuntimesError, match="no run folders"):
        runtimes.bench_times(tmp_path)


def make_command(root, bench, name, text, wall_seconds=30.0):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd /project && bash -e -o pipefail -c 'python3 -m model.failbits bench'\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1000.0 + wall_seconds, 1000.0 + wall_seconds))
    return folder


def test_counts_commands_by_their_own_figure(tmp_path):
    make_run(tmp_path, "sensemargin", "ss_0", 120.0)
    make_command(tmp_path, "model", "tt_sample_1", "vmin_gap_mv = 51.5\ncpu_s = 1500.0\n", wall_seconds=800.0)
    make_command(tmp_path, "model", "tt_sample_2", "failbits: note\ncpu_s = 900.0\nzero_error_mv = 3.9\n")
    make_command(tmp_path, "selftest", "tt", "failures = 0\ncpu_s = 6.0\n")
    times = runtimes.bench_times(tmp_path)
    assert times == {"model": [1500.0, 900.0], "selftest": [6.0], "sensemargin": [120.0]}
    lines = [line.split() for line in runtimes.table(times).splitlines()[3:7]]
    assert lines == [["model", "2", "40.0", "25.00"], ["sensemargin", "1", "2.0", "2.00"],
                     ["selftest", "1", "0.1", "0.10"], ["all", "4", "42.1", "25.00"]]


def test_command_alone_is_a_run(tmp_path):
    make_command(tmp_path, "selftest_flow", "tt", "route_violations = 0\ncpu_s = 240.0\n")
    assert runtimes.bench_times(tmp_path) == {"selftest_flow": [240.0]}


@pytest.mark.parametrize("text, message", [
    ("failures = 0\n", "found 0"),
    ("cpu_s = 5.0\ncpu_s = 6.0\n", "found 2"),
    ("cpu_s = five\n", "garbled"),
    ("cpu_s = -3.0\n", "is -3.0"),
    ("cpu_s = nan\n", "is nan"),
])
def test_bad_command_figure_fails(tmp_path, text, message):
    make_command(tmp_path, "model", "tt_sample_1", text)
    with pytest.raises(runtimes.RuntimesError, match=message):
        runtimes.bench_times(tmp_path)


def test_missing_command_log_fails(tmp_path):
    folder = make_command(tmp_path, "model", "tt_sample_1", "cpu_s = 5.0\n")
    (folder / "command.log").unlink()
    with pytest.raises(runtimes.RuntimesError, match="command.log"):
        runtimes.bench_times(tmp_path)


def test_own_cpu_counts_a_waited_child():
    burn = ("import resource\n"
            "total = 0\n"
            "for step in range(3_000_000):\n"
            "    total += step * step\n"
            "usage = resource.getrusage(resource.RUSAGE_SELF)\n"
            "print(usage.ru_utime + usage.ru_stime)\n")
    before = runtimes.own_cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True, check=True).stdout)
    after = runtimes.own_cpu_seconds()
    assert child > 0.05
    assert child <= after - before < child + 0.5
    assert re.fullmatch(r"cpu_s = \d+\.\d", runtimes.cpu_line())
