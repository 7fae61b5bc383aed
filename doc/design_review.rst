Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases came from a later reading of the plan
and the specification. Each finding below carries the fix that the design took and the testbench or row that covers
it. A row name refers to signoff/sram.toml or the locked limits it includes. Where a finding is only partly covered,
the gap is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reverse short-channel effect: a longer nMOS leaks more, so longer cell channels raise retention leakage
     - high
     - Cell devices at 0.13 um except the access, which is one step longer (0.14 um) after an Ion and Ioff sweep
     - ionoff bench (sweep in doc/measurements.rst); retention_leakage
   * - 2
     - Conventional write at Va = Vmax = 1.08 V, sf, 0 C fails with a narrow access
     - high
     - Access about 0.30 um wide, pull-down widened for the read ratio
     - write_margin_conventional; assist_off_conventional (pattern with ASSIST_OFF high at 1.08 V, sf, 0 C)
   * - 3
     - Read current of the −3 sigma cell too low for the SAE timing at ss and sf, 0 C
     - high
     - Wide access; SAE timed from measurement; the split at SAE checked under mismatch
     - read_current_3sigma; read_access; sense_split and sense_read (sensemargin bench)
   * - 4
     - Write cycle end: precharge returns while the local wordline is still at Vmax
     - high
     - WE, precharge and RD or WR are released by BUSY, which falls two delay stages after WLEN and after the
       wordline fall that the wldrv bench measures
     - write_release (access bench at sf and ss, Vmax 1.32 V); column_write_release (columnwrite bench, the
       planted WE fault's row); function_corners
   * - 5
     - Power-up with Va at 0 V: undriven level shifters turn Vmax headers on
     - high
     - va_detect holds both Vmax headers off and both Va headers on until Va is up; BUSY is also held reset
       until VAOK
     - startup_vmax_current (powerup bench, 10 samples at every corner); va_detect_powerup
   * - 6
     - Write margin clipped by draws that flip with BL at Va, so mean − 3 sigma is meaningless
     - high
     - Continuous write margin from a sweep that starts at the wordline level and runs below ground
     - tests/test_margins.py; write_margin
   * - 7
     - Square butterfly margins cannot go negative
     - high
     - Signed butterfly margin in rotated coordinates
     - tests/test_margins.py (monostable pair); read_noise_margin; model_agreement
   * - 8
     - CPU time of the whole-macro benches
     - high
     - One access timed first; whole-macro benches have minutes = 60; faults aimed at short benches
     - doc/measurements.rst (whole macro); the CI run time in the README
   * - 9
     - Assisted minimum Va below the level shifters' reach
     - medium
     - Assisted minimum Va is the larger of the margin crossing and the shifters' lowest working Va
     - ls bench (shifter flip against Va); the model bench's periphery search; assist_off_vmin_gap (missed)
   * - 10
     - Bench cells on the measured rail inflate leakage and current figures
     - medium
     - Bench buffers and loads on their own supply VA_TB
     - retention, activity and powerup benches

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No row checks the bitline split at SAE against the sense amplifier's offset, because the pattern and access
       benches run without mismatch
     - high
     - A one-column bench with the real control timing under mismatch, held against six offset sigmas
     - sense_split and sense_read (sensemargin bench, ss and sf at 0 C); sense_offset at every corner
   * - 2
     - The pattern passes with the block address ignored and most of the row decoder wrong
     - high
     - The pattern writes the checkerboard to block 0 and its inverse to block 1, then swaps them; a separate
       bench requires exactly the addressed local wordline for all 32 addresses
     - function_typical, function_corners; addressing
   * - 3
     - Assist-off mode never runs on transistors, and its write pulse is sized only for the assisted write
     - high
     - A pattern with ASSIST_OFF high that also checks VMC and VWL stay at Va
     - assist_off_function, assist_off_rails, assist_off_conventional
   * - 4
     - ASSIST_OFF may change in the middle of an access
     - medium
     - ASSIST_OFF is registered on CLK and loads only on an edge that captures CEN high
     - control netlist; the self-test loads the mode only while it holds CEN high, and its bench checks the mode at every access (selftest_bench)
   * - 5
     - With floating bitlines the retention figure misses the access leakage
     - medium
     - Bitlines are held at Va by precharge while idle, so no bitline floats
     - retention_leakage

Third review
------------

The third review read the first cut's netlists and waveforms and the revised plan for standby. Its findings are
numbered 11 to 18 in the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 0.90 um pull-down was sized against draws that flipped with the bitline above Va under a Vmax wordline,
       which the macro never applies, and it cost about 0.4 nA a bit of retention leakage
     - high
     - Pull-down 0.36 um. The write-margin sweep starts at the precharge level Va, and a draw that has already
       flipped there takes Va as its figure, a lower bound
     - tests/test_margins.py (a draw flipped at the top); write_margin, write_margin_conventional,
       function_corners, retention_leakage
   * - 12
     - Retention 5.30 nA a bit, most of it in the control's kit cells, the sense amplifiers and the write drivers'
       0.30 um nMOS
     - high
     - The periphery that acts only in an access sits on VAP, switched off in standby by standby_switch. Clamps hold
       its outputs, output_latch and the ASSIST_OFF register stay on Va, the write-driver nMOS are at minimum
       length, and precharge_gate lets the bitlines float in standby
     - retention_leakage and its group rows; wake_time, sleep_delay and header_off_leakage (standby bench);
       standby cycles before reads in the pattern; retention_reads after the longest standby
   * - 13
     - SAE fired with the bitline fully discharged, and the schematic access left under 1 ns for wiring
     - high
     - RD and WR registered on CLK and the chain timed to about 100 mV of −3 sigma split at ss, 0 C
     - read_access; sense_split and sense_read at ss and sf, 0 and 70 C
   * - 14
     - The write's lead of the bitline over the local wordline was not measured
     - medium
     - The lead is printed by the access bench and held as a row
     - write_lead at sf and ss, 0 C, Vmax 1.32 V
   * - 15
     - The corner closure skipped the crossings, the sense rows ran at 0 C only, and no whole-macro run powered Va
       up with the array
     - medium
     - Crossings run once and recorded; sense rows at 70 C too; a power-up sequence bench under mismatch
     - doc/measurements.rst (crossings); sense_split; powerup_sequence
   * - 16
     - The retention budget counted the cells twice, and the wordline drivers leaked about 81 nA through VWL
     - high
     - Wordline-driver pMOS n-wells on Vmax and a minimum-length select stack; VMC and VWL metered apart
     - wordline_driver_idle; retention_cells_vmc and retention_wordline_drivers
   * - 17
     - SLEEP formed from CEN high and BUSY low pulsed at the start of an access whose CEN rose at its hold time
     - high
     - SLEEP rises only after CEN has been high and BUSY low for a delay longer than the slowest CLK-to-BUSY, and
       CEN low clears it at once
     - access_reads (a read with CEN rising at its hold time, every corner at 0 and 70 C); sleep_delay and
       sleep_held_by_busy
   * - 18
     - BUSY to the local wordline took about 7 ns at ss, 0 C, through a loaded buffer and an and4 to RD
     - medium
     - RD and WR of each block come from their own registers on CLK
     - read_access

Third review
------------

The third review read the landed macro with its drawn core and gated periphery. Findings 19 and 20 are covered by
the fail-bit model's command bench. The review also
noted that the retention run stored two words only, so its floating bitlines settled at their best case. The run now
stores a checkerboard in every row of both blocks, so every column holds both values, and retention_leakage holds
that figure.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The level shifters stop near Va 0.5 V, far above the cells' assisted limit, so the periphery sets the
       assisted minimum
     - high
     - The model counts each mode's periphery limit beside its cells and takes the larger
     - the model bench's periphery search and assist_off_vmin_gap (missed, in signoff/pending, until the
       shifters keep pace at low Va)
   * - 20
     - A margin deck with the n-well at Va overstates the low-Va conventional read
     - high
     - The model's decks hold the n-well at Vmax in both modes
     - the model bench, and the deck-writer test in tests/test_failbits.py
   * - 21
     - CI took 108 minutes and 694 CPU minutes on 8 cores
     - high
     - The cost was measured bench by bench and cut at its causes, keeping every row, corner, sample and fault
     - the per-bench CPU table in doc/measurements.rst and the CI figures in the README
   * - 22
     - The wake ended at AWAKE, but BUSY's reset reaches the flip-flops later through an and2, so a clock at CEN
       plus the published wake was dropped
     - medium
     - The wake ends at BUSYRB past half of Va plus the flip-flops' reset recovery (2.45 ns, measured at ss), and
       the published wake time is 17 ns
     - wake_time; wake_clock_taken (the control clocked 17 ns after CEN falls must start its access, ss, 0 C)
   * - 23
     - va_detect never re-armed, so a second Va ramp under Vmax had no protection
     - high
     - A Va-low sense resets the detector's latch while Va is absent, releasing between 0 and 0.3 V
     - va_detect_rearm and va_detect_rearm_hold, 10 samples at every corner on the vadet bench
   * - 24
     - SLEEP was not forced high while Va came up, and the selectors drove VMC towards Vmax
     - medium
     - The standby switch's pMOS that conduct in standby have their n-wells on Va, and VAOK cuts the sleep-delay
       discharge and fills its plate. Every level shifter on Vmax, the standby switch's included, is held in its
       standby state while VAOK is low by a pMOS from Vmax on its output that is high in standby, so VAOK's rise
       changes no rail
     - ramp_rail_excursion, ramp_vap_rise and ramp_va_peak_current on the va_ramp bench, 2 samples at every
       corner; powerup_sequence
   * - 25
     - The ASSIST_OFF register had no power-on state
     - medium
     - The register clears to assisted mode while VAOK is low
     - assist_off_power_on on the va_ramp bench, 2 samples at every corner
   * - 26
     - The wordline-driver bench fed VWL from a source through 200 ohm
     - medium
     - VWL comes from a supply_selector in the bench
     - wordline_rise, rerun as its fourth attempt (missed, in signoff/pending)
   * - 27
     - The read wordline stayed open about 7 ns after VMC and precharge had let go
     - high
     - NSEL-gated release devices in the wordline driver make the read fall faster than the write fall, so the
       chain's end now follows the closed wordline
     - read_release on the access bench at every corner, 0 and 70 C; the read and write falls printed by the
       wldrv bench; the read's end, at most 20.98 ns after its clock edge (read_end_ns, doc/measurements.rst)

Fourth review
-------------

The fourth review read the built specification as a designer would: the CI's own whole-macro decks were rerun with
ngspice's accounting, and the wake and power-up waveforms of the sf pattern deck were examined. Findings 31 to 33
and 36 concern operation below Va 0.7 V and are open with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The wake switched the 160 um VAP header in one step: 1.15 mA peak from Va at sf, 0 C, and the event at
       which whole-macro runs stopped on the solver (the sf pattern at 222.2 ns with trtol=1)
     - high
     - The header is split. A 96 um wake header, whose gate a mirror from a sink sets, charges VAP first, and the
       64 um rest joins once VAP passes half of Va. Whole-macro decks run at the default trtol where a run at each
       of their conditions reached its end, and a deck that keeps another setting says why beside it
     - wake_peak_current at every corner; wake_peak_current_vmax (pending); function_corners at every corner;
       ``make robust`` reruns every whole-macro deck at sf and ss with every step halved (Measurements,
       robustness record)
   * - 29
     - All four VMC and VWL rails rose to Vmax for about 10 ns as VAOK rose during the Va ramp, because the
       selectors' shifters came up set under Vmax
     - high
     - A pMOS from Vmax, gated by VAOK, holds the shifter output that is high in standby, so each shifter keeps
       the state that selects Va while VAOK is low and VAOK's rise changes no rail
     - ramp_rail_excursion, 2 samples at every corner; powerup_sequence in both samples
   * - 30
     - A met row of the specification went to the pending list when one of its runs stopped, so function_corners
       went unjudged at sf
     - high
     - A met row of the specification is never listed as pending; a stop on it is mended first
     - function_corners, out of signoff/pending at every corner
   * - 34
     - Both wake rows were judged at Vmax 1.08 V only, while the header's n-well on Vmax makes it slowest at
       1.32 V, and the peak current is largest where the header is strongest
     - medium
     - Both wake rows run at ss, 0 C with Vmax 1.08 and 1.32 V; the CEN setup is published at 19.8 ns
     - wake_time and wake_clock_taken at both Vmax; wake_peak_current_vmax at Va = Vmax = 1.08 V, sf and ff, 0
       and 70 C
   * - 35
     - The standby switch's own shifter was outside VAOK's hold, so VAOK's rise could switch the header on in one
       step with CEN high
     - medium
     - The same VAOK hold on the standby switch's shifter, so the header stays off until the first wake
     - ramp_vap_rise and ramp_va_peak_current on the va_ramp bench, 2 samples at every corner. The re-arm bench
       holds the selectors but not the standby switch, so the re-arm rows watch the rails only

Findings from the macro's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fs and ff, 70 C the read wordline rose with VMC still near Va (read margin 72.9 mV)
     - high
     - A read's WLEN waits for a header replica in its selector
     - read_supply_settled; read_ready_after_settle
   * - R2
     - The published 2 ns input setup failed at ss, 0 C (no access took place)
     - medium
     - The datasheet gives 45 ns, as every bench presents inputs
     - datasheet timing table
