import json
import os
import pathlib
import shutil

import pytest

from flow import selftest_flow

CASES = pathlib.Path(__file__).parent / "cases" / "selftest_flow"
LOGS = pathlib.Path("logs") / "ihp-sg13g2" / "selftest" / "base"
REPORTS = pathlib.Path("reports") / "ihp-sg13g2" / "selftest" / "base"
DELETED = object()


def slack(check, corner=None):
    return f"finish__timing__{check}__ws" + (f"__corner:{corner}" if corner else "")


def case_copy(folder, changes=None):
    """The known case in folder, with some report metrics replaced or DELETED."""
    shutil.copy(CASES / "5_2_route.json", folder / "5_2_route.json")
    report = json.loads((CASES / "6_report.json").read_text())
    for key, value in (changes or {}).items():
        if value is DELETED:
            del report[key]
        else:
            report[key] = value
    (folder / "6_report.json").write_text(json.dumps(report))


def set_route(folder, key, value):
    path = folder / "5_2_route.json"
    route = json.loads(path.read_text())
    route[key] = value
    path.write_text(json.dumps(route))


# KNOWN CASE

def test_known_case():
    figures = selftest_flow.read_figures(CASES)
    assert figures == {"route_violations": 4, "setup_slack_ns": 2.5, "hold_slack_ns": 0.0625}


def test_three_lines():
    lines = selftest_flow.format_figures(selftest_flow.read_figures(CASES)).splitlines()
    assert lines == ["route_violations = 4", "setup_slack_ns = 2.5000", "hold_slack_ns = 0.0625"]


# WORST CORNER

@pytest.mark.parametrize("slow, fast", [(1.5, -0.25), (-0.25, 1.5)])
def test_setup_worst_corner(tmp_path, slow, fast):
    case_copy(tmp_path, {slack("setup"): -0.25, slack("setup", "slow"): slow, slack("setup", "fast"): fast})
    assert selftest_flow.read_figures(tmp_path)["setup_slack_ns"] == -0.25


@pytest.mark.parametrize("slow, fast", [(0.75, 0.125), (0.125, 0.75)])
def test_hold_worst_corner(tmp_path, slow, fast):
    case_copy(tmp_path, {slack("hold"): 0.125, slack("hold", "slow"): slow, slack("hold", "fast"): fast})
    figures = selftest_flow.read_figures(tmp_path)
    assert figures["hold_slack_ns"] == 0.125
    assert figures["setup_slack_ns"] == 2.5


def test_negative_hold(tmp_path):
    case_copy(tmp_path, {slack("hold"): -0.0625, slack("hold", "fast"): -0.0625})
    assert selftest_flow.read_figures(tmp_path)["hold_slack_ns"] == -0.0625


def test_corners_against_flow(tmp_path):
    case_copy(tmp_path, {slack("setup"): 1.0})
    with pytest.raises(selftest_flow.FlowError, match="differs from the flow's"):
        selftest_flow.read_figures(tmp_path)


def test_untimed(tmp_path):
    case_copy(tmp_path, {slack("hold"): 1e30, slack("hold", "slow"): 1e30, slack("hold", "fast"): 1e30})
    with pytest.raises(selftest_flow.FlowError, match="no path was timed"):
        selftest_flow.read_figures(tmp_path)


# BAD INPUT

@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_file(tmp_path, name):
    case_copy(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(selftest_flow.FlowError, match=f"{name}: no metrics file"):
        selftest_flow.read_figures(tmp_path)


def test_truncated_file(tmp_path):
    case_copy(tmp_path)
    text = (CASES / "6_report.json").read_text()
    (tmp_path / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(selftest_flow.FlowError, match="not JSON"):
        selftest_flow.read_figures(tmp_path)


def test_missing_corner(tmp_path):
    case_copy(tmp_path, {slack("hold", "fast"): DELETED})
    with pytest.raises(selftest_flow.FlowError, match="no finish__timing__hold__ws__corner:fast"):
        selftest_flow.read_figures(tmp_path)


@pytest.mark.parametrize("value", ["ERR", None, True, float("nan")])
def test_garbled_slack(tmp_path, value):
    case_copy(tmp_path, {slack("setup", "slow"): value})
    with pytest.raises(selftest_flow.FlowError, match="not a number"):
        selftest_flow.read_figures(tmp_path)


@pytest.mark.parametrize("value", [-1, 2.5])
def test_garbled_count(tmp_path, value):
    case_copy(tmp_path)
    set_route(tmp_path, "detailedroute__route__drc_errors", value)
    with pytest.raises(selftest_flow.FlowError, match="not a count"):
        selftest_flow.read_figures(tmp_path)


def test_missing_drc_count(tmp_path):
    case_copy(tmp_path)
    route = json.loads((tmp_path / "5_2_route.json").read_text())
    del route["detailedroute__route__drc_errors"]
    (tmp_path / "5_2_route.json").write_text(json.dumps(route))
    with pytest.raises(selftest_flow.FlowError, match="no detailedroute__route__drc_errors"):
        selftest_flow.read_figures(tmp_path)


# WHOLE SCRIPT
# A stand-in flow folder whose Makefile either fails or leaves the known case's metrics.

def stand_in_flow(tmp_path, monkeypatch, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    rtl = tmp_path / "sram_selftest.sv"
    rtl.write_text("module sram_selftest; endmodule\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setattr(selftest_flow, "RTL", rtl)
    monkeypatch.setattr(selftest_flow.shutil, "which", lambda tool: "/usr/bin/" + tool)
    return tmp_path / "signoff" / "flow"


def test_make_fails(tmp_path, monkeypatch, capsys):
    stand_in_flow(tmp_path, monkeypatch, ["exit 3"])
    assert selftest_flow.main() == 1
    assert "make exited with 2" in capsys.readouterr().err


def test_no_final_report(tmp_path, monkeypatch, capsys):
    stand_in_flow(tmp_path, monkeypatch, ["true"])
    assert selftest_flow.main() == 1
    assert "6_finish.rpt: no final report" in capsys.readouterr().err


def test_whole_script(tmp_path, monkeypatch, capsys):
    recipe = [
        f"mkdir -p $(WORK_HOME)/{LOGS} $(WORK_HOME)/{REPORTS}",
        f"cp {CASES}/5_2_route.json {CASES}/6_report.json $(WORK_HOME)/{LOGS}",
        f"touch $(WORK_HOME)/{REPORTS}/6_finish.rpt",
        "test $(NUM_CORES) = 1",
        f"test $(DESIGN_CONFIG) = {selftest_flow.CONFIG}",
    ]
    work = stand_in_flow(tmp_path, monkeypatch, recipe)
    assert selftest_flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 4", "setup_slack_ns = 2.5000", "hold_slack_ns = 0.0625"]
    assert (work / "flow.log").is_file()
    assert os.listdir(tmp_path / "signoff") == ["flow"]
