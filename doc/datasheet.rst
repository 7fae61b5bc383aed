sram256 datasheet
=================

sram256 is a 256-bit static RAM macro (32 words of 8 bits) on the IHP SG13G2 sg13_lv devices. It reads and
writes at a scaled logic supply Va of 0.7 V while a fixed rail Vmax stays near 1.2 V. The selected block's cell
supply VMC rises to Vmax for a read, and its local wordline rises to Vmax for a write, so the 6T cells keep their
margins at a Va where a conventional array loses them. The load n-well of every cell sits at Vmax. An ASSIST_OFF
pin runs the array conventionally at Va, which lets a tester screen weak cells at stepped Va with the March C-
self-test.

Each figure below says whether it comes from the schematic, from the whole macro with its drawn core extracted
("extracted"), or from the fail-bit model, and names the run that made it. "CI run of fb94604" is the clean-clone
``.ci/run`` of that commit on 2026-12-25 (started 23:47 UTC), whose circuits are those of this release. A figure
that names an earlier run comes from a circuit that has not changed since.

Pins
----

==========  =========  ==========================================================================================
Pin         Direction  Function
==========  =========  ==========================================================================================
CLK         in         a rising edge starts one self-timed access, which ends before the next edge
CEN         in         access enable, active low, registered; high puts the access periphery in standby
WEN         in         write when low, registered
A[4:0]      in         A4 selects the block, A3:0 the row, registered
D[7:0]      in         write data, registered
Q[7:0]      out        read data, held until the next read and through standby
ASSIST_OFF  in         high runs VMC and the wordlines at Va; loaded only on a clock edge that captures CEN high
VA          supply     logic supply
VMAX        supply     fixed rail for the read and write assist and the cell n-wells
VSS         supply     ground
==========  =========  ==========================================================================================

Operating conditions
--------------------

==============  ==============  ===================================================================
Quantity        Range           Note
==============  ==============  ===================================================================
Va              0.7 to 1.08 V   every row is simulated at 0.7 V; the pattern also passes at 0.6 V, tt
Vmax            1.08 to 1.32 V  VAOK holds the Vmax headers off until Va is up
Temperature     0 to 70 C
Clock           up to 10 MHz    at Va 0.7 V
==============  ==============  ===================================================================

Timing
------

Va 0.7 V, extracted, CI run of fb94604, at the worst corner that its row names. A read's wordline waits for its
block's selector to report the Vmax header nearly done, so VMC is within 30 mV of Vmax when the wordline rises.

======================================  ==========  ==========================================================
Parameter                               Value       Condition
======================================  ==========  ==========================================================
Clock to valid Q (read access)          18.51 ns    ss, 0 C, Vmax 1.08 V; limit 20 ns
Read's end after the clock edge         25.07 ns    ss, 0 C, Vmax 1.08 V (wordline below 0.1 V, precharge on,
                                                    VMC back at Va)
Cycle                                   100 ns      10 MHz; the read's end leaves 74 ns
Input setup (A, D, WEN)                 45 ns       as every bench presents them; 2 ns fails at ss, 0 C (no
                                                    access takes place)
Input hold                              1 ns        simulated for CEN at ss, 0 C and ff, 70 C
CEN setup (wake from standby)           19.8 ns     the wake measures 19.40 ns at ss, 0 C, Vmax 1.32 V
                                                    (schematic), and a clock 19.8 ns after CEN falls starts
                                                    its access at ss, 0 C, Vmax 1.08 and 1.32 V
Write release, wordline to bitlines     2.49 ns     sf, Vmax 1.32 V (at least 0 ns)
Write lead, bitline to wordline         2.57 ns     sf, Vmax 1.32 V (at least 0 ns)
======================================  ==========  ==========================================================

Supply current and retention
----------------------------

With reads and writes alternating at 10 MHz, tt, Va 0.7 V, Vmax 1.2 V, the macro draws 14.47 uA from both rails
(extracted, CI run of fb94604, limit 15 uA).

In standby (CEN high) the control, the row decoder, the sense amplifiers and the write drivers' data inverters
lose their rail VAP, and the bitlines float. Retention at ff, 70 C, Va 0.7 V, Vmax 1.32 V, with a checkerboard in
every row of both blocks, extracted, CI run of fb94604:

==========================  ==========
Group                       nA
==========================  ==========
Cells through VMC           73.71
Bitlines and precharge      32.98
Wordline drivers            23.83
Selectors                   25.14
Always-on logic             18.01
Va detector                 8.45
VAP domain                  -0.02
Write drivers               0.01
Macro, a bit                0.711
==========================  ==========

The macro limit is 1 nA a bit. After 150 standby cycles every bit reads back correctly.

The wake from standby draws a current peak from VA while the VAP domain charges. We take Va to have 100 pF of
on-chip decoupling at the macro, which carries the wake for the first nanosecond before the supply answers, and we
allow a droop of 3% of Va. That bounds the peak at 2.1 mA at Va 0.7 V and 3.2 mA at Va 1.08 V. Standby bench, CI run of fb94604,
schematic, between CEN falling and the first clock:

===================================  ==========  ===========================
Condition                            Peak, mA    Worst case
===================================  ==========  ===========================
Va 0.7 V, every corner               1.27        ff, 70 C, Vmax 1.32 V
Va = Vmax = 1.08 V, sf and ff        2.61        ff, 70 C
===================================  ==========  ===========================

Margins
-------

Mean minus three sigma over 30 mismatch samples, Va 0.7 V unless given, schematic, CI run of fb94604, worst over the corners,
temperatures and Vmax that each row names:

==============================================  ==========  =================================
Margin                                          Value       Worst case
==============================================  ==========  =================================
Read noise margin, assisted                     302.9 mV    fs, 70 C
Write margin, assisted                          322.8 mV    ss, 0 C, Vmax 1.08 V
Write margin, assist off                        179.9 mV    sf, Va and Vmax 1.08 V
Read current                                    1.45 uA     ss, 0 C
==============================================  ==========  =================================

Minimum Va
----------

The fail-bit model (``model/failbits.py``) takes the read, write and hold margins of 100 mismatch instances of the
cell at each Va from 0.1 to 1.1 V, typical, Vmax 1.2 V, 27 C, with the n-well at Vmax in both modes, and gives a
bit's fail probability as one minus the product of Phi(mu/sigma) over the three margins. The expected count is 256
times that, and the cells' minimum Va is where it equals one. A mode's minimum Va is the larger of that and its
periphery limit, the lowest Va at which the wordline driver fed by its selector, with the control at the same Va,
raises a write wordline to 90% of its level within half of WLEN's high time (and, assisted, VMC settles before
WLEN). Figures of the model bench in the CI run of fb94604 (two mismatch samples, the one with the smaller gap
given):

=============================  ============  ============
Figure (model)                 Assisted      Assist off
=============================  ============  ============
Cells' minimum Va              0.243 V       0.397 V
Periphery limit                0.600 V       0.591 V
Minimum Va                     0.600 V       0.591 V
Binding limit                  periphery     periphery
Nominal cell's zero margin     0.195 V       0.279 V
Same, transistor search        0.192 V       0.283 V
=============================  ============  ============

The gap between the modes is -9.4 mV (7.8 mV in the other sample) against the 100 mV that the specification asks, because both modes stop at
their wordline drivers and selectors long before their cells. The model places the nominal cell's zero-margin Va
within 3.9 mV of the transistor search (limit 50 mV).

.. image:: failbits.png

The whole macro (extracted core, typical, clock 1 MHz) wrote and read 0x55 and 0xAA in the far word of each block
with no bit wrong at Va 0.66 V assisted and at Va 0.7225 V with ASSIST_OFF high, where VMC and VWL stayed within
28.4 mV of Va (``make confirm``, 24 Dec, 18:09 UTC). Those runs were set from the first model run's minima
(0.610 and 0.6725 V) plus 50 mV, on the circuits before the staged wake, the selectors' VAOK hold and the read
wordline's wait for VMC, so they sit 60 mV and 132 mV above the minima in the table and have not been rerun.

Assist-off screen
-----------------

A tester screens weak cells with the conventional array, whose margins are the smaller ones at any Va:

1. Apply Vmax (1.2 V), then Va (0.7 V), and hold rst_n low, then high, with test_mode high.
2. Set assist_off_mode high and pulse start. The self-test loads ASSIST_OFF with CEN high before its first access.
3. Wait for done and read pass and fail_count.
4. Lower Va in 10 mV steps and repeat, with a clock slow enough for the control at that Va (the macro was run at 1 MHz at Va 0.66 V).
   The lowest Va that passes is the part's assist-off minimum.
5. Reject a part whose assist-off run fails at the Va floor that the application needs, and log the minimum to
   compare against the model's count. Set assist_off_mode low and run once more before release.

Note that the assist-off minimum sits at 0.591 to 0.614 V in this design (the two model samples), so a part at
Va 0.7 V has 86 to 109 mV of screen range before its wordline drivers, not its cells, stop it.

Drawn core
----------

.. image:: cell_block.png

cell_block (16 rows by 8 columns of cells with their supply selector) is drawn by ``layout/core.py`` at a cell pitch
of 3.70 by 1.16 um and covers 2512.9 um2 (CI run of fb94604, DRC and LVS clean). The macro's benches simulate it
from its extraction.

.. image:: read_access.png

.. image:: retention.png

Self-test
---------

The March C- self-test (``rtl/sram_selftest.sv``) runs on Va beside the macro and takes its pins through a test
multiplexer. With ``test_mode`` high it owns the pins and holds the macro in standby while idle. A rising edge of
``start`` runs the six March C- elements (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the 32
words, first with solid words (0x00 and 0xFF) and then with a checkerboard (0x55 and 0xAA), 640 accesses at one a
clock. Q is compared one clock after each read, and each wrong bit adds one to a 12-bit count that saturates at
4095.

================  =========  ==========================================================================
Port              Direction  Function
================  =========  ==========================================================================
clk, rst_n        in         the macro's clock; asynchronous reset, active low
test_mode         in         high hands the macro's pins to the self-test
start             in         a rising edge begins a run
assist_off_mode   in         the mode of the next run, taken while idle and held through the run
done              out        high once a run has ended, until the next start or test_mode falls
pass              out        high at done when the count is zero
fail_count[11:0]  out        wrong bits summed over the run, saturating
func_*            in         the functional CEN, WEN, A, D and ASSIST_OFF, passed through with test_mode low
mem_*             out, in    the macro's CEN, WEN, A, D, ASSIST_OFF and Q
================  =========  ==========================================================================

The mode is loaded while the self-test holds CEN high, so the macro's ASSIST_OFF register takes it on an edge that
captures CEN high, and the first access of a run follows one clock later. Its self-checking bench (Icarus) runs 14
fault cases around a memory model of the macro's pins (stuck-at, transition, inversion and idempotent coupling, and
decoder faults, at both ends of the address range) and expects the counts that March C- gives for each. It also
checks the mode at every access. The stock ihp-sg13g2 OpenROAD flow places and routes it at 20 ns with the slow and
fast corners and a 5% derate. A run at 10 MHz takes 64 us.
