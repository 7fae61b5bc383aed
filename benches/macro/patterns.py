"""Access sequences of the whole-macro testbenches, shared by the deck writer and the readout."""

PERIOD_NS = 100.0        # 10 MHz, the fastest clock at Va 0.7 V
CLOCK_RISE_NS = 50.0     # within each period
INPUT_CHANGE_NS = 5.0    # inputs move well away from both clock edges
START_NS = 100.0         # supplies ramp inside the first period
SAMPLE_NS = 95.0         # Q is read just before the next clock edge
HOLD_NS = 1.0            # input hold time; the access bench raises CEN exactly this long after one edge
# The addressing bench checks decode alone, at tt, where each local wordline rises 4.8 ns and is back below
# half of Va 7.5 ns after its clock edge. Its sequence runs at 20 MHz, with every time in the cycle above
# halved except the hold time, so its check window is 22.5 ns.
ADDRESSING_PERIOD_NS = 50.0

# A word is (block, row). Its address is block * 16 + row.
FIRST_ROW, LAST_ROW = 0, 15


def scaled(time_ns, period_ns):
    """A time within the 100 ns cycle, for a sequence run at another period."""
    return time_ns * period_ns / PERIOD_NS


def address(block, row):
    return block * 16 + row


def checkerboard(row, inverse=False):
    """The checkerboard's word for a row: bit i is (row + i) mod 2."""
    word = 0
    for bit in range(8):
        value = (row + bit) % 2
        if inverse:
            value ^= 1
        word |= value << bit
    return word


def pattern_operations():
    """Checkerboard in block 0 and its inverse in block 1, read back, then the two swapped.

    Writing different data to the two blocks makes a lost block select show up as wrong bits. One standby cycle
    (CEN high) comes before the reads of block 0 in the first half and before those of block 1 in the second, so
    that a wake starts a read phase of each block. A standby cycle and its wake cost about 700 timepoints, a tenth
    of the run, so there are no more than these two.
    """
    operations = [("idle",)]
    for swap in (False, True):
        words = []
        for block in (0, 1):
            for row in (FIRST_ROW, LAST_ROW):
                words.append((address(block, row), checkerboard(row, inverse=(block == 1) != swap)))
        operations += [("write", where, data) for where, data in words]
        for index, (where, data) in enumerate(words):
            if index == (2 if swap else 0):
                operations.append(("idle",))
            operations.append(("read", where, data))
    return operations


FAR_WRITE_INDEX = 0     # the write to the far word in access_operations, whose end the access bench checks
FAR_READ_INDEX = 2      # the first read of the far word, whose end the access bench checks
ACCESS_NEAR_WORD = 0xAA


def access_operations():
    """Reads that turn every Q bit over, from the farthest row of each block.

    The run starts awake with the near word already stored (access_background), because no row judges a setup
    write or a wake here, and each costs about a tenth of the run. The last read raises CEN at its hold time,
    which must not cut the access short.
    """
    near, far = address(0, FIRST_ROW), address(1, LAST_ROW)
    return [("write", far, 0x55), ("read", near, ACCESS_NEAR_WORD), ("read", far, 0x55),
            ("read", near, ACCESS_NEAR_WORD, "cen_hold")]


def access_background(block, row):
    """The word that the access run stores by .ic in a row it does not write."""
    return ACCESS_NEAR_WORD if (block, row) == (0, FIRST_ROW) else 0


def activity_operations():
    """Eight cycles alternating writes and reads, with the data turning over each time.

    The run starts awake: the supply current is that of continuous access, so no standby cycle comes first.
    """
    operations = []
    for step in range(4):
        where = address(step % 2, FIRST_ROW if step < 2 else LAST_ROW)
        data = 0x55 if step % 2 == 0 else 0xAA
        operations += [("write", where, data), ("read", where, data)]
    return operations


def addressing_operations():
    """Every address once, writes at even and reads at odd addresses, so both wordline enables are used."""
    operations = [("idle",)]
    for where in range(32):
        operations.append(("write" if where % 2 == 0 else "read", where, where & 0xFF))
    return operations


STANDBY_CYCLES = 150    # clock stopped in standby until every bitline has settled


def retention_operations():
    """An edge that captures CEN high, the clock stopped in standby, then a wake and two words read.

    The deck stores a checkerboard in every row (retention_background) by .ic, so that every column holds both
    values and each floating bitline keeps access leakage flowing both ways. No row judges a write here, so the
    run writes nothing: two setup writes cost about a third of its timepoints. A "stop" cycle holds CEN high and
    has no clock edge.
    """
    near, far = address(0, FIRST_ROW), address(1, LAST_ROW)
    return ([("idle",)] + [("stop",)] * STANDBY_CYCLES
            + [("read", near, retention_background(0, FIRST_ROW)), ("read", far, retention_background(1, LAST_ROW))])


def retention_background(block, row):
    """The word that the retention run stores in a row it does not write."""
    return checkerboard(row)


def standby_end_ns(operations):
    """End of the last stop cycle, where the retention figures are averaged."""
    last = max(index for index, operation in enumerate(operations) if operation[0] == "stop")
    return START_NS + (last + 1) * PERIOD_NS


POWERUP_IDLE_CYCLES = 7  # Vmax, then Va, ramp and settle inside these standby cycles


def powerup_operations():
    """Standby cycles while the rails come up, then one write and one read of each block."""
    near, far = address(0, FIRST_ROW), address(1, LAST_ROW)
    return [("idle",)] * POWERUP_IDLE_CYCLES + [("write", near, 0x5A), ("write", far, 0xA5),
                                                 ("read", near, 0x5A), ("read", far, 0xA5)]


# The low-Va confirmations run at 1 MHz, because the control's own chain slows by an order of magnitude towards
# Va 0.4 V.
CONFIRM_PERIOD_NS = 1000.0


def confirm_operations():
    """One write and one read of each value in the far word of each block."""
    operations = [("idle",)]
    for block in (0, 1):
        where = address(block, LAST_ROW)
        for data in (0x55, 0xAA):
            operations += [("write", where, data), ("read", where, data)]
    return operations


def clock_edges(operations, period_ns=PERIOD_NS):
    """Clock rise time in ns of each operation, in order."""
    return [scaled(START_NS + index * PERIOD_NS + CLOCK_RISE_NS, period_ns) for index in range(len(operations))]


def reads(operations, period_ns=PERIOD_NS):
    """(clock edge in ns, expected word) of every read."""
    return [(edge, operation[2]) for edge, operation in zip(clock_edges(operations, period_ns), operations)
            if operation[0] == "read"]


def cen_hold_edges(operations, period_ns=PERIOD_NS):
    """Clock edges after which CEN rises at its hold time."""
    edges = clock_edges(operations, period_ns)
    return [edge for edge, operation in zip(edges, operations) if "cen_hold" in operation[3:]]
