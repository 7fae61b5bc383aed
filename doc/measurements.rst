Measurements
============

These are the first device and bitcell measurements of the macro. Every
figure comes from the schematic, run by ``signoff sim`` on the project's
configuration with the bench named in its table. The lv nMOS and pMOS models
are those of the PDK, with its mismatch sections where 30 samples are named.

Access length
-------------

We swept an nMOS of width 0.15 and 0.30 um over five lengths, with
Vgs = Vds = 0.7 V for Ion and Vgs = 0, Vds = 0.7 V for Ioff.

.. code-block:: none

   signoff sim signoff/sram.toml ionoff --corner ff
   signoff sim signoff/sram.toml ionoff --corner ss

===========  ==============  ===============  ===============  ===============
W x L (um)   Ion ss 0 C uA   Ion ff 70 C uA   Ioff ff 70 C pA  Ioff ss 0 C fA
===========  ==============  ===============  ===============  ===============
0.15 x 0.13  5.57            22.9             216              14.5
0.15 x 0.14  5.75            22.8             250              16.0
0.15 x 0.15  5.96            22.7             301              18.4
0.15 x 0.18  6.47            22.0             513              29.6
0.15 x 0.26  6.73            19.0             1265             79.5
0.30 x 0.13  6.31            23.2             206              29.6
0.30 x 0.14  7.07            24.6             251              35.6
0.30 x 0.15  7.85            25.9             308              43.9
0.30 x 0.18  9.74            28.1             534              81.8
0.30 x 0.26  11.8            27.7             1251             251
===========  ==============  ===============  ===============  ===============

The halo makes the threshold fall as the channel grows, so a longer access
gives more read current and more leakage at once. At 0.30 um width one 10 nm
step (0.14 um) adds 12% of Ion at ss, 0 C, where the read is slowest, and
costs 21% of Ioff at ff, 70 C. The second step (0.15 um) adds 24% of Ion for
50% more Ioff. The access leak is already half of the cell's retention budget
at 0.14 um, so we draw the access at 0.30/0.14 um.

Note that width hardly changes Ion or Ioff near minimum width at ff, 70 C
(0.15 and 0.30 um at 0.13 um carry the same current), so narrowing a device
is no leakage lever there.

FO4 delay
---------

The inverter under test is our own pair, nMOS 0.15/0.13 um and pMOS
0.30/0.13 um, driven by a like inverter and loaded by four more, each loaded by
one. The figure is the mean of the rise and fall delays at Va 0.7 V.

.. code-block:: none

   signoff sim signoff/sram.toml fo4 --corner tt
   signoff sim signoff/sram.toml fo4 --corner ss

======  ========  =========  ========
Corner  Fall ns   Rise ns    fo4_ns
======  ========  =========  ========
tt 27C  0.317     0.302      0.310
ss 0C   0.727     0.674      0.700
======  ========  =========  ========

The access budget assumed 0.6 ns at ss, 0 C, so logic steps of the budget
grow by about 17%.

Bitcell
-------

================  ======================  ==========================================
Device            W/L (um)                Reason
================  ======================  ==========================================
Load (XPL, XPR)   0.15/0.13               weakest pMOS, so writes at Va win
Pull-down         0.90/0.13               holds the zero node down against the far
(XNL, XNR)                                access under the Vmax write wordline
Access            0.20/0.14               one length step above minimum, narrow for
(XAL, XAR)                                the write-wordline ratio
================  ======================  ==========================================

The first sizing (pull-down 0.60/0.13, access 0.30/0.14) left the write
margin unresolved. With WL at Vmax 1.08 V, VMC and BLB at Va, 1 to 4 draws in
30 at every corner had already flipped with BL at the wordline level. In those
cells the access on the zero node, with its gate at Vmax, lifts that node past
the trip point of the other side, whose pull-down gate is only at Va. The good
cells of the same runs held their zero node near 0.27 V at ss, 0 C, so the
flip point had a long upper tail and a sigma of up to 190 mV even before the
unresolved draws were counted.

We tried each lever on the 30 draws at tt, ss and fs, Vmax 1.08 V, 0 and 70 C,
counting the draws flipped at the start of the sweep:

- The load does not take part. At 0.15/0.13 its gate drive is below its
  threshold, because its n-well sits at Vmax, and 0.30/0.13, 0.15/0.26 and
  0.15/0.50 gave the same counts.
- A narrower access alone is worse. At 0.15/0.14 with the 0.60 um pull-down,
  5 to 8 draws flipped at 0 C, because its mismatch grows faster than its drive
  falls.
- A longer pull-down (0.60/0.14) and a two-finger pull-down changed nothing.
- A wider pull-down is the lever. With the 0.30 um access, 0.80 um left 3
  flipped draws at ss, 0 C and 1.20 um none. With a 0.20 um access, 0.80 um
  left one at ss and fs, 0 C, 0.85 um none but one draw at 1008 mV, and
  0.90 um none with every draw below 715 mV.

The cost is retention leakage, as the table below shows.

Retention leakage of one cell holding a zero, wordline low, VMC at Va, load
n-well at Vmax and both bitlines held at Va, summed over the four sources as
magnitudes (ionoff bench, figures ``cell_leak_na``, ``cell_leak_vmc_na`` and
``cell_leak_bitline_na``), ff, 70 C, Va 0.7 V, Vmax 1.32 V:

.. code-block:: none

   signoff sim signoff/sram.toml ionoff --corner ff

=============================  ========  ===========  ==========
Pull-down / access W (um)      Total nA  From VMC nA  From BL nA
=============================  ========  ===========  ==========
0.60 / 0.30 (first sizing)     0.667     0.415        0.251
0.80 / 0.20                    0.771     0.562        0.208
0.90 / 0.20 (drawn)            0.848     0.639        0.208
1.00 / 0.20                    0.928
=============================  ========  ===========  ==========

The off pull-down costs about 0.77 nA for each micron of width, and the
narrower access saves 0.04 nA on the bitline. The drawn cell leaks 27% more
than the first sizing and misses the 0.5 nA a bit of the retention budget even
with floating bitlines (0.64 nA). The same bench at ``--corner tt`` gave
0.0194 nA and at ``--corner ss`` 0.39 pA. Its device sweep, run again with
this cell, repeated the figures of the access length table.

Read current
------------

The cell holds a zero on BL, with BL, BLB and WL at Va 0.7 V through 100 ohm
and VMC at Vmax 1.08 V. The figure is the current into BL.

.. code-block:: none

   signoff sim signoff/sram.toml iread --corner ss,sf --samples 30 --at vmax=1.08

======  =========  ==========  ==================
Corner  Mean uA    Sigma uA    Mean - 3 sigma uA
======  =========  ==========  ==================
ss 0C   4.98       1.18        1.44
sf 0C   7.06       1.46        2.68
======  =========  ==========  ==================

The narrower access gives up about 20% of the read current, and both corners
stay above the 0.6 uA that the read budget assumed.

Margins
-------

The read margin is the signed butterfly margin of the intact cell, with VMC at
Vmax, WL and both bitlines at Va. The hold margin is the same with WL at 0 and
VMC at Va. Each storage node in turn is forced through 1 ohm while the other
sees 1 Tohm, swapped by ``alter`` between the two DC sweeps of one run, so
both halves share one mismatch draw. The write margin is the highest BL at
which a cell holding one flips, with WL at Vmax, VMC and BLB at Va, and BL
swept from the wordline level to -0.3 V. The extraction is in the margins
module of the model package.

Read margin, assisted (VMC at Vmax 1.08 V), 30 samples at each corner and
temperature:

.. code-block:: none

   signoff sim signoff/sram.toml rnm --corner tt,ss,ff,sf,fs --samples 30 --at vmax=1.08 --at temp=0,70

======  ==============  ==============  =====================
Corner  Mean 0 C, mV    Mean 70 C, mV   Worst mean - 3 sigma
======  ==============  ==============  =====================
tt      388             360             343 mV (70 C)
ss      407             384             366 mV (70 C)
ff      366             337             320 mV (70 C)
sf      412             386             369 mV (70 C)
fs      360             332             314 mV (70 C)
======  ==============  ==============  =====================

Sigma is 6 mV everywhere, and every corner clears the specification's 100 mV.

Write margin, 30 samples at each corner, temperature and Vmax. Every one of
the 1200 draws resolved, and the highest flip point was 714 mV, well below
the top of the sweep.

.. code-block:: none

   signoff sim signoff/sram.toml wm --corner tt,ss,ff,sf,fs --samples 30 --at vmax=1.08,1.32 --at temp=0,70

======  ==========================  ==========================
Corner  Vmax 1.08 V, worst          Vmax 1.32 V, worst
        mean - 3 sigma, mV          mean - 3 sigma, mV
======  ==========================  ==========================
tt      444 (0 C)                   559 (0 C)
ss      372 (0 C)                   539 (0 C)
ff      481 (0 C)                   571 (70 C)
sf      439 (0 C)                   551 (0 C)
fs      415 (0 C)                   566 (0 C)
======  ==========================  ==========================

The conventional write, with Va = Vmax = 1.08 V and so no assist, is the
tightest write. The wider pull-down and narrower access cost it about 80 mV.

.. code-block:: none

   signoff sim signoff/sram.toml wm --corner sf --samples 30 --at vdd=1.08 --at vmax=1.08 --at temp=0,70

======  =========  ==========  ==================
Temp    Mean mV    Sigma mV    Mean - 3 sigma mV
======  =========  ==========  ==================
0 C     192        21.7        127
70 C    209        21.8        144
======  =========  ==========  ==================

Hold margin at tt, 27 C, Va 0.7 V, Vmax 1.2 V, 30 samples: mean 254 mV,
sigma 6.7 mV, mean minus three sigma 234 mV.

.. code-block:: none

   signoff sim signoff/sram.toml hold --corner tt --samples 30

Whole macro
-----------

These figures come from the schematic, printed by ``.ci/run`` on a clean
clone of commit fc76073 (``signoff run signoff/sram.toml`` on 8 cores), except
where a paragraph names another run.

CPU time
~~~~~~~~

The whole macro holds about 3,300 transistors with the kit cells of the
control. One access takes about 440 time steps at every corner (7,230 to
7,850 accepted points for the 17 cycles of the pattern bench), and a pattern
run took 21 to 24 minutes of wall time while six ran at once on the 8 cores,
so about 1.3 minutes an access at ss. This is close to the review's estimate
of two minutes an access. These times come from the first whole run of every
bench (``signoff run signoff/sram.toml -j 6``, 4290 s of sign-off time while
other simulations shared the machine). On a quiet machine ``.ci/run`` took
50 minutes on 8 cores (2988 s of sign-off time, 374 CPU minutes), against the
plan's 25 to 45 minutes.

Read access
~~~~~~~~~~~

Clock to the last Q bit at half of Va, for reads that turn every bit over,
from the far word of block 1 and the near word of block 0, Vmax 1.08 V:

.. code-block:: none

   signoff sim signoff/sram.toml access --corner tt,ss,ff,sf,fs --at vmax=1.08 --at temp=0,70

======  ===========  ============
Corner  0 C, ns      70 C, ns
======  ===========  ============
tt      11.76        10.32
ss      19.08        15.65
ff      7.91         7.30
sf      12.19        10.54
fs      11.96        10.51
======  ===========  ============

The worst case is ss, 0 C, 0.9 ns inside the 20 ns limit. Most of it is the
control's delay chain of kit delay cells, which is about three times slower
at ss, 0 C than at ff, while the bitlines of a nominal cell are fully split
well before SAE (the sense margin bench sees about 700 mV). The chain can be
shortened by one stage before the drawn array adds its wiring.

Supply current and retention
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Alternating writes and reads at 10 MHz, tt, Vmax 1.2 V: 10.10 uA from VA and
2.78 uA from VMAX, 12.9 uA in all against the 15 uA limit.

Retention at ff, 70 C, Va 0.7 V, Vmax 1.32 V, clock stopped, averaged over the
last 200 ns: 1336 nA from VA and 21.9 nA from VMAX, so 5.30 nA a bit against
the 1 nA limit. To find where it goes, a copy of the deck of the first whole
run was run by hand with a 0 V meter in the VA feed of each group of blocks
(not a committed bench). That run had an earlier sense amplifier sizing, and
its total from VA was 1335 nA:

==============================================  ======
Group                                           nA
==============================================  ======
Control (kit registers, gates, delay cells)     401
Sense amplifiers (16)                           391
Cell blocks through their Va headers            245
Precharge, feeding the bitline leakage          233
Row decoder                                     45
Write drivers                                   18
Wordline drivers (VA pin)                       1.6
Va detector                                     0.02
==============================================  ======

The cells themselves account for about 0.85 nA a bit, so the periphery, and
above all the kit logic and the sense amplifiers, carry the miss.

Retention with the gated periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The retention bench of the present design (the periphery on VAP, the bitlines floating in standby, 150 standby
cycles, the extracted core), run by hand at ff, 70 C, Va 0.7 V, Vmax 1.32 V from the deck that
``signoff sim signoff/sram.toml retention --corner ff --at vmax=1.32 --at temp=70`` wrote, with the step cap at
10 ns (the committed setting) and again at 1 ns:

=========================================  ============  ============  =======
Figure                                     10 ns cap     1 ns cap      Budget
=========================================  ============  ============  =======
Macro, nA a bit (limit 1)                  0.6248        0.6246
From VA, nA                                128.85        128.85
From VMAX, nA                              31.10         31.05
Cells through VMC, nA                      65.35         65.35         80
Wordline drivers, nA                       22.91         22.90         25
Bitlines and precharge, nA                 29.98         29.98         60
Write drivers, nA                          0.012         0.011         5
VAP domain, nA                             0.48          0.48          5
Always-on logic, nA                        16.69         16.68         15
Selectors, nA                              19.31         19.28         15
Va detector, nA                            5.22          5.22          5
Bitline drift in the last 200 ns, mV       1.77          1.77          5
Bits read wrong after the wake             0             0             0
Run time, minutes                          7.7           16.2
=========================================  ============  ============  =======

The groups add up to the two pins' total within 0.1 nA. The always-on logic, the selectors and the Va detector
are over their shares of the plan's budget by 1.7, 4.3 and 0.2 nA; those rows are printed beside the limit and gate
nothing, and the macro is 96 nA under its 256 nA.

Power-up
~~~~~~~~

With Va held at 0 V and Vmax ramped over 2 us, the current from VMAX after the
ramp was 0.003 to 0.033 uA over the 50 runs (10 mismatch samples at each
corner, limit 1 uA), the highest at ff.

Corner crossings
----------------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow
(0 to 70 C, Vmax 1.08 to 1.32 V, Va 0.7 V): ss at 0 C and 1.08 V, ff at 70 C and 1.32 V, and sf and fs at both
temperatures and both ends of Vmax. The cells were those of commit 203a1ff, and none of these blocks has changed
since. Each run was

``signoff sim signoff/sram.toml BENCH --corner CORNER --at temp=T --at vmax=V -j 1``

with ``--samples 30`` for iread and ``--samples 10`` for vadet (the rows' own counts). The pch and sa decks do not
use Vmax, so they ran at the six corner and temperature pairs without ``--at vmax``. The figure given for sampled
benches is mean minus three sigma (iread) or the worst sample (vadet).

===============  ========  ===========  ========  =========  =========  ===========  ==========
Crossing         hold mV   iread uA     ls ns     ls nA      sel up ns  sel down ns  vadet mV
===============  ========  ===========  ========  =========  =========  ===========  ==========
ss 0 C 1.08 V    282.0     1.45         1.21      0.0016     2.61       2.10         0.481
ff 70 C 1.32 V   276.5     10.3         0.498     1.98       1.58       0.917        0.032
sf 0 C 1.08 V    306.4     2.61         0.803     0.011      2.16       1.40         0.190
sf 0 C 1.32 V    305.2     2.65         0.810     0.014      1.69       1.35         0.049
sf 70 C 1.08 V   297.2     3.88         0.727     0.270      2.28       1.28         crashed
sf 70 C 1.32 V   296.1     4.00         0.684     0.287      1.81       1.19         0.045
fs 0 C 1.08 V    251.4     6.00         0.831     0.030      2.12       1.51         0.088
fs 0 C 1.32 V    237.1     6.21         0.765     0.036      1.64       1.44         0.031
fs 70 C 1.08 V   248.3     7.54         0.794     0.658      2.28       1.40         0.047
fs 70 C 1.32 V   234.1     7.85         0.698     0.750      1.79       1.32         0.025
===============  ========  ===========  ========  =========  =========  ===========  ==========

===========  ================  =============  =============
Crossing     pch equalise ns   sa pos ns      sa neg ns
===========  ================  =============  =============
ss 0 C       2.13              1.20           1.28
ff 70 C      0.600             0.504          0.520
sf 0 C       0.956             0.765          0.826
sf 70 C      0.800             0.705          0.756
fs 0 C       1.47              0.755          0.785
fs 70 C      1.19              0.694          0.713
===========  ================  =============  =============

Every block worked at every crossing. Two results are not clean:

- The sense amplifier resolves in 1.20 and 1.28 ns at ss, 0 C, against the 1 ns of sense_resolve_pos and
  sense_resolve_neg. That miss was already listed in signoff/pending, and no other crossing is slower.
- At sf, 70 C, Vmax 1.08 V one of the ten va_detect samples (seed 6) stopped with "time step too small" on the
  detector's LOW node at 3.61 us, as VAOK switched during the Va ramp. The other nine gave at most 0.12 mV, so the
  crossing is not judged. This crossing is outside the rows of va_detect_powerup, which run at the five corners.

Solver tolerance
----------------

Every deck runs gear integration with reltol 1e-4. We ran the access bench at ss, 0 C, Vmax 1.08 V with reltol 1e-3
on the decks of commit a9f7440 (extracted core, set start, KLU, node shunts, 1 ns steps), beside the CI run of the
same commit at 1e-4:

=============  =========================================================  ==========================
reltol         Result                                                     access_ns
=============  =========================================================  ==========================
1e-4           finished, no bit read wrong                                15.59 (CI run of a9f7440)
1e-3           stopped with "time step too small" at 214 ns, in the wake  none
=============  =========================================================  ==========================

A second 1e-3 run, on a trial netlist with the control's registers clocked through a buffer on VAP, stopped at
259.8 ns with KLU and at the same time on the sparse solver, while the sparse solver at 1e-4 passed that point.
Because a run fails at 1e-3, the setting stays at 1e-4. The pattern bench at 1e-3 was started and stopped before it
ended, so no pattern figures are compared here.

Timing on the extracted core
----------------------------

The access bench of the CI run of commit a9f7440 simulated cell_block from its extraction. Clock to Q of the reads
that turn every bit over, Vmax 1.08 V:

======  ==========  ===========
Corner  0 C, ns     70 C, ns
======  ==========  ===========
tt      9.10        7.64
ss      15.59       12.19
ff      5.83        5.16
sf      9.34        7.75
fs      9.41        7.87
======  ==========  ===========

Every read, the one with CEN rising at its hold
time included, returned its word. At Vmax 1.32 V the write released its wordline 2.59 ns (sf) and 4.45 ns (ss)
before precharge or WE, and the driven bitline led the wordline by 1.92 ns (sf) and 3.42 ns (ss).

A development run of the same bench at ss, 0 C (``signoff sim signoff/sram.toml access --corner ss``, 05:52 UTC on
2026-12-23, extracted core, started from a solved operating point) gave 14.73 ns, against the CI run's 15.59 ns from
the set start. No ss run on the schematic cell_block was finished in this round, so the wiring's share of the
access is not measured. The block's own VMC settling after RD is 4.91 ns at ss on the extraction against 2.95 ns on
the schematic (signoff/cell_block.toml), and the selector's weak internal nodes (the level shifter's output
pull-up and the Va header enable) carry most of the difference.

Standby switch
--------------

Standby bench of the CI run of commit a9f7440, with the VAP domain's load (the ss run stopped at its first time
point and is not listed):

======  ============  ===============  ================  ==================
Corner  wake_ns       sleep_delay_ns   header_off_nA     switch standby nA
======  ============  ===============  ================  ==================
tt      6.59          23.20            0.17              0.57
ff      4.43          12.77            1.59              8.75
sf      7.13          21.15            0.34              0.66
fs      7.17          24.20            0.35              2.82
======  ============  ===============  ================  ==================

The ss run's operating point failed with every node NaN. With the standby state given as a starting guess
(.nodeset on VAP, SLEEP and the header gate; see Design failures, Standby), the development run
``signoff sim signoff/sram.toml standby`` gave at ss, 0 C: wake 11.56 ns (limit 20), sleep delay 44.17 ns,
header off current 0.027 nA, switch standby current 0.23 nA and 0.35 mV of SLEEP while BUSY held it (limit 50).
The same run met every standby row at the other four corners.

Read's end and the cycle
------------------------

The read now holds its chain until the local wordline is below 0.1 V, so the read's end sets its share of the
cycle. The access bench prints ``read_end_ns``, the time from the far read's clock edge to the last of the
wordline below 0.1 V, precharge on and VMC back within 30 mV of Va. These figures come from the access bench's
readout (``python3 -m benches.macro.readout access``) in the clean-clone CI run of commit fb94604 (extracted core),
where a read's wordline waits for its selector's RDYB:

===============  ============  ===============  ============
Corner           access ns     read_release ns  read_end ns
===============  ============  ===============  ============
ss, 0 C          18.51         4.87             25.07
ss, 1.32 V       17.60         5.05             24.48
ss, 70 C         15.41         3.71             20.95
tt, 0 C          11.45         2.83             15.81
sf, 1.32 V       10.87         2.93             15.08
fs, 0 C          12.26         2.92             16.59
ff, 70 C         7.42          1.55             10.13
===============  ============  ===============  ============

Vmax is 1.08 V where it is not given. The read's end is at most 25.1 ns after its clock edge, well inside the 100 ns
cycle of the 10 MHz clock. The benches change the next access's inputs 55 ns after the edge and present them 45 ns
ahead of the next one, and that 45 ns is the input setup that the datasheet gives. The read_release margin of 4.87 ns
at ss, 0 C is the time that the held chain adds after the wordline has closed.

Low-Va confirmations
--------------------

``make confirm VA_ASSIST=0.66 VA_OFF=0.7225`` ran the whole macro (extracted core, typical, 1 MHz clock) with one
write and one read of 0x55 and 0xAA in the far word of each block, on 24 Dec from 18:09 UTC. Both levels are the
first model run's minima (0.610 V assisted, 0.6725 V assist off, one sample) plus 50 mV. The model bench's
whole run afterwards gave 0.625 and 0.677 V in its worse sample, so these runs sit 35 and 46 mV above it.

=================  =======  ==============  ============  ===========
Run                Va       Bits wrong      Rails above   CPU minutes
=================  =======  ==============  ============  ===========
confirm            0.66 V   0               (assisted)    23.4
confirm_ao         0.7225   0               28.43 mV      23.2
=================  =======  ==============  ============  ===========

They are make targets, not rows, because CI is already over its CPU budget.

Changes for CI cost
-------------------

Each change below was run on one bench at one corner beside the setting that it would replace. A change is kept
only where the times stay within 2%, the currents within 3% and no bit changes, and the notes after the table say
which changes were withdrawn or not taken.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Change, bench and corner
     - Before
     - After
     - Figures
   * - Access and activity at the default truncation factor
     - access, ss, 0 C, trtol=1: 4952 timepoints, 10.9 min
     - trtol default: 3295 timepoints, 5.5 min
     - access 15.45 to 15.59 ns, write_release 3.71 to 3.78 ns, write_lead 3.11 to 3.10 ns, 0 bits both
   * - Activity, the same change
     - tt, trtol=1: 911 s of user time
     - tt: 474 s between its run files
     - supply 13.897 to 13.883 uA
   * - Power-up with a 20 ns step cap
     - ss sample 1, 5 ns cap: 632 timepoints, 56 s
     - 20 ns cap: 317 timepoints, 35 s
     - vmax 0.02533 to 0.02501 uA
   * - Standby bench with a 2 ns cap and trtol=1 instead of a 0.2 ns cap
     - ss: 12682 timepoints, 378 s
     - 2306 timepoints, 126 s
     - wake 11.558 to 11.543 ns, sleep delay 44.17 to 44.10 ns, standby 0.2328 to 0.2326 nA
   * - Addressing at 50 ns cycles and the default trtol
     - tt, 100 ns, trtol=1: 26847 timepoints, 1374 s
     - 11916 timepoints, 697 s
     - 0 wrong wordlines both, rise 4.59 to 4.61 ns
   * - Sense-amplifier offset without its two bracket runs
     - ss sample 1: 14 transients, 4.6 s
     - 12 transients, 3.8 s
     - offset 2.2705 mV both
   * - Access at the default trtol with a 0.5 ns step cap (trial, not taken)
     - access, ss, 0 C, Vmax 1.08 V, trtol=1, 1 ns cap: 4952 timepoints; access 15.460 ns, write_release
       3.7585 ns, write_lead 3.1179 ns, read_release 5.0244 ns, 0 bits (signoff sim, 24 Dec, 09:25 UTC, five
       runs sharing the machine)
     - 3722 timepoints, 431 s on one core; with a 0.25 ns cap 4577 timepoints, 486 s
     - 0.5 ns cap: access 15.598 ns (+0.9%), write_release 3.8169 ns (+1.6%), write_lead 3.1075 ns (-0.3%),
       read_release 5.0642 ns (+0.8%), 0 bits; 0.25 ns cap: 15.577, 3.8185, 3.1125, 5.0695 ns, 0 bits
   * - Sense margin with its registers and keepers set
     - ss, 0 C, sample 1: 2537 iterations
     - 2290 iterations, no time saved that could be measured
     - sae 10.454 to 10.459 ns, split 379.4 to 380.8 mV

The access and activity change was withdrawn once the re-arming detector and the standby switch's Va n-wells came
in, because the access deck at ss, 0 C then stopped at the default trtol (doc/failures.rst, whole-macro runs stopped
by the solver, item 15).

Not taken: an operating-point start with every latch held (it removed the start kick but cost 86 to 104 s a run
and did not remove the NaN stops), trtol at its default in the pattern, retention and power-up sequence decks
(each stopped), trtol=3 in the pattern (under a tenth fewer timepoints), reltol 3e-4 and 1e-3 (the access deck
stopped), and step caps of 5 and 10 ns in the access and standby decks (each stopped). doc/failures.rst gives the
figures. The read release and the retention checkerboard change figures by design and are listed with their
rows.

The step-cap trial is within the 2% bound at the one corner run, but the default trtol stopped the same deck once
before (doc/failures.rst, whole-macro runs stopped by the solver, item 15), and the power-up sequence deck (tt,
sample 2) with the same settings stopped at 432.1 ns and the pattern at sf, Vmax 1.32 V, 0 C at 717.2 ns, so it is
not taken.

Per-bench cost of the clean-clone CI run of commit 6a18044 (started 04:05 UTC on 2026-12-24), from its run
folders by `python3 -m benches.runtimes build/signoff/sram`, taken while the two planted-fault reruns of the access
deck were still running, so their two access runs are counted to that point. Other runs shared the machine during
the first 40 minutes, which lengthens the pattern runs.

::

    ========================  =====  ===========  ============
    Bench                     Runs   CPU minutes  Longest, min
    ========================  =====  ===========  ============
    pattern                       6        208.0         45.86
    access                       14        171.0         16.80
    pattern_ao                    2         79.7         41.84
    sensemargin                 120         75.2          0.86
    powerup                      50         29.1          0.91
    va_ramp                      10         25.7          2.82
    activity                      1         20.1         20.14
    saoffset                    150         18.6          0.20
    addressing                    1         17.0         16.99
    powerup_sequence              2         16.2         13.04
    standby                       5         14.7          3.06
    retention                     1         14.0         13.98
    vadet                        55          5.6          0.13
    wm                          630          4.0          0.01
    rnm                         300          2.1          0.01
    latch                         5          1.8          0.47
    wldrv                        10          0.9          0.13
    iread                        60          0.2          0.01
    sa                            5          0.2          0.05
    sel                           5          0.2          0.05
    ls                           10          0.0          0.01
    wdrv                          5          0.0          0.01
    pch                           5          0.0          0.01
    all                        1452        704.5         45.86
    ========================  =====  ===========  ============

Block and command benches in CI
-------------------------------

Each change below was run beside the deck or code that it replaces, at the corner named, with the figures side by
side. A change is kept only where every figure stays within the bound given with it. Other work shared the
machine, so the iteration counts of sample 1 are the steadier measure of the saving.

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Change, bench and corner
     - Before
     - After
     - Figures and bound
   * - Model bench with its two modes one after the other, so that one worker takes one core (tt, sample 1, run
       with the header and netlist that ``signoff sim`` gave sample 1, ``/usr/bin/time``)
     - 777.2 s user, 5.4 s system, 7:19.5 of wall time at 178% of one core
     - 850.0 s user, 5.6 s system (cpu_s 855.6), 14:31.0 at 98%
     - Bound: identical, because the decks are the same. Every printed figure is the same to four places
       (vmin_gap_mv 51.5000, zero_error_mv 3.9051, vmin_assist_v 0.6250, vmin_off_v 0.6765), and so are
       failbits.csv and the list of runs. The CPU time differs by the load of the shared machine.
   * - Planted fault we_early_release aimed at the column write bench instead of the access deck
     - the fault reran write_release, two whole-macro access runs at sf and ss, Vmax 1.32 V (the CI table above
       gives the access deck 171.0 CPU minutes over 14 runs)
     - two column-write runs, 23.9 s (sf) and 27.7 s (ss) of wall time under ``signoff sim``
     - column_write_release on the correct design 2.62 ns (sf) and 4.34 ns (ss), with the patch -0.66 and
       -0.63 ns. The access deck gives write_release 2.49 ns at sf on the extracted core.
   * - Sense margin ending at 27 ns instead of 30 ns, without the unused LWL vector (ss, 0 C, Vmax 1.08 V,
       30 samples, ``-j 2``)
     - 835.2 s user; 15.0 CPU minutes by benches.runtimes. Sample 1 alone: 2290 iterations, 348 accepted
       timepoints, 24.9 s
     - 669.1 s user; 11.2 CPU minutes. Sample 1: 2125 iterations, 323 timepoints, 23.6 s
     - Bound: sae_ns and split_mv within 2%, read_right unchanged. All three are identical in every one of the
       30 samples, and in 2 samples at each of ss and sf, 0 and 70 C. sense_split stays 109.84 mV.
   * - Sense-amplifier offset bisected 10 times instead of 12, to 0.12 mV (ss, 30 samples, ``-j 2``)
     - 130.2 s user; 2.5 CPU minutes. Sample 1: 4002 iterations, 1022 timepoints
     - 112.8 s user; 2.1 CPU minutes. Sample 1: 3340 iterations, 852 timepoints
     - Bound: each sample within half of the coarser step (0.06 mV), sigma within 0.05 mV. Largest change
       0.044 mV, sigma 6.3158 to 6.3205 mV. The ten decisions are the first ten of the twelve, so the bound
       holds at every corner by construction.

The model bench's two samples under ``signoff sim signoff/sram.toml model --corner tt -j 2`` then took 29.0 CPU
minutes by benches.runtimes (cpu_s 818.6 and 922.3 s) against 1744.5 s by ``/usr/bin/time``, and 15.7 minutes of
wall time on two cores. Sample 1 gave the same figures as above, and sample 2 vmin_gap_mv 56.2 and zero_error_mv
3.9051.

Not taken:

- Sense-amplifier offset with SAE at 0.3 ns instead of 1 ns and the latch read 2.9 ns after it (tran to 3.5 ns).
  Sample 1 at ss kept its figure and took 3692 iterations against 4002, but over all five corners 120 of the 150
  offsets moved, by up to 1.73 mV at sf, so the 1 ns before SAE is not idle. Read 2.4 ns after SAE, sample 1 moved
  from 2.2705 to 2.3291 mV.
- Sense margin with the seven other sense amplifiers replaced by their 56 fF of SAE load. It took 2298 iterations
  against 2125 and moved the split from 380.8 to 376.6 mV.
- Sense margin with its static inputs taken straight from the sources instead of through kit buffers. It removes
  devices ahead of the column, which shifts every later mismatch draw: the split of sample 1 moved from 380.8 to
  316.5 mV, so no sample can be compared with its old value.
- Operating-point settings for the sense margin (without noopiter, itl1=200 or 400, gminsteps=3, source stepping
  alone, rshunt=1e12). Each took as many or more iterations than the 276 of dynamic gmin stepping, or failed.

Per-run CPU time is now read from each run folder as follows.

- A deck run is timed from the creation of its log to the log's last write. Signoff writes run.sp before the run
  waits for a free core, so the earlier tables, timed from run.sp, counted those waits. In a ``signoff sim`` of
  saoffset at ``-j 1`` (150 runs) the old reading gave 23.6 CPU minutes, the log's own times 11.8, and
  ``/usr/bin/time`` 11.55 (686.8 s user, 6.5 s system). The CI tables above were read the old way, so a bench
  whose runs queued is overstated there by its wait.
- Signoff keeps no CPU time of a command bench, only the times of command.log.cmd and command.log, which are wall
  time and include a wait for a core. Every command bench (model, selftest, selftest_reset, selftest_flow) therefore
  prints its own user and system time, with that of every child it has waited for, as the figure cpu_s, which no
  row judges. ``signoff sim`` of selftest_flow printed cpu_s 97.7, against 98 s of CPU that make took.

Whole-macro decks in CI
-----------------------

The whole-macro decks cost what their events cost: a clock edge that starts an access about 490 timepoints, a
standby cycle about 360, a wake with its access about 840, and the start from .ic about 330, against one a
nanosecond of quiet time. Each change below cuts events that no row judges, or the points that each event takes.
Each was run with ``signoff sim`` on one corner beside the figures of the setting that it replaces, on a machine
shared with other runs, so the times are wall times of single runs. A change is kept where the times stay within
3% and no bit changes.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Change, bench and corner
     - Before
     - After
     - Figures, before and after
   * - Access run started awake with its near word stored by .ic (no setup write, no standby cycle), default
       trtol
     - ss, 0 C, Vmax 1.08 V, trtol=1: 4952 timepoints, 10.9 min
     - 1828 timepoints, 4.4 min (4.3 min of user time)
     - access 15.460 and 15.599 ns (+0.9%), write_release 3.759 and 3.818 ns (+1.6%), write_lead 3.118 and
       3.209 ns (+2.9%), read_release 5.024 and 5.068 ns (+0.9%), 0 bits both
   * - Pattern with one standby cycle before a read phase of each block instead of four, default trtol
     - sf, Vmax 1.32 V, 0 C, trtol=1: stopped at 222.2 ns in CI; 14100 to 15400 timepoints at the other corners
     - 7564 timepoints, about 16 min, with the one-step wake of that time
     - 0 bits wrong
   * - Assist-off pattern, the same two changes
     - tt, trtol=1: 44.5 min in CI
     - 6813 timepoints, about 17 min
     - rail rise 28.63 and 28.1 mV, 0 bits both
   * - Retention run with its checkerboard stored by .ic and no setup writes, trtol=1 kept
     - ff, 70 C, Vmax 1.32 V: 14.0 CPU min in CI
     - about 11 min on a shared machine
     - 0.683 and 0.684 nA a bit, 0 bits both; the bitline drift falls from 1.77 to 0.211 mV because no write
       swing is left on the bitlines when standby starts
   * - Activity run started awake, average over the same six cycles, default trtol
     - tt, trtol=1: 20.1 CPU min in the CI run of 70c2fb6
     - 3310 timepoints, 7.2 CPU min in the CI run of e769e25
     - supply current 13.90 and 13.91 uA

In the clean-clone CI run of e769e25, with the staged wake and every change above, the pattern took 92.6 CPU
minutes over its six runs (191 in the run of 70c2fb6), the access deck 50.3 over twelve (181 over fourteen, with
the WE fault's reruns), the assist-off pattern 32.0 over two (86) and retention 6.0 (14.0), and no whole-macro run
stopped.

The default trtol did not hold everywhere. With the one-step wake, the pattern at ss stopped at 220.6 ns, 15.6 ns
after CEN fell for the first wake, and the assist-off pattern at tt with Va = Vmax = 1.08 V (a condition that no
row runs) stopped at 1710.5 ns, 5 ns after CEN rose for a standby cycle, at the sleep edge. The pattern at sf with
Va 0.6 V (no row runs it either) stopped at 596.8 ns. Design failures (whole-macro runs stopped by the solver)
gives the stops and what each deck keeps.

Robustness record
-----------------

Which solver setting gets a whole-macro deck through a violent event is chance (Design failures, whole-macro runs
stopped by the solver), so a deck is taken as robust only once it has reached its end at two step settings. The
first setting is the sign-off's own. ``make robust`` writes every whole-macro deck again with every step and step
cap halved (``python3 -m benches.macro.make_decks build/robust/macro 0.5``) and runs the pattern, assist-off
pattern, access, activity, retention, power-up and power-up sequence benches on those decks at sf and ss. It is
outside CI.

Accepted timepoints of the sign-off setting, read from each run's log in the clean-clone CI run that the README
names (the rejected points and the Newton iterations are not printed by the CI decks):

=================  ==================================  =====================================================
Deck               Setting                             Accepted timepoints
=================  ==================================  =====================================================
pattern            default trtol, 1 ns cap             6905 to 7717 over its six runs
pattern_ao         default trtol, 1 ns cap             6962 (tt), 8274 (sf, Va = Vmax = 1.08 V)
access             default trtol, 1 ns cap             1772 to 1972 over its twelve runs
activity           default trtol, 1 ns cap             3310
retention          trtol=1, 10 ns cap                  3719
=================  ==================================  =====================================================

The second setting was run in part, by hand with the decks that ``make robust`` writes (``signoff sim`` with
``-D macro=build/robust/macro``, 25 Dec, 08:53 to 09:30 UTC, the first six minutes beside the CI run and the rest
on a machine shared by up to eight runs). Every run below reached its end, and every row it holds was met:

==================================  ==========================  ==========================  ==========================
Deck and condition                  Sign-off setting, points    Half step, points           Figures at half step
==================================  ==========================  ==========================  ==========================
pattern, sf, Vmax 1.32 V, 0 C       7717                        9214                        0 bits
pattern, ss, Vmax 1.08 V, 0 C       7223                        8407                        0 bits
access, sf, three conditions        1819 to 1972                2217 to 2349                0 bits, write_release 2.521 ns
access, ss, three conditions        1776 to 1882                2117 to 2202                0 bits, access 15.595 ns
activity, sf and ss                 not run in CI               4133 and 3948               13.85 and 13.55 uA
retention, sf and ss, 70 C          not run in CI               5333 and 5365               0 bits, 0.094 nA a bit
pattern_ao, sf, Va 0.7 V            not run in CI               8660                        0 bits, rails 27.47 mV
pattern_ao, sf, Va = Vmax = 1.08 V  8274                        10117                       0 bits
==================================  ==========================  ==========================  ==========================

The half-step runs took 19.4 minutes of wall time for each pattern run, 31 CPU minutes for the six access runs
and 38 CPU minutes for the activity and retention runs. The access figures moved by under 0.3% against the
sign-off setting (access 15.586 and 15.595 ns at ss, 0 C; write_release 2.521 ns at sf both).
The assist-off pattern was run at sf only, and the power-up and power-up sequence decks have not been run at the
second setting, so the record is not complete.
