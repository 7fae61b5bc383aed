import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_keep_the_last_of_repeated_rows(tmp_path):
    path = write(tmp_path, HEADER + "retention_selectors,ff temp=70 vmax=1.32,19.34083,nA,schematic\n"
                                    "retention_selectors,ff temp=70 vmax=1.32,19.3408,nA,schematic\n")
    assert plots.one_value(plots.read_values(path), "retention_selectors") == pytest.approx(19.3408)


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, HEADER + "read_access,tt temp=0 vmax=1.08,9.04,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="no row retention_leakage"):
        plots.one_value(plots.read_values(path), "retention_leakage")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, HEADER + "read_access,tt temp=0 vmax=1.08,nine,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="no number"):
        plots.read_values(path)


def test_missing_file_and_wrong_table_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "absent.csv")
    with pytest.raises(plots.PlotError, match="values table"):
        plots.read_values(write(tmp_path, "a,b\n1,2\n"))


def test_access_plot_needs_every_corner(tmp_path):
    rows = "".join(f"read_access,{corner} temp={temperature} vmax=1.08,9.0,ns,schematic\n"
                   for corner in ("tt", "ss", "ff", "sf") for temperature in (0, 70))
    with pytest.raises(plots.PlotError, match="0 values at fs"):
        plots.access_plot(plots.read_values(write(tmp_path, HEADER + rows)), tmp_path / "a.png", "test")


def test_failbit_table_needs_its_columns(tmp_path):
    with pytest.raises(plots.PlotError, match="needs the columns"):
        plots.read_failbits(write(tmp_path, "va_v,fail_bits_assist\n0.5,1\n", "failbits.csv"))
    rows = plots.read_failbits(write(tmp_path, "va_v,fail_bits_assist,fail_bits_off\n0.5,2.5,30\n",
                                     "failbits.csv"))
    assert rows == [{"va_v": 0.5, "fail_bits_assist": 2.5, "fail_bits_off": 30.0}]
