"""Signed butterfly and write margins of the bitcell from its DC sweeps."""

import argparse
import os
import sys

import numpy as np

ROOT2 = np.sqrt(2.0)


class MarginError(ValueError):
    pass


# CURVES

def _as_curve(points, name):
    curve = np.asarray(points, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 3:
        raise MarginError(f"{name}: need at least three (q, qb) points, got shape {curve.shape}")
    if not np.all(np.isfinite(curve)):
        raise MarginError(f"{name}: holds a value that is not a number")
    return curve


def _rotated(curve):
    u = (curve[:, 0] - curve[:, 1]) / ROOT2
    v = (curve[:, 0] + curve[:, 1]) / ROOT2
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


# READ AND HOLD

def butterfly_margin(forced_q, forced_qb, points=2001):
    """Signed static noise margin in volts of two butterfly halves.

    Each curve is an array of (v(Q), v(QB)) points, one with Q forced and one
    with QB forced, in either order. Both are compared along the diagonal in
    coordinates rotated by 45 degrees. The margin is the smaller lobe's largest
    square side, and a missing lobe gives minus the side of the square that
    would just close the gap, so the figure stays continuous through zero.
    Sweeping the forced node past both rails keeps the curve ends apart, which
    that negative measure needs.
    """
    u_a, v_a = _rotated(_as_curve(forced_q, "first curve"))
    u_b, v_b = _rotated(_as_curve(forced_qb, "second curve"))
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise MarginError("the two curves do not overlap in the rotated frame")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # orient so the gap rises from the first corner to the second
    if gap[0] > gap[-1]:
        gap = -gap

    # Split at the metastable crossing, where the gap falls through zero. A
    # monostable pair has none, so split where the gap falls fastest instead.
    falling = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    splits = falling if falling.size else [int(np.argmin(np.diff(gap)))]
    best = max(min(gap[:split + 1].max(), (-gap[split + 1:]).max()) for split in splits)
    return float(best / ROOT2)


# WRITE

def write_margin(bitline, q, qb):
    """Highest bitline voltage in volts at which the cell flips.

    The arrays follow the sweep order, from the precharge level down. The cell
    starts with Q high and has flipped once v(Q) falls below v(QB). The flip
    point is interpolated between the last two sweep points. A draw that has
    already flipped at the top of the sweep writes with no bitline swing at
    all, so it takes the top as its figure, a lower bound of its margin.
    """
    bitline, q, qb = (np.asarray(a, dtype=float) for a in (bitline, q, qb))
    if not (bitline.ndim == q.ndim == qb.ndim == 1) or not (len(bitline) == len(q) == len(qb)):
        raise MarginError("write sweep: bitline, q and qb must be equal one-dimensional arrays")
    if len(bitline) < 2:
        raise MarginError("write sweep: need at least two points")
    if not np.all(np.isfinite(bitline)) or not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise MarginError("write sweep: holds a value that is not a number")
    if not np.all(np.diff(bitline) < 0):
        raise MarginError("write sweep: the bitline must fall monotonically")
    split = q - qb
    if split[0] <= 0:
        return float(bitline[0])
    flipped = np.flatnonzero(split <= 0)
    if flipped.size == 0:
        raise MarginError(f"write sweep: the cell never flips down to BL = {bitline[-1]:.3f} V; "
                          "extend the sweep below ground")
    i = flipped[0]
    share = split[i - 1] / (split[i - 1] - split[i])
    return float(bitline[i - 1] + share * (bitline[i] - bitline[i - 1]))


# WRDATA FILES

def read_wrdata(path, columns):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MarginError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MarginError(f"{path}: garbled data ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MarginError(f"{path}: rows do not match the header {lines[0]}")
    found = []
    for name in columns:
        if name.lower() not in header:
            raise MarginError(f"{path}: no column {name} in {lines[0]}")
        found.append(rows[:, header.index(name.lower())])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.margins",
                                     description="Print a bitcell margin from the wrdata files of one run.")
    parser.add_argument("kind", choices=["rnm", "hold", "wm"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the wrdata files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.kind == "wm":
            bitline, q, qb = read_wrdata(os.path.join(args.dir, "wm_sweep.txt"), ["v(bl)", "v(x1.q)", "v(x1.qb)"])
            print(f"wm_mv = {1000 * write_margin(bitline, q, qb):.2f}")
        else:
            forced_q = read_wrdata(os.path.join(args.dir, f"{args.kind}_forced_q.txt"), ["v(x1.q)", "v(x1.qb)"])
            forced_qb = read_wrdata(os.path.join(args.dir, f"{args.kind}_forced_qb.txt"), ["v(x1.q)", "v(x1.qb)"])
            margin = butterfly_margin(np.column_stack(forced_q), np.column_stack(forced_qb))
            print(f"{args.kind}_mv = {1000 * margin:.2f}")
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
