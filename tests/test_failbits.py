from statistics import NormalDist

import numpy as np
import pytest

from model import decks, failbits, margins, periphery

NORMAL = NormalDist()
TARGET = NORMAL.inv_cdf(1 / 256)


def spread(mean, sigma, count=100):
    """Instances with exactly this mean and sample sigma."""
    draws = np.random.default_rng(7).standard_normal(count)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return mean + sigma * draws


# FAIL PROBABILITY

def test_known_mean_sigma_and_count():
    found = {"read": spread(0.020, 0.010), "write": spread(0.300, 0.020), "hold": spread(0.400, 0.010)}
    stats = failbits.statistics(found)
    assert stats["read"] == pytest.approx((0.020, 0.010), abs=1e-9)
    # read fails at 2 sigma (Phi(2) = 0.977250), write and hold pass with 15 and 40 sigma
    assert failbits.fail_probability(stats) == pytest.approx(0.022750, abs=1e-6)
    assert failbits.fail_count(stats) == pytest.approx(5.824, abs=1e-3)


def test_same_margins_in_the_other_order():
    forward = {"read": spread(0.020, 0.010), "write": spread(0.300, 0.020), "hold": spread(0.015, 0.010)}
    swapped = {"hold": spread(0.020, 0.010), "write": spread(0.300, 0.020), "read": spread(0.015, 0.010)}
    expected = 1 - NORMAL.cdf(2.0) * NORMAL.cdf(1.5) * NORMAL.cdf(15.0)
    assert failbits.fail_probability(failbits.statistics(forward)) == pytest.approx(expected, rel=1e-6)
    assert failbits.fail_probability(failbits.statistics(swapped)) == pytest.approx(expected, rel=1e-6)


def test_sigma_under_one_millivolt_passes_or_fails_by_its_sign():
    tight = np.array([0.0200, 0.0201, 0.0199, 0.0200])
    wide = spread(0.100, 0.050)
    passing = {"read": tight, "write": wide, "hold": spread(0.5, 0.01)}
    assert failbits.fail_probability(failbits.statistics(passing)) == pytest.approx(1 - NORMAL.cdf(2.0), abs=1e-9)
    failing = dict(passing, read=-tight)
    assert failbits.fail_probability(failbits.statistics(failing)) == 1.0
    assert failbits.pass_probability(0.0005, 0.0009) == 1.0
    assert failbits.pass_probability(-0.0005, 0.0009) == 0.0
    assert failbits.pass_probability(0.0005, 0.0011) == pytest.approx(NORMAL.cdf(0.5 / 1.1))


# CROSSINGS

def test_probit_crossing_between_grid_points():
    # probit is target + 0.5 at 0.3 V and target - 1.5 at 0.4 V, so a quarter of the way
    probabilities = [1.0, 0.9, NORMAL.cdf(TARGET + 0.5), NORMAL.cdf(TARGET - 1.5), 1e-9]
    assert failbits.cell_vmin([0.1, 0.2, 0.3, 0.4, 0.5], probabilities) == pytest.approx(0.325, abs=1e-6)
    # linear in P would give about 0.3 V instead
    assert abs(failbits.cell_vmin([0.1, 0.2, 0.3, 0.4, 0.5], probabilities) - 0.3006) > 0.02


def test_crossing_outside_the_range_fails():
    with pytest.raises(failbits.ModelError, match="top of the range"):
        failbits.cell_vmin([0.1, 0.2, 0.3], [1.0, 0.5, 0.1])
    with pytest.raises(failbits.ModelError, match="bottom of the range"):
        failbits.cell_vmin([0.1, 0.2, 0.3], [1e-4, 1e-6, 1e-9])
    with pytest.raises(failbits.ModelError, match="top of the range"):
        failbits.zero_margin_va([0.1, 0.2, 0.3], [-0.3, -0.2, -0.1])


def test_zero_margin_between_grid_points():
    assert failbits.zero_margin_va([0.1, 0.2, 0.3, 0.4], [-0.05, -0.01, 0.03, 0.09]) == pytest.approx(0.225)


def test_periphery_binds_or_cells_bind():
    assert failbits.mode_vmin(0.23, 0.56) == 0.56
    assert failbits.binding(0.23, 0.56) == "periphery"
    assert failbits.mode_vmin(0.38, 0.29) == 0.38
    assert failbits.binding(0.38, 0.29) == "cells"


# BAD INPUT

def test_missing_margin_fails():
    with pytest.raises(failbits.ModelError, match="no hold margins"):
        failbits.statistics({"read": spread(0.1, 0.01), "write": spread(0.1, 0.01)})


def test_garbled_margin_fails():
    found = {"read": spread(0.1, 0.01), "write": spread(0.1, 0.01), "hold": np.array([0.1, np.nan, 0.2])}
    with pytest.raises(failbits.ModelError, match="hold margins: holds a value that is not a number"):
        failbits.statistics(found)
    with pytest.raises(failbits.ModelError, match="equal lists"):
        failbits.cell_vmin([0.1, 0.2, 0.3], [0.5, 0.1])


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="missing"):
        decks.read_margins(str(tmp_path), 2)
    names = " ".join(f"v(x{index}.q) v(x{index}.qb)" for index in range(2))
    (tmp_path / "read_forced_q.txt").write_text(f" v-sweep {names}\n0.0 0.1 0.2 zz 0.4\n")
    with pytest.raises(margins.MarginError, match="garbled"):
        decks.read_margins(str(tmp_path), 2)


# DECK WRITER

@pytest.mark.parametrize("mode", ["assist", "off"])
def test_nwell_at_vmax_in_both_modes(mode):
    deck = decks.margin_deck("header.spice", "cells.spice", mode, 0.4, 3)
    assert "vnw VNW 0 1.2" in deck.splitlines()
    cells = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert len(cells) == 3 and all(cell[5] == "VNW" and cell[-1] == "bitcell" for cell in cells)
    assert "alter vnw" not in deck


def test_rails_by_mode():
    assisted = decks.margin_deck("h", "n", "assist", 0.4, 2).splitlines()
    assert "vmc VMC 0 1.2" in assisted and "vwl WL 0 0.4" in assisted
    assert "alter vwl dc = 1.2" in assisted and "alter vmc dc = 0.4" in assisted
    conventional = decks.margin_deck("h", "n", "off", 0.4, 2).splitlines()
    assert "vmc VMC 0 0.4" in conventional and "vwl WL 0 0.4" in conventional
    assert "alter vwl dc = 0.4" in conventional


def test_nominal_deck_zeroes_the_mismatch():
    deck = decks.margin_deck("h", "n", "assist", 0.4, 1, nominal=True)
    assert "sg13g2_lv_nmos_delvto_mm=0" in deck and "sg13g2_lv_pmos_delvto_mm=0" in deck
    assert "delvto_mm" not in decks.margin_deck("h", "n", "assist", 0.4, 1)


# PERIPHERY

def waves(va, wordline_delay, vmc_delay=0.5e-9, vmax=1.2):
    clock = periphery.period(va)
    time = np.linspace(0, 3 * clock, 30001)
    step = lambda start, stop, level: np.where((time >= start) & (time < stop), level, 0.0)
    wlen = step(1.2 * clock, 1.4 * clock, va) + step(2.2 * clock, 2.4 * clock, va)
    rd = step(1.1 * clock, 1.6 * clock, va)
    vmc = va + step(1.1 * clock + vmc_delay, 1.6 * clock, vmax - va)
    lwl = step(2.2 * clock + wordline_delay, 2.4 * clock, vmax)
    return {"time": time, "v(wlen0)": wlen, "v(rd0)": rd, "v(vmc)": vmc, "v(lwl)": lwl}


def test_wordline_within_half_of_wlen():
    va = 0.6
    high = 0.2 * periphery.period(va)
    assert periphery.keeps_pace("assist", va, waves(va, 0.4 * high))
    assert not periphery.keeps_pace("assist", va, waves(va, 0.6 * high))


def test_vmc_late_fails():
    va = 0.6
    clock = periphery.period(va)
    assert not periphery.keeps_pace("assist", va, waves(va, 1e-9, vmc_delay=0.15 * clock))


def test_periphery_bisection():
    assert periphery.lowest_va(lambda va: va >= 0.553, 0.4, 0.7, 0.01) == pytest.approx(0.553, abs=0.01)
    assert periphery.lowest_va(lambda va: va >= 0.553, 0.4, 0.7, 0.01) >= 0.553
    with pytest.raises(periphery.PeripheryError, match="even at"):
        periphery.lowest_va(lambda va: va >= 0.8, 0.4, 0.7, 0.01)
    with pytest.raises(periphery.PeripheryError, match="bottom of the search"):
        periphery.lowest_va(lambda va: True, 0.4, 0.7, 0.01)


def test_bench_needs_a_mismatch_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(failbits.ModelError, match="no typical mismatch library"):
        failbits.bench()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(failbits.ModelError, match="SIGNOFF_DIR is not set"):
        failbits.bench()
    assert failbits.main(["bench"]) == 1
