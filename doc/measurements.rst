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
Pull-down         0.60/0.13               holds the zero node against the access at
(XNL, XNR)                                the Vmax write wordline and in assist-off
                                          reads
Access            0.30/0.14               read current and the conventional write
(XAL, XAR)
================  ======================  ==========================================

Retention leakage of one cell holding a zero, wordline low, VMC at Va, load
n-well at Vmax and both bitlines held at Va, summed over the four sources as
magnitudes (ionoff bench, figure ``cell_leak_na``):

- ff, 70 C, Va 0.7 V, Vmax 1.32 V: 0.667 nA, of which 0.415 nA from VMC
  (mostly the off pull-down) and 0.251 nA from BL through the off access.
- With the bitlines floating in idle the access term goes, leaving 0.42 nA.

The budget of 0.5 nA a bit is met only with floating bitlines. The pull-down
width trades against it: 0.40 um gave 0.533 nA and 1.00 um gave 0.970 nA.

Read current
------------

The cell holds a zero on BL, with BL, BLB and WL at Va 0.7 V through 100 ohm
and VMC at Vmax 1.08 V. The figure is the current into BL.

.. code-block:: none

   signoff sim signoff/sram.toml iread --corner ss --samples 30
   signoff sim signoff/sram.toml iread --corner sf --samples 30

======  =========  ==========  ==================
Corner  Mean uA    Sigma uA    Mean - 3 sigma uA
======  =========  ==========  ==================
ss 0C   6.24       1.15        2.79
sf 0C   8.75       1.45        4.39
======  =========  ==========  ==================

Both corners are well above the 0.6 uA that the read budget assumed.

Margins
-------

The read margin is the signed butterfly margin of the intact cell, with VMC at
Vmax, WL and both bitlines at Va. Each storage node in turn is forced through
1 ohm while the other sees 1 Tohm, swapped by ``alter`` between the two DC
sweeps of one run, so both halves share one mismatch draw. The write margin is
the highest BL at which a cell holding one flips, with WL at Vmax, VMC and BLB
at Va, and BL swept from the wordline level to -0.3 V. The extraction is in
the margins module of the model package.

.. code-block:: none

   signoff sim signoff/sram.toml rnm --corner CORNER
   signoff sim signoff/sram.toml wm --corner CORNER
   signoff sim signoff/sram.toml wm --corner sf --at vdd=1.08 --at vmax=1.08 --samples 30

Read margin, assisted (VMC at Vmax 1.08 V), 30 samples at each corner and
temperature, worst mean minus three sigma of the two temperatures:

======  =====================  ========================
Corner  Worst mean - 3 sigma   At
======  =====================  ========================
tt      333 mV                 70 C
ss      355 mV                 70 C
ff      311 mV                 70 C
sf      358 mV                 70 C
fs      305 mV                 70 C
======  =====================  ========================

Every corner clears the specification's 100 mV.

Write margin, 30 samples at each corner, temperature and Vmax. Every draw
that resolved flipped with BL above Va (the lowest was 605 mV), but some
draws had already flipped when BL stood at the wordline level, so their
margin is not resolved and the extraction stops with an error:

======  ==================================  ==================================
Corner  Vmax 1.08 V, 0 and 70 C unresolved  Vmax 1.32 V, resolved range, mV
======  ==================================  ==================================
tt      4 and 3 of 30                       610 to 1197 (0 C), 612 to 1025
ss      4 and 4 of 30                       1 of 30 unresolved at 0 C, 605 to
                                            1228 at 70 C
ff      1 and 1 of 30                       616 to 953, 617 to 869
sf      1 and 1 of 30                       606 to 1294, 608 to 1129
fs      4 and 4 of 30                       613 to 1065, 614 to 937
======  ==================================  ==================================

An unresolved draw is a cell that flips towards the written value from the
BLB side alone, because the access on the zero node, with its gate at Vmax,
overpowers the pull-down whose gate is only at Va. Such a cell writes, but
the row cannot be judged until the sweep resolves it. A wider pull-down
reduces the count (1.00 um left 1 of 30 at ss, 0 C, Vmax 1.08 V) at the cost
of retention leakage.

The conventional write at Va = Vmax = 1.08 V, sf, gave a worst mean minus
three sigma of 210 mV (0 C), with 70 C between 245 and 323 mV.

Whole macro
-----------
