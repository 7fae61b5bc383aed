import os
import re
import subprocess
import sys

import pytest

from benches import selftest

KNOWN = """FAIL idempotent fall forces 0, word 31 bit 2 to word 1 bit 2: first run: fail count 1, expected 2
FAIL decoder, address 5 reaches word 21: third run: fail count 32, expected 64
failures = 12
benches/selftest_tb/selftest_tb.sv:283: $finish called at 39060000 (1ps)
"""


def test_known_log():
    value, details = selftest.parse(KNOWN, "failures")
    assert value == 12
    assert details == KNOWN.splitlines()[:2]


def test_known_reset_log():
    log = "UNKNOWN mem_a[0] in reset\nUNKNOWN mem_assist_off in reset\nunknown_outputs = 2\n"
    assert selftest.parse(log, "unknown_outputs") == (2, ["UNKNOWN mem_a[0] in reset",
                                                         "UNKNOWN mem_assist_off in reset"])


@pytest.mark.parametrize("log", ["FAIL a: fail count 1, expected 2\n", "", "unknown_outputs = 0\n"])
def test_missing_line_fails(log):
    with pytest.raises(selftest.SelftestError, match="no 'failures = N' line"):
        selftest.parse(log, "failures")


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures = 3 bits", "failures = 2.5",
                                  "failures=3", "failures ="])
def test_garbled_line_fails(line):
    with pytest.raises(selftest.SelftestError, match="garbled"):
        selftest.parse(f"{line}\n", "failures")


def test_duplicated_line_fails():
    with pytest.raises(selftest.SelftestError, match="2 times"):
        selftest.parse("failures = 0\nfailures = 0\n", "failures")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(selftest.SelftestError, match="iverilog exited"):
        selftest.simulate("bench", tmp_path, [str(source)])


def test_simulator_error_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end\nendmodule\n")
    with pytest.raises(selftest.SelftestError, match="vvp exited"):
        selftest.simulate("bench", tmp_path, [str(source)])


def run_command(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.selftest", kind], capture_output=True, text=True,
                          cwd=selftest.ROOT, env=environment)


def test_bench_passes(tmp_path):
    result = run_command("bench", tmp_path)
    assert result.returncode == 0, result.stderr
    figure, cpu = result.stdout.splitlines()
    assert figure == "failures = 0"
    assert re.fullmatch(r"cpu_s = \d+\.\d", cpu)


def test_reset_passes(tmp_path):
    result = run_command("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    figure, cpu = result.stdout.splitlines()
    assert figure == "unknown_outputs = 0"
    assert re.fullmatch(r"cpu_s = \d+\.\d", cpu)


def test_reset_counts_a_register_without_reset(tmp_path):
    rtl = (selftest.ROOT / "rtl" / "sram_selftest.sv").read_text()
    line = "      mode       <= 1'b0;\n"
    assert rtl.count(line) == 1
    copy = tmp_path / "sram_selftest.sv"
    copy.write_text(rtl.replace(line, ""))
    sources = [str(selftest.ROOT / "benches" / "selftest_tb" / "reset_tb.sv"), str(copy)]
    assert selftest.simulate("reset", tmp_path, sources) == ("unknown_outputs", 1,
                                                              ["UNKNOWN mem_assist_off in reset"])
