Design review
=============

The plan of the macro was reviewed before design work by readers who had only the
requirements and the plan. Each finding below came with a worked failing case. The table
keeps the case, its severity, the fix taken into the design, the test or run that covers it,
and what the design shows now. Cases 11 to 15 come from the review of the first cut and of
the second-stage plan, cases 16 to 25 from the review of the finished specification after the
third stage (netlists read, block decks and macro runs with the extracted array), cases 26
to 28 from a second reading of the first plan, and cases 29 to 35 from the review of the
fourth stage (netlists, model and scripts read and run, and macro runs with the extracted
array at every corner).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The replica word line skipped the decoder and BSEL hung on the A0 flip-flop, so at
       ss, -40 C the real LWL could lag RWL by up to 0.75 ns and the split collapsed on
       block switches.
     - blocker
     - GWL is a static decode. BSEL_L and BSEL_R are timed pulses that rise after a dummy
       decoder path, and RWL comes from the same pulse through a copy of lwl_driver with a
       matched load (ACC).
     - access bench: lwl_skew_ps and split_mv on reads that change the row and the block,
       both modes, at every corner.
     - Met at every corner in both modes, both temperatures (access bench, CI run on 0188302,
       macro with the extracted array): the far LWL lies within 25 ps of RWL at tt and ss
       (rows lwl_skew_fast and lwl_skew_lv), and the split at SAE is 1.42 to 1.96 V.
   * - 2
     - The LWL closed five gates after the detector, so the split came from gate delays and
       LVMODE moved sense enable by tens of ps only.
     - major
     - The access pulse ends at the detector and closes the LWL within two gates. RBL is
       loaded beyond a real bitline, and low-voltage mode uses one tap against eight (two against 14 in the first cut).
     - access bench: t_sae_ns and bl_min_v per mode. SAE delay after RWL at least 1.5
       times longer in low-voltage mode.
     - Not met in full. The LWL closes two gates after the detector, and low-voltage mode
       (one tap against eight) delays SAE after RWL by 1.37 times at tt and 1.39 times at ss,
       both at 1.62 V (timing_unit bench outside CI, 0.68 against 0.93 ns and 0.86 against
       1.19 ns). SAE now also waits for the block select to fall, a fixed delay in both modes
       that dilutes the ratio. The split is near full swing in both modes because a 16-cell
       bitline falls faster than any gate path (design notes), so the smaller ratio costs no
       read, and low-voltage access stays far inside its limit.
   * - 3
     - Read energy summed to 2.1 to 2.8 pJ with every flip-flop clocked, WLEN into 16
       NAND3 inputs and near full-swing bitlines.
     - blocker
     - Clock gates on the address and data flip-flops, static GWL, budget rebuilt per node.
     - read_energy row, and one run outside CI with each block group on its own supply.
     - Open. read_energy came from 5.02 to 3.62 pJ at tt on the schematic array in three
       attempts, against 2 pJ, and reads 4.16 pJ with the extracted array in the CI run on
       0188302. The per-group runs and what remains are in the design notes. Listed in
       signoff/pending.
   * - 4
     - Reading words 2r and 2r+1 back to back, which hold the same byte, let 9 of 16 reads
       pass without working, and a dead right block still scored 128.
     - major
     - Every read expects the complement of the read before, with one complement read
       first.
     - march bench (function_tt, checkerboard_fast, checkerboard_lv). A planted fault that
       holds SAE_R low must bring function_tt to 64 bits or fewer.
     - The right block's checkerboard is shifted by a row and each phase reads words 0, 1, 28, 29, 2, 3, 30, 31, so every right read follows a left read of the complement (the first order, left, left, right, right, let a dead right block score 96). sae_r_held_low (SAE_R held low) then reads 64 bits at tt, and the clean march 128 (extracted array). sae_r_held_low and sae_r_wrong_block (right-block read qualifier on A0_QN) are [[fault]] entries of CI on function_tt, and both read 64 bits in the CI runs on 7601b21, df2b240 and 0188302. The counts of both orders are worked out bit by bit in the design notes (Broken copies).
   * - 5
     - With no initial state, ngspice's operating point leaves every cell and latch at its
       trip point, giving about 35 pJ a read and mA of standby current.
     - major
     - cells/sram32x8.ic, typed out with the array, sets every cell, flip-flop, output
       latch and clock-gate latch. The energy bench checks the idle current before the
       first read and the leakage bench writes a pattern first.
     - energy bench voids its figure above 10 uA of idle current. One run with and one
       without the start-up file, outside CI.
     - Idle current before the first read is 0.0995 uA at tt (CI run). A run without the start-up file, outside CI, gave the same 0.0995 uA and 5.02 pJ: here ngspice's operating point settled every latch, so the file guards a case that did not occur in this run. It stays, since that is not guaranteed.
   * - 6
     - The replica shared a block's PRE_N, so on accesses to the other block its precharge
       fought the tap cells and RBL_DONE could fail to fire.
     - blocker
     - The control drives PRE_N_REP, released on every access.
     - march reads both blocks; access reads both blocks in both modes.
     - The march reads both blocks at every corner in both modes, and the access bench reads both blocks at every corner in both modes (CI run).
   * - 7
     - The offset budget left out the kit's mismatch size factor: a 1 x 0.3 um input pair
       gives about 18 mV of offset sigma with its latch.
     - major
     - Input pair 2 x 0.5 um and latch nfets of at least 1 x 0.3 um (now 3 x 0.5 um), offset
       sigma target 9 mV.
     - sense_margin_fast and sense_margin_lv rows.
     - Offset sigma 8.3 mV at tt, 1.8 V and 7.7 mV at tt, 1.40 V over 30 samples (sa_offset block bench) with a 2.4/0.5 input pair and 6/0.3 latch nfets. With the full-swing split, the sigma of offset over split is at most 0.0055 at every corner in both modes (sense_margin rows, 30 samples, CI run on 0188302), where the row allows 0.2.
   * - 8
     - Cell margins were budgeted at typical. A minimum access device moves 112 mV at a skew
       corner, and write margin at fs, -40 C, 1.40 V came to about 80 mV at mean minus
       3 sigma.
     - major
     - Access device 0.42 x 0.3 um, pull-down 0.84 x 0.15 um, long pull-up 0.42 x 0.3 um.
       Corners are set so that sf is hot and fs is cold.
     - snm and write_margin benches at all five corners, both temperatures, 30 samples.
     - Met. Worst read SNM mean - 3 sigma 240 mV (sf, -40 C) and worst write margin 342 mV (fs, 85 C) at 1.40 V, 30 samples, every corner and both temperatures (design notes).
   * - 9
     - A sense_margin bench of one bare column measured a split about 20 times the macro's at
       ss, -40 C, 1.40 V.
     - major
     - The bench is a row slice with the real control, replica, flip-flops, decoder, full
       BSEL and SAE loads, and its measured read changes row and block.
     - With mismatch off, the slice's split within 10% of the access bench's split_mv at tt
       and ss.
     - Met. With mismatch off the slice's split lies within 0.3% of the extracted macro's
       split_mv at tt and ss, -40 and 85 C, in both modes (1649 against 1647 mV at tt,
       1.62 V, -40 C, 1431 against 1427 mV at ss, 1.40 V, 85 C; design notes, Slice against
       the extracted macro).
   * - 10
     - CI came to 250 to 600 CPU minutes, mostly the 1.40 V march and a bisection offset
       search per sense sample.
     - major
     - Offset found in one transient of repeated strobes on a ramp, explicit steps and
       breakpoints, a 20 ns low-voltage clock, CI budget kept per bench.
     - One 1.40 V march at ss and one sense sample timed; a whole CI run timed.
     - Superseded by case 11: the strobed ramp kept memory of its last decision and is gone,
       and the step limit that the decks set never took effect (design notes).
   * - 11
     - CI cost 613 CPU minutes, over 5 hours on a 2-core machine against 120 minutes.
     - blocker
     - Words under test preset by .ic where only reads are measured (access, energy,
       address), one .ic node a latch, the step limit given in .tran, device bypass, KLU for
       the extracted array, a lean sense_margin slice with the offset found on the
       amplifier alone, and half the cores for signoff.
     - Whole .ci/run on a clean clone under ``time``, figure and per-bench table in the
       design notes.
     - Met until the fourth stage, not met now. The whole .ci/run on a clean clone took 156
       to 158 CPU minutes in the second stage and 192 to 205 CPU minutes on 8 cores in the
       third (132 CPU minutes and 70 minutes on two cores). On 0188302, pinned to two cores,
       it took 237 CPU minutes and 119 minutes against 220 and 100 (design notes, Timing and
       CI time; open item ci_time).
   * - 12
     - On the extracted array the cells' storage nodes are flat nets (xc_L0_0_q), so a preset
       written with schematic names reaches no node and a bench reads whatever the cells
       settled to.
     - major
     - The start-up file and the bench presets name the cells as in the extracted array
       (cells/gen_array.py, EXTRACTED). Every bench that relies on a preset reads the preset
       words back and gives no figure otherwise.
     - One extracted access run and one energy run with a wrong preset, outside CI.
     - Met. On the extracted array at tt, access (1.40 V, -40 C) and energy gave no figure
       both with one preset bit wrong and with every preset in the schematic's names, and
       the same runs with the right presets read back and gave their figures (design notes,
       Broken copies).
   * - 13
     - The array-alone row cannot use buf_2 drivers on the bitlines, and under a layout fault
       only labelled nets are reachable, so a bench that presets or probes inner nodes
       crashes, which is no catch.
     - major
     - The array bench drives the bitlines through the project's precharge and write
       drivers, opens both blocks of a row together, writes every cell before reading, and
       reads the bitline difference 2 ns after BSEL, through the ports only. The layout fault
       is aimed at LVS.
     - checkerboard_array at sf and fs, both temperature ends; the layout fault caught by
       LVS.
     - Met: 512 of 512 bits at sf and fs, -40 and 85 C, DRC without errors and an LVS match
       (``signoff run signoff/array.toml``, SIGNOFF PASS), and the planted layout fault
       (the word-line strap contact left out) fails LVS.
   * - 14
     - The sense_margin slice kept schematic bitlines with estimated wire loads after the
       array was drawn, so its split could stay above the extracted macro's.
     - major
     - The slice takes the wire capacitance of its array nets (bitlines, LWLs, GWLs, BSEL)
       from the extracted array that signoff supplies, and refuses an array without them.
     - With mismatch off, the slice's split against the extracted macro's split_mv at tt.
     - Met: with mismatch off the slice's split lies within 0.3% of the extracted macro's in
       both modes at tt and ss, -40 and 85 C, on the circuit after the fourth stage (5.4% to
       6.7% below it in fast mode before; design notes, Slice against the extracted macro).
   * - 15
     - The read bitline swings fully, the amplifier and its SAE load take 1.5 of the 5.0 pJ
       of a read, and LVMODE only adds delay.
     - major
     - Read energy attempts start from the amplifier, SAE load and replica timing. The fast
       mode is run at 1.40 V to show what LVMODE buys.
     - read_energy row; a fast-mode march and access at 1.40 V at ss and sf, outside CI.
     - Open. Three recorded attempts took read energy from 5.02 to 3.62 pJ on the schematic
       array; the CI run on 0188302 reads 4.16 pJ with the extracted array (listed in
       signoff/pending).
       The fast mode at 1.40 V reads and writes at ss, -40 C and sf, 85 C with a split of 0.9
       to 1.1 V; LVMODE only moves sense enable later (design notes, What LVMODE buys).
   * - 16
     - A read with CLK held high: after the access RBL floats, leaks back up through its off
       precharge and crosses the detector again. Macro, extracted array, ff, 1.98 V, 85 C,
       CLK high for 5 us: BSEL rose again about 1 us after the edge and then about every
       microsecond, SAE dipped to 0.93 V (fast) and 0.38 V (low-voltage), and the supply drew
       43 and 60 uA over the hold. The word line reopened on bitlines that were never
       precharged.
     - blocker
     - A keeper on RBL, an nfet gated by the detector's first stage, holds RBL at ground from
       the detector's trip until ACT falls and the precharge overpowers it (see 23).
     - clock_hold bench, rows clock_hold_rbl, clock_hold_wl, clock_hold_sae and
       clock_hold_dout at ff, 85 C, 1.98 V, both modes; fault keeper_left_out; a 20 us hold
       outside CI (``make clock-hold-long``).
     - Met. In the CI run on 0188302 (macro, extracted array) RBL stays within 0.40 mV of
       ground for the 600 ns hold at ff, 1.98 V, 85 C in both modes, with one LWL and one
       SAE pulse and DOUT held (16 of 16 bits); keeper_left_out fails clock_hold_rbl at
       904 mV. Outside CI a 20 us hold at ff and tt, 85 C gave the same, with 13.1 uA (ff)
       and 1.44 uA (tt) over the hold.
   * - 17
     - In low-voltage mode the seven idle taps, storage side at VDD, pushed RBL up against the
       one active tap. March in low-voltage mode at sf, -40 C, 1.98 V: 64 of 128 bits, with
       RBL parked at 0.89 V above the detector's trip. Every low-voltage write drew 45 to
       200 uA for the whole clock high.
     - blocker
     - The fast-mode taps on their own word line RWL_FAST, driven in fast mode only, gate-only
       dummies in their place on RWL, the replica on reads only and a write timed by the
       control's own delay.
     - rows access_lv_high and reads_lv_high (row slice, low-voltage mode, 1.98 V, every
       corner, -40 and 85 C) and access_lv_high_macro (macro at sf, -40 C); fault
       idle_taps_on_rwl.
     - Met. The row slice reads both values in low-voltage mode at 1.98 V at every corner,
       -40 and 85 C, in at most 2.93 ns (ss, 85 C), the macro at sf, -40 C in 2.27 ns (CI run);
       idle_taps_on_rwl loses both reads at sf, -40 C and fails reads_lv_high. Write energy
       at tt is now 1.54 pJ in both modes (5.11 pJ in low-voltage mode before).
   * - 18
     - The model was characterised at tt only, its access was pinned to the slice at two
       supplies with a straight line in VDD that no run compared (24% fast in low-voltage
       mode at 1.98 V), it read VDD only at clock edges, passed a 0.7 ns write that no run
       supports, and took its shortest read high time from the slice (0.56 ns, at which the
       macro lost a read).
     - major
     - One parameter set per corner and mode, access at the supplies that were run and
       piecewise linear between them, X wherever no transistor run backs the case (VDD
       below the retention voltage at any time, a write or read high time shorter than any
       that passed on the macro).
     - model bench at every corner (row model_march); row model_vdd_high at tt, 1.98 V, both
       modes; pytest tests of the X cases and of the bench's hand-off.
     - Built. The model bench runs at all five corners and model_march reads 32 of 32 words
       on every corner's sets; the model is within 0.35% (fast) and 0.03% (low-voltage) of
       the macro at 1.8 V and within 0.59% and 0.70% at 1.98 V at tt (CI run). Its read
       clock high times and energies now come from the macro at every corner and mode
       (``make model-params``), and its shortest clock low in each mode is the datasheet's
       minimum from the clock-low search (0.4 and 0.6 ns).
   * - 19
     - Standby is 12.1 uA at ff, 1.98 V, 85 C, and 11.9 uA of it flows through off pfets of
       0.15 um length in the periphery and the LWL drivers; the cells take 0.018 uA. The
       plan's budget for the cells and source biasing aimed at the wrong part.
     - major
     - Budget by part, longer off pfets or a header in a sleep mode, with the access rows
       kept. Planned for the fifth stage.
     - standby_leakage row in the stored pattern and its complement.
     - Open. 12.6 uA at ff, 1.98 V, 85 C in the CI run, the same in the stored pattern and
       its complement. No attempt yet; the row stands on the open items as a stretch row.
   * - 20
     - Read energy cannot reach 2 pJ by sizing alone: the sense amplifiers take 77 fC a strobe,
       and about 1 pJ of BSEL, word line, decoder, address and DOUT load is fixed by the
       frozen array and the bench's pattern.
     - major
     - Sense amplifier sized for its split, word line closed at sense enable, leaner control
       and registers, the array reopened. Planned for the fifth stage.
     - read_energy row, with the split by block group after each attempt.
     - Open. 4.16 pJ in the CI run (3.90 pJ before the fourth stage); on the open items.
   * - 21
     - The replica's RWL carried the schematic's 4.5 fF of LWL wire while the drawn LWL
       carries 15.8 fF, so the far LWL lagged RWL by 81 to 205 ps and the split at sense
       enable fell to 0.9 to 1.4 V.
     - minor
     - Both replica word lines carry the extracted 15.8 fF and 16 gate loads, and ACC is loaded
       so that RWL and the far LWL rise within 30 ps at tt and ss (design notes, Replica word
       line lighter than the drawn LWL).
     - rows lwl_skew_fast and lwl_skew_lv (access bench, magnitude of lwl_skew_ps) at tt and
       ss, both temperatures.
     - Met. The far LWL lies within 25 ps of RWL at tt and ss, -40 and 85 C, in both modes
       (24.7 ps at ss, fast mode, -40 C, CI run), after six recorded load attempts (design
       notes). The split at sense enable is 1.42 to 1.96 V.
   * - 22
     - On a write the precharge turned on and WEN turned off at the third stage after ACT
       fell while the word line fell at the fifth, so for two gate delays the precharge
       pulled a just-written low bitline up with the word line open.
     - minor
     - The write word line ends at the control's write delay (WDONE), long before ACT falls,
       and the precharge and WEN follow ACT. The word line therefore closes first whenever
       CLK stays high past the write delay.
     - write_pulse row (LWL width over flip time, fs and ss, 1.40 V); march at every corner in
       both modes.
     - Met for clock high times past the write delay. write_pulse reads at least 5.12 (fs,
       85 C, CI run), and every march reads 128 of 128 bits. A write with CLK high for less
       than the write delay is not run, and the datasheet gives 5 ns and 10 ns as the write
       high times.
   * - 23
     - The plan's first answer to 16, a latch set by ACT and reset by RBL_DONE, sets again when
       the floating RBL leaks back and RBL_DONE falls. A latch cleared by CLK loses the
       low-voltage read at its shortest clock high (SAE fires 4.9 ns after the edge at ss,
       -40 C, 1.40 V, CLK high 3.5 ns), and a correct latch still leaves RBL creeping through
       the detector's mid-rail region (up to 78 uA).
     - blocker
     - No latch in the control. The keeper of 16 holds RBL at ground until ACT falls.
     - clock_hold rows (RBL within 50 mV of ground for 0.5 us after RBL_DONE, one LWL and one
       SAE pulse); fault keeper_left_out.
     - Met; see 16.
   * - 24
     - The fourth stage's rows as first planned (long holds and low-voltage access at 1.98 V
       at ten points on the macro, power-up and idle in separate runs) added 30 to 50 CPU
       minutes, and a hold sized from 0.5 us alone missed the fast-mode re-fire at 1.7 us.
     - major
     - Each row aimed at its mechanism in a short run: RBL watched for 0.5 us after RBL_DONE in
       a 600 ns hold, low-voltage mode at 1.98 V swept on the row slice with its worst point on
       the macro, power-up and the idle supply step in one macro run; the 20 us hold outside
       CI.
     - a whole .ci/run on a clean clone pinned to two cores, within 100 minutes and 220 CPU
       minutes.
     - Met. The whole .ci/run on a clean clone of 0188302 had taken 119 minutes and 237 CPU
       minutes. On a clean clone of b980b8a with an empty HOME, pinned to two cores with
       nothing else on the machine, it took 98 minutes 59 seconds and 190 CPU minutes and
       exited 0 (design notes, Two-core CI run of b980b8a). The wall clock has one minute to
       spare.
   * - 25
     - The plan's energy route recounts to about 2.2 pJ, not 2.0: after the first steps only
       0.39 pJ of bitline restore is left, pulsed latches and a lighter RBL give 0.15 to
       0.23 pJ, and longer standby pfets and the keeper add about 0.1 pJ.
     - major
     - The fifth stage names the step for the last 0.2 pJ, or records the row as out of reach
       with its best figure and the count of attempts.
     - read_energy row with the split by block group after each attempt.
     - Open, for the fifth stage.
   * - 26
     - The march uses rows 0, 1, 14 and 15 only, and aliased words hold equal data, so a
       decoder that ignores A[4:2], or two swapped GWL drivers, still scores 128 bits.
     - major
     - A second macro bench reads back distinct data, (word x 0x9D) xor 0x5A, from all 32
       words. The data is preset in the cells: the decoder is shared by reads and writes, so
       aliased rows return another word's byte, and the march covers the write path.
     - address bench, own row address_tt (32 words) at tt; a copy with the GWL drivers of
       rows 5 and 6 swapped, outside CI.
     - Met: address_tt reads 32 of 32 words at tt (schematic array). The copy with the GWL
       drivers of rows 5 and 6 swapped read 28 (design notes, Broken copies).
   * - 27
     - The access bench read word 31 after word 30, both in row 15, so GWL never moved in a
       measured read and a late GWL after a row change went unseen.
     - major
     - The measured reads are word 31 after word 0 and word 0 after word 31, with
       complementary data, so every row bit and the block change. The sense_margin slice
       reads word 30 after word 1.
     - access bench and sense_margin slice.
     - Built. The access figures come from reads that change every row bit and the block.
   * - 28
     - The extracted-array requirements were judged only in a configuration of kind models,
       and the array schematic loses its wire loads once drawn, so access and energy would
       improve on paper.
     - major
     - Every macro bench simulates the extracted array through its layout key in
       signoff/sram.toml, and the array alone has its own configuration of kind analog.
     - Every macro row in CI; checkerboard_array.
     - Built. Every macro figure in CI comes from the macro with the extracted array; a
       bench run confirmed it by its presets, which only reach the flat cell nets.
   * - 29
     - A read after a short clock low. After a 1.0 ns clock low ACT was low for about 0.92 ns
       (sf, -40 C, 1.40 V). The RBL keeper fought the replica precharge, so RBL had reached
       only 0.67 V when ACT rose, the keeper pulled it back down and no word line opened
       (BSEL 0.15 mV). SAE fired anyway, because BSEL_LOW is high before the pulse as well as
       after it, and the amplifiers decided on the last read's bitlines (BL 1.27 V, BLB
       0.60 V). On the macro with the extracted array, in low-voltage mode at 1.40 V with CLK
       high for 10 ns, 20 of 40 bits read right at sf and 23 at ss, -40 C, and each read after
       a read returned the previous word. A 1.5 ns low read 40 of 40, and so did fast mode at
       ss, -40 C, 1.62 V after a 1.0 ns low.
     - major
     - The keeper is in series with an nfet gated by PRE_N_REP, so it lets go while the
       replica precharges. Each block has a sense-enable flag, set when this cycle's block
       select rises and cleared when the read qualifier falls, and SAE waits for it. A latch
       keeps the replica precharge on until the read pulse starts, so a replica that has not
       recovered by the next edge delays the read instead of losing it. The shortest clock
       low is measured on the macro and stated.
     - short_low bench in CI at the stated minimum low of 0.6 ns at the CLK pin, CLK high
       for 10 ns, sf, -40 C, 1.40 V in low-voltage mode (macro, extracted array). Its row
       short_low wants all 48 bits, and short_low_sae_wait wants sense enable after the
       same read's block select. Faults sae_r_held_low and sae_r_wrong_block are aimed at
       short_low, and sae_flag_left_out, which takes the flag out, at short_low_sae_wait.
       The shortest clock low and period come from ``make clock-low``.
     - Fixed. ``make clock-low`` read all 48 bits after a 1.0 ns low at ss and sf, -40 C in
       both modes at their lowest supplies, and the datasheet states a minimum low of 0.4 ns
       (fast) and 0.6 ns (low-voltage). At 0.6 ns, sf, the short_low bench read 48 of 48 bits
       with sense enable 2.03 ns after the block select; with sae_flag_left_out sense enable
       came 1.25 ns before it, and sae_r_held_low and sae_r_wrong_block read 32 of 48
       (``signoff sim`` and tests/faults/run_broken.sh on the short_low bench at sf).
   * - 30
     - Bitline restore after a short clock low. The selected block's precharge stayed
       released for the whole ACT high, after a read as after a write, so a full-swing
       bitline was restored only while ACT was low, by 0.42/0.15 pull-ups and no equaliser.
       In a copy with the keeper mended, the last read's low bitline was back at only 0.49 V
       when ACT rose (sf, -40 C, 1.40 V). The new read pulled the other line to ground, and
       with 0.61 V on the high side at sense enable the nMOS input pair barely conducted, so
       24 of 40 bits read right. After a write held for 10 ns the row slice restored the low
       line to 0.76 V in 0.95 ns at ss, -40 C. The specification names a precharge and
       equalise stage, and the equaliser had been removed in the second stage.
     - major
     - KEEP_L and KEEP_R put a block back into precharge and end its WEN once its access is
       over, inside the clock high: on a read when the flag is set and the column 0
       amplifier has decided, on a write when WDONE has ended the pulse and the select has
       fallen. The equaliser is back in the precharge cell.
     - short_low bench, the reads after a read and after a write of the complement.
     - Fixed. The runs are those of 29, whose reads after a write of the complement all
       read right down to the stated minimum low.
   * - 31
     - The write_pulse row could not fail on a write timer that never ends the word line.
       With the WDONE inputs of the pulse gate tied off the write LWL stays open until CLK
       falls, the ratio grows to about 47 and passes its minimum of 2, and the march passes
       too. The committed test input of the write_pulse script was such a write, with the
       word line falling after CLK, and it passed.
     - major
     - The row slice measures CLK's fall in each write cycle, and a width counts only if the
       word line closed before it. The test input was made again on the row slice
       (fs, -40 C, 1.40 V), and the old one stays as a case that gives no ratio.
     - write_pulse row at fs and ss, both temperatures, with the fault
       write_delay_left_out.
     - Fixed. On the row slice at fs and ss, 1.40 V, the word line closes 5.1 to 6.6 ns
       before CLK falls and the ratio is 5.12 to 6.21. With write_delay_left_out (run with
       tests/faults/run_broken.sh at fs) it falls 2.06 to 2.19 ns after CLK, no width counts
       and the row fails (design notes, Write word line held for the whole clock high).
       On the current control at fs, 1.40 V the word line closes 6.31 to 6.55 ns before CLK
       falls and the ratio is 5.34 to 5.65; with the fault made again on that control it
       falls 2.10 to 2.24 ns after CLK and the row is not measured, which fails it. The
       test input was made again from the -40 C run.
   * - 32
     - The planted fault that slows the right block's sense enable (sae_r_pullup_length)
       escaped, because the model bench stopped before it printed its figure. Every rung of the clock high
       ladder lost its read, so the ladder fell back to the bench's 10 ns and the model
       scaled it to 15.1 ns at 1.50 V. The testbench's in-range low-voltage reads run on a
       fixed 20 ns clock, so a read was cut, the testbench failed and model_agreement was
       never printed. The bench also takes min(32, nan) = 32 for a
       missing low-voltage march.
     - major
     - The in-range supply checks run with a clock high that covers the model's read at
       their supply, and a failed or missing march is handed on as a failing figure.
     - The fault caught by model_agreement in both modes, and a test of the missing march.
     - Done. The testbenches run each mode at a period of at least 2.2 times the set's read
       high time at the supply of the check, and a failed or missing march gives
       march_words_ok = 0 (pytest). A run of the fault's copy at tt on 80c2559 fails
       model_agreement at 23.2% (fast) and 33.8% (low-voltage) with the model's march at 32
       of 32 words, and the fault has left the open items. The CI run on b980b8a caught it with
       the other seven faults of the macro.
   * - 33
     - The model presented cases that no transistor run backs as known. Its read high time
       at ss, ff, sf and fs was the slice's (1.40 ns at ss, where the macro lost a read at
       1.42 ns). Words and DOUT survived any supply dip above the cell's retention voltage,
       although no project run lowered the macro below 1.40 V. Any clock low was accepted (a
       1.3 ns low at tt read clean). Energy stayed known after a cycle with X on CE or WE and
       for reads outside the supply range (a read at 2.10 V returned X and added 5.90 pJ),
       and energy existed at tt only, while the specification asks for it per corner and
       mode.
     - major
     - Values from macro runs at the same corner (the bench's clock high where no ladder
       ran), DOUT X after a supply change, words X below the lowest supply that a macro run
       held, X below the shortest clock low, energy unknown wherever no run backs it, and
       read and write energy from macro runs at every corner.
     - Model tests for each case, and model sets with energy at every corner.
     - Fixed. Each set's read clock high time and energies come from
       the macro at its own corner and mode (``make model-params`` on 0a4737b, read back by
       the CI bench away from tt), DOUT is X after a supply move until the next read, every
       word is X below 1.40 V, energy_known drops after X on CE or WE, outside the range and
       in a set without energy, and a read or write after a clock low shorter than
       the mode's minimum gives X. The minimums are the datasheet's (0.4 ns fast, 0.6 ns
       low-voltage, from ``make clock-low``). Each case has a check in the model's testbench,
       run by the pytest tests, and the planted bug model_short_low_fast_in_both_modes, which
       checks both modes against the fast minimum, is caught.
   * - 34
     - The datasheet's instantiation example paired cells/array.spice, the schematic, with
       cells/sram32x8.ic, which names the extracted array's nodes. Run as written at tt,
       ngspice ignored all 256 presets with a warning each and took 4 min 14 s for 5 ns.
     - minor
     - The example is a whole deck that includes the schematic array and
       cells/sram32x8_schematic.ic, a preset typed out by cells/gen_array.py with the
       schematic's node names, and the datasheet gives the command that runs it on one
       thread.
     - The example run from a fresh clone, recorded.
     - Fixed. Run as written from a fresh clone of 007f0cb (ngspice 45, tt, 27 C, schematic
       array) it gave no warning, started every cell at its preset and drew 66 nA. It took
       5 min 33 s and 5.5 CPU minutes, 31 s of it in the transient (datasheet,
       Instantiation).
   * - 35
     - With the fourth stage's read loop, in which sense enable also waits for the block
       select to fall, read access at ss, -40 C went from 3.35 to 3.89 ns (fast, 1.62 V) and
       from 6.50 to 6.82 ns (low-voltage, 1.40 V), and a 4 ns clock period in fast mode at
       ss read 28 of 48 bits (48 before). The datasheet gave no minimum cycle time.
     - minor
     - The minimum cycle time and clock low time of each mode measured on the macro at the
       worst corner and stated, and access recorded with every change to the sense path in
       the fifth stage.
     - Datasheet timing table, one run each.
     - Fixed. ``make clock-low`` bisects the shortest clock low after a read and after a
       write, and the shortest period at 50% duty, on the short_low bench at ss and sf,
       -40 C at each mode's lowest supply. The datasheet states, with 25% margin, a minimum
       low of 0.4 ns and 0.6 ns and a minimum read period of 5.7 ns and 9.6 ns (fast and
       low-voltage), and the access after a low at its minimum (4.43 and 7.48 ns at ss,
       -40 C). ``make clock-high`` was run again on the current circuit, and its reference
       runs give access 4.05 ns and 6.94 ns at ss, -40 C.
   * - 36
     - Inputs from flip-flops on CLK's rising edge beat GCLK_A at ff, 85 C: 32 of 40 bits
       wrong, model clean.
     - major
     - Input window stated; model X inside it.
     - flop_inputs_model; make input-window.
     - Fixed in the model and datasheet.
