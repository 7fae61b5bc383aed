# sram256

sram256 is a 256-bit SRAM macro (32 words of 8 bits) for a wearable vital-signs chip, built from 6T cells on the
IHP SG13G2 sg13_lv devices. It writes and reads at a scaled logic supply Va of 0.7 V while a fixed rail Vmax sits
at 1.2 V. The selected block switches rails per operation: its cell supply VMC rises to Vmax for a read while the
wordline stays at Va, and its local wordline rises to Vmax through a level shifter for a write while the cells stay
at Va. The load n-well always sits at Vmax. An assist-off pin runs the array conventionally at Va, so a production
tester can screen weak cells at stepped Va.

Every circuit is hand-written SPICE in `cells/`, one block a file, with the reason for each size beside the device.
The array is 16 rows by 16 columns in two column blocks of eight, and a word is one row of one block. The cell array
of each block and its supply selector (cell_block) is drawn by `layout/core.py` with klayout.db, and the macro's
benches simulate it from its extraction.

```
            CLK CEN WEN A[4:0] D[7:0] ASSIST_OFF              VA  VMAX
                 |                                              |    |
   +-------------v--------------+     +-----------+   +---------v----v--+
   | standby_switch: VAP header |     | ASSIST_OFF |   | va_detect (VAOK) |
   | SLEEP, AWAKE, clamps       |     | register   |   +--------+---------+
   +-------------+--------------+     +-----+------+            |
                 | VAP (off in standby)     | AOR               |
        +--------v--------+      +------------+                 |
        | control          |----->| row_decoder|                |
        | registers, BUSY  |      | GWL[15:0]  |                |
        | delay chain, mux |      +-----+------+                |
        +--+----+------+---+            |                       |
   WLEN, RD/WR, PCHB, WE, SAE           |                       |
           |    |      |          +-----v-----------------------v-------+
           |    |      |          | block 0                block 1      |
           |    |      +--------->| 16 wl_driver (GWL.WLEN -> VWL)      |
           |    |                 | cell_block: 16 x 8 bitcell          |
           |    +---------------->|   supply_selector (VMC, VWL)        |
           |   precharge_gate --->| 8 columns: precharge, write_driver, |
           +--------------------->|   sense_amp (on VAP)                |
                                  +-------------------------------------+
                Q[7:0] <- output_latch (on VA) <- output mux in control
```

In standby (CEN high) the control, row decoder, sense amplifiers and the write drivers' data inverters lose their
rail VAP, the bitlines float, and only the cells, the wordline drivers, the selectors, va_detect, the standby
switch, the output latch and the ASSIST_OFF register draw current.

## Results

The figures below were printed by one run of `.ci/run` on a clean clone of commit 2c5ee8c with an empty HOME, on
2026-12-23 (started 18:37 UTC). "Extracted" means that the whole-macro bench simulated cell_block from its Magic
extraction, with the estimated wire outside the block. Other figures come from the schematic at Va 0.7 V. A row's
figure is its worst case over the corners and samples that it names. signoff/cell_block.toml ended in
`SIGNOFF PASS cell_block`, and signoff/sram.toml in `SIGNOFF OPEN sram (not signed off): 1 passed; open: spec`:
42 of its 52 spec items passed, and the ten that failed are all in signoff/pending (three missed limits and seven
rows whose model or self-test is not built yet). The planted fault of an early WE release was caught by
write_release, and the access gate drawn at the kit minimum by the LVS of cell_block. `.ci/run` exited 0 after 108 minutes (694 CPU minutes on 8 cores), against the 30 minutes it aims at.

The solver stops that had left rows unmeasured in earlier runs were Newton iterations that went NaN, and the
truncation factor trtol=1 in the whole-macro decks took the runs through them (doc/failures.rst, "Whole-macro runs
stopped by the solver", items 9 and 10). Development runs made before that CI run, with the same decks, are
described in doc/failures.rst and doc/measurements.rst; the pattern run at ss with Va 0.6 V, outside every row, read
36 bits wrong.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_typical: checkerboard and inverse with standby cycles, tt | 0 bits | 0 bits (extracted) | met |
| function_corners: the same at all five corners | 0 bits | 0 bits at every corner (extracted) | met |
| function_0v6 (stretch): the same at Va 0.6 V, tt | 0 bits | 0 bits (extracted) | met |
| read_access: clock to Q, Vmax 1.08 V, 0 and 70 C | at most 20 ns | 15.45 ns at ss, 0 C (extracted) | met |
| read_noise_margin: mean − 3 sigma | at least 100 mV | 302.9 mV (fs, 70 C) | met |
| write_margin: mean − 3 sigma, sweep from Va | at least 100 mV | 322.8 mV (ss, 0 C, Vmax 1.08 V) | met |
| retention_leakage: ff, 70 C, Vmax 1.32 V | at most 1 nA a bit | 0.625 nA a bit (extracted; 1.77 mV of bitline drift at the end, both words read right) | met |
| supply_current: 10 MHz reads and writes, CEN low, tt | at most 15 uA | 14.52 uA (averaged after the wake) | met |
| startup_vmax_current: Va at 0 V, 10 samples a corner | at most 1 uA | 0.061 uA at tt | met |

The project's own rows:

| Row | Limit | Figure | Status |
|---|---|---|---|
| access_reads: bits read wrong, the last read with CEN rising at its hold time, every corner at 0 and 70 C | 0 bits | 0 bits (extracted) | met |
| write_release: Vmax 1.32 V, sf and ss | at least 0 ns | 2.56 ns at sf (extracted) | met |
| write_lead: Vmax 1.32 V, sf and ss | at least 0 ns | 1.93 ns at sf (extracted) | met |
| addressing: wrong local wordlines over all 32 addresses, tt | 0 | 0 | met |
| write_margin_conventional: Va = Vmax = 1.08 V, sf, mean − 3 sigma | at least 100 mV | 179.9 mV | met |
| wake_time: CEN to VAP within 5% and BUSY's reset released, ss | at most 20 ns | 11.56 ns | met |
| sleep_delay: ff and fs | at least 5 ns | 12.77 ns at ff | met |
| header_off_leakage: ff | at most 2 nA | 1.59 nA | met |
| wordline_driver_idle: ff | at most 0.8 nA | 0.71 nA | met |
| wordline_rise: Vmax 1.32 V | at most 1 ns | 1.21 ns at ss | **missed**, pending |
| output_latch_leakage: ff | at most 1 nA a bit | 0.70 nA | met |
| assist_off_function: tt | 0 bits | 0 bits (extracted) | met |
| assist_off_rails: tt | at most 30 mV | 28.46 mV (extracted) | met |
| assist_off_conventional: Va = Vmax = 1.08 V, sf | 0 bits | 0 bits (extracted) | met |
| powerup_sequence: Vmax, then Va, then a write and a read of each block | 0 bits | 0 bits in both samples (extracted) | met |
| vmc_settle (signoff/cell_block.toml): RD to VMC within 30 mV of Vmax | at most 5 ns | 4.91 ns at ss (extracted) | met |
| cell_block DRC and LVS | clean | no violation, 828 devices and 40 ports match, 2354.6 um2 | met |

The whole-macro runs start with the cells and rails set and no operating point, and take steps with trtol=1
(doc/failures.rst, "Whole-macro runs stopped by the solver"). The assist-off rail readout took the first instants, where the selectors' gates are still
settling, so it leaves the first period out.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints.

On a fresh machine, from the project's root:

```
make pattern     # the checkerboard at tt, printing the bits read wrong (bit_errors)
make test        # the tests that CI runs
```

`make signoff` runs every check of `signoff/sram.toml` and `signoff/cell_block.toml`, and `.ci/run` is what CI
runs. `make gds` draws the core into `build/gds/cell_block.gds`, which CI builds before the sign-off. The netlists
`cells/cell_block.sp` and `cells/sram256.sp` are written by `cells/tile.py`, and the whole-macro decks in `benches/` by
`benches/make_decks.py`. CI rebuilds them and fails if they differ from the committed ones.

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/measurements.rst`: the first device, cell and macro measurements.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/cell_block.png`: the drawn core, written by `layout/plot.py`.
