Design notes
============

These notes keep each design failure met so far, with its symptom, cause and fix, and the
timing and energy records that the first cut was asked to make. Figures are from the
schematic; each names the bench and corner that made it.

Design failures
---------------

Bitline split far above its budget
   *Symptom.* The first timing slice (control, replica, one column) read a split of 1.4 to
   1.9 V at sense enable, where the plan budgets 150 to 300 mV in fast mode and 250 to 450 mV
   in low-voltage mode.

   *Cause.* A 0.84/0.15 access device in series with a 1.26/0.15 pull-down reads 285 uA at
   tt, 1.8 V (130 uA at ss, 1.40 V). Into 25 fF of bitline that is 11 mV/ps, so the bitline
   falls 300 mV within 60 ps of the LWL edge, while the shortest path from RWL through the
   replica, the detector and the SAE gates is about 225 ps at tt. The split budget assumed a
   cell current about ten times lower.

   *Fix.* The access device went to 0.42/0.3 and the pull-down to 0.84/0.15, which halves
   the read current (115 uA at tt, 1.8 V, 55 uA at ss, 1.40 V) and still meets both cell margins at every corner
   (see below). The split is still near full swing (about 1.5 V at tt, 1.62 V in the
   sense_margin slice), because no gate path closes the LWL within the 20 to 40 ps that a
   300 mV split of a 16-cell bitline would need. The sense margin gains from this; read
   energy pays for it and is held by the read_energy row. Bringing the split down needs a
   longer bitline or a swing limiter. In the second stage the split was accepted, and the
   sense amplifier and its SAE load were sized for it (see Read energy attempts).

Precharge polarity in the control equations
   *Symptom.* The equations first given for the control, PRE_N_L = NOT(ACT AND A0_QN) and
   PRE_N_REP = NOT ACT, would have held the precharge on through every access.

   *Cause.* The precharge cell pulls up while PRE_N is low, so PRE_N must be high (released)
   during ACT.

   *Fix.* PRE_N_L = ACT AND A0_QN, PRE_N_R = ACT AND A0_Q and PRE_N_REP = ACT.

Low-voltage mode with too little authority
   *Symptom.* With 6 replica taps in fast mode and 2 in low-voltage mode on 135 um of RBL,
   the SAE delay after RWL was only 1.23 times longer in low-voltage mode.

   *Cause.* The detector and SAE chain dominated the delay, and the tap count moves only the
   RBL part of it.

   *Fix.* 14 taps in fast mode, 2 in low-voltage mode, and 300 um of metal on RBL. The ratio
   is 1.63 at tt, 1.8 V and 1.89 at ss, 1.62 V (timing_unit bench, first cell sizes).

Slow sense-enable chain and late DEC_DONE
   *Symptom.* RBL_DONE to SAE took 128 ps, and DEC_DONE came 160 ps after the dummy GWL.

   *Cause.* Minimum-size SAE gate and driver into eight amplifiers, and gate loads on the
   margin inverters of the dummy decoder.

   *Fix.* Wider SAE NAND and driver and detector buffer (RBL_DONE to SAE about 88 ps), and
   unloaded margin inverters (DEC_DONE 104 ps after the dummy GWL).

Macro transients ten times slower than needed
   *Symptom.* The first march at tt took more than 12 minutes for 60 ns of simulated time.

   *Cause.* A .tran step of 20 ps caps ngspice's maximum step at 20 ps, so every ns cost 50
   time points whether the macro was busy or idle.

   *Fix.* The macro decks stepped at 100 ps, and KLU was tried and was slower on this circuit
   (6.0 against 4.4 minutes for 60 ns). The 200 ps maximum they also set never took effect
   (see below).

Maximum step stuck at the print step
   *Symptom.* The access bench in low-voltage mode spent exactly 50 time points on every
   quiet 5 ns of its 20 ns clock, 1,206 points in five cycles.

   *Cause.* The decks gave the maximum step as ``.option tmax=200p``, which ngspice does not
   read as the step limit. Without the fourth field of ``.tran`` the largest step is the
   100 ps print step, so idle stretches cost more points than the accesses.

   *Fix.* The macro decks give the limit in ``.tran`` (``.tran 100p STOP 0 1n``). The same
   access run took 725 points, and its figures moved by 0.3% (access 4.422 against 4.436 ns,
   split 1436 against 1438 mV, tt, 1.40 V, -40 C). A 500 ps limit gave 781 points and the same
   figures.

Operating point slowed by the start-up file
   *Symptom.* A macro run spent 82 s before its first time point, 20 s of it without the
   start-up file.

   *Cause.* For each .ic node ngspice clears its row of the matrix by searching every node, in
   every operating-point iteration: 592 nodes (both nodes of every latch) over about 45
   iterations.

   *Fix.* One node a latch is set (the cell's Q, the flip-flops' master and slave, the output
   latches' Q, the clock-gate latches); the other node follows from its inverter. That cut
   the start to 39 s with the same state at the first time point. .nodeset in place of .ic was
   slower (60 s).

Sense-margin offset search outside its ramp
   *Symptom.* The first sense_margin slice found no offset in one of two samples, because
   its ramp of plus and minus 24 mV was smaller than the amplifier's offset spread
   (sigma about 9 mV, from the amplifier bench).

   *Cause.* The ramp ran on the slice's own amplifier, strobed once a clock cycle, so every
   extra millivolt of range cost a whole macro cycle of simulation.

   *Fix.* The offset is found on a second amplifier of the same sample, strobed every
   2 ns on its own bitline loads while the slice runs, over plus and minus 40 mV in 2.7 mV
   steps. Because the two amplifiers of a sample take separate mismatch draws, the figure is
   the offset of an amplifier of this design over the split of this sample's column, which
   has the same spread across samples as the offset of the slice's own amplifier.
   In the CI run (30 strobes of 2.7 mV) the offset has a sigma of 7.2 to 7.8 mV over
   30 samples at each corner,
   and a mean of 4.7 to 8.1 mV that is not explained yet (the block bench gives 0.3 mV
   without mismatch). Half a ramp step (1.3 mV) of it is the quantisation of the ramp.

Offset amplifier stuck at 0 at ss, -40 C, 1.40 V
   *Symptom.* In low-voltage mode at ss the offset search found no flip in either sample:
   the strobed amplifier read 0 even with the bitlines 28 mV apart the other way.

   *Cause.* The strobe left only 0.7 ns of reset between decisions. At ss, -40 C and
   1.40 V the reset devices did not restore the latch and foot nodes in that time, so each
   decision started from the last one and the amplifier kept its first answer.

   *Fix.* The strobe period became 4 ns in low-voltage mode (2.3 ns high, 1.7 ns reset),
   and two samples at ss, 1.40 V then gave offsets of 1.9 and 9.6 mV; the CI run used that
   setting. To cut CI time the search now takes 24 strobes of 3.3 mV, with a 2.6 ns period
   (1.3 ns reset) in low-voltage mode and 2 ns in fast mode. The same two samples then read
   6.2 and 12.8 mV, so a 1.3 ns reset still leaves 3 to 4 mV of memory at ss, 1.40 V. The
   row judges the sigma over samples, which this shifts little, but the mean offset reads high
   there.

Offset read high by a search with memory
   *Symptom.* The strobed ramp search read a mean offset of 4.7 to 8.1 mV over 30 samples
   at every corner, and 6.2 and 12.8 mV for two samples at ss, 1.40 V, from an amplifier
   that reads 0.3 mV without mismatch in its block bench.

   *Cause.* Every strobe started from the state that the one before left. With 0.7 to
   1.3 ns of reset, the latch and foot nodes were not back at VDD when the next strobe came,
   so each decision leaned towards the last one. On a ramp that rises through the offset
   this reads as a positive offset, largest where the reset is slowest (ss, -40 C, 1.40 V).
   Half a ramp step (1.3 to 1.7 mV) came on top.

   *Fix.* The offset is now found on the amplifier alone, in a deck of its own, by
   bisection. Each decision is a fresh transient from the DC operating point with SAE low,
   so nothing is carried from one decision to the next. The known-answer run (mismatch off)
   reads -0.19 mV in both modes at tt and ss, within half a step (0.31 mV) of zero.

Undecided amplifier read as a decision
   *Symptom.* The first known-answer run of the bisection read -1.44 mV at ss, -40 C,
   1.40 V with mismatch off, against -0.19 mV at tt.

   *Cause.* Within 1 mV of balance the amplifier had not resolved at the end of its 4 ns
   transient. Both outputs were still high, and the sign of their millivolt difference was
   taken as the decision.

   *Fix.* A decision counts only when OUT_N and OUTB_N are half a supply apart. Otherwise
   it is run again from reset for twice as long, up to 16 times the first length, and a
   decision that never resolves voids the figure. With a 12 ns transient the same point
   reads the other way and the run gives -0.19 mV.

Sense-margin slice over its CPU budget
   *Symptom.* One sense_margin sample took about 60 s of CPU, 289 CPU minutes for the 300
   samples of the two rows, against 25.

   *Cause.* The slice held about 1,000 MOSFETs (all 32 LWL drivers, seven load columns, the
   whole decoder) over four clock cycles, with 24 offset strobes in the same transient.
   Every sky130 MOSFET expands into its own set of binned models, so devices cost time
   before the first time point as well as in each one.

   *Fix.* The slice was cut to one read with the loads of the cut blocks as gate loads, and
   the offset moved to its own short deck (see Sense margin below). A sample now costs
   about 5 s of CPU.

Offset window of four sigmas
   *Symptom.* After the energy attempts the amplifier's offset sigma was 9.9 mV, with sample
   means up to 10 mV at 1.40 V, against a bisection window of plus and minus 40 mV.

   *Cause.* A sample whose offset falls outside the window gives no figure, and one such
   sample in the 300 of CI fails its row. At 3 sigmas from the upper end that is about one
   chance in three per CI run.

   *Fix.* The window spans -80.5 to +79.5 mV with one more bisection, the same 0.625 mV step.
   Two samples at ss in each mode then read -9.6 to -2.7 mV (fast) and -7.1 to -3.3 mV
   (low-voltage).

Write trips that flipped together in one sweep
   *Symptom.* The model bench's first write-trip deck put 20 cells on one swept bitline and
   read a mean trip of 547 mV with a sigma of 4.3 mV at tt, 1.40 V, where the write_margin
   bench's own 30 samples give 509 mV and 21 mV. Most cells flipped within 5 mV of each other.

   *Cause.* When the first cell flipped, the DC sweep failed to converge at that point and
   fell back to gmin stepping, which solves every node afresh. Cells near their own trip
   point came out of it already flipped, so the spread collapsed onto the first trip.

   *Fix.* Each cell has its own bitline source and its own sweep, and the butterfly halves
   are in a deck of their own, so a trip sweep solves 20 cells and moves one. The deck then
   reads 498 mV and 18 mV at tt, 1.40 V (CI run), and the two decks take 10 s instead of
   225 s.

Clock high search that bounded nothing
   *Symptom.* The model bench's first search for the shortest clock high time passed at
   every step, down to 0.64 ns in fast mode, and so stopped with no figure.

   *Cause.* The search started at 0.5 ns on the guess that an access ends when CLK falls.
   It does not end there: CLK falling takes GCLK_A down, and ACT follows only after the
   dummy decoder path (about 0.6 ns at tt), while the pulse itself ends at RBL_DONE.

   *Fix.* The search starts at 0.1 ns and takes six steps. It reads 0.56 ns in fast mode and
   0.87 ns in low-voltage mode at tt, 1.8 V.

Plot decks that ran twice
   *Symptom.* The first waveform deck for the datasheet's plots printed every figure twice,
   the second time as failed, so signoff voided them, and each run took 190 s.

   *Cause.* Under ``ngspice -b`` a deck whose .control block holds ``run`` simulates the
   circuit once for the block and once more after it.

   *Fix.* Every deck with a .control block of ours ends the block with ``quit`` (the plot
   decks and the model bench's decks). benches/snm.sp ran its short DC sweep twice until
   commit 5589ba1 ended its block with ``quit`` too; read_snm and every other figure stayed
   the same in the CI run on df2b240.

Model parameters that Icarus ignored
   *Symptom.* A testbench of the model given a garbled parameter value (``-Ptb_sram32x8.T_ACCESS_FAST_LOW_NS=abc``)
   compiled, ran and passed on the parameter's default.

   *Cause.* iverilog 13 reports a bad -P value but exits 0 and keeps the default, and vvp
   exits 0 after ``$finish`` even when errors were counted. Two smaller traps met on the way:
   ``before`` is a keyword of SystemVerilog, and ``fork``/``join_none`` inside an automatic
   task shares its variables between the forked copies in Icarus 13.

   *Fix.* Every measured parameter defaults to -1, which the model rejects with ``$fatal``
   at time 0; the model bench and ``make model`` fail on any message from iverilog; every
   failure in the testbenches goes through ``$fatal``; the self-timed ends use delayed
   non-blocking assignments in place of forked copies.

Read SNM from a broken butterfly
   *Symptom.* The SNM code returned a figure for curves that hold none: NaN for a curve with
   a NaN in it, and 0 and 0 for a sweep that stopped short of the supply.

   *Cause.* benches/snm.py checked the file it loads for NaN, but its largest-square code
   did not check its own inputs, and a short sweep still gave two empty lobes.

   *Fix.* The largest-square code refuses both with an error, so the bench gives no figure
   (tests/test_snm_sweeps.py). The bench's own path had been safe, since the loader already
   refused NaN.

Read that fired again with the clock held high
   *Symptom.* A read with CLK held high for 5 us (macro with the extracted array, ff, 1.98 V,
   85 C, outside CI) reopened its block about 1 us after the edge and then about every
   microsecond: BSEL rose again to 1.92 V in fast mode and 1.99 V in low-voltage mode, SAE
   dipped to 0.93 and 0.38 V, and the supply drew 43 and 60 uA over the hold, against 0.07
   and 0.15 uA at tt, 27 C. A microcontroller on a 32 kHz clock holds CLK high for 15 us.

   *Cause.* Once RBL_DONE had ended the pulse, RBL floated: its precharge stays off until
   CLK falls, so the off precharge pfets leaked it back up through the detector, RBL_DONE
   fell, and with ACT still high the pulse started again on bitlines that were never
   precharged. A latch in the control set by ACT and reset by RBL_DONE re-fires the same
   way; one cleared by CLK loses the low-voltage read at its shortest clock high, and even a
   correct latch leaves RBL creeping through the detector's mid-rail region.

   *Fix.* A keeper on RBL (cells/replica.spice, 0.42/0.5 nfet gated by the detector's first
   stage) holds RBL at ground from the moment it crosses the detector until ACT falls and
   the two precharge pfets overpower it. The clock_hold bench holds CLK high for 600 ns at
   ff, 85 C, 1.98 V in both modes, and its rows want RBL within 50 mV of ground for 0.5 us
   after RBL_DONE, one LWL and one SAE pulse and DOUT unchanged. The planted fault
   keeper_left_out removes the keeper and fails clock_hold_rbl. The 20 us hold outside CI is
   under Fourth-stage runs below.

Idle replica taps against the low-voltage tap at 1.98 V
   *Symptom.* The march in low-voltage mode at sf, -40 C, 1.98 V read 64 of 128 bits
   (extracted array), while the same corner read 128 at 1.62 and 1.80 V. Every low-voltage
   write drew 45 to 200 uA for the whole clock high.

   *Cause.* In low-voltage mode the seven idle taps shared RWL with the active tap and held
   their storage side at VDD. Once RBL fell below VDD less a threshold, their access devices
   pushed current into it against the one tap that pulled it down, and at sf, -40 C, 1.98 V
   RBL parked at 0.89 V, above the detector's trip, so RBL_DONE never rose. The replica also
   ran on writes, so the same fight lasted for every write's clock high.

   *Fix.* The fast-mode taps sit on their own replica word line RWL_FAST, driven only while
   LVMODE is low; RWL and RWL_FAST each keep 16 access-gate loads (gate-only dummies where
   taps moved away) and the drawn LWL's extracted wire. The replica runs on reads only (ACC
   is gated by WE). On the row slice in low-voltage mode at 1.98 V every corner at -40 and
   85 C then read both values, with access 1.80 to 2.88 ns; the slice with the idle taps
   wired back to RWL (fault idle_taps_on_rwl) lost both reads at sf, -40 C, and the macro at
   that point reads in 2.23 ns. Rows access_lv_high, reads_lv_high and access_lv_high_macro.

Write word line held for the whole clock high
   *Symptom.* A write held its word line open for all of ACT, so the written row stayed on
   for the whole clock high (5 us in a long hold), and the minimum clock high of a write
   was whatever the bench happened to use.

   *Cause.* The write pulse was ended by CLK falling, since the replica timed reads only.

   *Fix.* A write takes its pulse from the control's own write delay (WDLY0 to WDONE, a
   nand and five inverters with 0.5 um long devices), which ends the word line. The
   precharge and WEN follow ACT, so they change when CLK falls, after the word line has
   closed, as long as CLK stays high past the write delay (the datasheet's write high time).
   On the row slice in low-voltage mode at 1.40 V the
   written LWL is 1.05 to 1.79 ns wide against a cell flip of 175 to 287 ps, a ratio of
   5.12 (fs, 85 C) to 7.89; the write_pulse row wants at least 2 at fs and ss, both
   temperatures.

   The ratio alone could not tell the write delay from the clock. With WDONE tied off the
   word line stays open until CLK falls and the ratio grows to about 47, so the row passed.
   The slice now also measures CLK's fall in each write cycle, and a width counts only if
   the word line fell before it, so a write held open by the clock prints no ratio and
   fails the row. On the row slice at fs, 1.40 V (``signoff sim signoff/sram.toml
   write_pulse --corner fs`` and ``--corner ss``, schematic slice with the extracted
   array's wire loads) the word line closes 5.1 to 6.6 ns before CLK falls and the ratio
   is 5.12 to 6.21. With the write delay left out (the planted fault
   write_delay_left_out, run with tests/faults/run_broken.sh at fs) it falls 2.06 to
   2.19 ns after CLK and the row is not measured, which fails it.

Read after a short clock low returned the last word
   *Symptom.* In low-voltage mode at 1.40 V with CLK high for 10 ns, a read that followed
   a 1.0 ns clock low returned the previous word on every bit at sf and ss, -40 C (macro,
   extracted array: 20 and 23 of 40 bits). A 1.5 ns low read every bit.

   *Cause.* Two things stacked. The RBL keeper stayed on while the replica precharged, so
   RBL reached only 0.67 V in the 0.92 ns that ACT was low, the keeper pulled it back,
   and no word line opened. Sense enable fired anyway, since its gate waited for the block
   select to be low and that is true before the pulse as well as after it, so the
   amplifiers decided on the bitlines that the last read had left. Second, the bitlines
   were precharged only while ACT was low, by 0.42/0.15 pull-ups with no equaliser, and a
   full-swing bitline came back to only about 0.5 V in that window.

   *Fix.* The keeper is in series with an nfet gated by PRE_N_REP, so it lets go while the
   replica precharges. Each block has a flag, a NOR latch set when its select rises and
   cleared when its read qualifier falls, and SAE waits for it, so a replica that has not
   recovered gives a late read, never the last word. KEEP_L and KEEP_R (an AOI22) put a
   block back into precharge and end its WEN once the access is over: on a read when the
   flag is set and the column 0 amplifier has decided (one output low), on a write when
   WDONE has ended the pulse and the select has fallen. The restore then runs inside the
   clock high, and the equaliser is back in the precharge cell.

   The replica's own precharge was still released by ACT alone, so with a low of about
   half a nanosecond it ended before RBL had recovered, and the next read pulse could
   start from a replica bitline that was still low. A NAND latch now releases the replica
   precharge only once the read pulse has started (ACC) and holds it released until ACT
   falls, so a replica that has not recovered by the edge keeps its precharge on and the
   read comes late. Its set input was ACC_N at first, which slowed RWL past the far LWL
   (Replica word line lighter than the drawn LWL, attempts G and H).

   The make clock-low runs (macro, extracted array, -40 C, 1.0 ns down to 0.3 ns at the
   source) read all 48 bits after a 1.0 ns low at ss and sf in both modes at 1.62 and
   1.40 V, and the shortest passing low at the CLK pin is 0.40 ns in low-voltage mode and
   0.27 ns in fast mode (datasheet, Timing). The CI bench short_low runs at the stated
   minimum of 0.6 ns at the pin (0.69 ns at its source) at sf, -40 C, 1.40 V: 48 of 48
   bits, and sense enable comes 2.03 ns after the block select of the same read at the
   earliest. With the flag taken out (planted fault sae_flag_left_out) the bits still
   read right there, but sense enable fires 1.25 ns before the block select of a read
   that starts late, which the row short_low_sae_wait catches (``signoff sim
   signoff/sram.toml short_low --corner sf`` and the same with tests/faults/run_broken.sh).

Replica word line lighter than the drawn LWL
   *Symptom.* In the CI run on df2b240 the far LWL crossed 50% 81 to 205 ps after RWL, and
   the split at sense enable had fallen from 1.2 to 1.6 V on the schematic array to 0.9 to
   1.4 V.

   *Cause.* RWL carried the schematic's estimate of an LWL's wire (4.5 fF), while the drawn
   LWL carries 15.8 fF. The replica then timed sense enable from a word line that rose
   earlier than the one that the read cells see.

   *Fix.* RWL and RWL_FAST carry the extracted 15.8 fF and 16 access gates, and ACC, which
   drives both, is loaded like a block select: six gate-only LWL driver dummies and a 1 um
   nfet gate. Attempts, as far LWL minus RWL at half swing on the access bench (macro,
   extracted array), in ps:

   - A: the nand and inverter of the first cut (0.6 um nand, 1.4/0.7 um inverter) with two
     dummies: +61 to +117 at tt.
   - B: the inverter at 0.84/0.42 um: +11 to +43 at tt.
   - C: the nand at 0.42 um: +9 at tt, LV, -40 C; -64 and -47 at ss.
   - B': the nand at 0.5 um: +2 to +30 at tt; -41 and -38 at ss.
   - D: the first sizes with six dummies: +8 to +37 at tt (+37 at LV, 1.40 V, -40 C); -10 to
     +3 at ss.
   - E: seven dummies: +5.5 at tt, LV, 1.40 V, -40 C; -25 (fast) and -31 (LV) at ss,
     1.62 V and 1.40 V, -40 C.
   - F (kept): six dummies and a 1 um nfet gate, half of a dummy's input. Largest magnitude
     of the two reads at each point: 1.8 to 6.1 (tt, fast, 1.62 V), 13.3 to 15.4 (tt, LV,
     1.40 V), 15.9 to 24.7 (ss, fast, 1.62 V, RWL later) and 15.9 to 16.7 (ss, LV, 1.40 V),
     both temperatures (``signoff sim signoff/sram.toml access`` at each point).
   - G: the replica precharge latch (Read after a short clock low returned the last word)
     first took its set input from ACC_N, whose load grew by 1.26 um of gate. RWL then came
     after the far LWL by 45 to 48 ps (ss, fast) and 50 to 68 ps (ss, LV), and both rows
     failed in a make check of ba7eacd. With the latch set by ACC and its 1.02 um of gate
     there in place of the 1 um nfet: -10.5 and -18.3 (ss, fast), -6.2 and -29.2 (ss, LV),
     +2.8 to +19.3 at tt (positive is RWL earlier).
   - H (kept): the latch's ACC nfet at 0.42 um (0.84 um of gate on ACC): 9.2 to 16.8 (ss,
     fast) and 3.9 to 24.9 (ss, LV), RWL later, and 4.4 to 10.8 (tt, fast) and 15.6 to 21.4
     (tt, LV), both temperatures. Access at ss, -40 C is 4.02 ns (fast, 1.62 V) and 6.90 ns
     (LV, 1.40 V) (``signoff sim signoff/sram.toml access --corner ss`` and ``--corner tt``).

   Rows lwl_skew_fast and lwl_skew_lv hold the magnitude at 30 ps at tt and ss, both
   temperatures, and wl_close_fast and wl_close_lv want the far LWL to have fallen through
   half its swing before SAE rises (37 to 117 ps in the runs above). The access at ss, -40 C
   came to 3.89 ns (fast, 1.62 V) and 6.82 ns (LV, 1.40 V).

A CI run slowed by simulations beside it
   *Symptom.* The first two-core CI run of the fourth stage, made while up to eight other
   simulations shared the machine's remaining six cores, spent 85 CPU minutes in the march
   alone (71 in the run on 536300b), and its access runs took 48 to 300 s each at corners
   whose transients are alike. It was stopped after the access bench.

   *Cause.* A copy of one of those access runs (sf, 85 C) with ngspice's accounting on spent
   21 s in the transient and 311 s in subcircuit and parameter expansion, which walks the
   721,778 lines of the expanded deck and its 3.3 GB of model data. That step is bound by
   memory, not by the core, so it slows with every other simulation on the machine; a
   quiet macro run expands in about 14 s.

   *Fix.* The CI run that is recorded ran with nothing else on the machine, and the runs
   outside CI wait for it.

Ten macro runs at once ran out of memory
   *Symptom.* Runs started in parallel on the 8-core machine with 23 GB died without a
   figure.

   *Cause.* A macro run with the extracted array holds about 2.6 GB; ten at once exceeded
   the machine's memory and the kernel stopped some of them.

   *Fix.* No more than six macro runs at once outside CI; CI itself runs half as many jobs
   as there are cores (JOBS in the Makefile).

A planted fault that stopped the model bench
   *Symptom.* The fault that slows the right block's sense enable
   (tests/faults/sae_r_pullup_length.patch) was not caught in low-voltage mode. The model
   bench exited with an error before it printed access_error_pct, so model_agreement had no
   figure to fail.

   *Cause.* Every rung of the macro's clock high ladder lost its read, so the bench took its
   own clock high, 10 ns, as the set's read high time. The model scales that time with the
   access time, to 15.1 ns at 1.50 V, while the testbench's in-range low-voltage reads ran on
   a fixed 20 ns clock. The falling edge cut the read, the testbench failed, and the bench
   stopped. The bench also took min(32, nan) = 32 for a missing low-voltage march.

   *Fix.* The testbenches run each mode at a period of at least 2.2 times the set's read
   high time at the supply of the check, so the supply alone decides whether a read inside
   the range comes back clean. A failed or missing march gives march_words_ok = 0, and
   access_error_pct is printed from the model's own march whether or not the rest of the
   testbench passed. In a copy with the fault (tests/faults/run_broken.sh, tt, on commit
   80c2559) model_agreement now fails in both modes, at 23.2% (fast) and 33.8%
   (low-voltage), and model_vdd_high at 32.0% and 30.2%, with the model's march at 32 of 32
   words. The low-voltage run took the bench's 10 ns clock high as before and passed its
   testbench.

   The macro runs in CI at tt only. There the bench took 351 and 340 CPU seconds in the two
   modes (its own count, cpu_s, on 80c2559, two macro runs at a time on the shared machine),
   and 56 to 66 s at a corner without the macro (ss), so CI's five corners come to about
   15.5 CPU minutes, against 20.2 in the CI run on 0188302. The fault's two runs took 340
   and 376 s.

Inputs from flip-flops on the same edge taken early
   *Symptom.* With every input driven by a kit sky130_fd_sc_hd__dfxtp_1 flip-flop clocked by
   the macro's own CLK net (flop_inputs bench, fast mode, ff, 85 C, 1.98 V, macro with the
   extracted array), the macro read 32 of its 40 read bits wrong: the writes and reads went to
   the next cycle's word with its data. The model, run on the same pin waveforms, read all 40
   bits clean (row flop_inputs_model, 32 bits against at most 0, ``signoff sim
   signoff/sram.toml flop_inputs --corner ff`` on 251c6e5, before the model's repair).

   *Cause.* The address and data flip-flops are clocked by GCLK_A and GCLK_D, which leave the
   clock gate 0.179 and 0.184 ns after CLK at the pin at ff, 85 C, 1.98 V and 0.376 and
   0.387 ns at ss, -40 C, 1.62 V, and the CE flip-flop by CLK_CE, 0.088 and 0.195 ns after
   it (``signoff sim signoff/sram.toml flop_inputs --corner ss,ff`` on 2e62319). The kit
   flip-flops' outputs reached the pins 0.135 ns after CLK at ff, so the macro's flip-flops
   took the new values. At ss, -40 C they came 0.381 ns after CLK, 5 ps after GCLK_A, and
   every bit read right, with no margin to spare. Every other bench had changed its inputs as
   CLK fell or while it was low (short_low halfway through the clock high), and the model
   sampled every input at the rising edge and never looked at one that moved after it.

   *Fix.* The circuit is unchanged. The datasheet states the input window: CE, WE, A and DIN
   steady from the set-up time before the rising edge until CLK falls, with the minimum clock
   low (0.4 and 0.6 ns) as the set-up time. ``make input-window`` ran the short_low bench with
   the inputs changing together with CLK's fall at the source and the low 30 ps short of the
   minimum there, at ss and sf, -40 C and ff, 85 C in both modes: 48 of 48 bits at each
   point, with 0.351 to 0.372 ns of set-up at the pins in fast mode and 0.518 to 0.573 ns in
   low-voltage mode (datasheet, Input set-up and hold). The model takes a bit that moved
   within its mode's set-up time (INPUT_SETUP_FAST_NS, INPUT_SETUP_LV_NS) as X, and a move
   while CLK is high ends the open access as failed, with X on DOUT for a read and in every
   word that the address may name for a write. On the same ff run's waveforms it now gives X
   on all 40 bits, so flop_inputs_model reads 0. Two planted bugs of the model, each leaving
   out one side of the window, are caught by its testbench.

   Two things met on the way. The buf_2 on CLK, loaded by the fifteen flip-flops, shortened
   the high at the pin to 4.97 ns (ss) and 4.98 ns (ff), and the model gives X for a write
   whose clock high is shorter than 5 ns, so the bench holds CLK high 50 ps past half the
   period at the source. The model's write high time is the march's at its source, while its
   other clock times are taken at the pin; that difference is not mended. With a
   truncation-error tolerance of 10, as the march uses, the same ff run read 20 bits right in
   place of 8: the race follows the step control, so the deck keeps ngspice's default. A run
   of the bench took about 3 minutes and 2.9 CPU minutes (ss and ff at once on the 8-core
   machine, Magic's extraction of the array included); it runs in CI at ff only.

Crossings
---------

Each block's shortest bench ran once, outside CI, where the specification's ranges cross in
ways that no locked corner combines (``make crossings``, benches/units/crossings.toml, final
design, macro with the extracted array, mismatch off except for the cell margins). The
crossings are slow and cold at the bottom of each mode's supply (ss, -40 C, high R and C, at
1.40 V in low-voltage mode and 1.62 V in fast mode), fast and hot at 1.40 V in low-voltage
mode (ff, 85 C, low R and C), and wires against transistors (ss devices with low R and C at
1.62 V, -40 C; ff devices with high R and C at 1.98 V, 85 C).

.. list-table:: Crossings (access, timing_unit and sense_margin benches)
   :header-rows: 1

   * - Crossing
     - Mode
     - t_access_ns
     - t_sae_ns
     - split_mv (macro)
     - lwl_skew_ps
     - split_mv (slice)
     - unsel_droop_mv
   * - ss, -40 C, 1.40 V, high RC
     - low-voltage
     - 6.50
     - 4.90
     - 1405
     - 190
     - 1416
     - 3.0
   * - ff, 85 C, 1.40 V, low RC
     - low-voltage
     - 3.11
     - 2.20
     - 1327
     - 123
     - 1310
     - 2.6
   * - ss, -40 C, 1.62 V, high RC
     - fast
     - 3.35
     - 2.34
     - 1322
     - 104
     - 1233
     - 4.0
   * - ss, -40 C, 1.62 V, low RC
     - fast
     - 3.20
     - 2.24
     - 1142
     - 128
     - 1038
     - 4.3
   * - ff, 85 C, 1.98 V, high RC
     - fast
     - 1.65
     - 1.15
     - 1366
     - 54
     - 1263
     - 4.0

Every crossing reads and meets its access limit (5 ns fast, 12 ns low-voltage). The flip-flop
bench (8 of 8 states), the decoder bench (every GWL alone) and the timing slice worked at all
five; the timing slice's write reached the cell 304 ps before it flipped at the cold
low-voltage crossing. The slice's offset search read -0.19 mV at each crossing, as it must
with mismatch off. The cell margins at the crossings' own supplies, 30 samples, stayed at or
above 277 mV (read SNM, lowest sample, ff, 85 C, 1.40 V) and 432 mV (write margin, lowest
sample, ss, -40 C, 1.40 V), with sigmas of 12 to 21 mV.

One bench did not run through: the amplifier block bench (benches/units/sa_offset.sp) gave
no figure at ss, -40 C, 1.40 V. It counts every strobe that has not resolved 3.95 ns after
SAE as a fault, and near its own offset an amplifier at that crossing takes longer. This is
a limit of that bench and not of the amplifier in the macro, which always sees a split of
more than 0.9 V; the sense_margin bench waits for a slow decision and read the offset there.
The block bench is outside CI and stays as it is.

What LVMODE buys
----------------

LVMODE only chooses the replica tap: 8 replica cells pull RBL down in fast mode and one in
low-voltage mode, so sense enable comes later after RWL and the cell has longer to split its
bitlines. To see what that buys, the fast mode was run at 1.40 V, below its supply range,
once outside CI on the macro with the extracted array (``signoff sim signoff/sram.toml access
march --corner ss --at lvmode=0 --at vdd=1.4 --at temp=-40``, and the same at sf, 85 C), on
the design of the third energy attempt before its latch resets were widened.

.. list-table:: Fast mode at 1.40 V (macro with the extracted array)
   :header-rows: 1

   * - Corner
     - March (bits)
     - t_access_ns
     - t_sae_ns
     - split_mv
     - lwl_skew_ps
   * - ss, -40 C
     - 128 of 128
     - 5.31
     - 3.75
     - 1100
     - 178
   * - sf, 85 C
     - 128 of 128
     - 3.56
     - 2.40
     - 904
     - 136

So the fast mode still writes and reads at 1.40 V at these corners without mismatch, with a
split of 0.9 to 1.1 V at sense enable, which is more than 90 amplifier offset sigmas. The
split is near full swing in both modes, so low-voltage mode does not change whether a
nominal cell reads. What it buys is time: sense enable comes about 1.15 ns later at ss,
-40 C, 1.40 V (4.90 against 3.75 ns after the clock), which covers a cell weakened by mismatch, a slow corner or a heavier bitline. A user
who runs below 1.62 V must set LVMODE, since only the low-voltage mode is signed off there;
it costs access time (6.50 ns at ss, -40 C, 1.40 V in the CI run, against 5.31 ns in fast
mode).

Broken copies
-------------

Each bench that was made cheaper in the second stage was run once on a copy of the project
with a deliberate test bug, outside CI, to show that it still fails when the circuit or its
preset is wrong (``tests/faults/run_broken.sh PATCH BENCH``, tt). The patches are in
tests/faults/ and say in their first lines that they are test bugs.

.. list-table:: Broken copies of the reworked benches
   :header-rows: 1

   * - Patch
     - Bench, run
     - Result
   * - wrong_preset_access: bit 7 of word 31 preset to 0
     - access, 1.62 V, -40 C (schematic array) and 1.40 V, -40 C (extracted array)
     - no figure in either run (the rise of DOUT7 is never found)
   * - schematic_names_access: presets in the schematic's names
     - access, 1.40 V, -40 C, extracted array
     - no figure (ngspice stops on an .ic that names no node)
   * - wrong_preset_energy: bit 7 of word 31 preset to 0
     - energy, schematic array and extracted array
     - no figure (read_ok 15 of 16)
   * - schematic_names_energy: presets in the schematic's names
     - energy, extracted array
     - no figure
   * - swapped_gwl: the GWL drivers of rows 5 and 6 exchanged
     - address (schematic array)
     - address_tt missed, 28 of 32 words
   * - cell_pullup_size: the cell's pull-up drawn at the pull-down's size
     - write_margin at fs, 30 samples (the [[fault]] entry of CI)
     - write_margin missed, 62 mV at mean - 3 sigma (85 C) against 150 mV
   * - sae_r_wrong_block: the right block's read qualifier on A0_QN
     - march, fast mode, tt (first cut, in the first stage's CI run), and march, tt, both
       modes, extracted array (this stage's design)
     - function_tt missed, 64 bits on the first cut, 73 bits with the first march order (87 in
       low-voltage mode), 64 with the new order (CI runs on 7601b21 and df2b240)
   * - sae_r_held_low: the right sense-enable driver's gates on VDD, so SAE_R stays low
     - march, tt, both modes, extracted array; then march, tt, fast mode, after the march
       order below was changed
     - function_tt missed, 96 bits in both modes, then 64 bits with the new order
   * - sae_r_pullup_length: the right block's SAE pull-up 1.5 um long instead of 0.15 um
     - model, tt, both modes, extracted array
     - model_agreement missed, 39.9% (fast) and 36.9% (low-voltage) against 15%; on the
       current read loop 23.2% and 33.8% (run_broken.sh on 80c2559)

With the first march order both SAE_R faults failed function_tt, but neither reached the 64
bits or fewer that the design review asks for. The bits can be counted from the march order
and the per-bit measures of the two runs, as follows.

Each phase of the first march read its eight words in the block order left, left, right, right,
twice (words 0, 2, 1, 3, 28, 30, 29, 31, then 2, 0, 3, 1, 30, 28, 31, 29), and every read
expected the complement of the read before it. A right read that fires no SAE leaves the
output latches alone, so it returns the word of the left read before it. The first right
read of a pair expects the complement of that word and the second expects the word
itself. Between them the pair therefore scores exactly 8 bits, whatever the left read
returned, and the four pairs score 32. With SAE_R held low the left reads are all right
(64 bits), every first right read misses all 8 bits and every second scores all 8, which
gives the 96. A march in which each right read follows a left read would bring this fault
to 64.

With the wrong-block fault SAE_R fires on left reads instead. The right block's bitlines
are then not split (both come down together to about 1.57 V), and its amplifiers decide
on their own. In the edge columns (bits 0 and 7) they read 1 every time. In columns 1 to 6
both outputs fall together, and 0.2 to 0.5 ns later one of them recovers, on a side that
changes from read to read. When the two amplifiers of a bit disagree, both inputs of the
shared output latch are set, and in every such case of this run the latch ended at 1 (Q
also drives the output buffer, which is the likely reason). So a left read returns the
expected word OR the right amplifiers' decision, as the table shows for the fast-mode run.

.. list-table:: Left reads of the sae_r_wrong_block march, tt, fast mode, extracted array
   :header-rows: 1

   * - Cycle, word
     - Expected
     - Right amplifiers
     - DOUT
     - Bits right
   * - 9, word 0
     - 55
     - 81
     - D5
     - 7
   * - 10, word 2
     - AA
     - FF
     - FF
     - 4
   * - 13, word 28
     - 55
     - AB
     - FF
     - 4
   * - 14, word 30
     - AA
     - D5
     - FF
     - 4
   * - 25, word 2
     - 55
     - AB
     - FF
     - 4
   * - 26, word 0
     - AA
     - AB
     - AB
     - 7
   * - 29, word 30
     - 55
     - AB
     - FF
     - 4
   * - 30, word 28
     - AA
     - AB
     - AB
     - 7

Each left read scores its four expected ones, plus every expected zero on which the right
amplifier also read 0. That is 32 + 9 = 41 bits, and with the 32 of the right reads the run
gives 73. The nine are bits 1, 3 and 5 of cycle 9 and bits 2, 4 and 6 of cycles 26 and 30.
The first cut's 64 is what the rule gives when every right amplifier reads 1, as the edge
columns do now (each left read then returns FF and scores 4). The low-voltage run follows
the same rule with 23 such bits (87). The right amplifiers' decisions come from a second
run of the fast-mode deck that also saved SAE, the amplifier outputs and the latch nodes
(same 73 bits). Each march run took 6 to 6.5 CPU minutes, and the run with the extra saves
12.

The march was then reordered so that the review's case holds. The right block's checkerboard
is shifted by a row (word 2r+1 holds the complement of word 2r; the right block's LWL drivers
sit between the two blocks, so no two neighbouring cells belong to different blocks), and
each phase reads words 0, 1, 28, 29, 2, 3, 30, 31, after one uncounted read of word 2. Every
right read now follows a left read of the complement, so a right block that never reads
misses every one of its 64 bits. Two left reads in each phase (word 2 after 29, and the first
read of the second phase) expect the byte that DOUT already holds, so the mirror fault, a
left block that never reads, scores 80 by the same count (tests/test_gen_benches.py counts
both). With the new order the clean march reads 128 bits at tt in fast mode and at 1.40 V, and
sae_r_held_low reads exactly 64 (``signoff sim signoff/sram.toml march --corner tt --at
lvmode=0`` and ``tests/faults/run_broken.sh tests/faults/sae_r_held_low.patch march --at
lvmode=0``, extracted array). The counts for sae_r_wrong_block above are from the old order.
Both SAE_R faults and the model fault are [[fault]] entries of CI, and in the CI runs on
7601b21 and df2b240 both SAE_R faults read 64 bits. For the wrong-block fault that count
no longer depends on the right amplifiers' decisions: a left read returns the expected word OR their
decision, and the right read after it keeps that word and expects its complement, so each
bit that the left read gets wrong the right read gets right. In both runs the left reads
scored 38 bits and the right reads 26: in each phase the read of word 28 scored 7 and the
read of word 29 after it 1, and every other read 4.

The sense_margin bench's own tests plant a comparator with a known offset and a swapped
decision sign (tests/test_sense_margin.py). The march deck changed only by losing its idle
first cycle and its one-node start-up state, and the sae_r_wrong_block copy above ran on
it.

Sense amplifier offset after a sixfold cut of its latch
   *Symptom.* With every latch device cut to 1 um (nfets 1/0.3, pfets 1/0.15), the amplifier
   bench read an offset sigma of 17.9 mV (tt, 30 samples), against 8.3 mV for the first
   cut's amplifier. Its energy per strobe fell from 227 to 109 fJ in a scratch bench of one
   amplifier.

   *Cause.* With the bitlines near VDD the input pair is in triode while the latch
   regenerates, so the mismatch of the latch nfets reaches the input almost one to one, and
   a sixth of the gate area gives about 2.4 times their share of the sigma. The split at
   SAE (above 1.3 V) would take it, but the offset search of the sense_margin slice spans
   only plus and minus 40 mV, about 2.2 sigmas at 17.9 mV, so many samples would find no
   flip and void the row.

   *Fix.* The latch nfets went to 3/0.5 and the pfets to 2/0.15, which gave 10.2 mV over 30
   samples at 154 fJ a strobe (the 40 mV search of the time was then about 4 sigmas; the
   bisection now spans 80 mV each way, 8 sigmas). The third energy
   attempt took the pfets to 1/0.15 at 10.4 mV, and 9.9 mV once the resets were widened
   (see below). Smaller latch nfets need a wider search in the slice first.

Replica word line late behind a scaled ACC copy
   *Symptom.* After the first energy attempt, lwl_skew_ps at ss came to -59 to -96 ps (the
   LWL leading RWL), against -18 to -29 ps in the first cut, and access grew by about 0.2 ns.

   *Cause.* ACC had become a quarter-scale copy of a block select: a 0.42 nand and a 0.5/1.0
   inverter into two lwl_driver inputs, the replica's RWL driver and 60 um of wire. Devices at
   the 0.42 um floor lose more than their width at ss, -40 C, so the small copy was slower
   than the BSEL it stands for.

   *Fix.* The copy is now at 0.3 scale with somewhat wider devices: a 0.6 nand and a 0.7/1.4
   inverter into three lwl_driver inputs besides the replica. In a timing slice with the
   macro's wire loads the skew is -37 ps at ss and -9 ps at ff (-42 and -15 ps for the first
   cut), and the access bench at ss reads -5 to -25 ps after attempts 2 and 3.

Offset search of the slice stuck after the amplifier cut
   *Symptom.* After the third energy attempt, the sense_margin bench at ss (2 samples in
   each mode) found no flip of its offset amplifier in three of four samples, so both rows
   had no figure. The fourth sample read 29 mV.

   *Cause.* The first attempt cut the latch resets from 2 to 0.5 um, while the latch nodes
   kept about half of their capacitance because the 3/0.5 latch nfets stayed for offset.
   The slice strobes its offset amplifier with 0.8 ns of reset in fast mode and 1.3 ns in
   low-voltage mode, and at ss, -40 C that no longer restored the latch, so the amplifier
   kept its first decision (as in Offset amplifier stuck at 0 at ss, -40 C, 1.40 V). The
   amplifier bench resets for 1 ns at tt and did not show it.

   *Fix.* Latch resets 1 um and foot resets 0.5 um, about the first cut's reset per fF of
   latch node. The same four samples then gave 12.6 and -0.7 mV in fast mode and 22.9 and
   9.6 mV in low-voltage mode (offset over split 0.0059 and 0.0067 over 2 samples). The
   larger gate load on SAE costs 0.04 pJ a read. That strobed search has since been replaced
   by the bisection of the Sense margin section, where every decision starts from reset and
   the reset time no longer matters; the wider resets stay, since the amplifier bench still
   strobes.

Cell margins
------------

The snm and write_margin benches ran at all five corners, at -40 and 85 C, 1.40 V, 30
samples each (``signoff sim signoff/sram.toml snm write_margin``, schematic).

.. list-table:: Cell margins at 1.40 V, 30 samples (mV)
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Read SNM mean
     - sigma
     - mean - 3 sigma
     - Write margin mean
     - sigma
     - mean - 3 sigma
   * - tt
     - -40
     - 315
     - 12.2
     - 278
     - 510
     - 20.8
     - 447
   * - tt
     - 85
     - 325
     - 13.6
     - 285
     - 492
     - 20.8
     - 430
   * - ss
     - -40
     - 321
     - 12.4
     - 283
     - 478
     - 21.0
     - 415
   * - ss
     - 85
     - 336
     - 13.4
     - 296
     - 462
     - 21.0
     - 399
   * - ff
     - -40
     - 307
     - 12.1
     - 271
     - 540
     - 20.8
     - 478
   * - ff
     - 85
     - 313
     - 13.7
     - 272
     - 521
     - 20.6
     - 459
   * - sf
     - -40
     - 277
     - 12.3
     - 240
     - 608
     - 20.9
     - 546
   * - sf
     - 85
     - 285
     - 13.7
     - 244
     - 586
     - 20.7
     - 524
   * - fs
     - -40
     - 336
     - 12.6
     - 298
     - 419
     - 21.1
     - 356
   * - fs
     - 85
     - 349
     - 13.8
     - 308
     - 405
     - 21.0
     - 342

The worst read SNM is at sf (fast nfet, slow pfet), where the pull-down loses most against
the access device, and the worst write margin at fs, where the pull-up is strongest. Both
limits of the specification (50 mV and 150 mV at mean minus 3 sigma) hold with a wide margin,
so the cell could shrink in the second stage. The first sizes (access 0.84/0.15, pull-down
1.26/0.15) gave 175 mV and 404 mV at their worst corners, and were dropped for the read
current, not for the margins.


Read energy by block group
--------------------------

The energy bench was run once outside CI with each block group of the macro on its own
supply source (``make energy-split``, tt, 1.8 V, 27 C, fast mode, schematic). Each figure is
the group's charge over eight reads, each the complement of the one before, times VDD, per
read. The groups add up to 5.01 pJ. This run came before the last change to the DOUT
driver; the energy bench on its single supply gave 5.02 pJ in the CI run.

.. list-table:: Read energy per access against the plan's budget (pJ)
   :header-rows: 1

   * - Block group
     - Measured
     - Budget
     - Budget items
   * - control (clock gates, dummy decoder, ACC copy, BSEL, PRE_N, WEN, SAE drivers)
     - 1.54
     - 0.62
     - clock and gates 0.08, BSEL 0.16, precharge gates 0.10, SAE 0.13, control 0.15
   * - sense amplifiers
     - 1.48
     - 0.21
     - sense amplifiers
   * - output latches and DOUT loads
     - 0.56
     - 0.30
     - DOUT latches and loads
   * - flip-flops
     - 0.43
     - 0.21
     - seven clocked flip-flops
   * - precharge (bitline restore)
     - 0.36
     - 0.20
     - bitlines
   * - replica
     - 0.34
     - 0.12
     - RBL
   * - decoder
     - 0.21
     - 0.10
     - predecode and GWL
   * - array (LWL drivers and word lines)
     - 0.09
     - 0.13
     - LWL and RWL
   * - write drivers
     - 0.00
     - 0
     -
   * - total
     - 5.01
     - 1.85
     -

The sense amplifiers and the control together take 3 pJ. The amplifier reached its 9 mV
offset target with 6/0.3 latch nfets, 6/0.15 latch pfets and 2 um reset devices, whose
nodes swing fully on every strobe, and SAE drives the tail and four reset gates of eight
such amplifiers through an 8 um driver. In the control, ACC drives a full copy of a BSEL load
(15 LWL driver inputs and 100 um of wire), so the block-select energy is paid twice. The
bitline share is above its budget because the split is near full swing (see above). These
are the first items for the energy attempts of the second stage.

Read energy attempts
--------------------

The fourth stage's circuit (replica keeper, second replica word line, write delay, replica
load matched to the drawn LWL) reads 4.16 pJ with the extracted array in the CI run on
0188302, against 3.90 pJ before it; these changes were not split by group. The read-loop
repair of the fourth stage's review (sense-enable flags, the precharge and WEN ended once the
access is over, the equaliser and the replica precharge latch) took it to 4.59 pJ in the CI
run on b980b8a, not split by group either. The attempts below are those of the second stage.

Three attempts were made in the second stage, each on top of the one before, and all three
were kept. The frozen cells (bitcell, bitcell_half, lwl_driver and array) were not changed.
Each attempt was judged by the energy bench (``signoff sim signoff/sram.toml energy --corner
tt``) and by the block-group run (``make energy-split``), both at tt, 1.8 V, 27 C, fast mode
and schematic. After each one the access bench ran at ss in both modes (``signoff sim
signoff/sram.toml access --corner ss``, four macro runs), and the amplifier bench gave the
offset sigma (``signoff sim benches/units/units.toml sa_offset --corner tt --samples 30``).
Widths are in um. A single device is given as W/L, and a gate as nfet/pfet widths.

Attempt 1 sized the sense amplifier for the split the design has, and the loads that
follow it:

* sense_amp: latch nfets 6/0.3 to 3/0.5, latch pfets 6/0.15 to 2/0.15, input pair 2.4/0.5
  to 2/0.5, tail 2.5 to 1 um, latch resets 2 to 0.5 um, foot resets 1 to 0.42 um, output
  drivers 1.26/1.68 to 0.84/0.84. The gate load on SAE falls from 8.5 to 2.8 um an
  amplifier.
* control: SAE nand 3/2 to 1/0.7 and SAE driver 3/8 to 1/2.7. ACC loses 13 of its 15
  lwl_driver loads and its 100 um of wire, with the nand and driver cut to a quarter.
* dout_latch: nand3 pull-ups 0.84 to 0.42 um and stacks 1.26 to 0.84 um, DRIVE 0.42/0.84 to
  0.42/0.42, DOUT driver 1.26/3 to 0.64/1.5 (read access had about 2 ns of slack at ss).
* precharge: pull-ups 0.84 to 0.42 um, equaliser removed, since each pull-up takes its
  bitline to VDD. PRE_N then carries a third of its gate load.

It read 3.82 pJ, but it left RWL late behind the LWL at ss (see Replica word line late
behind a scaled ACC copy).

Attempt 2 fixed that skew and trimmed the control:

* ACC at 0.3 scale: a 0.6 nand, a 0.7/1.4 driver and three lwl_driver loads.
* Dummy decoder at half scale from the dff output on (the dff output stage, predecoder,
  GWL driver, their gate loads and wires), one lwl_driver load in place of two. The dff
  clock stages and the margin inverters stay as they were.
* Pulse gate pull-ups 4 to 3 um, PRE_N drivers 1/2 to 0.5/1 with 0.5 um nands, read
  qualifier inverters 0.84/1.68 to 0.42/0.84, RBL_DONE buffers 1.26/1.26 and 2/4 to
  0.84/0.84 and 1/2.

It read 3.68 pJ.

Attempt 3 halved the replica column's swinging load. RBL swings fully on every read in
fast mode, so its charge is set by its capacitance and not by the timing:

* replica: taps 14 to 8 in fast mode and 2 to 1 in low-voltage mode, RBL wire 300 to 120
  um, so the load and the pull-down both fall to a little over half. The RWL keeps 16
  access gates and RBL keeps 16 cell positions.
* sense_amp: latch pfets 2/0.15 to 1/0.15, and latch resets 0.5 to 1 um and foot resets
  0.42 to 0.5 um once the slice's offset search had failed (see Offset search of the slice
  stuck after the amplifier cut).

It read 3.58 pJ before the reset change and 3.62 pJ after it. Before the reset change, the
timing slice (``timing_unit``, tt, 1.8 V) put the SAE delay after RWL at 0.305 ns in fast
mode and 0.543 ns in low-voltage mode, 1.78 times, against 1.67 times after attempt 2.

.. list-table:: Read energy by block group per attempt (pJ, ``make energy-split``, tt, schematic, attempt 3 after its reset change)
   :header-rows: 1

   * - Block group
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - control
     - 1.54
     - 1.08
     - 0.97
     - 1.01
   * - sense amplifiers
     - 1.48
     - 0.96
     - 0.95
     - 0.93
   * - output latches and DOUT loads
     - 0.56
     - 0.43
     - 0.42
     - 0.43
   * - flip-flops
     - 0.43
     - 0.43
     - 0.42
     - 0.42
   * - precharge (bitline restore)
     - 0.36
     - 0.32
     - 0.32
     - 0.32
   * - replica
     - 0.34
     - 0.32
     - 0.29
     - 0.22
   * - decoder
     - 0.21
     - 0.21
     - 0.21
     - 0.21
   * - array (LWL drivers and word lines)
     - 0.09
     - 0.08
     - 0.08
     - 0.08
   * - total
     - 5.01
     - 3.82
     - 3.68
     - 3.62
   * - energy bench, e_read_pj
     - 5.02
     - 3.82
     - 3.68
     - 3.62

The read_energy row is still missed (3.62 pJ against 2 pJ). No other row was lost where it
is tightest. The access bench at ss gave the figures below (first cut from the CI run, attempt 3 after
its reset change).
The split at SAE never fell below 1.39 V, which is more than 100 offset sigmas, and the
low bitline still reaches ground on every read (bl_min_v -0.01 to -0.05 V).

.. list-table:: Access bench at ss per attempt (schematic; t_access_ns / t_sae_ns / split_mv / lwl_skew_ps)
   :header-rows: 1

   * - Mode, supply, temp
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - fast, 1.62 V, -40 C
     - 3.08 / 2.26 / 1544 / -29
     - 3.28 / 2.29 / 1584 / -77
     - 3.31 / 2.33 / 1566 / -25
     - 3.33 / 2.34 / 1572 / -15
   * - fast, 1.62 V, 85 C
     - 3.03 / 2.20 / 1313 / -23
     - 3.23 / 2.23 / 1413 / -59
     - 3.27 / 2.26 / 1397 / -19
     - 3.29 / 2.27 / 1411 / -14
   * - low-voltage, 1.40 V, -40 C
     - 6.00 / 4.70 / 1439 / -18
     - 6.33 / 4.76 / 1410 / -96
     - 6.27 / 4.67 / 1405 / -11
     - 6.46 / 4.87 / 1408 / -5
   * - low-voltage, 1.40 V, 85 C
     - 4.76 / 3.59 / 1416 / -23
     - 5.06 / 3.62 / 1395 / -62
     - 5.08 / 3.65 / 1390 / -8
     - 5.14 / 3.72 / 1395 / -7

Access grew by about 0.25 ns in fast mode and 0.4 ns in low-voltage mode, mostly in
the smaller sense amplifier and DOUT driver, and stays far inside 5 ns and 12 ns. The
unselected droop stays below 0.3 mV. The offset sigma in the amplifier bench (tt, 1.8 V,
30 samples) was 10.2 mV after attempts 1 and 2, 10.4 mV after attempt 3 and 9.9 mV after
its reset change, with every sample between -19.7 and 21.3 mV. At 1.40 V the same bench gave 10.5 mV
with a mean of 10.2 mV (attempt 3 before the reset change). The sense_margin bench ran at ss
with 2 samples in each mode after the reset change, not with the rows' full sample count.
A march at ss, -40 C, 1.40 V in low-voltage mode read 128 of 128 bits after attempt 3,
before the reset change (14.2 CPU minutes).

Each macro run was timed alone with ``time`` (user CPU): the energy bench 4.7 to 5.0
minutes, the block-group run 4.9 to 5.3 minutes, and the access bench at ss 17 to 19
minutes for its four runs. The macro went from 3,146 to 3,070 MOSFETs. ACC keeps 3 of its 15
lwl_driver loads, the dummy decoder drops one of its two, the precharge cells lose their
equalisers, and the replica column gains six half cells.

What remains
~~~~~~~~~~~~

To see where the energy goes inside the groups, a scratch copy of the energy bench fed each
group of devices inside the cells through its own zero-volt source (tt, schematic, outside
the project's benches). It was run on the first cut and on attempt 3 before its reset change,
and its totals agree with the energy bench (5.02 and 3.58 pJ).

.. list-table:: Read energy inside the groups (pJ, scratch bench, tt, schematic)
   :header-rows: 1

   * - Group
     - Devices
     - First cut
     - Attempt 3
   * - control
     - clock buffer and clock gates
     - 0.19
     - 0.19
   * -
     - dummy decoder
     - 0.24
     - 0.15
   * -
     - ACT and access pulse
     - 0.16
     - 0.14
   * -
     - BSEL drivers
     - 0.19
     - 0.19
   * -
     - ACC copy
     - 0.20
     - 0.07
   * -
     - PRE_N drivers
     - 0.14
     - 0.08
   * -
     - read qualifiers
     - 0.05
     - 0.03
   * -
     - SAE drivers
     - 0.38
     - 0.14
   * - replica
     - RWL driver
     - 0.09
     - 0.08
   * -
     - RBL precharge
     - 0.12
     - 0.07
   * -
     - detector and RBL_DONE buffers
     - 0.13
     - 0.08
   * - sense amplifiers
     - latch, input pair, tail and resets
     - 1.14
     - 0.65
   * -
     - output stages
     - 0.35
     - 0.27
   * - output latches
     - set-reset latch
     - 0.24
     - 0.15
   * -
     - DOUT buffer and driver
     - 0.34
     - 0.28
   * - flip-flops
     - local clock
     - 0.14
     - 0.14
   * -
     - latches and outputs
     - 0.28
     - 0.28
   * - decoder, array, precharge
     -
     - 0.65
     - 0.62

Most of what is left is set by parts that no sizing in this organisation can take away.

* Every read in the bench flips all five address bits (word 31, then word 0), so two GWLs,
  both predecoders, five flip-flop outputs and both blocks' selects switch. The decoder,
  the BSEL drivers into 16 frozen lwl_driver inputs each, the LWL and RWL, and the
  flip-flops' data take about 0.85 pJ.
* The low bitline reaches ground on every read. The LWL closes eight stages after RBL
  crosses the detector threshold (detector, two buffers, pulse gate, BSEL nand and driver,
  and the two stages of the LWL driver), and a cell discharges its bitline at about
  4.6 mV/ps at tt. The replica cannot end the pulse much earlier, because in fast mode its
  taps discharge RBL many times faster than a cell discharges a bitline, so the delay is in
  the gates. A smaller swing needs the word line
  cut off next to the cells, inside the frozen lwl_driver, or a smaller read current from
  the frozen cell. The bitline restore costs 0.32 pJ.
* The latch of the sense amplifier is held by its offset (see Sense amplifier offset after
  a sixfold cut of its latch). Once the slice's offset search is widened, a 1/0.3 latch
  would save about a quarter of a pJ by the one-amplifier bench (109 against 154 fJ a
  strobe).
* Each DOUT drives a buf_2 input and 10 fF, and all eight toggle on every read, which is
  most of the 0.28 pJ of the DOUT drivers.

By the estimates above, the remaining levers (a wider offset search with a smaller latch, a
swing limit in the array, fewer clocked nodes in the input flip-flops) come to well under
1 pJ together, so 2 pJ is out of reach with this organisation and the frozen array. The
read_energy row stays open at 3.62 pJ.

Standby leakage against its stretch limit
-----------------------------------------

*Symptom.* The leakage bench reads 12.1 uA at ff, 1.98 V, 85 C in the CI runs on 7601b21 and
df2b240 (macro with the extracted array), against the stretch limit of 1 uA and the plan's
budget of 0.8 uA (cells 0.4, periphery 0.4). At tt, 1.8 V, 27 C it reads 0.067 uA. After the
fourth stage it reads 12.6 uA in the stored checkerboard and in its complement alike (CI run on
0188302).

*Cause.* The macro has no standby mode: with the clock stopped every device of the array and
the periphery stays on the full supply, and the macro's current at ff, 1.98 V, 85 C is 180
times that at tt, 1.8 V, 27 C. The bench gives one supply current for the whole macro, so how it
splits between the cells and the periphery has not been measured.

*Fix.* None yet, and no attempt has been recorded. The row is a stretch row: signoff prints
it and gates nothing on it. It stands in signoff/pending under the project's own key
stretch:standby_leakage with its figure. Levers to try are a split of the leakage by block
group (as the energy split does for read energy), longer channels in the periphery's
always-on gates, and a standby mode that lowers the array's supply or raises its source.

Fourth-stage runs outside CI
----------------------------

These runs use the macro with the extracted array on the circuit of the CI run recorded under
Timing and CI time, each started once by its make target.

A read with CLK held high for 20 us (``make clock-hold-long``) at ff, 1.98 V, 85 C and at tt,
1.80 V, 85 C, in both modes. The bench reads word 31 and watches the hold from 10 ns after the
edge to the end.

.. list-table:: 20 us clock hold (macro, extracted array)
   :header-rows: 1

   * - Corner
     - Mode
     - RBL highest in the hold
     - LWL pulses
     - SAE pulses
     - DOUT bits held
     - Supply current over the hold
   * - ff, 1.98 V, 85 C
     - fast
     - 0.40 mV
     - 1
     - 1
     - 16 of 16
     - 13.1 uA
   * - ff, 1.98 V, 85 C
     - low-voltage
     - 0.40 mV
     - 1
     - 1
     - 16 of 16
     - 13.2 uA
   * - tt, 1.80 V, 85 C
     - fast
     - 0.066 mV
     - 1
     - 1
     - 16 of 16
     - 1.44 uA
   * - tt, 1.80 V, 85 C
     - low-voltage
     - 0.067 mV
     - 1
     - 1
     - 16 of 16
     - 1.44 uA

The hold current is the macro's leakage at that corner (standby at ff, 1.98 V, 85 C is in the
leakage row), against 43 and 60 uA at ff before the keeper. The four runs took 12.5 CPU minutes
(3.4 minutes of wall time on four jobs).

Power-up and the idle supply step at the corners that CI leaves out (``make power-corners``):
every one of the 96 bits read right at ss, ff, sf and fs, each at its own temperature and
supply. The supply current once powered, before the first access, was 0.081 uA (ss),
12.3 uA (ff), 0.31 uA (sf) and 0.085 uA (fs). The four runs took 23 CPU minutes on two jobs
while other runs shared the machine.

The model's parameter sets of all five corners (``make model-params``, written to
model/sram32x8_corners.svh by model/gen_corners.py, runs on commit 0a4737b). Every corner runs
once in each mode with the macro, since a run's macro figures (the read clock high time and
the energies) belong to its own mode. Every rung above the one given read right at every
corner, and every march read 32 of 32 words. The ten runs took 20.8 minutes on two jobs and
40.8 CPU minutes (the bench's own count, 195 to 319 s a run). These sets were made before the
replica precharge latch took its set input from ACC (Replica word line lighter than the drawn
LWL, attempts G and H), which made the read at ss, -40 C 0.03 to 0.04 ns faster and moved the
clock high search's shortest points by nothing that its steps resolve. They were not made
again, so their read clock high times and energies belong to that circuit; at tt the CI run
compares the model with the final circuit's own macro run.

.. list-table:: Model parameter sets (access from the row slice, clock high times and energies from the macro at the corner's supply)
   :header-rows: 1

   * - Corner and supply
     - Access, fast mode at 1.62 V (ns)
     - Access, low-voltage mode at 1.40 V (ns)
     - Read clock high, fast (ns)
     - Read clock high, low-voltage (ns)
     - Read and write energy, fast (pJ)
     - Read and write energy, low-voltage (pJ)
   * - tt, 27 C, 1.80 V
     - 3.16
     - 4.82
     - 1.20
     - 1.50
     - 4.75, 2.12
     - 4.63, 2.12
   * - ss, -40 C, 1.62 V
     - 4.02
     - 6.94
     - 1.89
     - 2.29
     - 3.83, 2.43
     - 3.68, 1.66
   * - ff, 85 C, 1.98 V
     - 2.60
     - 3.64
     - 0.91
     - 1.11
     - 6.19, 2.97
     - 6.33, 3.21
   * - sf, 85 C, 1.62 V
     - 3.18
     - 4.69
     - 1.60
     - 1.89
     - 3.82, 1.71
     - 3.72, 1.71
   * - fs, -40 C, 1.62 V
     - 3.14
     - 5.04
     - 1.58
     - 1.88
     - 3.77, 1.68
     - 3.67, 1.68

At tt the model's access lies within 0.62% (fast) and 0.67% (low-voltage) of the macro's at
1.80 V and within 0.10% and 0.36% at 1.98 V (see Real-number model).

Deselected cycles on a running clock (``make ce-idle``, benches/units/ce_idle.sp): word 5 is
read, then CE stays low for four cycles while WE, A and DIN present a write of 0x5A to word 6,
then words 6 and 5 are read. At ss, 1.62 V, -40 C and ff, 1.98 V, 85 C in both modes DOUT kept
word 5 through the four cycles and both words read back their presets (56 of 56 bits). A
deselected cycle drew 0.106 pJ at ss in both modes, and 0.43 pJ (fast mode, 10 ns clock) and
0.68 pJ (low-voltage mode, 20 ns clock) at ff, where the 12 uA of leakage alone accounts for
about 0.24 and 0.48 pJ. The four runs took 7.5 CPU minutes.

The datasheet's plots and the clock high search ran again on this circuit (``make plots``,
21.5 CPU minutes, and ``make clock-high``, 41 CPU minutes for 25 runs, both on two workers).
Against the circuit of the third stage (plot runs on 9fdd2aa) read access at tt, 1.62 V in fast
mode rose from 2.61 to 3.05 ns and at 1.40 V in low-voltage mode from 4.16 to 4.68 ns, and at
ss, -40 C from 3.35 to 3.90 ns (fast, 1.62 V) and from 6.50 to 6.82 ns (low-voltage, 1.40 V).
The LWL rises at the same time as before (1.52 and 2.18 ns after CLK at tt), and sense enable
now follows it by 0.75 ns (fast) and 1.37 ns (low-voltage) against 0.30 and 0.84 ns. Sense
enable waits for the block select to fall, the keeper loads RBL, and RWL carries the drawn
LWL's load; these runs did not separate their parts. Both access rows keep their margin (3.90
against 5 ns and 6.82 against 12 ns). The shortest passing read clock high time at ss, -40 C
rose from 0.95 to 1.48 ns in fast mode and from 2.78 to 3.05 ns in low-voltage mode.

The LVMODE authority (timing_unit bench, ``signoff sim benches/units/units.toml timing_unit``):
RWL to SAE takes 0.68 ns in fast mode and 0.93 ns in low-voltage mode at tt, 1.62 V (1.37
times) and 0.86 against 1.19 ns at ss, 1.62 V (1.39 times), below the 1.5 that the plan aimed
at. The fixed delay of the block select's fall sits in both modes and dilutes the ratio.

The read-loop repair (Read after a short clock low returned the last word) came after those
runs, so the clock high search and the plots ran once more on its circuit, beside the new
clock-low search (``make clock-low``, 56 runs and 114 CPU minutes by ngspice's own times,
three at once; ``make clock-high``, 25 runs and 34 CPU minutes; ``make plots``, 13 runs).
Read access at ss, -40 C is now 4.05 ns (fast, 1.62 V) and 6.94 ns (low-voltage, 1.40 V), and
at tt 3.16 ns (fast, 1.62 V) and 4.85 ns (low-voltage, 1.40 V); sense enable follows the LWL
by 0.80 and 1.45 ns at tt. The shortest passing read clock high time did not move (1.48 and
3.05 ns at ss, -40 C). The datasheet gives the clock low and period figures.

Timing and CI time
------------------

The fourth stage's CI run was made on a clean clone of commit 0188302 with an empty HOME,
``taskset -c 0,1 .ci/run`` under ``/usr/bin/time``, with nothing else running on the machine.
It took 1 h 59 min and 237 CPU minutes (13,906 s user, 336 s system), against 100 minutes and
220 CPU minutes. Every row of the specification and of the project was met except read_energy and the
stretch row standby_leakage (both on the open items), and signoff ended SIGNOFF PASS on the array and SIGNOFF FAIL on the macro:
five of the six planted faults of the macro were caught, and the sixth (sae_r_pullup_length)
made the model bench stop with an error, because its macro clock high ladder lost the read on
every rung. The bench now takes the bench's own clock high when every rung fails (commit
1ae2362), so the slowed right block reaches model_agreement as a figure. The CI time is on the
open items as ci_time.

.. list-table:: CPU minutes per bench in the CI run on 0188302 (two cores, ngspice's elapsed time summed over runs; the command benches by their own count, cpu_s)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - march
     - 10
     - 83.8
   * - access
     - 21
     - 26.0
   * - sense_margin
     - 300 samples
     - 26.3
   * - model
     - 6 (tt in both modes, four corners)
     - 20.2
   * - address
     - 1
     - 9.8
   * - power_up_idle
     - 1
     - 5.3
   * - clock_hold
     - 2
     - 3.8
   * - energy, leakage
     - 1 each
     - 4.0
   * - write_margin
     - 300
     - 1.7
   * - lv_high, write_pulse
     - 10 and 4 slices
     - 1.4
   * - faults: sae_r_held_low, sae_r_wrong_block (march), keeper_left_out (clock_hold), sae_r_pullup_length (model, stopped), cell_pullup_size, idle_taps_on_rwl
     - 
     - 8.5, 8.4, 7.2, 5.9, 1.7, 1.1
   * - array configuration (array_march, DRC, LVS, extraction)
     - 4
     - 12.5 (374 s of wall time on two cores)

The snm and retention benches print no elapsed time. A march run took about 500 s against
about 425 s in the run on 536300b (8 cores), and the fault without the keeper costs twice a
clean clock_hold run, since its RBL keeps moving. An earlier two-core run of the same stage,
made while other simulations shared the machine, was stopped after the access bench (see
Design failures, A CI run slowed by simulations beside it). The next levers are the march's
cost per cycle (1,468 of its 5,850 time points were rejected in a copy run with ngspice's
accounting on), aiming the two march faults at a shorter deck, and the model bench's repeat of
the row slice in its second typical run.

The README's two commands were run as a new user would, each on a fresh clone with an empty
HOME. ``make march`` on 7742f39 took 444 s (844 s user, 10 s system, on cores 2 to 7 while
an earlier CI run had the other two) and read 128 of 128 bits in both modes. ``make check`` on a fresh clone of 1ae2362 with an empty HOME and all eight cores took
3,925 s (234 CPU minutes, 14,064 s user and 419 s system) and ended SIGNOFF PASS on the array
and SIGNOFF FAIL on the macro: every row as in the CI run above, and five of six faults
caught. sae_r_pullup_length was still not caught. With the ladder mended its fast-mode run
gives a figure, but in low-voltage mode the model's read high time becomes the bench's 10 ns,
and the model's own march, whose clock is shorter, then fails, so the bench stops again. The
testbenches now stretch their clock to the set's read high time, and the fault fails
model_agreement in both modes (see Design failures, A planted fault that stopped the model
bench).

Read access is measured from CLK at 50% to the last DOUT bit at 50%, on word 31 after word 0
and word 0 after word 31, so every row bit and the block change and every output moves. The
table below is from the third stage's CI run on a clean clone of df2b240, before the fourth
stage's changes (macro with the extracted array, every other block schematic). The worst figures are 3.35 ns in fast mode and 6.50 ns in low-voltage mode,
both at ss, -40 C, against 5 ns and 12 ns. A positive lwl_skew_ps means that the far LWL
crosses 50% after RWL: the drawn LWL carries 15.8 fF of wire against the 4.5 fF that the
schematic estimated, so it now lags RWL by 81 to 205 ps instead of leading it by 2 to
29 ps. The split at sense enable fell with it, from 1.2 to 1.6 V on the schematic array to
0.9 to 1.4 V, still more than 90 offset sigmas.

.. list-table:: Access bench at every corner (CI run, macro with the extracted array)
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Temp (C)
     - t_access_ns
     - t_sae_ns
     - split_mv
     - lwl_skew_ps
     - unsel_droop_mv
   * - tt
     - fast, 1.62 V
     - -40
     - 2.62
     - 1.83
     - 1212
     - 102
     - 3.5
   * - tt
     - fast, 1.62 V
     - 85
     - 2.62
     - 1.80
     - 1063
     - 91
     - 3.4
   * - tt
     - low-voltage, 1.40 V
     - -40
     - 4.69
     - 3.45
     - 1410
     - 173
     - 3.0
   * - tt
     - low-voltage, 1.40 V
     - 85
     - 3.98
     - 2.83
     - 1353
     - 134
     - 2.7
   * - ss
     - fast, 1.62 V
     - -40
     - 3.35
     - 2.34
     - 1322
     - 104
     - 4.0
   * - ss
     - fast, 1.62 V
     - 85
     - 3.28
     - 2.28
     - 1080
     - 94
     - 3.9
   * - ss
     - low-voltage, 1.40 V
     - -40
     - 6.50
     - 4.90
     - 1405
     - 190
     - 3.0
   * - ss
     - low-voltage, 1.40 V
     - 85
     - 5.16
     - 3.72
     - 1380
     - 137
     - 2.8
   * - ff
     - fast, 1.62 V
     - -40
     - 2.10
     - 1.47
     - 1182
     - 92
     - 3.6
   * - ff
     - fast, 1.62 V
     - 85
     - 2.13
     - 1.46
     - 994
     - 87
     - 3.0
   * - ff
     - low-voltage, 1.40 V
     - -40
     - 3.48
     - 2.54
     - 1408
     - 141
     - 3.0
   * - ff
     - low-voltage, 1.40 V
     - 85
     - 3.11
     - 2.20
     - 1327
     - 123
     - 2.6
   * - sf
     - fast, 1.62 V
     - -40
     - 2.83
     - 1.96
     - 1386
     - 109
     - 4.6
   * - sf
     - fast, 1.62 V
     - 85
     - 2.62
     - 1.79
     - 1136
     - 96
     - 3.8
   * - sf
     - low-voltage, 1.40 V
     - -40
     - 5.39
     - 3.95
     - 1400
     - 205
     - 3.5
   * - sf
     - low-voltage, 1.40 V
     - 85
     - 4.10
     - 2.93
     - 1377
     - 152
     - 3.2
   * - fs
     - fast, 1.62 V
     - -40
     - 2.59
     - 1.82
     - 1121
     - 87
     - 3.1
   * - fs
     - fast, 1.62 V
     - 85
     - 2.69
     - 1.85
     - 945
     - 81
     - 3.0
   * - fs
     - low-voltage, 1.40 V
     - -40
     - 4.39
     - 3.21
     - 1410
     - 138
     - 2.6
   * - fs
     - low-voltage, 1.40 V
     - 85
     - 4.06
     - 2.89
     - 1314
     - 114
     - 2.4


The unselected block's bitlines now droop 2.4 to 4.6 mV during a read (0.05 to 0.2 mV on the
schematic array): the extraction couples them to the selected block's bitlines and to the
word lines that cross them.

CI ran whole on a clean clone (``time bash .ci/run`` with an empty HOME, 8 cores, signoff on
4 of them). The second stage's runs on commits 9b5490f and 9fdd2aa took 44 to 45 minutes and
156 to 158 CPU minutes. With the model bench, the reordered march and three more planted
faults, the run on commit 7601b21 took 55.4 minutes and 194 CPU minutes (186.8 user, 7.4
system). The run on commit df2b240, whose commits since 7601b21 changed tests, model
testbenches, documents, the Icarus include path of the model bench and a ``quit`` that
stops the snm deck from sweeping twice, took 58.8 minutes and 205 CPU minutes (200.5 user, 4.7 system),
against 220 allowed and 150 aimed at. Both ended SIGNOFF PASS on the array configuration and
SIGNOFF OPEN on the macro, with read_energy alone failing and on the pending list, and every
planted fault caught. Every row that the runs measured gave the same figure, and so did the
model bench's every figure. The same work cost the df2b240 run 6% more CPU time; the bench
counts below rose by 3 to 18% (array_march fell by 31%), and no bench did more runs or
time points, so the spread is the machine's, not the circuit's. The 15 CPU minutes left
under the limit are the margin for such spread. The last run, on commit 536300b (a simpler
bisection helper for ``make clock-high`` and the stretch row on the open items since
df2b240), took 54.2 minutes and 192 CPU minutes (187.5 user, 4.2 system), with the same
figures, verdicts and caught faults. Its bench counts were march 70.8, access 29.8,
sense_margin 22.0 by ngspice and 29.5 by its own count, array_march 14.2, model 6.8 and
faults 22.1 CPU minutes, which again shows the run-to-run spread.

The CPU minutes of each bench below are the sums of ngspice's own elapsed times over its
runs (one thread each), from the run logs, and for the model bench its own count of its
children's CPU time (cpu_s). The sense_margin bench's own count is 34.2 minutes in the
df2b240 run, 8.6 more than its ngspice time: that is its 300 Python start-ups, the one
cost in CI that no circuit needs. The snm runs print no elapsed time; their figure for
df2b240 is the time from each deck's writing to its post-processing log, summed, and the
7601b21 column counted write_margin alone. The rest of the CPU time is signoff's own work,
extraction, DRC and LVS, and the tests.

.. list-table:: CPU time per bench in the CI runs against the plan's budget
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes, 7601b21
     - CPU minutes, df2b240
     - Plan
   * - march
     - 10
     - 69.4
     - 71.3
     - 130 (with the address check)
   * - access
     - 20
     - 26.7
     - 27.5
     - 30
   * - sense_margin (slice and offset decks)
     - 300
     - 25.2
     - 25.6 (34.2 with Python)
     - 25
   * - array_march (array configuration)
     - 4
     - 20.6
     - 14.2
     - 15
   * - model (slices, margins, macro, Icarus)
     - 2
     - 7.7
     - 8.8
     - none
   * - address (32 preset words read back)
     - 1
     - 7.3
     - 8.6
     - in the march
   * - energy, leakage
     - 2
     - 4.7
     - 5.8
     - 8
   * - snm, write_margin
     - 600
     - 2.6 (write_margin)
     - 5.6 (2.8 each)
     - 3
   * - faults: sae_r_held_low, sae_r_wrong_block (one march each), sae_r_pullup_length
       (two model runs), cell_pullup_size (write_margin's 300 samples), wl_strap_contact (LVS)
     - 5 faults
     - 23
     - 26.7 (7.5, 8.1, 8.2, 2.9, 0)
     - 5

A macro run costs about 40 s before its first time point (14 s to expand its 3,070 sky130
MOSFETs into their binned models, the rest in the operating point with the start-up file)
and 7 to 13 s a clock cycle after that. The levers that brought CI from 613 to 158 CPU
minutes in the second stage were, in order of their effect: KLU with the extracted array (the default solver
spent more time factoring the 8,000 coupling capacitors than loading devices), presets in
place of writes where only reads are measured (access from 10 cycles to 4, energy from 16 to
11, the address check from 65 to 33), the step limit given in .tran, the lean sense_margin
slice with the memoryless offset search, one .ic node a latch, and device bypass. On a
2-core machine signoff runs two jobs at once, so the 205 CPU minutes should take about 105
minutes there, within the 120 that CI gets but without much to spare; no 2-core machine was
timed.

Cost of the march, access and sense_margin benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We looked for cheaper runs of the three costliest benches without dropping a row, a corner, a
temperature or a checked bit. Every run below is ``signoff sim`` on a copy of commit 36fb173
with ``.options acct`` added to the deck (macro with the extracted array, mismatch off, one
thread a run), made while other simulations shared the machine. Identical runs spread by
about 10% in CPU time there (an access run at tt took 68 and 76 s with the same 655 time
points), so time points and Newton iterations are given next to the seconds. A macro run
simulates 3,235 MOSFETs in the macro and 88 in the bench's buf_2 drivers and loads.

The march keeps its clock period. In a low-voltage access run at tt, -40 C each 20 ns cycle
took about 155 accepted time points, and only about 17 of them fall in the last 4 ns of the
two clock phases, where nothing moves. A shorter clock low could save a tenth at most, and
the datasheet states the bench's clock high (5 ns and 10 ns) as the shortest write high time
that was run, so the high phase cannot shrink either. The march rows name no temperature, so
each corner already runs once in each mode.

Every rejected time point is a truncation-error rejection: with itl4 raised from 10 to 40 an
access run took exactly the same 655 points and 3,244 iterations. That leaves the step
control, and the march now runs with a truncation-error tolerance of 10 (``.options
trtol=10``, ngspice's default is 7). In the table the march's access is CLK's source edge to
DOUT0 at half swing on the 14 counted reads that toggle DOUT0 (a measure added to the copies
only).

.. list-table:: March runs with three step controls (signoff sim, macro with the extracted array)
   :header-rows: 1

   * - Corner, mode
     - Step control
     - Bits
     - Time points (rejected)
     - Iterations
     - CPU s
     - DOUT0 against the default
   * - tt, fast
     - gear, trtol 7 (before)
     - 128
     - 6,162 (1,550)
     - 29,262
     - 403
     -
   * - tt, low-voltage
     - gear, trtol 7 (before)
     - 128
     - 6,054 (1,458)
     - 29,477
     - 422
     -
   * - ss, low-voltage
     - gear, trtol 7 (before)
     - 128
     - 6,734 (1,803)
     - 33,675
     - 427
     - 7.13 to 7.29 ns
   * - ff, fast
     - gear, trtol 7 (before)
     - 128
     - 5,876 (1,487)
     - 27,706
     - 463
     -
   * - tt, fast
     - gear, trtol 10 (now)
     - 128
     - 4,896 (1,062)
     - 25,103
     - 373
     -
   * - tt, low-voltage
     - gear, trtol 10 (now)
     - 128
     - 5,083 (1,186)
     - 26,313
     - 385
     -
   * - ss, fast
     - gear, trtol 7 (before)
     - 128
     - 6,441 (1,719)
     - 31,985
     - 449
     - 4.13 to 4.24 ns
   * - ss, low-voltage
     - gear, trtol 10 (now)
     - 128
     - 5,480 (1,356)
     - 30,282
     - 401
     - -0.4 to +1.4%
   * - ss, fast
     - gear, trtol 10 (now)
     - 128
     - 5,182 (1,257)
     - 27,572
     - 396
     - -0.1 to +1.2%
   * - ff, fast
     - gear, trtol 10 (now)
     - 128
     - 4,676 (991)
     - 23,793
     - 372
     - -0.4 to +0.2%
   * - ff, low-voltage
     - gear, trtol 10 (now)
     - 128
     - 4,689 (991)
     - 23,289
     - 369
     -
   * - ss, low-voltage
     - trap, trtol 20
     - 128
     - 1,711 (50)
     - 13,284
     - 169
     - +0.7 to +19.5%
   * - ff, fast
     - trap, trtol 20
     - 127
     - 1,940 (190)
     - 14,283
     - 207
     -

Trapezoidal steps with a tolerance of 20 halved the march (1,711 to 1,975 time points and 169
to 250 CPU s a run at tt, ss, sf and fs) and read every bit there, but they moved DOUT0 by up
to 19.5% at ss in low-voltage mode and lost bit 0 of word 28 at ff in fast mode, where the
default control reads all 128. So the march stays on gear. With trtol 10 the march takes 16 to
21% fewer time points and 10 to 14% fewer iterations where both controls ran at the same
corner, its measured CPU time fell by 6 to 20% on the shared machine, and DOUT0 stays within
1.4% of the default's times. The trtol 10 runs cover tt, ss, ff and fs in both modes (fs on the
merged tree below, 128 bits in each mode, 5,038 and 5,166 time points, 335 and 347 CPU s);
sf was not run with it. Both ss runs of each control were made again on the merged tree of
commit 2aa5a86, whose cells differ from 36fb173 in comments only, and gave the same time
points, iterations and bits; the ss figures in the table are from those runs (the first ss
runs with trtol 10 took 445 and 425 CPU s).

The access bench keeps ngspice's default control, because its figures are finer than the
march's. On its three runs at tt, -40 C (fast 1.62 V, low-voltage 1.40 and 1.98 V):

.. list-table:: Access runs at tt, -40 C against the default control (signoff sim, macro with the extracted array)
   :header-rows: 1

   * - Step control
     - Time points
     - t_access_ns
     - lwl_skew_abs_ps
     - wl_close_sae_ps
     - unsel_droop_mv
   * - gear, trtol 7 (default)
     - 655, 650, 709
     - 3.18, 5.24, 2.27
     - 22.2, 14.5, 13.8
     - 87.6, 127.1, 48.2
     - 3.34, 2.97, 4.33
   * - gear, trtol 10
     - -21, -14, -18%
     - +0.3, +1.4, +0.4%
     - -4.2, -3.9, -5.1%
     - -11.0, -2.8, -0.5%
     - +2.3, -7.6, -13.1%
   * - trap, trtol 7
     - -38, -36, -35%
     - +4.0, +3.2, +4.6%
     - +35, +78, +33%
     - +11.7, +0.3, +4.8%
     - -0.6, -8.7, -5.1%

Every access row names both temperatures in both modes at every corner, and
access_lv_high_macro adds one run at sf, so the bench's 21 runs all stand. A run spends about
9 s expanding the devices, 18 s in the operating point and 40 s in the transient. Each
operating-point iteration costs about 0.2 s against 13 ms for a transient one, since every
.ic node is visited in every iteration. Most runs converge directly in 86 to 93 iterations,
while the march and the low-voltage run at 1.98 V fall back to gmin stepping (181 and 302
iterations, 38 and 81 s). Going straight to gmin stepping (``noopiter``) raised a converging
run's operating point from 18 to 33 s and cut the 1.98 V run's from 81 to 54 s, and a limit
of 400 direct iterations made the 1.98 V run's operating point slower (143 s), so both were
left out.

A sense_margin sample costs about 6 CPU seconds: the slice deck 4.5 s (2.5 s expanding its
957 devices under mismatch, 0.7 s parsing, 0.75 s operating point, 1.0 s transient), the
offset search 1.2 s (14 transients of 90 devices) and the script's own parsing 0.3 s. A copy
of the netlist without the extracted array took no less time to expand, and the transient
is only a sixth of the sample, so the bench keeps its decks. Its 300 samples are the two
rows' 30 at five corners in two modes.

The two right-block sense-enable faults already aim at short_low, one run at sf. The table
gives each bench's CPU minutes in the CI run on 0188302 and what we expect after this change.
The march's figure scales its transient time by the iteration counts above and was not
measured in a CI run.

.. list-table:: CPU minutes of the three benches in CI, before and after
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes, CI run on 0188302
     - CPU minutes expected now
   * - march
     - 10
     - 83.8
     - about 74 (trtol 10)
   * - access
     - 21
     - 26.0
     - 26.0 (unchanged)
   * - sense_margin
     - 300 samples
     - 26.3
     - 26.3 (unchanged)

Two-core CI run of b980b8a
~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` on a clean clone of b980b8a with an empty HOME, pinned to two cores
(``taskset -c 0,1 /usr/bin/time -v .ci/run``) with nothing else on the machine, exited 0
after 98 minutes 59 seconds and 190 CPU minutes (11,033 s user, 392 s system), within the
100 minutes and 220 CPU minutes allowed, so ci_time left the open items. The margin on the
wall clock is one minute, and the 150 CPU minutes aimed at were not reached. The array
configuration signed off (SIGNOFF PASS), and the sram configuration ended SIGNOFF OPEN with
29 of 30 rows met and read_energy (4.59 pJ) on the open items. All eight planted faults of the
macro were caught. The sram spec check took 78 minutes of wall time and the faults 15.

The CPU minutes of each bench are ngspice's own elapsed times, one thread a run, summed over
the run folders (for the command benches, their own cpu_s where they print it):

.. list-table:: CPU minutes by bench, CI run on b980b8a
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - march
     - 10
     - 56.5
   * - sense_margin
     - 300 samples
     - 27.2
   * - access
     - 21
     - 26.1
   * - model
     - 5 corners, macro at tt in both modes
     - 14.0
   * - address
     - 1
     - 7.3
   * - power_up_idle
     - 1
     - 4.5
   * - clock_hold
     - 2
     - 2.9
   * - energy, leakage
     - 1 each
     - 4.5
   * - short_low
     - 1
     - 2.2
   * - write_margin, lv_high, write_pulse
     - 300 samples, and one command run a corner
     - 4.0
   * - faults: sae_r_pullup_length (model bench)
     - 1 copy
     - 10.7
   * - faults: the other seven
     - 7 copies
     - 12.4

The snm and retention benches print no time of their own and are not in the table. The rest
of the 190 minutes is those two, the netlisting, the array's DRC, LVS and extraction, the
pytest tests and the Python around the runs. The march cost 56.5 CPU minutes here against
67 in a make check of ba7eacd with four jobs beside other simulations, which shows again how
much a shared machine adds (A CI run slowed by simulations beside it).

Two-core CI run of 099e811
~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` on a clean clone of 099e811 with an empty HOME, pinned to two cores
(``taskset -c 0,1 /usr/bin/time -v .ci/run``) with nothing else on the machine, exited 0
after 108 minutes 52 seconds and 212 CPU minutes (12,305 s user, 410 s system), within the
220 CPU minutes but over the 100 minutes allowed, so ci_time is on the open items again. The
array configuration signed off (SIGNOFF PASS, 7 minutes), and the sram configuration ended
SIGNOFF OPEN with 30 of 31 rows met and read_energy (4.59 pJ) on the open items, after
89.5 minutes of spec and 12.0 minutes of faults. All eight planted faults of the macro were
caught, and flop_inputs_model read 0 bits at ff.

.. list-table:: CPU minutes by bench, CI runs on b980b8a and 099e811 (ngspice's elapsed time summed over the run folders; the command benches by their own cpu_s)
   :header-rows: 1

   * - Bench
     - b980b8a
     - 099e811
   * - march (10 runs)
     - 56.5
     - 60.8
   * - access (21 runs)
     - 26.1
     - 34.5
   * - sense_margin (300 samples)
     - 27.2
     - 26.6
   * - model
     - 14.0
     - 16.1
   * - address
     - 7.3
     - 8.6
   * - clock_hold, power_up_idle, energy, leakage, short_low
     - 14.1
     - 17.8
   * - flop_inputs (1 run, its own wall time)
     - 
     - 3.0
   * - faults (8 copies)
     - 23.1
     - 22.1

The benches that did not change took 19 CPU minutes more than on b980b8a. The same run decks,
taken from this CI run's folders and run again alone on core 0, were faster by up to a third:
access at tt, 85 C, fast mode 93.8 s against 111.5 s in CI, and at fs, -40 C, low-voltage mode
87.8 s against 133.8 s, while access at tt, -40 C, fast mode took 63.1 s in CI, 67 s alone
and 70 and 74 s as a pair on cores 0 and 1. So a macro run's time follows what runs beside
it on the machine's shared memory as much as its own deck. flop_inputs added 3.0 CPU minutes,
about 1.5 minutes of wall time.

.. list-table:: Attempts on ci_time
   :header-rows: 1

   * - Attempt
     - Result
   * - 1. The fault that reruns the model bench (sae_r_pullup_length, 10.7 CPU minutes in one
       fault run) listed first, since signoff runs the faults two at a time in the order
       listed and each fault's runs one after another (092196b).
     - Faults 12.0 minutes of wall time for 22.1 CPU minutes, against 15 minutes for 23.1 on
       b980b8a.

At 194% of two cores the run is bound by its CPU minutes, so the wall time cannot fall below
about 106 minutes, and 100 minutes needs about 18 CPU minutes fewer. The access bench runs the
21 corner, mode and temperature points that the locked rows name, each an operating point and
three reads (about 15 s and 44 s of a 67 s run alone, 652 time points), and no step-control
change was taken there, since its figures are the specification's access times (Cost of the
march, access and sense_margin benches).

Sense margin
------------

The sense_margin bench is a command bench (``benches/sense_margin.py``) that runs two decks
on the same mismatch sample and prints offset_over_split, offset_mv and split_mv. The slice
gives the split at sense enable of one read, and the amplifier deck gives the offset of one
sense amplifier. Both draw the same mismatch, since the seed is the run's.

The slice (``benches/sense_margin_slice.sp``) reads word 30 (row 15, left block) in fast or
low-voltage mode. It starts in the second half of a cycle that read word 1 (row 0, right
block): the flip-flops are preset to word 1 with CE set, the clock is low and GWL0 is high,
so every row address bit and the block change at the measured edge. The slice checks that
the preset took (GWL0 and A0_Q high before the edge) and that DOUT reads 1 at 0.45 of a
period after the edge. Otherwise the figure is void, as it is when the split is not
positive. It holds about 790 MOSFETs and the amplifier deck 90.

.. list-table:: Contents of the slice
   :header-rows: 1

   * - Block
     - In the slice
     - Cut, and what stands for it
   * - control
     - whole cell
     -
   * - replica
     - whole cell
     -
   * - flip-flops
     - CE, A0 to A4
     - WE (the pin's driver stands for its output, its clock input is a gate load on GCLK_A); the 8 DIN flip-flops are a gate load on GCLK_D
   * - row decoder
     - whole cell
     - the GWL wires and LWL drivers of rows 1 to 14
   * - LWL drivers
     - rows 0 and 15 of both blocks
     - rows 1 to 14 of each block are gate loads on BSEL_L and BSEL_R
   * - column 0, left block
     - 16 cells, precharge, write driver, sense amplifier, DOUT latch
     - the right block's amplifier outputs idle high at the latch
   * - columns 1 to 7, and the right block's columns
     -
     - gate loads on the LWLs of rows 0 and 15, SAE, PRE_N and WEN of both blocks

A gate load is one kit device for each gate of the cut cell on that net, as wide as all the
copies together, with drain and source on the rail it works from. It is generated from the
cell's own netlist, so it follows a change of size. Wire loads are those of the macro.

The amplifier deck (``benches/sense_margin_offset.sp``) holds one sense amplifier, its DOUT
latch with the output load, and SAE loaded by the gates of seven more amplifiers. Each
bitline is driven through 3 kOhm onto 25 fF, so it floats under the kickback of the input
pair during a decision, at a common mode 100 mV below VDD. SAE comes from a kit buf_16
through a series resistor, which the search first sets by secant steps so that SAE rises
(10 to 90%) in the slice's own time (within 2% in the runs below). The offset is then
found by bisection between -80.5 and +79.5 mV, a decision at each end and eight
bisections, a step of 0.625 mV. The window's ends are off the grid of zero so that no
decision sits exactly on the balance point of a symmetric amplifier. Each decision is a
fresh transient from the DC operating point with SAE low, and it counts only when OUT_N and
OUTB_N are half a supply apart at its end (see Undecided amplifier read as a decision). The
offset is the middle of the closest pair of inputs that read 0 and 1. The figure is void
when the offset lies outside the window, when the decisions disagree or when one never
resolves.

Known answer
~~~~~~~~~~~~

With mismatch off the amplifier deck must read its offset within half a step (0.31 mV) of
zero. signoff runs a bench without mismatch when the row's samples are left out, and the
slice prints ``mismatch``, the product of MC_MM_SWITCH and mismatch_factor that the header
set (1 with samples, 0 without). The runs were
``signoff sim signoff/sram.toml sense_margin --corner tt,ss --samples 0 -j 2 --at lvmode=0 --at vdd=1.62``
and the same with ``--at lvmode=1 --at vdd=1.4`` (schematic).

.. list-table:: Known-answer runs, mismatch off (schematic)
   :header-rows: 1

   * - Corner
     - Mode, supply
     - offset_mv
     - SAE rise, slice / amplifier deck (ps)
   * - tt, 27 C
     - fast, 1.62 V
     - -0.19
     - 154 / 155
   * - ss, -40 C
     - fast, 1.62 V
     - -0.19
     - 176 / 177
   * - tt, 27 C
     - low-voltage, 1.40 V
     - -0.19
     - 209 / 208
   * - ss, -40 C
     - low-voltage, 1.40 V
     - -0.19
     - 276 / 279

With mismatch, 30 samples at tt (``signoff sim signoff/sram.toml sense_margin --corner tt
--samples 30 -j 2``, schematic) gave the figures below, and a second draw of 30 in fast mode
(``--seed 2 --at lvmode=0 --at vdd=1.62``) gave a mean of -0.58 mV and a sigma of 8.1 mV.
Over the 60 samples of fast mode the mean is -1.1 mV with a standard error of 0.9 mV, and
the sigma 7.1 mV, against 8.3 mV at 1.8 V and 7.7 mV at 1.40 V in the amplifier's block
bench. A sigma from 30 samples is uncertain by about 13%.

.. list-table:: Offset and split over 30 samples at tt (schematic)
   :header-rows: 1

   * - Mode, supply
     - offset_mv mean
     - offset_mv sigma
     - split_mv mean
     - split_mv sigma
     - offset_over_split sigma
   * - fast, 1.62 V
     - -1.58
     - 5.90
     - 1424
     - 33
     - 0.0042
   * - low-voltage, 1.40 V
     - -1.48
     - 5.61
     - 1444
     - 4.6
     - 0.0039

Two samples at each of the five corners in both modes (``--samples 2``) all read the right
bit, resolved every decision and found the offset inside the window.

Slice against the macro
~~~~~~~~~~~~~~~~~~~~~~~

With mismatch off, the slice's split must lie within 10% of the macro's split_mv from the
access bench (CI run, schematic, see Timing and CPU time). The runs add ``--at temp=-40``
or ``--at temp=85`` to the known-answer commands.

.. list-table:: Split at sense enable, slice against macro, mismatch off (schematic)
   :header-rows: 1

   * - Corner
     - Mode, supply
     - Temp (C)
     - Slice (mV)
     - Macro (mV)
     - Difference
   * - tt
     - fast, 1.62 V
     - -40
     - 1563
     - 1555
     - +0.5%
   * - tt
     - low-voltage, 1.40 V
     - -40
     - 1442
     - 1427
     - +1.0%
   * - ss
     - fast, 1.62 V
     - -40
     - 1526
     - 1544
     - -1.2%
   * - ss
     - low-voltage, 1.40 V
     - -40
     - 1443
     - 1439
     - +0.3%
   * - tt
     - fast, 1.62 V
     - 85
     - 1331
     - 1372
     - -3.0%
   * - tt
     - low-voltage, 1.40 V
     - 85
     - 1419
     - 1410
     - +0.7%
   * - ss
     - fast, 1.62 V
     - 85
     - 1287
     - 1313
     - -2.0%
   * - ss
     - low-voltage, 1.40 V
     - 85
     - 1430
     - 1416
     - +1.0%

The split is sensitive to the time from LWL to SAE, since the bitline falls about 4.6 mV/ps
at tt. A first cut of the slice held only the control's and the decoder's stages that drive
its nets, with the control's lwl_driver copies as gate loads. That saved about 100 devices
(0.5 s a sample) but cut the cells' netlists apart inside the bench, where a later change to
the control could silently leave a stage out, so the slice now takes both cells whole. The
table above comes from that first cut. With the whole cells the same runs, mismatch off, gave
1508, 1492, 1305 and 1253 mV in fast mode (tt -40 C, ss -40 C, tt 85 C, ss 85 C) and 1440,
1447, 1429 and 1427 mV in low-voltage mode, from 3.4% to 4.9% below the macro in fast mode
and from 0.5% to 1.3% above it in low-voltage mode.

Slice against the extracted macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slice now takes the wire capacitance of its array nets (the column's bitlines, the LWLs
and GWLs of rows 0 and 15, BSEL) from the extracted array that signoff supplies, summing every
capacitor on each net, and refuses an array without them. With mismatch off and the final
cells, its split against the extracted macro's split_mv from the CI run:

.. list-table:: Slice split against the extracted macro, mismatch off (mV)
   :header-rows: 1

   * - Corner, temp
     - Fast, 1.62 V: slice
     - macro
     - Low-voltage, 1.40 V: slice
     - macro
   * - tt, -40 C
     - 1145
     - 1212 (-5.6%)
     - 1411
     - 1410 (+0.1%)
   * - tt, 85 C
     - 1003
     - 1063 (-5.6%)
     - 1362
     - 1353 (+0.6%)
   * - ss, -40 C
     - 1233
     - 1322 (-6.7%)
     - 1416
     - 1405 (+0.8%)
   * - ss, 85 C
     - 1022
     - 1080 (-5.4%)
     - 1387
     - 1380 (+0.5%)

All lie within the 10% that the slice must keep. The slice reads low in fast mode, so its
sense margin errs on the safe side.

After the fourth stage (replica keeper, second replica word line, SAE behind the block
select's fall, the replica's load matched to the drawn LWL) sense enable fires after the word
line has closed, and the low bitline has reached ground by then in both modes. The same
comparison, the slice with mismatch off (``signoff sim signoff/sram.toml sense_margin
--samples 0``) against the macro's split_mv from the access runs of the final replica load
(attempt F under Replica word line lighter than the drawn LWL):

.. list-table:: Slice split against the extracted macro after the fourth stage, mismatch off (mV)
   :header-rows: 1

   * - Corner, temp
     - Fast, 1.62 V: slice
     - macro
     - Low-voltage, 1.40 V: slice
     - macro
   * - tt, -40 C
     - 1649
     - 1647 (+0.1%)
     - 1430
     - 1430 (0.0%)
   * - tt, 85 C
     - 1621
     - 1619 (+0.1%)
     - 1428
     - 1427 (+0.1%)
   * - ss, -40 C
     - 1651
     - 1652 (-0.1%)
     - 1429
     - 1429 (0.0%)
   * - ss, 85 C
     - 1622
     - 1626 (-0.2%)
     - 1431
     - 1427 (+0.3%)

With the bitlines at full swing the two agree within 0.3%.

CPU time
~~~~~~~~

A sample runs two ngspice processes on one thread each. The figures below are user plus
system time from ``/usr/bin/time`` and from the bench's own count of its children (cpu_s),
taken while other jobs kept the 8-core machine at a load of 6 to 9, so they are high by
an unknown share.

.. list-table:: CPU time of one sample (schematic, loaded machine)
   :header-rows: 1

   * - Corner, mode
     - Both decks (s)
     - With signoff's own work (s)
   * - tt, fast, 1.62 V
     - 4.9 and 6.2
     - 6.1
   * - ss, low-voltage, 1.40 V
     - 6.3 and 7.2
     - 7.4
   * - ff, fast, 1.62 V
     - 5.9 and 6.0
     - 6.5

The 60 samples of the tt run above took 297 CPU seconds in all with signoff's own work,
4.9 s a sample, at a load of 5 to 7 (the bench's own count gave 4.7 and 4.9 s on average in
fast and low-voltage mode). An earlier run of the same slice at a load of 7 to 9 took 361,
6.0 s a sample. So the 300 samples of the two rows project to 25 to 30 CPU minutes against
the 25 of the plan. In one
run at ss, 1.62 V with mismatch off, at a load of 6, the slice took 3.7 s: 1.8 s to read the
models and expand its 682 MOSFETs (first cut) (each sky130 MOSFET expands into its own set of binned
models) and 1.9 s for 174 time points and 769 Newton iterations. The amplifier deck took
1.0 to 1.4 s for 90 MOSFETs, four short transients for the SAE edge and nine decisions. The
old bench took about 60 s a sample. What remains is mostly the devices that the slice must hold: the control (166
MOSFETs once its load copies are gates), the six flip-flops (144), the column (96 in its
cells) and the replica (70).

Real-number model
-----------------

The model (model/sram32x8.sv) is a behavioural SystemVerilog module with the macro's pins
and a real VDD input. Its figures are parameters, and the command bench ``model``
(benches/model.py) fills them from transistor runs at the corner it runs at. The slice and
the cell margins run afresh every time. The macro runs in CI at tt only, where the rows
compare the model with it, so at the other corners, and for the other mode at tt, the bench
reads the macro's figures back from model/sram32x8_corners.svh, which ``make model-params``
generates with the macro at every corner and mode (MODEL_MACRO=every). The bench makes up to
five kinds of simulation, all through signoff's header and netlist:

.. list-table:: What the model bench simulates
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - timing slice
     - the sense_margin row slice (whole control, replica, decoder and flip-flops, one column
       of the left block with its amplifier and DOUT latch, array wire loads from the
       extracted array), reads of 1 and of 0, both modes, at each mode's lowest supply and at
       the corner's
     - T_ACCESS_*_LOW_NS and T_ACCESS_*_HIGH_NS, the slower of the two reads
   * - clock high search (with the macro only)
     - the same slice with CLK falling early, six bisection steps in the run's mode at the
       corner's supply, on the slower read
     - the centre of the macro's clock high ladder
   * - cell margins
     - 20 read butterflies and 20 write trips, each its own mismatch draw with the run's
       fixed seed, at 1.62 V and 1.40 V
     - P_READ_FAIL_* and P_WRITE_FAIL_*, the normal tail below zero margin from the
       samples' mean and sigma
   * - macro (tt in CI, every corner in ``make model-params``)
     - sram32x8 with the extracted array at the run's corner and mode: reads of word 31 after
       0 and 0 after 31, five reads with shorter clock high times (the ladder), then a write
       that flips every cell of word 31 and a read that checks it (benches/model_macro.sp)
     - the transistors' access time, the shortest read clock high time, and the read and
       write energy of the run's mode
   * - macro at 1.98 V (tt only)
     - the access deck at the top supply
     - the transistors' access time there, for model_vdd_high

The access time is the model's one main figure. Between the two characterised supplies of a
mode it is a straight line, and below the mode's lowest supply the model reads X. Then
Icarus runs model/tb_sram32x8.sv (distinct data written to all 32 words and read back, then
the complement, in both modes, and the supply and failure checks) and model/tb_reset.sv (no
unknown output from the end of the first read on). access_error_pct is the distance of the
model's access time, as measured in the Icarus run, from the macro's t_access_ns, in percent
of the latter.

Every clock high time and energy of a set comes from a macro run at the set's corner and mode:
the read clock high time from the ladder (the bench's own clock high where every rung lost its
read) and the energies from the same run. A set whose committed figures are missing, or were
made at another supply, keeps the bench's own clock high (5 and 10 ns) and no energy, so the
model reports its energy as unknown. The shortest clock low is one parameter of the model a
mode (0.4 ns fast and 0.6 ns low-voltage at the pin, the datasheet's minimums from the
clock-low search), for reads and writes, and so is the input set-up time, with the same
values from ``make input-window``. The model gives X wherever no run backs the case, as the
datasheet lists. The flop_inputs bench replays the pin waveforms of a macro run on the model
(model/tb_replay.sv) with the committed set of the run's corner, so that the two see the same
stimulus. The lowest supply that keeps the words is 1.40 V, the lowest
that a macro run held (the power-up and idle bench), and not the cell's retention voltage,
since no run took the periphery below 1.40 V and back.

The committed sets hold figures of the circuit they were made on (their file names the
commit), and CI does not make them again. A change to the circuit therefore needs ``make
model-params`` again before the model's clock high times and energies away from tt are
the circuit's. The slice's access times and the cell margins follow the circuit in every
CI run.

``signoff sim signoff/sram.toml model --corner tt -j 1`` on commit 80c2559 (schematic blocks,
extracted array) read the figures below.

.. list-table:: Model bench at tt, 1.8 V, 27 C
   :header-rows: 1

   * - Figure
     - Fast mode
     - Low-voltage mode
   * - slice access at the mode's lowest supply (ns)
     - 3.163 (1.62 V)
     - 4.822 (1.40 V)
   * - slice access at 1.8 V (ns), the model's
     - 2.593
     - 2.780
   * - macro access at 1.8 V (ns)
     - 2.577
     - 2.762
   * - access_error_pct
     - 0.62
     - 0.67
   * - model and macro access at 1.98 V (ns)
     - 2.221 and 2.219
     - 2.383 and 2.375
   * - access_error_high_pct
     - 0.10
     - 0.36
   * - shortest read clock high time at 1.8 V (ns), and the longest rung that lost a read
     - 1.20 (1.01)
     - 1.50 (1.27)
   * - read energy, write energy at 1.8 V (pJ)
     - 4.75, 2.12
     - 4.63, 2.12
   * - read SNM mean and sigma at the mode's lowest supply (mV)
     - 389, 11.0
     - 329, 11.1
   * - write trip mean and sigma (mV)
     - 608, 18.9
     - 498, 18.5

The cell-fail probabilities come out below 1e-150, since the means lie 27 sigmas or more
above zero at tt. They are figures of a normal tail far beyond what 20 samples can show, and
they say only that no cell of this corner is expected to fail.

The slice reads the left block only, so the model takes the right block's timing to be the
left block's. The planted fault tests/faults/sae_r_pullup_length.patch breaks exactly that:
the right block's SAE pull-up is typed 1.5 um long instead of 0.15 um. The macro's worst read
moves from 2.58 to 3.38 ns in fast mode and from 2.76 to 4.20 ns in low-voltage mode, while the
model keeps 2.59 and 2.78 ns, so access_error_pct reads 23.2% and 33.8% and model_agreement
fails (tests/faults/run_broken.sh, tt, both modes, on 80c2559). Every rung of the clock high
ladder loses its read under this fault, so the model's read high time becomes the bench's own
(5 and 10 ns), and the march still reads all 32 words (see Design failures, A planted fault
that stopped the model bench).

Array layout
------------

The array and its LWL drivers are drawn, and the failures met on the way (implant spacing
and via enclosure in the tap rows, a BSEL label off its metal, and an array bench that was
too slow and then read too early) are kept with their figures in the document Array
layout, section Failures met.

The macro benches simulate the array through its layout key in signoff/sram.toml. This was
checked once in a run's deck (access, tt, 1.40 V, -40 C): the cells file that ngspice read
holds the array as extracted by Magic (1,728 devices, 7,953 capacitors, storage nets named
xc_l0_0_q), and the bench's presets, which name only those flat nets, were read back. The
extracted wire capacitance of a bitline (7.0 fF), an LWL (15.8 fF) and a GWL (17.6 fF)
against the schematic's estimates (4.5, 4.5 and 10 fF) is in the document Array layout,
section Results. The array schematic carries no wire capacitors since it was drawn.
