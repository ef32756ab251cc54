Design review
=============

The plan of the macro was reviewed before design work by readers who had only the
requirements and the plan. Each finding below came with a worked failing case. The table
keeps the case, its severity, the fix taken into the design, the test or run that covers it,
and what the design shows now. Cases 11 to 15 come from the review of the first cut and of
the second-stage plan; cases 16 to 18 from a second reading of the first plan.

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
     - Met at every corner in both modes, both temperatures (access bench, CI run, macro with the extracted array): the drawn LWL lags RWL by 81 to 205 ps, far inside the 0.25 to 0.75 ns of the failing case, and the split at SAE is 0.95 to 1.41 V.
   * - 2
     - The LWL closed five gates after the detector, so the split came from gate delays and
       LVMODE moved sense enable by tens of ps only.
     - major
     - The access pulse ends at the detector and closes the LWL within two gates. RBL is
       loaded beyond a real bitline, and low-voltage mode uses 2 taps against 14.
     - access bench: t_sae_ns and bl_min_v per mode. SAE delay after RWL at least 1.5
       times longer in low-voltage mode.
     - Partly. The LWL closes two gates after the detector and low-voltage mode delays SAE after RWL by 1.63 times at tt, 1.8 V and 1.89 times at ss, 1.62 V (timing_unit bench, first cell). The split is still near full swing because a 16-cell bitline falls faster than any gate path (design notes).
   * - 3
     - Read energy summed to 2.1 to 2.8 pJ with every flip-flop clocked, WLEN into 16
       NAND3 inputs and near full-swing bitlines.
     - blocker
     - Clock gates on the address and data flip-flops, static GWL, budget rebuilt per node.
     - read_energy row, and one run outside CI with each block group on its own supply.
     - Open. read_energy came from 5.02 to 3.62 pJ at tt on the schematic array in three attempts, against 2 pJ, and reads 3.90 pJ with the extracted array in the CI run. The per-group runs and what remains are in the design notes. Listed in signoff/pending.
   * - 4
     - Reading words 2r and 2r+1 back to back, which hold the same byte, let 9 of 16 reads
       pass without working, and a dead right block still scored 128.
     - major
     - Every read expects the complement of the read before, with one complement read
       first.
     - march bench (function_tt, checkerboard_fast, checkerboard_lv). A planted fault that
       holds SAE_R low must bring function_tt to 64 bits or fewer.
     - The right block's checkerboard is shifted by a row and each phase reads words 0, 1, 28, 29, 2, 3, 30, 31, so every right read follows a left read of the complement (the first order, left, left, right, right, let a dead right block score 96). sae_r_held_low (SAE_R held low) then reads 64 bits at tt, and the clean march 128 (extracted array). sae_r_held_low and sae_r_wrong_block (right-block read qualifier on A0_QN) are [[fault]] entries of CI on function_tt, and both read 64 bits in the CI runs on 7601b21 and df2b240. The counts of both orders are worked out bit by bit in the design notes (Broken copies).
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
     - Offset sigma 8.3 mV at tt, 1.8 V and 7.7 mV at tt, 1.40 V over 30 samples (sa_offset block bench) with a 2.4/0.5 input pair and 6/0.3 latch nfets. With the near full-swing split, the sigma of offset over split is 0.005 at every corner in both modes (sense_margin rows, 30 samples, CI run), where the row allows 0.2.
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
     - Met. With mismatch off the slice's split lies within 1.2% of the macro's split_mv at tt and ss, -40 C, in both modes (1563 against 1555 mV at tt, 1.62 V, 1443 against 1439 mV at ss, 1.40 V), and within 3% at 85 C (design notes, Sense margin).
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
     - Met: the whole .ci/run on a clean clone took 156 to 158 CPU minutes in two runs of
       the second stage, 194 CPU minutes and 55 minutes on 8 cores with the model bench
       and five planted faults (7601b21), and 205 CPU minutes and 59 minutes on commit
       df2b240 (march 71, access 28, sense_margin 26, faults 27, array_march 14, model 9;
       design notes, Timing and CI time).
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
     - Met: with mismatch off the slice's split lies 5.4% to 6.7% below the extracted macro's
       in fast mode and 0.1% to 0.8% above it in low-voltage mode, at tt and ss, -40 and
       85 C (design notes, Slice against the extracted macro).
   * - 15
     - The read bitline swings fully, the amplifier and its SAE load take 1.5 of the 5.0 pJ
       of a read, and LVMODE only adds delay.
     - major
     - Read energy attempts start from the amplifier, SAE load and replica timing. The fast
       mode is run at 1.40 V to show what LVMODE buys.
     - read_energy row; a fast-mode march and access at 1.40 V at ss and sf, outside CI.
     - Open. Three recorded attempts took read energy from 5.02 to 3.62 pJ on the schematic
       array; the CI run reads 3.90 pJ with the extracted array (listed in signoff/pending).
       The fast mode at 1.40 V reads and writes at ss, -40 C and sf, 85 C with a split of 0.9
       to 1.1 V; LVMODE only moves sense enable later (design notes, What LVMODE buys).
   * - 16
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
   * - 17
     - The access bench read word 31 after word 30, both in row 15, so GWL never moved in a
       measured read and a late GWL after a row change went unseen.
     - major
     - The measured reads are word 31 after word 0 and word 0 after word 31, with
       complementary data, so every row bit and the block change. The sense_margin slice
       reads word 30 after word 1.
     - access bench and sense_margin slice.
     - Built. The access figures come from reads that change every row bit and the block.
   * - 18
     - The extracted-array requirements were judged only in a configuration of kind models,
       and the array schematic loses its wire loads once drawn, so access and energy would
       improve on paper.
     - major
     - Every macro bench simulates the extracted array through its layout key in
       signoff/sram.toml, and the array alone has its own configuration of kind analog.
     - Every macro row in CI; checkerboard_array.
     - Built. Every macro figure in CI comes from the macro with the extracted array; a
       bench run confirmed it by its presets, which only reach the flat cell nets.
