from benches.macro import make_decks, patterns


def test_stop_cycles_have_no_clock_edge_and_hold_cen_high():
    operations = [("idle",), ("write", 0, 0x55), ("stop",), ("stop",), ("read", 0, 0x55)]
    steps = make_decks.levels(operations, assist_off=False)
    edges = patterns.clock_edges(operations)
    rises = [time for time, value in steps["CLK"] if value == 1]
    assert rises == [edges[0], edges[1], edges[4]]
    cen = dict(steps["CEN"])
    start = patterns.START_NS + patterns.INPUT_CHANGE_NS
    assert [cen[start + index * patterns.PERIOD_NS] for index in range(5)] == [1, 0, 1, 1, 0]


def test_cen_rises_at_its_hold_time_after_the_marked_read():
    operations = [("idle",), ("read", 3, 0xAA, "cen_hold")]
    steps = make_decks.levels(operations, assist_off=False)
    edge = patterns.clock_edges(operations)[1]
    assert (edge + patterns.HOLD_NS, 1) in steps["CEN"]


def test_addressing_clock_runs_at_its_own_period():
    operations = patterns.addressing_operations()
    period = patterns.ADDRESSING_PERIOD_NS
    steps = make_decks.levels(operations, assist_off=False, period_ns=period)
    edges = patterns.clock_edges(operations, period)
    assert [time for time, value in steps["CLK"] if value == 1] == edges
    assert [round(b - a, 9) for a, b in zip(edges, edges[1:])] == [period] * (len(edges) - 1)


def test_half_step_decks_halve_every_step_and_cap(tmp_path, monkeypatch):
    monkeypatch.setattr(make_decks, "STEP_SCALE", 1.0)
    make_decks.main(tmp_path, 0.5)
    assert "tran 0.5n " in (tmp_path / "pattern.sp").read_text()
    assert " 0 5n uic" in (tmp_path / "retention.sp").read_text()
    assert "tran 2.5n 2500n 0 10n uic" in (tmp_path / "powerup.sp").read_text()
    assert make_decks.step("1n") == "0.5n"


def test_committed_decks_use_full_steps_and_the_default_trtol():
    folder = make_decks.pathlib.Path(make_decks.__file__).parent
    text = (folder / "pattern.sp").read_text()
    assert "tran 1n " in text and "trtol" not in text


def test_pattern_wakes_once_before_a_read_phase_of_each_block():
    operations = patterns.pattern_operations()
    woken = [operations[index + 1][1] // 16 for index, operation in enumerate(operations)
             if operation[0] == "idle" and index > 0]
    assert woken == [0, 1]
    reads = {(operation[1], operation[2]) for operation in operations if operation[0] == "read"}
    writes = {(operation[1], operation[2]) for operation in operations if operation[0] == "write"}
    assert reads == writes and len(reads) == 8


def test_access_run_starts_awake_with_the_near_word_stored():
    operations = patterns.access_operations()
    far = patterns.address(1, patterns.LAST_ROW)
    assert operations[patterns.FAR_WRITE_INDEX][:2] == ("write", far)
    assert operations[patterns.FAR_READ_INDEX][:2] == ("read", far)
    assert "idle" not in [operation[0] for operation in operations]
    assert patterns.access_background(0, patterns.FIRST_ROW) == operations[1][2] == 0xAA
    assert patterns.access_background(1, patterns.LAST_ROW) == 0
    text = make_decks.readout_deck("t", operations, "x.txt", background=patterns.access_background)
    assert "v(XDUT.XB0.XC0_0_Q)={0*vdd}" in text and "v(XDUT.XB0.XC0_1_Q)={1*vdd}" in text
