import os

import numpy as np
import pytest

from model import margins

CASES = os.path.join(os.path.dirname(__file__), "cases", "margins")


# STEP INVERTERS

def inverter(inputs, threshold, high, low, width=0.002):
    """Steep piecewise-linear transfer curve with a known threshold and levels."""
    share = np.clip((inputs - threshold) / width + 0.5, 0.0, 1.0)
    return high - share * (high - low)


def butterfly(threshold_a, threshold_b, low_a=0.0, low_b=0.0, high=1.0):
    sweep = np.linspace(-0.3, high + 0.3, 3001)
    forced_q = np.column_stack([sweep, inverter(sweep, threshold_a, high, low_a)])
    forced_qb = np.column_stack([inverter(sweep, threshold_b, high, low_b), sweep])
    return forced_q, forced_qb


# READ AND HOLD

def test_known_squares():
    # lobes are 0.4 x 0.5 and 0.6 x 0.5 rectangles, so the smaller square is 0.4
    forced_q, forced_qb = butterfly(0.4, 0.5)
    assert margins.butterfly_margin(forced_q, forced_qb) == pytest.approx(0.4, abs=0.005)


def test_symmetric_cell():
    forced_q, forced_qb = butterfly(0.5, 0.5)
    assert margins.butterfly_margin(forced_q, forced_qb) == pytest.approx(0.5, abs=0.005)


def test_swapped_curves():
    forced_q, forced_qb = butterfly(0.4, 0.5)
    assert margins.butterfly_margin(forced_qb, forced_q) == pytest.approx(0.4, abs=0.005)
    forced_q, forced_qb = butterfly(0.62, 0.45)
    first = margins.butterfly_margin(forced_q, forced_qb)
    assert margins.butterfly_margin(forced_qb, forced_q) == pytest.approx(first, abs=1e-6)
    assert first == pytest.approx(0.38, abs=0.005)


def test_monostable_is_negative():
    # the low level of A (0.3 V) sits above the threshold of B (0.2 V), so the
    # lower-right lobe is missing by a 0.1 V square
    forced_q, forced_qb = butterfly(0.5, 0.2, low_a=0.3)
    assert margins.butterfly_margin(forced_q, forced_qb) == pytest.approx(-0.1, abs=0.005)
    assert margins.butterfly_margin(forced_qb, forced_q) == pytest.approx(-0.1, abs=0.005)


def test_margin_is_continuous_through_zero():
    values = [margins.butterfly_margin(*butterfly(0.5, threshold, low_a=0.3))
              for threshold in (0.25, 0.3, 0.35)]
    assert values == pytest.approx([-0.05, 0.0, 0.05], abs=0.005)


def test_short_curve_fails():
    with pytest.raises(margins.MarginError, match="three"):
        margins.butterfly_margin([[0.0, 1.0]], [[1.0, 0.0], [0.0, 1.0], [0.5, 0.5]])


def test_nan_curve_fails():
    forced_q, forced_qb = butterfly(0.4, 0.5)
    forced_q[10, 1] = np.nan
    with pytest.raises(margins.MarginError, match="not a number"):
        margins.butterfly_margin(forced_q, forced_qb)


# WRITE

def write_sweep(flip_at, top=1.08, bottom=-0.3, step=0.002):
    bitline = np.arange(top, bottom - step / 2, -step)
    q = np.where(bitline > flip_at, 0.7, 0.05)
    qb = np.where(bitline > flip_at, 0.05, 0.7)
    return bitline, q, qb


def test_write_margin_known():
    assert margins.write_margin(*write_sweep(0.301)) == pytest.approx(0.301, abs=0.002)


def test_self_flipping_draw_reads_above_va():
    assert margins.write_margin(*write_sweep(0.85)) == pytest.approx(0.85, abs=0.002)


def test_late_flip_is_negative():
    assert margins.write_margin(*write_sweep(-0.12)) == pytest.approx(-0.12, abs=0.002)


def test_never_flips_fails():
    bitline, q, qb = write_sweep(-1.0)
    with pytest.raises(margins.MarginError, match="never flips"):
        margins.write_margin(bitline, q, qb)


def test_flipped_at_top_takes_the_top():
    assert margins.write_margin(*write_sweep(2.0)) == pytest.approx(1.08, abs=1e-9)
    assert margins.write_margin(*write_sweep(2.0, top=1.32)) == pytest.approx(1.32, abs=1e-9)


def test_rising_sweep_fails():
    bitline, q, qb = write_sweep(0.3)
    with pytest.raises(margins.MarginError, match="fall"):
        margins.write_margin(bitline[::-1], q[::-1], qb[::-1])


# FILES

def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_main_prints_rnm(tmp_path, capsys):
    forced_q, forced_qb = butterfly(0.4, 0.5)
    names = ["v-sweep", "v(x1.q)", "v(x1.qb)"]
    write_wrdata(tmp_path / "rnm_forced_q.txt", names, [forced_q[:, 0], forced_q[:, 0], forced_q[:, 1]])
    write_wrdata(tmp_path / "rnm_forced_qb.txt", names, [forced_qb[:, 1], forced_qb[:, 0], forced_qb[:, 1]])
    assert margins.main(["rnm", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("rnm_mv = ")
    assert float(printed.split("=")[1]) == pytest.approx(400, abs=5)


def test_main_prints_hold(tmp_path, capsys):
    forced_q, forced_qb = butterfly(0.62, 0.45)
    names = ["v-sweep", "v(x1.q)", "v(x1.qb)"]
    write_wrdata(tmp_path / "hold_forced_q.txt", names, [forced_q[:, 0], forced_q[:, 0], forced_q[:, 1]])
    write_wrdata(tmp_path / "hold_forced_qb.txt", names, [forced_qb[:, 1], forced_qb[:, 0], forced_qb[:, 1]])
    assert margins.main(["hold", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("hold_mv = ")
    assert float(printed.split("=")[1]) == pytest.approx(380, abs=5)


def test_main_hold_ignores_read_files(capsys):
    assert margins.main(["hold", "--dir", CASES]) == 1
    assert "hold_forced_q.txt: missing" in capsys.readouterr().err


def test_main_prints_wm(tmp_path, capsys):
    bitline, q, qb = write_sweep(0.301)
    write_wrdata(tmp_path / "wm_sweep.txt", ["v-sweep", "v(bl)", "v(x1.q)", "v(x1.qb)"], [bitline, bitline, q, qb])
    assert margins.main(["wm", "--dir", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(301, abs=2)


def test_main_missing_file(tmp_path, capsys):
    assert margins.main(["wm", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_empty_file(tmp_path, capsys):
    (tmp_path / "wm_sweep.txt").write_text("")
    assert margins.main(["wm", "--dir", str(tmp_path)]) == 1
    assert "empty" in capsys.readouterr().err


def test_main_garbled_file(capsys):
    assert margins.main(["rnm", "--dir", CASES]) == 1
    assert "garbled" in capsys.readouterr().err


def test_main_missing_column(tmp_path, capsys):
    write_wrdata(tmp_path / "wm_sweep.txt", ["v-sweep", "v(bl)", "v(x1.q)"], [[1.0, 0.9], [1.0, 0.9], [0.7, 0.7]])
    assert margins.main(["wm", "--dir", str(tmp_path)]) == 1
    assert "no column" in capsys.readouterr().err
