Design review
=============

The plan of the macro was reviewed before design work by readers who had only the
requirements and the plan. Each finding below came with a worked failing case. The table
keeps the case, its severity, the fix taken into the design, the test or run that covers it,
and what the first transistor cut shows. A second reading of the plan added cases 11 to 13.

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
     - Met at every corner in both modes, both temperatures (access bench, CI run, schematic): the LWL leads RWL by 2 to 29 ps instead of lagging it, and the split at SAE is 1.23 to 1.59 V.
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
     - Open. read_energy came from 5.02 to 3.62 pJ at tt in three attempts, against 2 pJ. The per-group runs and what remains are in the design notes. Listed in signoff/pending.
   * - 4
     - Reading words 2r and 2r+1 back to back, which hold the same byte, let 9 of 16 reads
       pass without working, and a dead right block still scored 128.
     - major
     - Every read expects the complement of the read before, with one complement read
       first.
     - march bench (function_tt, checkerboard_fast, checkerboard_lv). A planted fault that
       holds SAE_R low must bring function_tt to 64 bits or fewer.
     - function_tt reads 128 of 128 at tt, and the march reads 128 at every corner in both modes (CI run). The planted fault sae_r_wrong_block (right-block read qualifier on A0_QN) brought function_tt to 64 bits in the CI run on a clean clone. Its [[fault]] entry then left CI for time (listed in signoff/pending).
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
     - The slice is built with the real timing path and its measured read follows a row and block change. The comparison with the macro at tt and ss with mismatch off is not run yet (listed under corner_closure). At tt, 1.62 V the slice's split with mismatch is 1.51 to 1.53 V and the macro's 1.37 to 1.56 V at 85 and -40 C.
   * - 10
     - CI came to 250 to 600 CPU minutes, mostly the 1.40 V march and a bisection offset
       search per sense sample.
     - major
     - Offset found in one transient of repeated strobes on a ramp, explicit steps and
       breakpoints, a 20 ns low-voltage clock, CI budget kept per bench.
     - One 1.40 V march at ss and one sense sample timed; a whole CI run timed.
     - Open. A march takes 15 to 20 CPU minutes, an access run 4 to 10, the 32-word address run 22 to 27 and a sense_margin sample about 1.4; CI needed about 720 CPU minutes and 113 minutes for the spec check on 8 cores (design notes). Listed as ci_budget.
   * - 11
     - The march uses rows 0, 1, 14 and 15 only, and aliased words hold equal data, so a
       decoder that ignores A[4:2], or two swapped GWL drivers, still scores 128 bits.
     - major
     - A second macro bench writes distinct data, (word x 0x9D) xor 0x5A, to all 32 words
       and reads them all back.
     - address bench, own row address_tt (32 words) at tt.
     - Met: address_tt reads 32 of 32 words at tt (schematic).
   * - 12
     - The access bench read word 31 after word 30, both in row 15, so GWL never moved in a
       measured read and a late GWL after a row change went unseen.
     - major
     - The measured reads are word 31 after word 0 and word 30 after word 1, with
       complementary data, so every row bit and the block change. The sense_margin slice
       reads row 0 of the other block before its measured read of row 15.
     - access bench and sense_margin slice.
     - Built. The access figures above come from reads that change every row bit and the block.
   * - 13
     - The extracted-array requirements (checkerboard and both access times) are judged only
       in a configuration of kind models, and the array schematic loses its wire loads once
       drawn, so access and energy would improve on paper.
     - major
     - A configuration of kind analog will run march and access on the macro with the
       extracted array, to the same limits, and schematic runs keep the wire loads in a
       wrapper.
     - Not built yet: the array is not drawn. Listed in signoff/pending.
     - Not built yet (array_layout and extracted_configuration in signoff/pending). The array schematic keeps its wire loads until then.
