import os

import pytest

from benches import runtimes


def make_run(root, bench, name, seconds):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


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


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "access", "tt", -5.0)
    with pytest.raises(runtimes.RuntimesError, match="older"):
        runtimes.bench_times(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(runtimes.RuntimesError, match="no run folders"):
        runtimes.bench_times(tmp_path)
