"""Reads the Q waveforms that the whole-macro testbenches write and prints their figures."""

import os
import pathlib
import sys

import numpy

from benches.macro import patterns

HIGH_SHARE = 0.8     # a one reads above 80% of Va
LOW_SHARE = 0.2      # a zero reads below 20% of Va
COLUMNS = ["time", "v(clk)", "v(va)"] + [f"v(q{bit})" for bit in range(8)]
WORDLINE_COLUMNS = ["time", "v(clk)", "v(va)"] + [f"v(lwl{index})" for index in range(32)]
RELEASE_COLUMNS = ["time", "v(va)", "v(xdut.b1_lwl15)", "v(xdut.pchb1)", "v(xdut.we1)", "v(xdut.b1_bl1)",
                   "v(xdut.b1_vwl)", "v(xdut.b1_vmc)", "v(vmax)", "v(xdut.b0_lwl0)", "v(xdut.b0_vmc)"]
RAIL_COLUMNS = ["time", "v(va)", "v(xdut.b0_vmc)", "v(xdut.b1_vmc)", "v(xdut.b0_vwl)", "v(xdut.b1_vwl)"]
BITLINE_COLUMNS = ["time", "v(va)"] + [f"v(b{block}_{side}{column})" for block in range(2) for side in ("bl", "blb")
                                        for column in range(8)]
DRIFT_WINDOW_NS = 200.0  # the window over which the retention figures are averaged
RELEASE_LEVEL_V = 0.1    # the local wordline must be below this before the bitlines are let go
VMC_DROP_V = 0.03        # VMC has left Vmax once it is this far below it


class ReadoutError(Exception):
    pass


def load(path, columns=COLUMNS):
    """The wrdata table as a dict of arrays, keyed by lower-case vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    names = [name.lower() for name in header]
    if names != columns:
        raise ReadoutError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header) or 'none'}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(values)} values where {len(names)} columns stand")
        rows.append(values)
    if len(rows) < 2:
        raise ReadoutError(f"{path}: no samples")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ReadoutError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def level_at(waves, name, time_s):
    if time_s > waves["time"][-1] or time_s < waves["time"][0]:
        raise ReadoutError(f"{time_s * 1e9:.1f} ns lies outside the simulated time")
    return float(numpy.interp(time_s, waves["time"], waves[name]))


def read_bit(waves, bit, time_s):
    """1, 0, or None where Q sits between the two thresholds."""
    supply = level_at(waves, "v(va)", time_s)
    value = level_at(waves, f"v(q{bit})", time_s)
    if value > HIGH_SHARE * supply:
        return 1
    if value < LOW_SHARE * supply:
        return 0
    return None


def sample_time_s(edge_ns, period_ns=patterns.PERIOD_NS):
    return (edge_ns + patterns.scaled(patterns.SAMPLE_NS - patterns.CLOCK_RISE_NS, period_ns)) * 1e-9


def bit_errors(waves, reads, period_ns=patterns.PERIOD_NS):
    """Bits read wrong or not read at all, over every read."""
    errors = 0
    for edge, expected in reads:
        for bit in range(8):
            if read_bit(waves, bit, sample_time_s(edge, period_ns)) != (expected >> bit) & 1:
                errors += 1
    return errors


def crossing_s(waves, name, start_s, stop_s, rising):
    """First time after start_s that a vector crosses half of Va in the given direction (stop_s may be None)."""
    return first_crossing_s(waves["time"], waves[name], 0.5 * waves["v(va)"], start_s, rising, stop_s)


def access_ns(waves, reads):
    """Worst clock-to-Q delay over every bit of every read that turns the bit over.

    The first read has no known previous Q, so it only sets the starting value.
    """
    if len(reads) < 2:
        raise ReadoutError("access needs at least two reads")
    worst = None
    for (_, previous), (edge, expected) in zip(reads, reads[1:]):
        window_start = (edge - patterns.CLOCK_RISE_NS / 2) * 1e-9
        stop = sample_time_s(edge)
        clock = crossing_s(waves, "v(clk)", window_start, stop, rising=True)
        if clock is None:
            raise ReadoutError(f"no clock edge near {edge:g} ns")
        for bit in range(8):
            old, new = (previous >> bit) & 1, (expected >> bit) & 1
            if old == new:
                continue
            when = crossing_s(waves, f"v(q{bit})", clock, stop, rising=bool(new))
            if when is None:
                raise ReadoutError(f"Q{bit} did not turn to {new} after the clock edge at {edge:g} ns")
            delay = (when - clock) * 1e9
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise ReadoutError("no read turned a Q bit over")
    return worst


def first_crossing_s(time, values, level, start_s, rising, stop_s=None):
    """First crossing after start_s of a fixed or per-sample level in one direction, or None.

    With stop_s, a crossing counts only if its sample interval starts no later than stop_s.
    """
    level = numpy.broadcast_to(level, values.shape)
    above = values > level
    for index in range(1, len(time)):
        if time[index] <= start_s:
            continue
        if stop_s is not None and time[index - 1] > stop_s:
            return None
        if above[index] == rising and above[index - 1] != rising:
            before = values[index - 1] - level[index - 1]
            after = values[index] - level[index]
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    return None


def wordline_closed_s(waves, edge_ns):
    """The access's start and the time its local wordline, once risen past half of Va, fell below 0.1 V (or None)."""
    start = edge_ns * 1e-9
    risen = crossing_s(waves, "v(xdut.b1_lwl15)", start, None, rising=True)
    if risen is None:
        raise ReadoutError(f"the local wordline never rose after {edge_ns:g} ns")
    return start, first_crossing_s(waves["time"], waves["v(xdut.b1_lwl15)"], RELEASE_LEVEL_V, risen, rising=False)


def write_release_ns(waves, edge_ns):
    """Time from the local wordline falling below 0.1 V to the earlier of precharge on and WE off.

    Taken on the write whose clock rises at edge_ns. Negative means the bitlines were let go while the
    wordline was still up.
    """
    start, fallen = wordline_closed_s(waves, edge_ns)
    precharge = crossing_s(waves, "v(xdut.pchb1)", start + 1e-9, None, rising=False)
    write_off = crossing_s(waves, "v(xdut.we1)", start + 1e-9, None, rising=False)
    if None in (fallen, precharge, write_off):
        raise ReadoutError(f"the write at {edge_ns:g} ns did not end")
    return (min(precharge, write_off) - fallen) * 1e9


def read_release_ns(waves, edge_ns):
    """Time from the local wordline falling below 0.1 V to the earlier of VMC leaving Vmax and precharge on.

    Taken on the read whose clock rises at edge_ns. VMC has left Vmax once it is 30 mV below it after having
    come within 30 mV. Negative means the read cell saw the conventional read condition with its word open.
    """
    time = waves["time"]
    start, fallen = wordline_closed_s(waves, edge_ns)
    threshold = waves["v(vmax)"] - VMC_DROP_V
    boosted = first_crossing_s(time, waves["v(xdut.b1_vmc)"], threshold, start, rising=True)
    if boosted is None:
        raise ReadoutError(f"VMC never reached Vmax in the read at {edge_ns:g} ns")
    left = first_crossing_s(time, waves["v(xdut.b1_vmc)"], threshold, boosted, rising=False)
    precharge = crossing_s(waves, "v(xdut.pchb1)", start + 1e-9, None, rising=False)
    if None in (fallen, left, precharge):
        raise ReadoutError(f"the read at {edge_ns:g} ns did not end")
    return (min(left, precharge) - fallen) * 1e9


def read_end_ns(waves, edge_ns):
    """Time from the read's clock edge to the last of three: the local wordline below 0.1 V, precharge on, and
    VMC back within 30 mV of Va.

    Taken on the read whose clock rises at edge_ns. The next access may start its rails only after this, so it
    is the read's share of the cycle time.
    """
    time = waves["time"]
    start, fallen = wordline_closed_s(waves, edge_ns)
    boosted = first_crossing_s(time, waves["v(xdut.b1_vmc)"], waves["v(vmax)"] - VMC_DROP_V, start, rising=True)
    if boosted is None:
        raise ReadoutError(f"VMC never reached Vmax in the read at {edge_ns:g} ns")
    returned = first_crossing_s(time, waves["v(xdut.b1_vmc)"], waves["v(va)"] + VMC_DROP_V, boosted, rising=False)
    precharge = crossing_s(waves, "v(xdut.pchb1)", start + 1e-9, None, rising=False)
    if None in (fallen, returned, precharge):
        raise ReadoutError(f"the read at {edge_ns:g} ns did not end")
    return (max(fallen, returned, precharge) - start) * 1e9


def read_supply_gap_mv(waves, operations, period_ns=patterns.PERIOD_NS):
    """Largest shortfall of VMC below Vmax, in mV, at the moment a read's local wordline first rises through half
    of Va, over every read of the sequence.

    The table must hold the local wordline and VMC of every word read (v(xdut.b<block>_lwl<row>) and
    v(xdut.b<block>_vmc)).
    """
    time = waves["time"]
    worst = None
    for edge, operation in zip(patterns.clock_edges(operations, period_ns), operations):
        if operation[0] != "read":
            continue
        block, row = divmod(operation[1], 16)
        wordline, supply = f"v(xdut.b{block}_lwl{row})", f"v(xdut.b{block}_vmc)"
        if wordline not in waves or supply not in waves:
            raise ReadoutError(f"the table holds no {wordline} and {supply} for the read at {edge:g} ns")
        risen = crossing_s(waves, wordline, edge * 1e-9, sample_time_s(edge, period_ns), rising=True)
        if risen is None:
            raise ReadoutError(f"the local wordline never rose in the read at {edge:g} ns")
        gap = (level_at(waves, "v(vmax)", risen) - level_at(waves, supply, risen)) * 1e3
        worst = gap if worst is None else max(worst, gap)
    if worst is None:
        raise ReadoutError("no read in the sequence")
    return worst


def write_lead_ns(waves, edge_ns):
    """Time from the driven bitline falling below 0.1 V to the local wordline passing half of VWL.

    Taken on the write whose clock rises at edge_ns, whose data drives BL1 low. Negative means the wordline
    rose over a word whose bitlines were both still high.
    """
    time = waves["time"]
    start = edge_ns * 1e-9
    driven = first_crossing_s(time, waves["v(xdut.b1_bl1)"], RELEASE_LEVEL_V, start, rising=False)
    risen = first_crossing_s(time, waves["v(xdut.b1_lwl15)"], 0.5 * waves["v(xdut.b1_vwl)"], start, rising=True)
    if driven is None:
        raise ReadoutError(f"the bitline was never driven low after {edge_ns:g} ns")
    if risen is None:
        raise ReadoutError(f"the local wordline never rose after {edge_ns:g} ns")
    return (risen - driven) * 1e9


def bitline_drift_mv(waves, stop_ns):
    """Largest change of any bitline over the window that ends at stop_ns, in mV.

    The retention figures are averaged over that window, so a bitline still moving there would make them a
    transient rather than the standby current.
    """
    stop = stop_ns * 1e-9
    start = stop - DRIFT_WINDOW_NS * 1e-9
    names = [name for name in waves if name not in ("time", "v(va)")]
    if not names:
        raise ReadoutError("no bitline in the table")
    return max(abs(level_at(waves, name, stop) - level_at(waves, name, start)) for name in names) * 1e3


def rail_rise_mv(waves, start_ns=patterns.START_NS):
    """Highest excursion of any VMC or VWL above Va from start_ns on.

    The run starts with its nodes set rather than solved, and the selectors' gates take the first nanoseconds to
    settle, so the first period is left out.
    """
    window = waves["time"] >= start_ns * 1e-9
    if not numpy.any(window):
        raise ReadoutError(f"no samples after {start_ns:g} ns")
    supply = waves["v(va)"][window]
    worst = max(float(numpy.max(waves[name][window] - supply)) for name in RAIL_COLUMNS[2:])
    return worst * 1e3


def wrong_wordlines(waves, operations, period_ns=patterns.PERIOD_NS):
    """Local wordlines that disagree with the address, summed over every access.

    A wordline counts as raised in an access when it passes half of Va between that clock edge and the
    sample time. Each access must raise exactly the wordline of its own address (block * 16 + row).
    """
    time = waves["time"]
    wrong = 0
    accesses = 0
    for edge, operation in zip(patterns.clock_edges(operations, period_ns), operations):
        if operation[0] == "idle":
            continue
        accesses += 1
        window = (time >= edge * 1e-9) & (time <= sample_time_s(edge, period_ns))
        if not numpy.any(window):
            raise ReadoutError(f"no samples after the clock edge at {edge:g} ns")
        for index in range(32):
            raised = bool(numpy.any(waves[f"v(lwl{index})"][window] > 0.5 * waves["v(va)"][window]))
            if raised != (index == operation[1]):
                wrong += 1
    if accesses == 0:
        raise ReadoutError("no access in the sequence")
    return wrong


def main(argv):
    modes = ("pattern", "assist_off", "access", "addressing", "powerup_sequence", "retention", "confirm",
             "confirm_ao")
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: python3 -m benches.macro.readout {'|'.join(modes)}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] in ("pattern", "assist_off"):
            waves = load(folder / "pattern.txt")
            print(f"bit_errors = {bit_errors(waves, patterns.reads(patterns.pattern_operations()))}")
            if argv[1] == "assist_off":
                rails = load(folder / "rails.txt", RAIL_COLUMNS)
                print(f"rail_rise_mv = {rail_rise_mv(rails):.2f}")
        elif argv[1] in ("confirm", "confirm_ao"):
            waves = load(folder / "confirm.txt")
            reads = patterns.reads(patterns.confirm_operations(), patterns.CONFIRM_PERIOD_NS)
            print(f"bit_errors = {bit_errors(waves, reads, patterns.CONFIRM_PERIOD_NS)}")
            if argv[1] == "confirm_ao":
                rails = load(folder / "rails.txt", RAIL_COLUMNS)
                start = patterns.scaled(patterns.START_NS, patterns.CONFIRM_PERIOD_NS)
                print(f"rail_rise_mv = {rail_rise_mv(rails, start):.2f}")
        elif argv[1] == "retention":
            operations = patterns.retention_operations()
            waves = load(folder / "retention.txt")
            print(f"bit_errors = {bit_errors(waves, patterns.reads(operations))}")
            bitlines = load(folder / "bitlines.txt", BITLINE_COLUMNS)
            print(f"bitline_drift_mv = {bitline_drift_mv(bitlines, patterns.standby_end_ns(operations)):.3f}")
        elif argv[1] == "powerup_sequence":
            waves = load(folder / "powerup.txt")
            print(f"bit_errors = {bit_errors(waves, patterns.reads(patterns.powerup_operations()))}")
        elif argv[1] == "addressing":
            waves = load(folder / "addressing.txt", WORDLINE_COLUMNS)
            operations = patterns.addressing_operations()
            print(f"wrong_wordlines = {wrong_wordlines(waves, operations, patterns.ADDRESSING_PERIOD_NS)}")
        else:
            waves = load(folder / "access.txt")
            reads = patterns.reads(patterns.access_operations())
            print(f"bit_errors = {bit_errors(waves, reads)}")
            print(f"access_ns = {access_ns(waves, reads):.4f}")
            release = load(folder / "release.txt", RELEASE_COLUMNS)
            edge = patterns.clock_edges(patterns.access_operations())[patterns.FAR_WRITE_INDEX]
            print(f"write_release_ns = {write_release_ns(release, edge):.4f}")
            print(f"write_lead_ns = {write_lead_ns(release, edge):.4f}")
            edge = patterns.clock_edges(patterns.access_operations())[patterns.FAR_READ_INDEX]
            print(f"read_release_ns = {read_release_ns(release, edge):.4f}")
            print(f"read_end_ns = {read_end_ns(release, edge):.4f}")
            print(f"read_supply_gap_mv = {read_supply_gap_mv(release, patterns.access_operations()):.2f}")
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
