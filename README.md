# sram256

sram256 is a 256-bit SRAM macro (32 words of 8 bits) for a wearable vital-signs chip, built from 6T cells on the
IHP SG13G2 sg13_lv devices. It writes and reads at a scaled logic supply Va of 0.7 V while a fixed rail Vmax sits
at 1.2 V. The selected block switches rails per operation: its cell supply VMC rises to Vmax for a read while the
wordline stays at Va, and its local wordline rises to Vmax through a level shifter for a write while the cells stay
at Va. The load n-well always sits at Vmax. An assist-off pin runs the array conventionally at Va, so a production
tester can screen weak cells at stepped Va.

Every circuit is hand-written SPICE in `cells/`, one block a file, with the reason for each size beside the device.
The array is 16 rows by 16 columns in two column blocks of eight, and a word is one row of one block.

```
            CLK CEN WEN A[4:0] D[7:0] ASSIST_OFF              VA  VMAX
                 |                                              |    |
        +--------v--------+      +-----------+        +---------v----v--+
        | control          |----->| row_decoder|       | va_detect (VAOK) |
        | registers, BUSY  |      | GWL[15:0]  |       +--------+---------+
        | delay chain, mux |      +-----+------+                |
        +--+----+------+---+            |                       |
   WLEN, RD/WR, PCHB, WE, SAE           |                       |
           |    |      |          +-----v-----------------------v-------+
           |    |      |          | block 0                block 1      |
           |    |      +--------->| 16 wl_driver (GWL.WLEN -> VWL)      |
           |    |                 | cell_block: 16 x 8 bitcell          |
           |    +---------------->|   supply_selector (VMC, VWL)        |
           |                      | 8 columns: precharge, write_driver, |
           +--------------------->|   sense_amp                         |
                                  +-------------------------------------+
                       Q[7:0] <- output mux and latch in control
```

## Results

Figures come from the schematic at Va 0.7 V unless a row says otherwise, and were printed by the run named under the
table. The cell array is not drawn yet, so the rows that the specification holds on the extracted array are met here
on the schematic only.

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints.

On a fresh machine, from the project's root:

```
make pattern     # the checkerboard at tt, printing the bits read wrong (bit_errors)
make test        # the tests that CI runs
```

`make signoff` runs every check of `signoff/sram.toml`, and `.ci/run` is what CI runs. The netlists
`cells/cell_block.sp` and `cells/sram256.sp` are written by `cells/tile.py`, and the whole-macro decks in `benches/` by
`benches/make_decks.py`. CI rebuilds them and fails if they differ from the committed ones.

## Documents

- `doc/design_review.rst`: the review findings and what covers each.
- `doc/measurements.rst`: the first device, cell and macro measurements.
- `doc/failures.rst`: design failures met so far, with cause and fix.
