import numpy
import pytest

from benches.macro import patterns, readout

VA = 0.7


def waves_for(reads, delays_ns, level_after=None):
    """Synthetic bench output: Q moves to each read's word, bit b after delays_ns[b] from the clock edge."""
    time = numpy.arange(0.0, (reads[-1][0] + 60.0) * 1e-9, 0.05e-9)
    clock = numpy.zeros_like(time)
    for edge, _ in reads:
        clock[(time >= edge * 1e-9) & (time < (edge + 50.0) * 1e-9)] = VA
    table = {"time": time, "v(clk)": clock, "v(va)": numpy.full_like(time, VA)}
    for bit in range(8):
        q = numpy.zeros_like(time)
        for edge, word in reads:
            level = VA * ((word >> bit) & 1)
            if level_after is not None:
                level = level_after(bit, word, level)
            q[time >= (edge + delays_ns[bit]) * 1e-9] = level
        table[f"v(q{bit})"] = q
    return table


def write_table(path, table):
    names = readout.COLUMNS
    rows = numpy.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


READS = [(150.0, 0xAA), (250.0, 0x55), (350.0, 0xAA)]


def test_access_known_delay():
    delays = [7.0] * 8
    assert readout.access_ns(waves_for(READS, delays), READS) == pytest.approx(7.0, abs=0.06)


def test_access_picks_slowest_bit_in_either_order():
    delays = [4.0, 9.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0]
    assert readout.access_ns(waves_for(READS, delays), READS) == pytest.approx(9.0, abs=0.06)
    assert readout.access_ns(waves_for(READS, delays[::-1]), READS) == pytest.approx(9.0, abs=0.06)


def test_access_fails_on_wrong_direction():
    # Q stays at the old word, so no bit turns over
    stuck = waves_for(READS, [5.0] * 8, level_after=lambda bit, word, level: VA * ((0xAA >> bit) & 1))
    with pytest.raises(readout.ReadoutError):
        readout.access_ns(stuck, READS)


def test_bit_errors_counts_wrong_and_unread_bits():
    waves = waves_for(READS, [5.0] * 8)
    assert readout.bit_errors(waves, READS) == 0
    # bit 0 stuck at 0 costs the two reads that expect a one there, bit 3 at mid-rail costs all three
    def damaged(bit, word, level):
        if bit == 0:
            return 0.0
        if bit == 3:
            return VA / 2
        return level
    assert readout.bit_errors(waves_for(READS, [5.0] * 8, level_after=damaged), READS) == 1 + 3


def test_bit_errors_on_pattern_sequence_expects_each_word():
    reads = patterns.reads(patterns.pattern_operations())
    assert len(reads) == 8
    assert {word for _, word in reads} == {0x55, 0xAA}
    waves = waves_for(reads, [5.0] * 8)
    assert readout.bit_errors(waves, reads) == 0
    shifted = [(edge, word ^ 0xFF) for edge, word in reads]
    assert readout.bit_errors(waves, shifted) == 64


def test_load_round_trip(tmp_path):
    table = waves_for(READS, [6.0] * 8)
    write_table(tmp_path / "access.txt", table)
    loaded = readout.load(tmp_path / "access.txt")
    assert readout.access_ns(loaded, READS) == pytest.approx(6.0, abs=0.06)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(readout.ReadoutError, match="no waveform file"):
        readout.load(tmp_path / "pattern.txt")


def test_load_garbled_file_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text(" ".join(readout.COLUMNS) + "\n0 0 0.7 0 0 0 0 0 0 nonsense 0\n1e-9 0 0.7 0 0 0 0 0 0 0 0\n")
    with pytest.raises(readout.ReadoutError, match="not a number"):
        readout.load(path)
    path.write_text("time v(clk)\n0 0\n1 1\n")
    with pytest.raises(readout.ReadoutError, match="expected columns"):
        readout.load(path)
    path.write_text(" ".join(readout.COLUMNS) + "\n")
    with pytest.raises(readout.ReadoutError, match="no samples"):
        readout.load(path)


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readout.main(["readout", "pattern"]) == 1


def wordline_waves(operations, raise_for, period_ns=patterns.PERIOD_NS):
    """Synthetic addressing output: in each access the wordlines that raise_for(address) names go to Va."""
    edges = patterns.clock_edges(operations, period_ns)
    time = numpy.arange(0.0, (edges[-1] + 60.0) * 1e-9, 0.5e-9)
    table = {"time": time, "v(clk)": numpy.zeros_like(time), "v(va)": numpy.full_like(time, VA)}
    for index in range(32):
        table[f"v(lwl{index})"] = numpy.zeros_like(time)
    for edge, operation in zip(edges, operations):
        if operation[0] == "idle":
            continue
        pulse = (time >= (edge + 8.0) * 1e-9) & (time < (edge + 14.0) * 1e-9)
        for index in raise_for(operation[1]):
            table[f"v(lwl{index})"][pulse] = VA
    return table


def test_addressing_exact_decoder_is_clean():
    operations = patterns.addressing_operations()
    assert readout.wrong_wordlines(wordline_waves(operations, lambda where: [where]), operations) == 0


def test_addressing_period_is_shared_with_the_readout():
    operations = patterns.addressing_operations()
    period = patterns.ADDRESSING_PERIOD_NS
    waves = wordline_waves(operations, lambda where: [where], period)
    assert readout.wrong_wordlines(waves, operations, period) == 0
    # read at the 100 ns cycle, the same waves end before the last accesses
    with pytest.raises(readout.ReadoutError):
        readout.wrong_wordlines(waves, operations)


def test_addressing_catches_ignored_block_select():
    operations = patterns.addressing_operations()
    # block select ignored: block 1 addresses raise block 0's row, so 16 accesses are each wrong twice
    waves = wordline_waves(operations, lambda where: [where % 16])
    assert readout.wrong_wordlines(waves, operations) == 32


def test_addressing_catches_ignored_row_bits():
    operations = patterns.addressing_operations()
    # A3:1 ignored: only rows 0 and 1 of each block ever rise
    waves = wordline_waves(operations, lambda where: [where & 0x11])
    expected = sum(2 for where in range(32) if where & 0x11 != where)
    assert readout.wrong_wordlines(waves, operations) == expected


def test_addressing_catches_extra_wordline():
    operations = patterns.addressing_operations()
    waves = wordline_waves(operations, lambda where: [where, (where + 1) % 32] if where == 5 else [where])
    assert readout.wrong_wordlines(waves, operations) == 1


def release_waves(wordline_fall_ns, precharge_ns, write_off_ns, edge_ns=350.0):
    """A write at edge_ns: wordline high from +6 ns to the given fall, PCHB and WE high until their own ends."""
    time = numpy.arange(0.0, (edge_ns + 60.0) * 1e-9, 0.02e-9)
    after = lambda ns: time >= (edge_ns + ns) * 1e-9
    wordline = numpy.where(after(6.0) & ~after(wordline_fall_ns), 1.2, 0.0)
    precharge = numpy.where(after(0.5) & ~after(precharge_ns), VA, 0.0)
    write = numpy.where(after(0.5) & ~after(write_off_ns), VA, 0.0)
    return {"time": time, "v(va)": numpy.full_like(time, VA), "v(xdut.b1_lwl15)": wordline,
            "v(xdut.pchb1)": precharge, "v(xdut.we1)": write}


def test_write_release_known_margin():
    assert readout.write_release_ns(release_waves(12.0, 15.0, 15.0), 350.0) == pytest.approx(3.0, abs=0.05)


def test_write_release_takes_earlier_release_in_either_order():
    assert readout.write_release_ns(release_waves(12.0, 13.0, 16.0), 350.0) == pytest.approx(1.0, abs=0.05)
    assert readout.write_release_ns(release_waves(12.0, 16.0, 13.0), 350.0) == pytest.approx(1.0, abs=0.05)


def test_write_release_negative_when_precharge_returns_early():
    assert readout.write_release_ns(release_waves(12.0, 10.0, 15.0), 350.0) == pytest.approx(-2.0, abs=0.05)


def test_write_release_fails_without_wordline():
    waves = release_waves(12.0, 15.0, 15.0)
    waves["v(xdut.b1_lwl15)"][:] = 0.0
    with pytest.raises(readout.ReadoutError, match="never rose"):
        readout.write_release_ns(waves, 350.0)


def lead_waves(bitline_low_ns, wordline_rise_ns, edge_ns=350.0, supply=1.32):
    """A write at edge_ns: BL1 ramps from Va to 0 over 1 ns ending at bitline_low_ns, the wordline ramps to
    VWL over 1 ns starting at wordline_rise_ns."""
    time = numpy.arange(0.0, (edge_ns + 40.0) * 1e-9, 0.01e-9)
    since = lambda ns: (time - (edge_ns + ns) * 1e-9) / 1e-9
    bitline = VA * numpy.clip(-since(bitline_low_ns), 0.0, 1.0)
    wordline = supply * numpy.clip(since(wordline_rise_ns), 0.0, 1.0)
    waves = release_waves(20.0, 25.0, 25.0, edge_ns)
    waves.update({"time": time, "v(va)": numpy.full_like(time, VA), "v(xdut.b1_bl1)": bitline,
                  "v(xdut.b1_lwl15)": wordline, "v(xdut.b1_vwl)": numpy.full_like(time, supply)})
    return waves


def test_write_lead_known():
    # BL1 passes 0.1 V at 2 - 0.1/0.7 ns. The wordline passes half of its 1.32 V VWL at 4.5 ns, and half of Va
    # at 4.27 ns, which the tolerance tells apart.
    lead = readout.write_lead_ns(lead_waves(2.0, 4.0), 350.0)
    assert lead == pytest.approx(4.5 - (2.0 - 0.1 / VA), abs=0.02)


def test_write_lead_negative_when_wordline_first():
    lead = readout.write_lead_ns(lead_waves(6.0, 3.0), 350.0)
    assert lead == pytest.approx(3.5 - (6.0 - 0.1 / VA), abs=0.02)
    assert lead < 0


def test_write_lead_fails_without_driven_bitline():
    waves = lead_waves(2.0, 4.0)
    waves["v(xdut.b1_bl1)"][:] = VA
    with pytest.raises(readout.ReadoutError, match="never driven"):
        readout.write_lead_ns(waves, 350.0)


def test_rail_rise_picks_worst_rail_in_either_order():
    time = numpy.linspace(0.0, 100e-9, 101)
    base = {"time": time, "v(va)": numpy.full_like(time, VA)}
    for name in readout.RAIL_COLUMNS[2:]:
        base[name] = numpy.full_like(time, VA)
    first, second = dict(base), dict(base)
    first["v(xdut.b0_vmc)"] = numpy.where(time > 50e-9, VA + 0.040, VA)
    first["v(xdut.b1_vwl)"] = numpy.where(time > 20e-9, VA + 0.010, VA)
    second["v(xdut.b0_vmc)"] = numpy.where(time > 50e-9, VA + 0.010, VA)
    second["v(xdut.b1_vwl)"] = numpy.where(time > 20e-9, VA + 0.040, VA)
    assert readout.rail_rise_mv(first, start_ns=10.0) == pytest.approx(40.0, abs=0.01)
    assert readout.rail_rise_mv(second, start_ns=10.0) == pytest.approx(40.0, abs=0.01)
    assert readout.rail_rise_mv(base, start_ns=10.0) == pytest.approx(0.0, abs=0.01)


def test_rail_rise_leaves_out_the_start():
    time = numpy.linspace(0.0, 300e-9, 301)
    waves = {"time": time, "v(va)": numpy.full_like(time, VA)}
    for name in readout.RAIL_COLUMNS[2:]:
        waves[name] = numpy.full_like(time, VA)
    waves["v(xdut.b0_vmc)"] = numpy.where(time < 5e-9, VA + 0.5, numpy.where(time > 200e-9, VA + 0.02, VA))
    assert readout.rail_rise_mv(waves) == pytest.approx(20.0, abs=0.01)
    assert readout.rail_rise_mv(waves, start_ns=0.0) == pytest.approx(500.0, abs=0.01)
    with pytest.raises(readout.ReadoutError, match="no samples"):
        readout.rail_rise_mv(waves, start_ns=400.0)


def drift_waves(slopes_mv_per_ns):
    """Bitlines falling linearly from Va at the given rates, the rest flat."""
    time = numpy.linspace(0.0, 3000e-9, 3001)
    table = {"time": time, "v(va)": numpy.full_like(time, VA)}
    for index, name in enumerate(readout.BITLINE_COLUMNS[2:]):
        slope = slopes_mv_per_ns[index] if index < len(slopes_mv_per_ns) else 0.0
        table[name] = VA - slope * 1e-3 * time * 1e9
    return table


def test_bitline_drift_known():
    waves = drift_waves([0.05])
    assert readout.bitline_drift_mv(waves, 2500.0) == pytest.approx(10.0, abs=0.01)


def test_bitline_drift_picks_fastest_bitline_in_either_order():
    assert readout.bitline_drift_mv(drift_waves([0.01, 0.04]), 2500.0) == pytest.approx(8.0, abs=0.01)
    assert readout.bitline_drift_mv(drift_waves([0.04, 0.01]), 2500.0) == pytest.approx(8.0, abs=0.01)


def test_bitline_drift_rising_counts():
    assert readout.bitline_drift_mv(drift_waves([-0.02]), 2500.0) == pytest.approx(4.0, abs=0.01)


def test_bitline_drift_fails_past_the_run():
    with pytest.raises(readout.ReadoutError, match="outside"):
        readout.bitline_drift_mv(drift_waves([0.01]), 3500.0)


def test_retention_sequence_reads_the_stored_checkerboard_after_standby():
    operations = patterns.retention_operations()
    assert not [operation for operation in operations if operation[0] == "write"]
    reads = [operation for operation in operations if operation[0] == "read"]
    assert [(where, data) for _, where, data in reads] == [
        (patterns.address(0, patterns.FIRST_ROW), patterns.checkerboard(patterns.FIRST_ROW)),
        (patterns.address(1, patterns.LAST_ROW), patterns.checkerboard(patterns.LAST_ROW))]
    assert reads[0][2] != reads[1][2]
    assert patterns.standby_end_ns(operations) == patterns.START_NS + (1 + patterns.STANDBY_CYCLES) * patterns.PERIOD_NS


def read_release_waves(wordline_fall_ns, vmc_drop_ns, precharge_ns, edge_ns=450.0, vmax=1.08):
    """A read at edge_ns: VMC at Vmax from +2 ns until vmc_drop_ns, then back at Va, the wordline at Va from +6 ns
    to its fall, PCHB high from +0.5 ns until precharge_ns."""
    time = numpy.arange(0.0, (edge_ns + 60.0) * 1e-9, 0.02e-9)
    after = lambda ns: time >= (edge_ns + ns) * 1e-9
    vmc = numpy.where(after(2.0) & ~after(vmc_drop_ns), vmax, VA)
    waves = release_waves(wordline_fall_ns, precharge_ns, precharge_ns, edge_ns)
    waves["v(xdut.b1_lwl15)"] = numpy.where(after(6.0) & ~after(wordline_fall_ns), VA, 0.0)
    waves.update({"v(xdut.b1_vmc)": vmc, "v(vmax)": numpy.full_like(time, vmax)})
    return waves


def test_read_release_known_margin():
    assert readout.read_release_ns(read_release_waves(12.0, 14.0, 15.0), 450.0) == pytest.approx(2.0, abs=0.05)


def test_read_release_takes_earlier_release_in_either_order():
    assert readout.read_release_ns(read_release_waves(12.0, 13.0, 16.0), 450.0) == pytest.approx(1.0, abs=0.05)
    assert readout.read_release_ns(read_release_waves(12.0, 16.0, 13.0), 450.0) == pytest.approx(1.0, abs=0.05)


def test_read_release_negative_when_assist_ends_first():
    assert readout.read_release_ns(read_release_waves(20.0, 13.0, 21.0), 450.0) == pytest.approx(-7.0, abs=0.05)


def test_read_end_known_answer():
    assert readout.read_end_ns(read_release_waves(12.0, 14.0, 15.0), 450.0) == pytest.approx(15.0, abs=0.05)


def test_read_end_takes_the_last_event_in_any_order():
    assert readout.read_end_ns(read_release_waves(12.0, 16.0, 13.0), 450.0) == pytest.approx(16.0, abs=0.05)
    assert readout.read_end_ns(read_release_waves(12.0, 13.0, 16.0), 450.0) == pytest.approx(16.0, abs=0.05)
    assert readout.read_end_ns(read_release_waves(20.0, 13.0, 15.0), 450.0) == pytest.approx(20.0, abs=0.05)


def test_read_end_fails_when_vmc_stays_up():
    waves = read_release_waves(12.0, 14.0, 15.0)
    edge = 450.0
    waves["v(xdut.b1_vmc)"] = numpy.where(waves["time"] >= (edge + 2.0) * 1e-9, 1.08, VA)
    with pytest.raises(readout.ReadoutError, match="did not end"):
        readout.read_end_ns(waves, edge)


def test_read_release_fails_when_vmc_never_boosted():
    waves = read_release_waves(12.0, 14.0, 15.0)
    waves["v(xdut.b1_vmc)"][:] = VA
    with pytest.raises(readout.ReadoutError, match="never reached Vmax"):
        readout.read_release_ns(waves, 450.0)


def test_confirm_sequence_writes_and_reads_each_value_in_each_block():
    operations = patterns.confirm_operations()
    accesses = [operation for operation in operations if operation[0] != "idle"]
    for block in (0, 1):
        words = {operation[2] for operation in accesses if operation[1] // 16 == block}
        assert words == {0x55, 0xAA}
    for index, operation in enumerate(accesses):
        if operation[0] == "read":
            assert accesses[index - 1] == ("write", operation[1], operation[2])


def test_bit_errors_sample_at_the_slow_period():
    period = patterns.CONFIRM_PERIOD_NS
    reads = patterns.reads(patterns.confirm_operations(), period)
    time = numpy.arange(0.0, (reads[-1][0] + period) * 1e-9, 1e-9)
    table = {"time": time, "v(va)": numpy.full_like(time, VA)}
    for bit in range(8):
        q = numpy.zeros_like(time)
        for edge, word in reads:
            # each bit settles 200 ns after its edge, inside the slow cycle but past the 100 ns cycle's sample
            q[time >= (edge + 200.0) * 1e-9] = VA * ((word >> bit) & 1)
        table[f"v(q{bit})"] = q
    assert readout.bit_errors(table, reads, period) == 0
    assert readout.bit_errors(table, reads) > 0


def supply_gap_waves(gaps_mv, rise_ns=7.0, vmax=1.08):
    """The access sequence's reads, each with its block's VMC ramping from Va to Vmax over 4 ns from +2 ns and its
    local wordline stepping to Va at rise_ns. gaps_mv lists, per read, the VMC shortfall held from the ramp's end."""
    operations = patterns.access_operations()
    edges = patterns.clock_edges(operations)
    time = numpy.arange(0.0, (edges[-1] + 60.0) * 1e-9, 0.02e-9)
    names = ["v(xdut.b0_lwl0)", "v(xdut.b1_lwl15)", "v(xdut.b0_vmc)", "v(xdut.b1_vmc)"]
    waves = {"time": time, "v(va)": numpy.full_like(time, VA), "v(vmax)": numpy.full_like(time, vmax)}
    waves.update({name: numpy.full_like(time, VA if "vmc" in name else 0.0) for name in names})
    gaps = iter(gaps_mv)
    for edge, operation in zip(edges, operations):
        if operation[0] != "read":
            continue
        block, row = divmod(operation[1], 16)
        since = time - edge * 1e-9
        top = vmax - next(gaps) * 1e-3
        ramp = VA + (top - VA) * numpy.clip((since - 2e-9) / 4e-9, 0.0, 1.0)
        window = (since >= 0) & (since < 40e-9)
        waves[f"v(xdut.b{block}_vmc)"][window] = ramp[window]
        waves[f"v(xdut.b{block}_lwl{row})"][window & (since >= rise_ns * 1e-9)] = VA
    return waves


def test_read_supply_gap_known_answer():
    waves = supply_gap_waves([10.0, 10.0, 10.0])
    assert readout.read_supply_gap_mv(waves, patterns.access_operations()) == pytest.approx(10.0, abs=0.5)


def test_read_supply_gap_counts_a_wordline_on_the_ramp():
    # Half way up the ramp from 0.7 V to 1.08 V the shortfall is 190 mV.
    waves = supply_gap_waves([0.0, 0.0, 0.0], rise_ns=4.0)
    assert readout.read_supply_gap_mv(waves, patterns.access_operations()) == pytest.approx(190.0, abs=3.0)


def test_read_supply_gap_takes_the_worst_read_in_either_order():
    operations = patterns.access_operations()
    assert readout.read_supply_gap_mv(supply_gap_waves([5.0, 40.0, 5.0]), operations) == pytest.approx(40.0, abs=0.5)
    assert readout.read_supply_gap_mv(supply_gap_waves([40.0, 5.0, 5.0]), operations) == pytest.approx(40.0, abs=0.5)


def test_read_supply_gap_fails_without_the_read_word():
    waves = supply_gap_waves([10.0, 10.0, 10.0])
    del waves["v(xdut.b0_lwl0)"]
    with pytest.raises(readout.ReadoutError, match="holds no"):
        readout.read_supply_gap_mv(waves, patterns.access_operations())


def test_read_supply_gap_fails_when_the_wordline_stays_low():
    waves = supply_gap_waves([10.0, 10.0, 10.0])
    waves["v(xdut.b1_lwl15)"][:] = 0.0
    with pytest.raises(readout.ReadoutError, match="never rose"):
        readout.read_supply_gap_mv(waves, patterns.access_operations())
