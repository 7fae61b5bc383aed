Design failures
===============

Each note gives what failed, its cause and the fix. Attempts at a limit that is still missed are numbered under
that limit, with the figure each attempt gave.

Control
-------

Wordlines never rose
   The first addressing run raised no local wordline in 30 of 32 accesses and one extra wordline in the other two
   (32 wrong wordlines). The delay-chain taps
   in the control netlist were named D1 to D3, which are also the names of its data input ports, so the chain was
   tied to the write data. The taps are now TAP1, TAP2, TAP2Q and TAP3, and the addressing bench finds no wrong
   wordline at tt.

Whole-macro runs stopped by the solver
   Once the standby switch was in, whole-macro runs stopped with "time step too small" at every corner. The
   attempts, each on the access or retention deck:

   1. 1 ns step cap with KLU: the run still stopped as SLEEP rose (tt, Vmax 1.32 V, 125.9 ns) and the retention run
      at ff stopped at the same event. Without KLU the retention run finished.
   2. A 1 Tohm shunt on every node: the tt run above passed the SLEEP edge.
   3. Rails fed from the sources' own nodes instead of through 1 ohm: a power-up run that had stopped at 436 ns
      finished.
   4. The cells set by .nodeset instead of .ic, because the operating point with the cells held took many minutes
      at ss: the runs now stopped a few ns in, at the bench clock buffer. A full node dump showed every cell at its
      metastable point (Q = QB = 0.29 V), resolving all at once.
   5. The cells, VMC, VWL and VAP set by .ic and the run started with uic, so that no operating point is solved,
      with KLU, the shunts and the 1 ns cap: the access run at tt, 0 C, whose operating point had run for over ten
      minutes, finished in 256 s with no bit read wrong, and the run at ss with Vmax 1.32 V, whose operating point
      had failed, passed 670 ns of its 700 ns before it was stopped for the CI run.

   6. In the CI run of commit a9f7440 the access bench finished at every corner and temperature, but the pattern
      runs at fs and at Va 0.6 V stopped as SLEEP rose (627 and 1024 ns) and the ss run at 1504 ns, the assist-off pattern at
      sf, Va = Vmax = 1.08 V stopped at 910 ns, both power-up sequence samples stopped at 387 and 390 ns as VAOK
      rose, and the standby bench at ss stopped at its first time point. Those rows are not measured and stay in
      signoff/pending. ngspice names the bench clock buffer's inner node in every whole-macro stop, but a trial
      with the registers clocked through a buffer on VAP stopped as well, so the cause is not yet found.
   7. Option trials on the power-up sequence deck of that CI run (tt, sample 1), each run to its stop: trapezoidal
      integration (389.41 ns), sparse instead of KLU with itl4=100 (389.60 ns), itl4=100 (389.60 ns),
      vntol=1e-5 with abstol=1e-11 (389.60 ns) and gmin=1e-10 (389.60 ns). None moved the stop, and each still
      named the clock buffer's inner node.
   8. The bench clock fed from its ideal step through 1 kohm, with no kit buffer on CLK. The power-up sequence
      deck then ran its whole 1200 ns, and the fs pattern deck its whole 2200 ns with no bit read wrong. But the
      tt deck at Va 0.6 V stopped earlier, at 302 ns, and the access decks at ss and sf, Vmax 1.32 V (run with the
      resized wordline driver), which had finished with the buffer, stopped at 222 and 214 ns. Each of these stops
      named CLK itself. The stop moves with any change to the clock's driver rather than going away, so the
      buffer stays and the cause is still open.
   9. With ngspice's ngdebug variable set, the power-up sequence deck (tt, sample 1) reported every node NaN at its
      stop at 389.595 ns. So a Newton iteration that diverged ended each run, and the clock buffer's node is named
      only because it is the first node checked. A 1 fF shunt capacitor on every node and a run without the
      1 Tohm shunts stopped at the same 389.595 ns, and reltol=1e-3 stopped earlier, at 386.3 ns. maxord=1 passed
      the stop (it was ended at 957 ns), and reltol=1e-5 and trtol=1 (the truncation-error factor, 7 by default)
      each ran the whole 1200 ns with no bit read wrong, in 9.9 and 9.1 minutes with five runs sharing the machine.
   10. trtol=1 is now in every whole-macro deck. The runs that had stopped then finished: the retention run at ff,
       70 C (it had stopped at 415.7 ns as SLEEP rose), the pattern at fs and ss (0 bits wrong) and at tt with
       Va 0.6 V (0 bits wrong), the assist-off pattern at sf, Va = Vmax = 1.08 V (0 bits wrong) and both power-up
       sequence samples (0 bits wrong). The pattern at tt, ff and sf still read no bit wrong. A pattern run now
       takes 25 to 35 minutes with six to eight runs sharing the machine.
   11. The start of every uic run was examined with every node saved (access deck, ss, 0 C, Vmax 1.08 V). Nodes
       outside the .ic begin at 0 V while the rails step up in the first picosecond, so at 4 ps VWL stood at
       1.35 V, VAOK at 0.38 V, a cell node set to 0.7 V at 0.89 V, and the latches of the output latch, the
       ASSIST_OFF register and the bench's load flip-flops sat near 0.35 V for over 100 ns. The first period takes
       about 330 of the run's 4952 timepoints. We held every latch at its idle state in the .ic (the kit
       flip-flops' slave nodes, the sense amplifiers' keepers, the wordline drivers' shifters, the selectors, the
       standby switch and va_detect) and let ngspice solve the operating point with them held. The start was then
       clean, but the operating point took 86 to 104 s of gmin stepping (one op iteration costs about ten
       transient ones), and the stops did not go: with trtol at its default the access deck with a 5 ns step cap
       stopped at 141.8 ns, the pattern at ss at 604.1 ns, the pattern at fs at 1626.9 ns and the retention run at
       ff at 113.9 ns, each at a clock fall or the sleep edge. With trtol=1 the clean start took 6521 timepoints
       (665 s) against 4952 from uic. It is not taken.
   12. The same retention stop (113.935 ns) came with Sparse 1.3 in place of KLU and with the three MIM plates
       replaced by ideal capacitors, and reltol 3e-4 and 1e-3 stopped the access deck at 309.0 and 109.4 ns. Each
       stop survives every step down to 1e-21 s, so the state left by the diverged iteration, not the step, ends
       the run. The cause inside the model evaluation is not found.
   13. The access and activity decks never stopped at the default trtol, in this run or in the CI run of commit
       a9f7440, so they now step at the default. At ss, 0 C, Vmax 1.08 V the access deck took 3295 timepoints
       (330 s) against 4952 with trtol=1 (10.9 minutes), with access 15.59 against 15.45 ns, write_release 3.78
       against 3.71 ns and write_lead 3.10 against 3.11 ns, all within 2%. The pattern, assist-off pattern,
       retention and power-up sequence decks keep trtol=1.
   14. The pattern deck with trtol=2 and 3 ran through at fs and ss with no bit wrong (fs: 15624 and 13569
       timepoints; ss with 3: 13928 timepoints, 23 minutes on one core). That is under a tenth fewer timepoints
       than trtol=1, and the tt run at Va 0.6 V, which had also stopped, was not tried, so the pattern keeps
       trtol=1.
   15. Once the re-arming va_detect and the standby switch's Va n-wells were in, the access deck at ss, 0 C stopped
       at 304.1 ns at the default trtol, 4.1 ns after a clock fall, and three of the 50 power-up samples at ss
       stopped with a 20 ns step cap. Every whole-macro deck steps with trtol=1 again, and the access and activity
       savings of item 13 are withdrawn. One power-up sequence sample at tt (sample 2) stops at 458.5 ns with
       trtol=1 as well, at the end of the Va ramp as VAOK rises. From that run folder, maxord=1 and reltol=1e-5
       each ran for 20 minutes without stopping and were then ended unfinished, so the row is listed in
       signoff/pending.
   16. In the clean-clone CI run of commit 6a18044 the pattern at sf, Vmax 1.32 V, 0 C stopped at 222.2 ns with
       trtol=1, 17 ns after CEN fell to wake the macro from the first standby cycle; the same deck had run through
       before the standby and power-up repairs. From that run folder, trtol=0.5 (4240 timepoints) and
       reltol=1e-5 (6888 timepoints) each ran past the stop to 400 ns, where the trials were ended; maxord=1 was
       stopped unfinished. No pattern deck has been run to its end with either setting, so the row is listed in
       signoff/pending.
   17. The NaN traced to its source. A throwaway preload library (kept outside the project) wrapped the PSP model's
       evaluation and reported every instance whose terminal voltages left -3 to 4 V or whose currents came back
       NaN, on the access deck at ss, 0 C, Vmax 1.08 V with trtol at its default and a 5 ns step cap (it stops at
       26.76 ns in under a minute). The last accepted point was 26.76 ns after steps of 2.3, 2.7 and 3.0 ns while
       the macro settles from its uic start; the next attempt, a 3.65 ns step to 30.41 ns, ran about 17 Newton
       iterations in which the internal stack nodes of the control's kit flip-flops on VAP (BUSY, ACC, RD, WR and
       WE registers) went to about +10 and -12 V, then to 1e6 V, and the PSP evaluation at those voltages returned
       NaN. The PSP model, loaded through OSDI, limits no junction or gate step in Newton, as the built-in SPICE
       MOSFET models do. ngspice's OSDI load, read in its source, evaluates each device at the last Newton iterate
       (CKTrhsOld) and has no step prediction, and its transient loop does not reset that iterate when it cuts a
       step after a failed Newton solve, so every retry starts from the NaN solution: that is why no smaller step
       recovers. itl4=30 and 100 and removing the precharge equaliser (the first instance trapped on a square
       root of a negative number) stopped at the same point. So the stops come from Newton diverging on a long
       step across an internal switching event, not from a node without a DC path or a mid-rail input. trtol=1
       works by keeping steps short; a step cap does the same at less cost: the same deck with trtol at its
       default and a 0.5 ns cap (tran 1n 700n 0 0.5n) ran its whole 700 ns in 3722 timepoints and 431 s on one
       core, and with a 0.25 ns cap in 4577 timepoints and 486 s, against 4952 timepoints with trtol=1 (Measurements,
       Solver tolerance). The power-up sequence deck (tt, sample 2) with trtol at its default and
       the 0.5 ns cap stopped at 432.1 ns, earlier than with trtol=1 (458.5 ns), and the pattern at sf, Vmax 1.32 V, 0 C with the
       same settings passed the 222.2 ns stop of trtol=1 but stopped at 717.2 ns, so a cap alone does not keep
       the Newton iteration from diverging and the change is not taken.
   18. Every whole-macro deck was set to the default trtol. The retention deck without its setup writes, run on
       the circuits of that time (ff, 70 C, Vmax 1.32 V, before the staged wake), stopped at 112.95 ns, the
       same sleep edge as item 11. Every node was saved to the stop: the last accepted steps were 1.05, 2.11 and
       2.32 ns long while the sleep-delay plate charged at 0.04 V/ns through 0.28 V, the threshold of the TIMEB
       inverter, and the next step, across the onset of the whole sleep chain (TIMEB, SLEEP, the header's level
       shifter and the clamps), diverged. The deck's 10 ns cap allows such steps, where the pattern and access
       decks are capped at 1 ns. A run of the same deck to 115 ns, whose steps fell differently, passed the edge.
       The retention deck keeps trtol=1 and met every retention row (0.684 nA a bit, 0 bits wrong, 0.211 mV of
       drift, 11 minutes on a shared machine).
   19. In the first clean-clone CI run with the default trtol, every pattern run reached its end (6905 to 7717
       timepoints, against 14100 to 15400 with trtol=1), but two of the 50 power-up samples (ss, samples 4 and 5)
       stopped at 925 ns, with Vmax near 0.5 V and Va at 0 V, as the shifters' loads and the new VAOK holds begin
       to conduct. The power-up deck keeps trtol=1, with which the ten ss samples all reached their end
       (startup_vmax_current 0.032 to 0.041 uA).
   20. With the read ready wait in (Read wordline ahead of the cell supply), three runs of development and CI stopped
       at events of the same kind. The pattern at ss, 0 C stopped at 22.3 ns, where the assist-off register's slave
       latch, left at 0 V by uic, flipped after resolving for 22 ns; the decks now start the Va detector and that
       register in their power-on state by .ic, and the pattern then ran to its end at every corner. In the
       clean-clone CI run of 0dad606 the access run at ff, 0 C stopped at 469.8 ns, as the sleep delay after the
       last read crossed the TIMEB inverter's threshold (the event of item 18); the access deck now keeps trtol=1,
       with which that run reached its end (590 s against about 270 s). The standby bench at tt stopped 13 ns into
       the wake (33.1 ns) with the default solver; with KLU, as the whole-macro decks use, it reached its end.

Supply current above its limit
   The activity bench at tt gave 15.76 uA (12.51 uA from VA, 3.26 uA from VMAX) against 15 uA, where the first cut
   gave 12.9 uA. The write drivers' pull-downs doubled to 4.0 um at minimum length, the wordline drivers' output
   pMOS grew to 6.0 um, and the precharge gates were added, all of which switch
   in every cycle. A breakdown with each group on its own ideal source (tt, 200 to 1000 ns) gave, from VA, the
   control 8.07 uA, the precharge 2.12 uA, the sense amplifiers 1.14 uA, the VAP recharge 1.21 uA and the rest
   under 0.4 uA each, and from VMAX the two blocks 3.20 uA. The static current is about 30 nA. The recharge
   came from the bench, whose idle first cycle puts the macro in standby, so the first write also woke it
   inside the averaging window, which the row's condition (CEN low throughout) excludes. The average now
   starts at the second write and covers three whole write and read pairs. Over the three pairs from 250 to
   850 ns the breakdown run gave 14.49 uA, and the activity bench with its new window gave 14.50 uA
   (`signoff sim signoff/sram.toml activity --corner tt`, 12:09 UTC), so the row is met.

Wordline rise above its limit
   The CI run gave 1.21 ns at ss, Vmax 1.32 V against the 1 ns of wordline_rise, where the first cut gave 0.85 ns.
   The wordline driver's output pMOS now has its n-well on Vmax for standby leakage (0.71 nA at ff, 70 C against
   0.8 nA), which raises its threshold while VWL sits at Va. Attempts on the wldrv bench, Vmax 1.32 V:

   1. XPD's n-well on VWL with nothing else changed: read rise 0.83 ns at ss, but the idle current at ff, 70 C
      rose to 2.68 nA.
   2. A sweep of 108 sizings of the existing circuit (XPD 5 to 7 um wide and 0.13 to 0.20 um long, the stack,
      XND and the shifter loads): the fastest point within the idle limit gave 1.175 ns at ss (0.728 nA), and
      the fastest point of all 1.012 ns (1.45 nA).
   3. The shifter loads moved to Vmax, so that an idle HIGHB holds XPD off with its n-well on VWL, and XPD cut
      to 4.0/0.13 um: 0.972 ns at ss and 0.782 nA at ff, 70 C, with the wordline fall 0.7 to 0.9 ns slower at
      every corner. In the whole-macro access bench it gave write_release 1.91 ns and write_lead 1.74 ns at sf,
      Vmax 1.32 V, but the ss run stopped with "time step too small" at 222 ns, where the present driver's run
      finishes. It is not adopted, so the row stays in signoff/pending.
   4. The wldrv bench now takes VWL from a supply_selector, with RD and WR rising 4 ns ahead of WLEN, the block's
      16 drivers on WLEN from a buf_4 and the loads of cells/tile.py. On it the driver gave 1.486 ns at ss, Vmax
      1.32 V, against 1.212 ns on the 200 ohm feed, and 1.23 ns with an ideal VWL, so the selector's droop costs
      about 0.25 ns (its Va header has 0.7 V of gate drive and its n-well on Vmax). With the read release of
      finding 27 the driver gives 1.477 ns (0.737 nA idle at ff, 70 C). Attempt 3's sizing, rebuilt from its
      description, gives 1.728 ns (0.964 nA as rebuilt, not the 0.782 nA recorded), and XPD's n-well on VWL
      1.317 ns at 2.71 nA. Sweeps of XPD, the shifter stack and the release devices stayed between 1.46 and
      1.57 ns at ss within the idle limit. The cause is XPD's weak drive in the read together with the VWL droop
      and one buf_4 driving 16 WLEN inputs. The row stays in signoff/pending. The four records were first given as
      the row's out_of_reach text, which signoff reads as the names of record files, so the CI run of commit
      6a18044 ended in an error on that row and the three rows with such text lost it.

Read wordline open after the chain ended
   With VWL at Va, the shifter loads of the wordline driver (n-wells on Vmax) were below threshold, so HIGHB took
   over 5 ns to turn the output pMOS off, and the read wordline fell in 5.6 to 6.0 ns against 1.6 to 2.7 ns for
   the write. On the access bench at ss, 0 C the read of the far word closed (below 0.1 V) 25.0 ns after the clock,
   while precharge had returned at 17.8 ns. Two nMOS gated by NSEL now release the read: XNU lifts HIGHB towards
   Va and XNR pulls the wordline down against the weakened output pMOS. The read fall is 0.71 to 2.07 ns over the
   five corners at Vmax 1.08 and 1.32 V, under the write fall at every corner, and the same read now closes
   12.9 ns after the clock, 5.07 ns before precharge returns at 18.0 ns (read_release). The control's chain was
   not changed.

Read wordline ahead of the cell supply
   WLEN was timed from BUSY through one kit delay cell, while VMC is switched from RD by the selector's shifter and
   Vmax header. At fs and ff, 70 C the delay cell is fast and the header slow, so the read wordline reached half of
   Va with VMC still at 0.712 to 0.723 V, where 100 mismatch cells at fs, 70 C give a read margin of 72.9 mV
   against 100 mV. The access bench now judges VMC where each read's wordline rises (read_supply_settled, within
   30 mV of Vmax at every corner and at 0 and 70 C), and the control holds a read's wordline until its own
   selector lowers RDYB, which a replica of the Vmax header (same length, 0.30 um wide) charging a MOS load from
   ground makes. Attempts, with figures from the drawn block (sel_block) and the access bench:

   1. A 3.0 by 4.8 um load, sized so that RDYB falls after VMC is within 30 mV of Vmax: on the drawn block RDYB
      came 1.50 (sf) to 2.93 ns (ss) after VMC, and the replica's gates on RGMX slowed vmc_settle to 5.03 ns at
      ss against 5 ns.
   2. A 3.0 by 2.4 um load and the RGMX pull-down XNR7 widened from 0.40 to 0.60 um: RDYB 0.30 (sf) to 1.07 ns
      (ss) after VMC, vmc_settle 4.91 ns. On the access bench the read wordline then rose 7.1 ns after VMC had
      settled at ss, 0 C, because the control's own path from RDYB to the wordline (a nand2, two and3, the buf_4
      and the driver) takes 5.8 ns there, and read_access rose to 22.84 ns against 20 ns (19.70 ns at ss, 70 C).
      The ss runs at 0 C and at Vmax 1.32 V also stopped on "timestep too small" at the bench clock buffer (404
      and 46 ns).
   3. Gates with stacks of three and four for GO, WLEN and SAE (a221oi, nand3 with inv_4, nand4 with inv_8): at
      Va 0.7 V, ss, 0 C they were slower than the and-gates they replaced (SAE 4.47 ns after TAP2 against
      3.0 ns), so only the a221oi for GO was kept.
   4. The read request's path to the Vmax header drawn short (vmc_settle 4.05 ns at ss), a 1.0 by 1.0 um replica
      load, so that RDYB falls 0.64 to 0.87 ns before VMC settles at every corner, which the control's path to
      the wordline more than covers, SAE after TAP2 through one and2_2 with the read select formed early, and the
      output latch's input stage twice as wide: read_access 18.25 ns at ss, 0 C, but sense_split 56.5 mV at ss,
      0 C against 60 mV, because the faster SAE shortened the bitlines' time to split.
   5. XT3 changed from dlygate4sd1 to dlygate4sd2: 58.7 mV, as the two cells have the same delay at ss, 0 C,
      Va 0.7 V (1.03 and 1.05 ns by a one-gate deck, against 1.57 ns for dlygate4sd3).
   6. XT3 a dlygate4sd3. This is the design. Development runs on the extracted core: the read wordline rises
      1.0 ns (ff, 70 C) to 4.8 ns (ss, 0 C) after VMC is within 30 mV of Vmax, read_supply_settled at most
      -1.2 mV, read_access 18.66 ns at ss, 0 C, sense_split 123.2 mV at ss, 0 C, and no ss run stopped.

Sense margin samples with no SAE edge
   In the CI run two of the 120 sensemargin samples at sf, 70 C (13 and 18) printed no SAE crossing, so
   sense_split and sense_read had no figure there. The bench held BUSY at 0 V by .ic for the operating point
   only, and in these two draws the BUSY flop's own latch came up set. BUSY rose before the clock, the timing
   chain ran and reset the block registers across the clock edge, and no read started. The bench now holds
   AWAKE low at the start, as the standby switch does until VAP has settled, so every block register starts
   reset. A first release at 2 ns mended those two draws (413.2 and 463.5 mV) but, in the CI run of commit
   44e8677, left four draws at ss, 0 C with no SAE edge, because BUSY's reset took about 3 ns to clear there
   and cleared too close to the clock. With the release at 0.5 ns all 120 draws read right
   (`signoff sim signoff/sram.toml sensemargin --corner ss,sf --at vmax=1.08 --at temp=0,70 --samples 30`,
   13:25 UTC), and sense_split gave 132.3 mV at ss, 0 C against 60 mV.

SLEEP not forced high while Va comes up
   The power-up sequence run showed SLEEP at only 0.19 V and VAP at 0.17 V when VAOK rose at Va 0.48 V, so the
   sleep clamps were off and RD and WR floated near 0.25 V. As VAOK rose, a selector took that as a read and drove
   its block's VMC towards Vmax. The pMOS that force SLEEP high (and those that hold the sleep delay charged) have
   their n-wells on Vmax, which leaves them below threshold at that Va. A trial with the n-wells of the standby
   switch's pMOS that conduct in standby moved to Va brought SLEEP to 0.46 V and RD and WR below 0.1 V when VAOK
   rose. One selector still sent its VMC to 1.1 V for about 2 ns, because its level shifter had come up set
   while Va was low, and that trial run (with the kit buffer still on CLK) stopped at 424 ns.

   The n-wells of the standby switch's pMOS that conduct in standby are now on Va. On the va_ramp bench (a 200 ns
   Va ramp after Vmax) SLEEP was 434 to 458 mV at tt when VAOK rose at Va 0.46 to 0.47 V, but in one sample the
   domain woke anyway: BUSY floated near 0.14 V, REQB sat near mid-rail and XNDL emptied the sleep-delay plate
   against XPDV. An nMOS gated by VAOK (XNDV) now cuts that discharge, and both tt samples stay asleep through the
   ramp. At ss and fs SLEEP still reaches only 110 to 199 mV at VAOK and dips below zero, so the domain wakes once.
   Every sample at every corner also sends all four VMC and VWL rails to Vmax for about 10 ns (ramp_rail_excursion,
   576 to 1049 mV with the re-arming detector): the selectors' level shifters come up set under Vmax and cannot flip at the Va where VAOK
   rises (0.35 to 0.53 V). The fix belongs to the selector's shifter (a reset while VAOK is low, or a shifter that
   flips near 0.4 V) or to the detector's set point, and the selector is in the drawn core. The row stays in
   signoff/pending.

ASSIST_OFF register without a power-on state
   The register now takes VAOK. While VAOK is low the master's pull-downs are cut and MB is lifted, and the slave's
   keeper is a NAND with VAOK, so AOR is low whatever CLK does. After a Va ramp and two edges that capture CEN low
   with ASSIST_OFF high, AOR stayed at 1.1 to 1.9 mV in all ten runs (assist_off_power_on).

Wake measured to AWAKE instead of the flip-flops' reset
   The wake figure now ends at BUSYRB past half of Va plus the recovery time of sg13g2_dfrbpq_1, measured at ss,
   0 C, Va 0.7 V with RESET_B from an and2_1 loaded by nine flip-flops: a clock 2.45 ns after RESET_B was taken
   cleanly, 2.40 ns only just, 2.37 ns not at all. At ss the wake is 15.94 ns against 11.52 ns to AWAKE. The
   published wake time, CEN's setup, is 17 ns, and a clock 17.03 ns after CEN falls starts its access
   (wake_clock_taken).

Standby bench operating point at sf
   With the plates' discharge cut by VAOK, the operating points at ss and sf failed (both kinds of gmin stepping).
   .nodeset guesses of the plates mended ss but not sf. The bench now solves the operating point with its standby
   state held by .ic (VAP at 0 V, SLEEP at Va, the header gate at Vmax, the plates charged), which converged at
   every corner with the same figures at the others (wake 15.94 ns at ss, sleep delay 11.97 ns at ff).

Whole-macro power-up stalled the simulator
   A whole-macro run that ramped Vmax and then Va stopped with "time step too small" at the moment VAOK rose, near
   Va 0.52 V. At that Va the standard-cell logic is below threshold, so BUSY, RD and WR sat at mid-rail, and the
   selectors switched both blocks while the array resolved. Without the bitcells the same run completed. Two changes
   were made. BUSY is now held reset until VAOK, so no half-powered access reaches the selectors. The pattern,
   access, activity and retention benches start from an operating point with both rails up and the cells set to a
   known state. The power-up case keeps its own bench, with Va at 0 V and no array activity.

Bitcell
-------

Write margin unresolved
   With the first sizing (pull-down 0.60/0.13 um, access 0.30/0.14 um), 1 to 4 draws in 30 at every corner flipped
   with BL still at the wordline level, because the access of the zero node, gated at Vmax, lifts that node past the
   trip point of the other side. No mean minus three sigma existed. The pull-down is now 0.90 um and the access
   0.20 um wide, and all 1200 draws resolve (worst mean minus three sigma 372 mV at ss, 0 C, Vmax 1.08 V).

Wide write-margin spread
   Even the resolved draws of the first sizing had a long upper tail (sigma up to 190 mV). The same resizing brought
   sigma to 66 mV at most.

Write margin after the pull-down cut
   With the pull-down cut to 0.36 um for leakage, the sweep still started with BL at the wordline level, above the
   Va that the macro ever puts on a bitline. Between 1 and 7 draws in 30 flipped there and took the sweep top as
   their figure, which widened sigma to 180 to 250 mV and put mean minus three sigma at −15.5 mV at ss, 0 C,
   Vmax 1.08 V (five of twenty conditions missed). The sweep now starts at the precharge level Va. The same
   condition gives 322.8 mV.

Rail blocks
-----------

Level shifter leakage from the halo
   Shifter pull-downs drawn at 0.20 um leaked 3.5 nA each at ff, 70 C, because the halo lowers the threshold of
   longer nMOS in this PDK. They are now 1.30/0.13 um, and the pMOS that are off while idle are drawn 0.40 to
   0.50 um long, which cuts their leakage by three to nine times.

Selector leakage
   Two supply selectors leaked 80 nA at ff, 70 C against a 20 nA share. Long idle-off pMOS and 0.40 um Vmax headers
   brought it to 19.2 nA, at the cost of 30% more charge from Vmax per read and a slower VMC rise at ss
   (2.61 ns against the 3 ns limit).

Wordline driver slow and leaky
   The first driver (NAND, inverter, shifter, output inverter) took 1.06 ns to raise the wordline at ss and leaked
   10.7 nA idle at ff, 70 C. The row AND now sits in the shifter's own pull-down, which removes two stages. The rise
   is 0.80 to 0.85 ns at ss and the leakage 2.9 nA, still above the 20 nA share for 32 drivers.

Oversized shifter load
   Widening the merged shifter's load pMOS to 0.30 um, to speed the wordline fall, made it fight the pull-down at
   Vmax 1.32 V, and the write rise grew to 3.14 ns at ss. It went back to 0.15/0.30 um.

Va detector that never re-armed
   The detector's latch could only be set by Va, so with Vmax held and Va removed and restored, VAOK stayed high.
   A Va-low sense (a diode and a long pMOS gated by Va, 20 um of 0.15 um channel in all) now drives XNRST, which
   resets the latch while Va is absent. Attempts at ss, 0 C, Vmax 1.08 V (weakest sense) against ff, 70 C, 1.32 V
   (largest leak):

   1. Two diodes of 0.15/2 um: VAOK stayed at 1080 mV at ss in all 10 samples (SENSE reached 0.43 V in 1.4 us).
   2. A trigger inverter and a bypass: SENSE stalled at 0.21 V at ss, 6.7 nA static at ff.
   3. An nMOS from Va gated by Vmax: 2 to 3 uA at ff with Va up, rejected.
   4. One diode and a 0.15/10 um sense pMOS: every corner reset, 8.15 nA at ff, and XNRST only just beat XPL at ss.
   5. XPK in series with XPL, and the sense split in two: 50 of 50 reset, release within 328 ns at ss, the release
      point 0 to 0.298 V, 5.81 nA static at ff (va_detect_static, 10 nA).

   The same vadet sample that stopped at sf, 70 C, Vmax 1.08 V with "time step too small" was traced to the MIM
   model's 55 mOhm plate resistor on LOW; XCL is now turned round so that the resistor sits on VSS, and that case
   runs 10 of 10. Two of 50 samples still stopped at the set flip with the new cell, and the vadet deck now steps
   with trtol=1. Row va_detect_rearm_hold is met on this bench (0.015 mV), but it would not catch the old cell
   either, because with RD and WR held low the shifters keep their low state through the gap.

Va detector leakage and power-up state
   Without capacitors the skewed latch powered up with VAOK high at tt and ff. MOS capacitors fixed that but drew
   15.8 nA at ff, 70 C. MIM capacitors of about 24 fF (LOW to VSS, HIGH to VMAX) keep VAOK low in all 50 power-up
   runs with a static current of 3.4 nA at ff, 70 C.

Standby
-------

VAP floated in standby
   The first standby switch left VAP floating once its header was off. At ff, 70 C VAP first rose 44 mV above Va
   through the header's gate overlap as its gate went to Vmax, then decayed over microseconds on the domain's own
   leakage while the header's junctions fed it from Vmax. The bench read 16 nA through the header and no settled
   standby current. An nMOS (0.50/0.13 um) now empties VAP while SLEEP is high, and the header's off current, read
   with VAP held at 0 V, is 1.59 nA at ff, 70 C against the 2 nA of header_off_leakage.

Standby operating point at ss
   The standby bench's operating point at ss, 0 C failed (gmin stepping, source stepping and the transient
   operating point) with every node NaN, so no standby row was measured there. Dropping instances named no single
   culprit: the switch with the control, or with the decoder, converged, with the control and the eight write
   drivers of one block it failed, and with all sixteen it converged. ngspice's transient operating point with
   10 ps steps over 100 ns converged but left VAP at 0.33 V, which would have shortened the wake. The deck now gives
   the standby state as a starting guess (.nodeset of VAP at 0 V, SLEEP at Va and the header gate at Vmax), and the
   operating point converges by gmin stepping with VAP at 0.7 uV. ngspice did not take {vdd} in .nodeset (that run
   failed as before), so the guesses are plain numbers. Wake time at ss, 0 C is 11.56 ns against 20.

Wake while Va comes up
   With CEN high while Va came up, the sleep delay started with its plate empty. So SLEEP fell for one delay as soon
   as VAOK rose, and the VAP domain powered up near Va 0.5 V. A pMOS now holds the plate charged while VAOK is low.

Column
------

Sense amplifier slower than 1 ns at ss
   The resolve time of 100 mV at ss, 0 C is still over 1 ns, and the rows stay in signoff/pending.

   1. The first StrongARM with an SR latch of two NAND2 gates resolved in 1.38 ns (BL high) and 2.72 ns (BLB
      high). At Va 0.7 V and 0 C both thresholds are about 0.55 V, so each NAND switches only once SL or SR is
      below about 0.2 V, and the falling edge needs two gate delays. Its 120 fF stand-in for SAE also understated
      the load of eight real tails.
   2. Sweeps of the tail, input pair, latch and NAND sizes, without the inner-node reset and with the NAND inputs
      swapped, gave at best 0.99 and 1.70 ns, with a larger offset. A double-tail latch decided wrongly at ss.
   3. The output latch became a direct pMOS pull-up from SL and SR with skewed inverters driving nMOS pull-downs,
      the reset pMOS grew to 1.2 um and SAE got the load of seven real amplifiers. The offset sigma is 6.3 to
      8.3 mV at every corner and the resolve time 1.20 and 1.28 ns at ss (0.83 ns at sf). The latch pMOS stays
      off until the winning node falls below about 0.2 V while the losing node sags, so the next step is a
      decision stage that does not wait on a pMOS threshold.

Sense amplifier offset at ff
   With 0.4 um reset devices the offset sigma was 14.9 mV at ff, because the reset pMOS are still on as the tail
   starts and their mismatch adds in. Wider resets (1.2 um) and 2.0 um latch nMOS brought it to 8.3 mV.

Sense split moved with the mismatch draws
   sense_split (mean minus three sigma of 30 samples at ss, 0 C, Vmax 1.08 V, at least 60 mV) read 109.8 mV and
   then 50.9 mV in the clean-clone CI runs of 2dd8386 and e769e25. The VAOK hold devices added to each supply
   selector come before the column in the deck, so every later mismatch draw moved to another device: sample 1's
   split went from 380.8 to 280.7 mV and sample 2's from 283.3 to 483.5 mV, while SAE stayed at 10.35 to 10.46 ns
   and every sample read correctly, so the margin at 30 samples depended on the draw. The read wordline now waits
   for VMC at Vmax (Read wordline ahead of the cell supply), so the cell reads with its full current, and the chain
   from GO to TAP2 is timed for the split: 123.2 mV in the development run of that design.

Retention leakage
-----------------

The specification's limit is 1 nA a bit at ff, 70 C, Va 0.7 V, Vmax 1.32 V. It was met in a development run of
the fifth attempt, but the CI run of the bench passed its time limit. Items 6 and 7 made the run short enough.

1. Supply selectors: two leaked 80 nA. Long idle-off pMOS brought them to 19.2 nA (see Selector leakage).
2. Wordline drivers: one leaked 10.7 nA, and the merged row AND brought it to 2.9 nA (see Wordline driver).
3. Whole macro with both: 5.30 nA a bit (1335 nA from VA, 21.9 nA from VMAX). A meter on each block group's VA
   feed shows the control's kit cells at 401 nA, the sense amplifiers at 391 nA, the cell blocks at 245 nA and
   the bitline leakage through precharge at 233 nA. The cells alone are about 0.85 nA a bit, because the 0.90 um
   pull-down that the write margin needs leaks 0.77 nA a micron. The cells alone take about 217 nA of the
   256 nA that the limit allows the macro, so the periphery would have to fall from about 1.1 uA to under 40 nA.
   That needs long-channel pMOS in the sense amplifier's output stage, short write-driver nMOS (longer nMOS leak
   more in this PDK) and a control with fewer and smaller kit cells, or a retention state that gates the
   periphery.
4. The periphery that acts only in an access on the gated rail VAP, with the bitlines still precharged in
   standby: 1.11 nA a bit (285 nA), of which 155 nA fed the bitlines through precharge into the cells' off access
   devices.
5. The bitlines left floating in standby by precharge_gate and VAP emptied by the standby switch: 0.607 nA a bit
   (155 nA) after 20 standby cycles, with both words read right after the wake. The bitlines still drifted by up
   to 22.8 mV in the last 200 ns, which bounds the rise to the settled figure at about 44 nA. The bench now idles
   for 50 cycles, and with 1 ns steps on the extracted core that run took longer than its 60 minutes in CI.
6. The run itself was slow because of its meters, not its length: with a 0 V source in each of the eleven Va and
   Vmax feeds, 300 ns at tt had not reached 20 ns after 5 minutes, and with 1 mOhm sense resistors in their place
   it ran all 300 ns in 2 minutes. The feeds now have sense resistors. The retention run at ff, 70 C with 50
   standby cycles then stopped at 415.7 ns as SLEEP rose, and with trtol=1 (see Whole-macro runs stopped by the
   solver) it finished in 13 minutes: 0.619 nA a bit, both words read right, but 13.6 mV of bitline drift in the
   last 200 ns against 5 mV. From 22.8 mV after 2 us and 13.6 mV after 5 us the bitlines settle with a time
   constant of about 6 us.
7. The bench now idles for 150 cycles (15 us), with steps capped at 10 ns instead of 1 ns: 0.625 nA a bit, both
   words read right and 1.77 mV of drift, in 7.7 minutes.

Fail-bit model and self-test
----------------------------

Model bench stopped on its assist-off periphery range
   The first run of the model bench searched the assist-off periphery limit between 0.2 and 0.36 V and stopped
   with "the periphery does not keep pace even at Va 0.360 V". With VWL at Va, the write wordline takes 1.14 ns to
   reach 90% of Va while WLEN is high for only 2.18 ns at Va 0.65 V, so the assist-off mode is bound by its
   wordline driver at about 0.67 V, not by its cells (0.389 V). The search now runs from 0.2 to 0.7 V. Below
   0.36 V some runs left VWL at Vmax, because the selector's shifter cannot be set from so low a Va while the deck
   holds VAOK high, which the macro never does.

Write sweeps of 100 cells restarted by gmin stepping
   When one cell of the 100-instance write sweep snapped, ngspice fell back to gmin and source stepping, which
   restarted every cell and moved the mean write margin by about 20 mV in a trial. The margin decks run with
   gminsteps=0 and srcsteps=0. A deck that still does not converge at the 5 mV write step is run again at the
   one-cell bench's 2 mV step (at 0.4 V assist off the two steps gave means 0.9 mV apart), and the bench says so
   on its error output. That retry then broke the falling sweep in sample 1 (assisted, Va 0.9 V): through the
   one-cell bench's 100 ohm a snapping cell lifted its own BL by up to 3 mV, more than the 2 mV step. A 3 mV step
   converged but left one BL rising, and a 4 mV step did not converge. The model's write sweeps now drive BL
   through 10 ohm, which converged at 5 mV on the same deck. Side by side at assisted Va 0.8 V (sample 1) the
   mean write margin moved from 708.5 to 707.9 mV and its sigma from 85.5 to 86.9 mV.

Model bench over 25 minutes
   One sample took 27.7 minutes of one core: 16.5 minutes of 100-instance margin decks and 11 minutes of about 13
   periphery runs. The two modes now run side by side, one ngspice each, so that a sample ends in about half the
   time. The CPU time is unchanged.

Self-test flow stopped in clock-tree synthesis
   The first stock-flow run of the self-test stopped with RSZ-0060 ("Max buffer count reached") after 102 hold
   buffers. The SDC gave the hold check the 0.25 ns uncertainty of the setup check and let every input change at
   the clock edge. With 0.05 ns of hold uncertainty and a 0.2 ns minimum input delay the flow inserted 5 hold
   buffers and routed clean.

Power-up with Va ramping under Vmax
-----------------------------------

Rails to Vmax as VAOK rises
   The selectors' shifters came up with RH and WH high under Vmax and could not flip at the Va where VAOK rose, so
   ramp_rail_excursion was 576 to 1049 mV at every corner. The standby switch's own shifter (XLS) was outside
   VAOK's hold as well.

   1. A pMOS from Vmax, gated by VAOK, on the shifter output that is high in standby (RHB and WHB in the
      selector, HOFF in the standby switch), 0.30/0.13 um. While VAOK is low it holds that side at Vmax, so the
      cross-coupled load of the other side stays off, and when VAOK rises the pull-down meets no fight. The level
      shifter itself is unchanged. On va_ramp at tt sample 1 the rails then stayed below Va from the start of
      the ramp, but the row still read 75.8 mV. The figure was taken at 250 ns, where Va is still 0 V and the off
      Vmax headers hold each rail 57 to 83 mV up (tt to ff), which nothing can pull down while Va is absent. The
      row now takes the rise above the higher of Va and the rail's own level when the ramp starts, as
      va_detect_rearm_hold already did, and the deck prints the start level beside it (rail_start_mv).
   2. The same runs showed the VAP domain waking once at tt sample 1 (SLEEP at 0 V for about 3 ns at 427 ns,
      VAP to 0.69 V, 515 uA from Va), which is also the case without the new pMOS (SLEEP minimum -0.73 mV on
      the previous netlist). The sleep-delay plate was only at 0.10 V when VAOK rose, because XPDV (0.30 um)
      had only 0.3 to 0.45 V of gate drive. So the delay started empty and SLEEP fell for one delay. XPDV at
      2.00 um fills the plate to Va before VAOK rises (0.45 V at 380 ns), and the sleep delay grows from 21.8 to
      22.6 ns at tt and from 41.8 to 43.2 ns at ss.
   3. In the drawn block the new device went into the shifter's stage, which made each selector half 1.4 um
      wider, and DRC failed LU.b (an nMOS more than 20 um from a substrate tie). The row of nMOS now gets a
      substrate tie wherever the next device would end more than 18 um from the last one.

   VAP itself starts the ramp 83 to 287 mV up (ff to sf), lifted through the header's gate as Vmax comes up
   while SLEEP, on Va, cannot yet work the discharge device. Its row also takes the rise above that level. With
   these, va_ramp gave rail rises of at most 0.22 mV, VAP rises of at most 16.0 mV (ss, where VAP creeps up with
   Va until SLEEP rises) and a peak Va current of 6.3 to 12.8 uA over every corner and sample
   (`signoff sim signoff/sram.toml va_ramp --corner tt,ss -j 2` and `--corner ff,sf,fs -j 2`).

Power-up sequence deck stopped with the macro asleep
   With the domain no longer waking during the ramp, both tt samples of powerup_sequence stopped with "time step
   too small" at 447.1 and 446.0 ns, near the end of the Va ramp, where no node moves (the node named, inside
   the bench's clock buffer, is quiet too). A copy of the deck run to 470 ns stopped at
   447.1 ns with trtol 1, at 446.9 ns with trtol 0.5 and at 421.1 ns with the default, and passed with
   reltol 1e-5. The stop was not traced. The deck now runs at reltol 1e-5, and both samples read 0 bits wrong
   (VAOK at Va 466 and 478 mV, about 29 minutes a sample). A copy of sample 2 at reltol 1e-5 with the default
   trtol stopped again, at 445.4 ns, so the deck is not yet robust to its step setting and the stop remains to
   be traced.

Wake inrush
-----------

The one-step 160 um header charged VAP in about 0.5 ns once its gate passed threshold, and the peak current from VA
grew with Va and the corner. The standby bench now prints that peak (wake_peak_ma, CEN falling to the first clock).
Figures below come from the standby deck cut to 75 ns, with the same measures, unless a row name is given, and the
wake is at ss, 0 C.

0. One-step header: wake 15.94 ns at Vmax 1.08 V and 18.82 ns at 1.32 V, where the clock 17 ns after CEN was not
   taken. Peak 0.68 mA at ss, 1.10 at tt, 1.26 at sf, 0.94 at fs and 1.52 mA at ff (Va 0.7 V), and 5.22, 5.56,
   6.58 and 6.74 mA at Va = Vmax = 1.08 V (sf 0 C, sf 70 C, ff 0 C, ff 70 C). At ss, Vmax 1.32 V the detector
   raised AWAKE 6.2 ns after VAP was within 25 mV of Va, while its reference settled and VAP sagged under the
   domain's own load.
1. A 16 um wake header biased by a 2 um diode and a sink, with the main header held off until AWAKE: 0.82 and
   1.03 mA at 1.08 V (sf and ff, 0 C), but 39.2 and 42.6 ns of wake. At Va 0.7 V the diode leaves the wake header
   too little gate drive and VAP crept over its last 10%.
2. 48 um with a 6 um diode and a 1.0/0.5 um sink: 0.95 and 1.16 mA at 1.08 V, 0.41 mA at ff, wake 29.1 ns at
   1.32 V. The first trial of this step had the main header's level shifter outputs swapped and turned it on at
   once (4.8 to 6.2 mA).
3. 64 um with a 4 um diode and a 2.0/0.5 um sink: 2.50 and 2.94 mA at 1.08 V, 0.76 mA at ff, wake 22.6 ns. About
   5 ns after VAP rose the domain's load pulled it from 0.68 to 0.62 V through the wake header alone, and the
   detector started again. The main header must be on before that, not after AWAKE.
4. The main header switched on once VAP passes about half of Va (an inverter on VA with VAP as input): wake 22.1 ns
   with 64 um, 20.6 ns with 80 um, 19.5 ns with 96 um, and 2.7 to 2.9 mA at sf, 1.08 V. The inverter that drives
   the diode's 20 um cut switch rose over 6 ns at ss, so the main header came late.
5. Cut switch narrowed to 4 um and the diode 10 um beside 96 um, sink 1.5/0.5 um, diode cut at half of Va: wake
   18.67 ns at 1.32 V, 3.64 and 3.91 mA at 1.08 V (sf 0 C, ff 70 C), 1.34 mA at ff. Cutting the diode at half of
   Va let the wake header fully on. A main-gate pull-down of 1 um instead of 6 um changed neither figure.
6. Diode cut by AWAKE instead: wake 19.06 ns at 1.32 V, 2.78 and 2.88 mA at 1.08 V, 1.33 mA at ff. This went
   through the standby bench at every corner (``signoff sim signoff/sram.toml standby --corner tt,ss,ff,sf,fs -j 2``):
   wake 17.46 and 19.27 ns at Vmax 1.08 and 1.32 V, clock taken at 19.5 ns, peak 0.38 to 1.29 mA at 0.7 V, and at
   1.08 V 2.78, 2.50, 3.24 and 2.87 mA (sf 0 C, sf 70 C, ff 0 C, ff 70 C) against 3.2 mA. The same run at fs,
   70 C, Va 1.08 V, which no row asks for, stopped with "time step too small" at the VA node at 465 ns, 5 ns
   after BUSY falls in the second sleep.
7. Sink narrowed to 1.1 um: 2.57 mA at ff, 0 C, 1.08 V and wake 19.43 ns at 1.32 V in the cut deck. The published
   wake moves from 17 to 19.8 ns, because at Vmax 1.32 V the one-step header already needed 18.82 ns. On the
   standby bench at every corner: wake 18.03 and 19.43 ns at Vmax 1.08 and 1.32 V with the clock taken at both,
   peak 0.38 (ss), 0.75 (tt), 0.70 (sf), 0.75 (fs) and 1.27 mA (ff) at Va 0.7 V, sleep delay 11.97 ns at ff,
   SLEEP 0.41 mV while BUSY holds it, header off current 1.59 nA at ff, 70 C.
   At Va = Vmax = 1.08 V the peak is 2.15, 1.92, 2.57 and 2.64 mA (sf 0 C, sf 70 C, ff 0 C, ff 70 C) against
   3.2 mA, so wake_peak_current_vmax is met.
