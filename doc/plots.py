import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
RETENTION_GROUPS = [
    ("retention_cells_vmc", "Cells through VMC"),
    ("retention_bitlines", "Bitlines and precharge"),
    ("retention_wordline_drivers", "Wordline drivers"),
    ("retention_selectors", "Selectors"),
    ("retention_always_on", "Always-on logic"),
    ("retention_va_detect", "Va detector"),
    ("retention_vap_domain", "VAP domain"),
    ("retention_write_drivers", "Write drivers"),
]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


class PlotError(ValueError):
    pass


# INPUTS

def _table(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error


def read_values(path):
    """Rows of a signoff spec/values.csv as {row: [(where, value)]}."""
    rows = _table(path)
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path}: not a values table with row, where and value columns")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError as error:
            raise PlotError(f"{path}: row {row['row']} at {row['where']} has no number") from error
        values.setdefault(row["row"], []).append((row["where"], value))
    return values


def one_value(values, row):
    entries = values.get(row)
    if not entries:
        raise PlotError(f"the values table has no row {row}")
    return entries[-1][1]


def read_failbits(path):
    """The model's table of Va against the expected fail-bit count of each mode."""
    rows = _table(path)
    needed = {"va_v", "fail_bits_assist", "fail_bits_off"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{path}: needs the columns {', '.join(sorted(needed))}")
    try:
        return [{key: float(row[key]) for key in needed} for row in rows]
    except ValueError as error:
        raise PlotError(f"{path}: a fail-bit row has no number") from error


# PLOTS

def access_plot(values, png, run):
    access = values.get("read_access")
    if not access:
        raise PlotError("the values table has no read_access row")
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for temperature, offset, colour in (("0", -0.18, "#1f4e79"), ("70", 0.18, "#c55a11")):
        heights = []
        for corner in CORNERS:
            found = [value for where, value in access if where.split()[0] == corner and f"temp={temperature}" in where]
            if len(found) != 1:
                raise PlotError(f"read_access has {len(found)} values at {corner}, {temperature} C")
            heights.append(found[0])
        axes.bar([index + offset for index in range(len(CORNERS))], heights, 0.36, color=colour,
                 label=f"{temperature} C")
    axes.axhline(20.0, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("clock to Q, ns")
    axes.set_title(f"Read access, Va 0.7 V, Vmax 1.08 V ({run})", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def retention_plot(values, png, run):
    labels = [label for _, label in RETENTION_GROUPS]
    currents = [one_value(values, row) for row, _ in RETENTION_GROUPS]
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.barh(range(len(labels)), currents, color="#1f4e79")
    axes.set_yticks(range(len(labels)), labels, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("standby current, nA")
    total = one_value(values, "retention_leakage")
    axes.set_title(f"Retention by group, ff, 70 C, Vmax 1.32 V: {total:.3f} nA a bit\n({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def failbit_plot(rows, limits, png, run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    va = [row["va_v"] for row in rows]
    for key, label, colour in (("fail_bits_assist", "assisted", "#1f4e79"),
                               ("fail_bits_off", "assist off", "#c55a11")):
        counts = [max(row[key], 1e-12) for row in rows]
        axes.semilogy(va, counts, marker="o", markersize=3, color=colour, label=f"{label}, cells")
    for (cells, periphery), label, colour in ((limits["assisted"], "assisted", "#1f4e79"),
                                              (limits["assist_off"], "assist off", "#c55a11")):
        axes.axvline(cells, color=colour, linestyle=":", linewidth=1)
        axes.axvline(periphery, color=colour, linestyle="--", linewidth=1)
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.set_ylim(1e-6, 300)
    axes.set_xlabel("Va, V")
    axes.set_ylabel("expected fail bits of 256")
    axes.set_title(f"Fail bits against Va, tt, Vmax 1.2 V ({run})\ndotted: cells' limit, dashed: periphery limit",
                   fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="writes the datasheet's plots into doc/")
    parser.add_argument("--values", help="spec/values.csv of a signoff run")
    parser.add_argument("--failbits", help="the fail-bit table that the model bench wrote")
    parser.add_argument("--limits", nargs=4, type=float, metavar=("CELLS_ASSIST", "PERIPHERY_ASSIST",
                                                                   "CELLS_OFF", "PERIPHERY_OFF"))
    parser.add_argument("--run", required=True, help="the run that made the inputs, printed on each plot")
    arguments = parser.parse_args(argv)
    try:
        if arguments.values:
            values = read_values(arguments.values)
            access_plot(values, DOC / "read_access.png", arguments.run)
            retention_plot(values, DOC / "retention.png", arguments.run)
        if arguments.failbits:
            if not arguments.limits:
                raise PlotError("--failbits needs --limits")
            cells_assist, periphery_assist, cells_off, periphery_off = arguments.limits
            failbit_plot(read_failbits(arguments.failbits),
                         {"assisted": (cells_assist, periphery_assist), "assist_off": (cells_off, periphery_off)},
                         DOC / "failbits.png", arguments.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
