# sram256

sram256 is a 256-bit SRAM macro (32 words of 8 bits) for a wearable vital-signs chip, built from 6T cells on the
IHP SG13G2 sg13_lv devices. It writes and reads at a scaled logic supply Va of 0.7 V while a fixed rail Vmax sits
at 1.2 V. The selected block switches rails per operation: its cell supply VMC rises to Vmax for a read while the
wordline stays at Va, and its local wordline rises to Vmax through a level shifter for a write while the cells stay
at Va. The load n-well always sits at Vmax. An assist-off pin runs the array conventionally at Va, so a production
tester can screen weak cells at stepped Va.

## Results

The figures below were printed by one run of `.ci/run` on a clean clone of commit fb94604 with an empty HOME, on
2026-12-25 (started 23:47 UTC). That run ended `SIGNOFF OPEN sram` (every failed row is in `signoff/pending`) and
`SIGNOFF PASS cell_block`, and every figure in the table is that run's (read from its report.json).
"Extracted" means that the whole-macro bench simulated cell_block from its Magic extraction. Other figures come from
the schematic at Va 0.7 V. A row's figure is its worst case over the corners and samples that it names.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_typical, tt | 0 bits | 0 bits (extracted) | met |
| function_corners, every corner | 0 bits | 0 bits at every corner (extracted) | met |
| function_0v6 (stretch), Va 0.6 V, tt | 0 bits | 0 bits (extracted) | met |
| read_access, Vmax 1.08 V, 0 and 70 C | at most 20 ns | 18.51 ns at ss, 0 C (extracted) | met |
| read_supply_settled, Vmax minus VMC where each read's wordline rises, every corner, 0 and 70 C | at most 30 mV | -1.05 mV at ff, 70 C (VMC above Vmax at every corner; extracted) | met |
| read_noise_margin, mean − 3 sigma | at least 100 mV | 302.9 mV (fs, 70 C) | met |
| write_margin, mean − 3 sigma | at least 100 mV | 322.8 mV (ss, 0 C, Vmax 1.08 V) | met |
| retention_leakage, checkerboard in every row, ff, 70 C | at most 1 nA a bit | 0.711 nA a bit (extracted, 0 bits wrong after the wake) | met |
| supply_current, 10 MHz, tt | at most 15 uA | 14.47 uA (extracted) | met |
| startup_vmax_current, 10 samples a corner | at most 1 uA | 0.163 uA at sf | met |
| powerup_sequence, 2 samples, tt | 0 bits | 0 bits in both samples (extracted) | met |
| ramp_rail_excursion, 2 samples a corner | at most 30 mV | 0.195 mV at ff (rise above the higher of Va and the rail's level at the ramp's start) | met |
| ramp_vap_rise and ramp_va_peak_current, 2 samples a corner | 30 mV, 50 uA | 16.8 mV and 12.9 uA, both at ss | met |
| read_release, every corner, 0 and 70 C | at least 0 ns | 1.55 ns at ff, 70 C; 4.87 ns at ss, 0 C (extracted) | met |
| write_release and write_lead, Vmax 1.32 V | at least 0 ns | write_release 2.49 ns, write_lead 2.57 ns, both at sf (extracted) | met |
| column_write_release, one column's write with the control, Vmax 1.32 V, sf and ss | at least 0 ns | 2.62 ns at sf | met |
| wake_time to BUSY's reset at the flip-flops, ss, Vmax 1.08 and 1.32 V | at most 20 ns | 19.40 ns at Vmax 1.32 V (published CEN setup 19.8 ns) | met |
| wake_clock_taken, clock 19.8 ns after CEN, ss, Vmax 1.08 and 1.32 V | BUSY rises | BUSY rose at both | met |
| wake_peak_current, Va 0.7 V, every corner | at most 2.1 mA | 1.27 mA at ff | met |
| wake_peak_current_vmax, Va = Vmax = 1.08 V, sf and ff, 0 and 70 C | at most 3.2 mA | 2.61 mA at ff, 70 C | met |
| va_detect_rearm and va_detect_rearm_hold, 10 samples a corner | 100 mV, 30 mV | VAOK 0.0045 mV after Va falls, rails 0.015 mV above Va on the second ramp | met |
| assist_off_rails and assist_off_function, tt | 30 mV, 0 bits | 23.64 mV, 0 bits (extracted) | met |
| assist_off_power_on, 2 samples a corner | AOR low | AOR low in all 10 runs | met |
| wordline_rise, VWL from a supply_selector | at most 1 ns | 1.476 ns at ss, Vmax 1.32 V | **missed**, pending |
| sense_resolve_pos and _neg, ss | at most 1 ns | 1.20 and 1.28 ns | **missed**, out of reach with three records, pending |
| sense_split, 30 samples, mean − 3 sigma | at least 60 mV | 123.2 mV at ss, 0 C (every sample read correctly) | met |
| every other project row (signoff/sram.toml) | | addressing 0 wrong wordlines; write_margin_conventional 179.9 mV; sleep_delay 12.40 ns at ff; header_off_leakage 1.59 nA; wordline_driver_idle 0.74 nA; sense_read, sense_offset, the latch, selector, shifter, precharge and write-driver rows, all as listed by the run | met |
| assist_off_vmin_gap, model, 2 samples, tt | at least 100 mV | -9.4 mV: assisted minimum 0.600 V, assist off 0.591 V, both bound by the wordline driver and selector (cells alone 0.243 and 0.397 V) | **missed**, pending |
| model_agreement, nominal cell's zero-margin Va | at most 50 mV | 3.9 mV | met |
| selftest_bench, March C- around a faulty memory model | 0 failed checks | 0 | met |
| selftest_reset, Icarus | 0 unknown outputs | 0 | met |
| selftest_routing, setup and hold slack, stock flow, slow and fast, 5% derate | 0, at least 0 ns | 0 violations, setup 10.59 ns, hold 0.087 ns | met |
| cell_block DRC, LVS and vmc_settle (signoff/cell_block.toml) | clean, 5 ns | no violation, LVS match, 4.02 ns | met |
| planted faults | caught | we_early_release by column_write_release, march_wrong_order by selftest_bench, access_min_length by LVS | caught |

A read's local wordline waits until its block's selector reports the Vmax header nearly done (RDYB), so that
VMC is within 30 mV of Vmax when the wordline rises at every corner (read_supply_settled).

### CI cost

The whole `.ci/run` of fb94604 took 77.7 minutes of wall time and 580 CPU minutes (34609 s user, 191 s system, by
/usr/bin/time) on 8 cores. That is far over the 240 CPU-minute bound that a 2-core machine needs within CI's 120
minutes, over the 200-minute aim and over 45 minutes on 8 cores. The longest simulation was a pattern run at 25.23
minutes, over the 25-minute bound, and the power-up sequence samples took up to 24.49 minutes; eleven development
runs of the standby bench shared the machine in the run's first minutes. The table gives each bench's CPU time
(`python3 -m benches.runtimes build/signoff/sram`, which times a deck from the creation of its log to its last write
and takes a command bench's own printed cpu_s), 604 minutes in all. Against the run of e769e25 (394 CPU minutes)
the access deck now runs at trtol=1 (113.5 against 50.3 minutes), and the whole-macro decks carry the replica and
the slower read chain.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| pattern | 6 | 143.5 | 25.23 |
| access | 12 | 113.5 | 10.77 |
| sensemargin | 120 | 63.8 | 0.67 |
| powerup_sequence | 2 | 48.4 | 24.49 |
| pattern_ao | 2 | 43.5 | 23.01 |
| model | 2 | 42.2 | 22.10 |
| powerup | 50 | 36.2 | 1.26 |
| standby | 11 | 30.1 | 3.49 |
| va_ramp | 10 | 21.3 | 2.38 |
| addressing | 1 | 18.1 | 18.06 |
| saoffset | 150 | 12.5 | 0.12 |
| activity | 1 | 9.0 | 8.99 |
| retention | 1 | 7.4 | 7.35 |
| vadet | 65 | 4.6 | 0.09 |
| wm | 630 | 2.4 | 0.01 |
| columnwrite | 4 | 1.8 | 0.51 |
| selftest_flow | 1 | 1.6 | 1.60 |
| latch | 5 | 1.4 | 0.32 |
| rnm | 300 | 1.3 | 0.01 |
| wldrv | 10 | 0.9 | 0.12 |
| iread | 60 | 0.2 | 0.00 |
| sa | 5 | 0.2 | 0.04 |
| sel | 5 | 0.2 | 0.04 |
| wdrv | 5 | 0.0 | 0.01 |
| ls | 10 | 0.0 | 0.00 |
| selftest | 2 | 0.0 | 0.02 |
| pch | 5 | 0.0 | 0.01 |
| selftest_reset | 1 | 0.0 | 0.00 |

The cost came down from 745 CPU minutes and 107 minutes of wall time (the run of 70c2fb6) by these changes, each
measured in `doc/measurements.rst` (whole-macro decks in CI, and block and command benches in CI):
- the staged wake and the VAOK hold on every shifter on Vmax, after which the pattern, assist-off pattern, access
  and activity decks run at the default trtol (about half the timepoints of trtol=1);
- no standby cycle or setup write where no row judges it: the access and activity runs start awake, the access
  and retention runs store their setup words by .ic, and the pattern wakes once before a read phase of each block
  instead of four times;
- the WE fault reruns a one-column write bench instead of the whole-macro access deck;
- the model's two modes run one after the other, the sense margin ends at 27 ns and the offset search takes ten
  steps.
The retention, power-up and power-up sequence decks keep trtol=1 (the power-up sequence also reltol 1e-5), each
with the stop that the default met written beside it. Every row, corner, sample and fault was kept.

The fail-bit model, the March C- self-test with its bench, reset test and stock flow, the logic fault and the
datasheet are built. The circuit fault that moves the gap waits for level shifters that keep pace at low Va.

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
           |    +---------------->|   supply_selector (VMC, VWL, RDYB)  |
           |   precharge_gate --->| 8 columns: precharge, write_driver, |
           +--------------------->|   sense_amp (on VAP)                |
                                  +-------------------------------------+
                Q[7:0] <- output_latch (on VA) <- output mux in control
```

In standby (CEN high) the control, row decoder, sense amplifiers and the write drivers' data inverters lose their
rail VAP, the bitlines float, and only the cells, the wordline drivers, the selectors, va_detect, the standby
switch, the output latch and the ASSIST_OFF register draw current.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints. The self-test's flow also needs OpenROAD, Yosys and KLayout on the PATH and
OpenROAD-flow-scripts under `$FLOW_HOME`.

On a fresh machine, from the project's root:

```
make pattern        # the checkerboard at tt, printing the bits read wrong (bit_errors)
make test           # the tests that CI runs
make model          # the fail-bit model bench at tt, two mismatch samples
make robust         # every whole-macro deck again at sf and ss with every step halved (outside CI)
make selftest-flow  # the self-test through the stock ihp-sg13g2 flow, printing its routing violations and slack
make confirm VA_ASSIST=0.66 VA_OFF=0.7225   # the whole macro near each mode's minimum Va, at 1 MHz
```

`make signoff` runs every check of `signoff/sram.toml` and `signoff/cell_block.toml`, and `.ci/run` is what CI
runs. `make gds` draws the core into `build/gds/cell_block.gds`, which CI builds before the sign-off. The netlists
`cells/cell_block.sp` and `cells/sram256.sp` are written by `cells/tile.py`. The whole-macro decks sit in
`benches/macro/` with their writer `make_decks.py`, the access sequences `patterns.py` that the writer and the readout
share, and the readout `readout.py`; every other deck in `benches/` is a block bench. CI rebuilds the generated files
and fails if they differ from the committed ones.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, timing, currents, margins, minimum Va and the screen procedure,
  with its plots written by `doc/plots.py`.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/measurements.rst`: the first device, cell and macro measurements.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/records/`: the three recorded attempts of each row listed as out of reach.
- `doc/cell_block.png`: the drawn core, written by `layout/plot.py`.
