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

Figures come from the schematic at Va 0.7 V unless a row says otherwise, and were printed by the run named under the
table. The cell array is not drawn yet, so the rows that the specification holds on the extracted array are met here
on the schematic only.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_typical: checkerboard and inverse, tt | 0 bits | 0 bits | met (schematic) |
| function_corners: the same at all five corners, Va 0.7 V | 0 bits | 0 bits at every corner | met on the schematic, not yet on the extracted array |
| function_0v6 (stretch): the same at Va 0.6 V, tt | 0 bits | 0 bits | met (schematic) |
| read_access: clock to Q, Vmax 1.08 V, 0 and 70 C | at most 20 ns | 19.08 ns at ss, 0 C | met on the schematic, not yet on the extracted array |
| read_noise_margin: mean − 3 sigma | at least 100 mV | 313.7 mV at fs, 70 C | met |
| write_margin: mean − 3 sigma | at least 100 mV | 372.5 mV at ss, 0 C, Vmax 1.08 V | met |
| retention_leakage: ff, 70 C, Vmax 1.32 V | at most 1 nA a bit | 5.30 nA a bit | **missed**, pending |
| supply_current: 10 MHz reads and writes, tt | at most 15 uA | 12.9 uA | met |
| startup_vmax_current: Va at 0 V, 10 samples a corner | at most 1 uA | 0.033 uA at ff | met |
| assist_off_vmin_gap (model) | at least 100 mV | none | not built, pending |
| model_agreement (model) | at most 50 mV | none | not built, pending |
| selftest_bench, selftest_reset, selftest_routing, selftest_setup_slack, selftest_hold_slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 | none | not built, pending |

The project's own rows, from the design review and the block targets of the architecture:

| Row | Limit | Figure | Status |
|---|---|---|---|
| addressing: wrong local wordlines over all 32 addresses, tt | 0 | 0 | met |
| write_release: wordline below 0.1 V before precharge or WE returns, Vmax 1.32 V | at least 0 ns | 3.58 ns at sf | met |
| assist_off_function: pattern with ASSIST_OFF high, tt | 0 bits | 0 bits | met |
| assist_off_rails: VMC and VWL above Va with ASSIST_OFF high, tt | at most 30 mV | 22.6 mV | met |
| assist_off_conventional: pattern with ASSIST_OFF high, Va = Vmax = 1.08 V, sf | 0 bits | 0 bits | met |
| write_margin_conventional: Va = Vmax = 1.08 V, sf, mean − 3 sigma | at least 100 mV | 127.3 mV | met |
| read_current_3sigma: ss and sf, 0 C | at least 0.6 uA | 1.44 uA at ss | met |
| sense_split: bitline split at SAE, mean − 3 sigma, ss and sf, 0 C | at least 60 mV | 562.6 mV at ss | met |
| sense_offset: sigma | at most 10 mV | 8.26 mV at ff | met |
| sense_resolve_pos, sense_resolve_neg: 100 mV at SAE | at most 1 ns | 1.20 and 1.28 ns at ss | **missed**, pending |
| level_shifter_flip, Vmax 1.32 V | at most 1.5 ns | 1.25 ns at ss | met |
| wordline_rise, Vmax 1.32 V | at most 1 ns | 0.85 ns at ss | met |
| selector_vmc_up, selector_vmc_down | at most 3 and 5 ns | 2.61 and 2.10 ns at ss | met |
| va_detect_powerup, va_detect_static | at most 100 mV and 10 nA | 0.48 mV at ss, 3.18 nA at ff | met |
| precharge_equalise, write_drive | at most 5 and 1 ns | 2.13 and 0.89 ns at ss | met |

The figures of both tables were printed by `.ci/run` on a clean clone of commit fc76073 with an empty HOME, on
2026-12-22. Its `signoff run signoff/sram.toml` ended in SIGNOFF OPEN after 2988 s of sign-off time, and the whole
script took 50 minutes on 8 cores. Each row's figure is its worst case over the corners and samples that the row
names.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints.

On a fresh machine, from the project's root:

```
make pattern     # the checkerboard at tt, printing the bits read wrong (bit_errors)
make test        # the tests that CI runs
```

`make signoff` runs every check of `signoff/sram.toml` (about 50 minutes on 8 cores), and `.ci/run` is what CI
runs. The netlists
`cells/cell_block.sp` and `cells/sram256.sp` are written by `cells/tile.py`, and the whole-macro decks in `benches/` by
`benches/make_decks.py`. CI rebuilds them and fails if they differ from the committed ones.

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/measurements.rst`: the first device, cell and macro measurements.
- `doc/failures.rst`: design failures met so far, with cause and fix.
