"""Expected fail-bit count of sram256 against Va, its minimum Va in each mode and its zero-margin points."""

import csv
import os
import sys
from statistics import NormalDist

import numpy as np

from benches import runtimes
from model import decks, margins, periphery

NORMAL = NormalDist()

BITS = 256
KINDS = ("read", "write", "hold")
MODES = ("assist", "off")
NO_SPREAD = 1e-3
GRID = tuple(round(0.1 * step, 1) for step in range(1, 12))


class ModelError(ValueError):
    pass


# STATISTICS

def statistics(samples):
    """Mean and sigma in volts of each margin, from one array of instances each."""
    found = {}
    for kind in KINDS:
        if kind not in samples:
            raise ModelError(f"no {kind} margins")
        values = np.asarray(samples[kind], dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ModelError(f"{kind} margins: need a list of at least two instances, got shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{kind} margins: holds a value that is not a number")
        found[kind] = (float(values.mean()), float(values.std(ddof=1)))
    return found


def pass_probability(mean, sigma):
    if sigma < NO_SPREAD:
        return 1.0 if mean > 0 else 0.0
    return NORMAL.cdf(mean / sigma)


def fail_probability(stats):
    """P = 1 - prod_k Phi(mu_k / sigma_k)."""
    passing = 1.0
    for kind in KINDS:
        mean, sigma = stats[kind]
        passing *= pass_probability(mean, sigma)
    return 1.0 - passing


def fail_count(stats):
    return BITS * fail_probability(stats)


# CROSSINGS

def _checked_curve(va, values, name):
    va = np.asarray(va, dtype=float)
    values = np.asarray(values, dtype=float)
    if va.ndim != 1 or va.shape != values.shape or va.size < 2:
        raise ModelError(f"{name}: need equal lists of Va and values, got {va.shape} and {values.shape}")
    if not np.all(np.diff(va) > 0):
        raise ModelError(f"{name}: Va must rise through the grid")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: holds a value that is not a number")
    return va, values


def _lowest_working(va, level, name):
    """Va where a curve that is negative below and positive above crosses zero, from the highest sign change."""
    if level[-1] <= 0:
        raise ModelError(f"{name}: no crossing, still failing at the top of the range ({va[-1]:.3f} V)")
    failing = np.flatnonzero(level <= 0)
    if failing.size == 0:
        raise ModelError(f"{name}: no crossing, already working at the bottom of the range ({va[0]:.3f} V)")
    low = failing[-1]
    share = level[low] / (level[low] - level[low + 1])
    return float(va[low] + share * (va[low + 1] - va[low]))


def cell_vmin(va, probabilities):
    """Va where 256 P equals one, with Phi^-1(P) interpolated linearly in Va."""
    va, probabilities = _checked_curve(va, probabilities, "fail probability")
    if np.any((probabilities < 0) | (probabilities > 1)):
        raise ModelError("fail probability: outside 0 to 1")
    # P of exactly 0 or 1 comes from sigmas below 1 mV, so it is clipped to a finite probit.
    probit = np.array([NORMAL.inv_cdf(p) for p in np.clip(probabilities, 1e-300, 1 - 1e-16)])
    target = NORMAL.inv_cdf(1.0 / BITS)
    return _lowest_working(va, target - probit, "fail-bit count of one")


def zero_margin_va(va, worst):
    """Va where the worst margin of the nominal cell reaches zero."""
    va, worst = _checked_curve(va, worst, "nominal worst margin")
    return _lowest_working(va, worst, "nominal worst margin")


def mode_vmin(cells, periphery):
    return max(cells, periphery)


def binding(cells, periphery):
    return "periphery" if periphery > cells else "cells"


# CSV

def write_counts(path, va, counts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["va_v"] + [f"fail_bits_{mode}" for mode in counts])
        for index, value in enumerate(va):
            writer.writerow([f"{value:.3f}"] + [f"{counts[mode][index]:.6g}" for mode in counts])


# BENCH

INSTANCES = 100
PERIPHERY_RANGE = {"assist": (0.5, 0.7), "off": (0.2, 0.7)}
PERIPHERY_RESOLUTION = 0.01
ZERO_RESOLUTION = 0.005


def _environment():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; run the bench through signoff") from None
    with open(header) as handle:
        if "mos_tt_mismatch" not in handle.read():
            raise ModelError(f"{header} loads no typical mismatch library; the model needs a row with samples")
    return header, netlist, folder


def _margins_at(header, netlist, folder, mode, va, instances, nominal, hold=True):
    name = f"{'nominal' if nominal else 'cells'}_{mode}_{va * 1000:.0f}mv"
    run = os.path.join(folder, name)
    try:
        decks.run_ngspice(decks.margin_deck(header, netlist, mode, va, instances, nominal=nominal, hold=hold), run,
                          "margins")
    except decks.DeckError as error:
        if not error.unconverged:
            raise
        print(f"failbits: {name} did not converge at the {decks.WRITE_STEP * 1000:.0f} mV write step, "
              f"rerun at {decks.FINE_WRITE_STEP * 1000:.0f} mV", file=sys.stderr)
        run += "_fine"
        decks.run_ngspice(decks.margin_deck(header, netlist, mode, va, instances, nominal=nominal, hold=hold,
                                            write_step=decks.FINE_WRITE_STEP), run, "margins")
    return decks.read_margins(run, instances, hold=hold)


def _worst(found):
    return min(float(found[kind][0]) for kind in KINDS)


def _bisect_zero(margin_at, low, high, resolution):
    """Va where a margin rising with Va reaches zero, from a failing low end and a working high end."""
    if not (margin_at(low) <= 0 < margin_at(high)):
        raise ModelError(f"the nominal worst margin does not change sign between {low:.3f} and {high:.3f} V")
    while high - low > resolution:
        middle = round((low + high) / 2, 5)
        if margin_at(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _grid(header, netlist, folder, mode):
    """The 100-instance and nominal margins of one mode over the grid. Hold does not depend on the mode, so only
    the assisted grid sweeps it."""
    return [(_margins_at(header, netlist, folder, mode, va, INSTANCES, False, hold=mode == "assist"),
             _margins_at(header, netlist, folder, mode, va, 1, True, hold=mode == "assist")) for va in GRID]


def _limits(header, netlist, folder, mode, worst):
    """The transistor zero point and the periphery limit of one mode."""
    worst = np.array(worst)
    above = int(np.flatnonzero(worst <= 0)[-1])

    def margin_at(va):
        return _worst(_margins_at(header, netlist, folder, mode, va, 1, True, hold=True))

    zero = _bisect_zero(margin_at, GRID[above], GRID[above + 1], ZERO_RESOLUTION)
    low, high = PERIPHERY_RANGE[mode]
    limit = periphery.lowest_va(lambda va: periphery.paces(header, netlist, mode, va, folder), low, high,
                                PERIPHERY_RESOLUTION)
    return zero, limit


def bench():
    header, netlist, folder = _environment()
    figures = {}
    counts = {}

    # The modes run one after the other, so that one worker takes one core as signoff's -j counts it.
    grids = {mode: _grid(header, netlist, folder, mode) for mode in MODES}

    # MARGIN STATISTICS
    worst = {}
    for mode in MODES:
        probabilities, worst[mode] = [], []
        for (cells, cell), (assisted_cells, assisted_cell) in zip(grids[mode], grids["assist"]):
            cells["hold"], cell["hold"] = assisted_cells["hold"], assisted_cell["hold"]
            probabilities.append(fail_probability(statistics(cells)))
            worst[mode].append(_worst(cell))
        counts[mode] = [BITS * probability for probability in probabilities]
        figures[f"cell_vmin_{mode}_v"] = cell_vmin(GRID, probabilities)
        figures[f"zero_model_{mode}_v"] = zero_margin_va(GRID, worst[mode])
    write_counts(os.path.join(folder, "failbits.csv"), GRID, counts)

    # TRANSISTOR ZERO POINTS AND PERIPHERY
    limits = {mode: _limits(header, netlist, folder, mode, worst[mode]) for mode in MODES}
    for mode in MODES:
        figures[f"zero_transistor_{mode}_v"], figures[f"periphery_vmin_{mode}_v"] = limits[mode]
        figures[f"vmin_{mode}_v"] = mode_vmin(figures[f"cell_vmin_{mode}_v"], figures[f"periphery_vmin_{mode}_v"])
    figures["zero_error_mv"] = 1000 * max(abs(figures[f"zero_model_{mode}_v"] - figures[f"zero_transistor_{mode}_v"])
                                          for mode in MODES)
    figures["vmin_gap_mv"] = 1000 * (figures["vmin_off_v"] - figures["vmin_assist_v"])
    return figures


ORDER = ["vmin_assist_v", "vmin_off_v", "vmin_gap_mv", "cell_vmin_assist_v", "cell_vmin_off_v",
         "periphery_vmin_assist_v", "periphery_vmin_off_v", "zero_model_assist_v", "zero_model_off_v",
         "zero_transistor_assist_v", "zero_transistor_off_v", "zero_error_mv"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m model.failbits bench", file=sys.stderr)
        return 2
    try:
        figures = bench()
    except (ModelError, decks.DeckError, margins.MarginError, periphery.PeripheryError, OSError) as error:
        print(f"failbits: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {figures[name]:.4f}")
    for mode in MODES:
        cells, limit = figures[f"cell_vmin_{mode}_v"], figures[f"periphery_vmin_{mode}_v"]
        print(f"failbits: {mode} is bound by its {binding(cells, limit)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(runtimes.cpu_line())
    sys.exit(status)
