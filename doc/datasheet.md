# sram32x8 datasheet

sram32x8 is a 256-bit synchronous SRAM macro for SKY130, organised as 32 words of 8 bits on a 16 x 16 array of 6T cells. The array is split into two blocks of eight columns with a divided word line. A global word line (GWL) is decoded from the row address A[4:1], and each block's local word line (LWL) is the AND of GWL and that block's select, so only the eight cells of the addressed word turn on and only their bitlines leave precharge. Every access is self-timed from the rising clock edge by a replica bitline. The static pin LVMODE picks the replica tap and with it the supply range: fast mode for 1.62 to 1.98 V and low-voltage mode for 1.40 to 1.98 V, both over -40 to 85 C.

The macro is hand-written transistor SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`. The array and its LWL drivers are drawn; every other block is a schematic so far (see What is not drawn yet).

Unless a figure says otherwise, it comes from the CI run on a clean clone of commit 0188302 (`signoff run` on signoff/sram.toml and signoff/array.toml, every corner and sample that each row names), called "the CI run" below. The figures marked "plot runs" come from `make plots` and `make clock-high` on the same circuit. Both simulate the macro with the extracted array (the drawn array and LWL drivers, capacitance extracted by Magic) and every other block as its schematic. signoff's own table marks the macro rows "on the schematic", because the macro as a whole is not drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge captures CE, WE, A and DIN and starts an access; see Timing for their set-up and hold |
| CE | in | Chip enable, 1 = access this cycle |
| WE | in | 1 = write, 0 = read |
| A[4:0] | in | Word address. A0 picks the block (0 = left), A[4:1] the row |
| DIN[7:0] | in | Write data |
| DOUT[7:0] | out | Read data, held until the next read completes |
| LVMODE | in | Static. 0 = fast mode, 1 = low-voltage mode |
| VDD, VSS | supply | One supply, 1.40 to 1.98 V |

Bit i of word w is stored in column i of block w mod 2, row w div 2. A write leaves DOUT unchanged. With CE low only the clock buffer and the CE flip-flop toggle (see Using the macro).

## Modes

LVMODE only chooses the replica taps. In fast mode eight replica cells pull the replica bitline (RBL) down, in low-voltage mode one. The seven fast-mode taps sit on their own replica word line, which rises in fast mode only, so in low-voltage mode they are off and nothing fights the one tap that times the read. Sense enable therefore comes later after the word line rises, and a cell has longer to split its bitlines. Nothing else in the macro changes with the pin.

| | Fast mode (LVMODE = 0) | Low-voltage mode (LVMODE = 1) |
|---|---|---|
| Supply | 1.62 to 1.98 V | 1.40 to 1.98 V |
| Replica taps pulling RBL | 8 | 1 |
| Read access, worst corner, lowest supply | 4.02 ns | 6.90 ns |
| Clock period of the benches | 10 ns | 20 ns |

A 16-cell bitline falls faster than the gate path can close the word line, and sense enable waits for the word line to close, so the bitlines split fully in both modes (1.42 to 1.96 V at sense enable in the CI run). Low-voltage mode buys time for a cell weakened by mismatch, a slow corner or a low supply, and it costs access time. Only the low-voltage mode is signed off below 1.62 V, so a system that lowers its supply below 1.62 V sets LVMODE first (see Using the macro).

## Using the macro

### Instantiation

The macro is the subcircuit `sram32x8` in cells/sram32x8.spice. It needs the kit's combined model library, whose capacitor parameters (sw_fox_cap) scale the netlists' estimated wire loads, and the project's block subcircuits. The deck below instantiates it with every input held low (the pin order is that of the Pins table) and measures the supply current.

```
* sram32x8 with every input held low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bitcell_half.spice
.include cells/bitcell.spice
.include cells/lwl_driver.spice
.include cells/array.spice
.include cells/row_decoder.spice
.include cells/precharge.spice
.include cells/write_driver.spice
.include cells/sense_amp.spice
.include cells/dout_latch.spice
.include cells/replica.spice
.include cells/control.spice
.include cells/dff.spice
.include cells/sram32x8.spice
.param vdd=1.8
.include cells/sram32x8_schematic.ic

vdd vdd 0 {vdd}
vss vss 0 0
xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vss vdd vss sram32x8

.tran 10p 5n
.meas tran i_vdd avg i(vdd) from=2n to=5n
.control
set num_threads=1
.endc
.end
```

Saved as example.sp in the project's root, the deck runs with `ngspice -b example.sp`. The .control block only keeps ngspice to one thread. Run in this way from a fresh clone of commit 007f0cb (ngspice 45, tt, 27 C, schematic array), it gave no warning, started every cell at its preset and printed i_vdd = -6.621770e-08 (66 nA drawn from the supply). It took 5 min 33 s and 5.5 CPU minutes, of which the transient itself took 31 s and the rest went to reading the kit's models and expanding the devices.

cells/array.spice is the array's schematic, and cells/sram32x8_schematic.ic presets its cells and every latch of an instance named xdut, with the high nodes at the parameter vdd. The preset only saves the operating point search, and a power-up run needs none (see Power-up). The figures of this datasheet come from the drawn array extracted, which `signoff` puts in place of the schematic, and its benches use cells/sram32x8.ic, which names the extracted array's nodes.

### Read and write

Every input is captured at the rising edge of CLK. CE, WE, A and DIN must be steady from the set-up time before the rising edge until the hold time after it (Timing). The flip-flops take them through the clock gate, later than the edge at the pin, so an input that changes soon after the rising edge is taken in place of the old one. Inputs from flip-flops clocked by the same rising edge, which read 32 of 40 bits wrong in fast mode at ff, 85 C, must therefore be launched on the falling edge, or delayed until CLK has fallen. A write stores DIN in word A and leaves DOUT alone. A read puts word A on DOUT one access time after the edge, and DOUT holds it until the next read completes. With CE low the macro does nothing, whatever WE, A and DIN are: four deselected cycles that presented a write left DOUT and the array as they were at ss, -40 C and ff, 85 C in both modes (`make ce-idle`). A deselected cycle drew 0.11 pJ at ss, 1.62 V, and 0.43 pJ (10 ns clock) and 0.68 pJ (20 ns clock) at ff, 1.98 V, of which leakage is about 0.24 and 0.48 pJ.

```
                  write word 5                 read word 5
CLK   ____/""""""""""""""""\___________/""""""""""""""""\___________
CE    __/""""""""""""""""""""""""""""""""""""""""""""""""""""\______
WE    __/"""""""""""""""""""""""\__________________________________
A     __X========== 5 ==========X=========== 5 ===========X________
DIN   __X========== D ==========X_______________________________
LWL   _______/""""""\____________________/"""\______________________
SAE   _______________________________________/""""""""""""\________
DOUT  ==================== last word read ============X====== D =====
                                       |<-- access -->|
```

On a write the word line opens with the access pulse and closes when the control's own write delay ends, however long CLK stays high. The delay counts from the start of the access and not from the word line. With the benches' clock the word line is open for 1.05 to 1.79 ns (row slice, 1.40 V), but after a short clock low that follows a read the pulse waits for the replica bitline to recover, so the write's word line opens late and is shorter by that wait. On a read the replica bitline ends the word line pulse, and sense enable fires as the word line closes. Once the word line has closed and, on a read, the amplifiers have decided, the block goes back to precharge and its write enable ends, inside the clock high. The word line stays closed for the rest of the clock high.

### Power-up

Hold CLK and CE low while VDD ramps. The control needs no reset, since every state follows from the gated clock being low. The array powers up holding arbitrary data, and DOUT is unknown until the first read. The power_up_idle bench ramps VDD from 0 V to 1.80 V in 200 ns with CLK and CE low and no initial state at all, then writes and reads with opposite data in one block, reads a word just written and writes the other block of the same row. Every bit read right at tt in the CI run (96 of 96 bits), and once outside CI at ss, ff, sf and fs (`make power-corners`, 96 of 96 bits at each). The supply current once powered, before the first access, was 0.16 uA at tt, 1.80 V, 27 C (CI run), and 0.08 uA (ss), 12.3 uA (ff), 0.31 uA (sf) and 0.09 uA (fs) outside CI.

### Idle and a lowered supply

With CLK and CE low the macro holds its words, and the supply and LVMODE may change. The sequence that was run, in the same bench after power-up:

1. CLK and CE low. LVMODE set.
2. VDD lowered from 1.80 V to 1.40 V over 200 ns.
3. Reads at 1.40 V in low-voltage mode on a 20 ns clock.
4. CLK and CE low. VDD raised to 1.80 V over 200 ns, then LVMODE cleared.
5. Reads in fast mode on a 10 ns clock.

Every word read back right at both supplies. DOUT is not promised across a change of supply, so read again after one. The data retention voltage of the cell is 0.36 V at worst (sf, -40 C; 0.15 to 0.36 V over the corners and temperatures) (hold butterfly with mismatch, 30 cells, every corner at -40 and 85 C, mean minus 3 sigma of the hold SNM above zero, CI run). It is the lowest supply at which the cells keep their data while idle. No macro run lowered the supply below 1.40 V, so the periphery's behaviour on the way down to it and back is not shown; the supply must be back in the mode's range before the first access. The model therefore loses every word below 1.40 V.

### Clock high times that were run

| Case | Clock high | Corners | Result | Run |
|---|---|---|---|---|
| Read, shortest passing | 1.02 to 3.05 ns | ss, -40 C at each mode's lowest supply, tt at 1.80 V | both reads right at full access time | `make clock-high` (see Timing) |
| Read, held | 600 ns | ff, 1.98 V, 85 C, both modes | one word line pulse and one sense enable, DOUT held, RBL within 0.40 mV of ground | CI run, clock_hold rows |
| Read, held | 20 us | ff, 1.98 V, 85 C and tt, 1.80 V, 85 C, both modes | one word line pulse and one sense enable, DOUT held, RBL within 0.40 mV of ground, supply current 13.1 to 13.2 uA (ff) and 1.44 uA (tt) over the hold | `make clock-hold-long` |
| Write | 5 ns (fast), 10 ns (low-voltage) | every corner | every word written and read back | CI run, march rows |

A microcontroller on a 32 kHz clock holds CLK high for about 15 us, inside the 20 us that was run. Without the replica keeper the same hold reopened the word line about every microsecond at ff, 85 C (design notes, Read that fired again with the clock held high). Writes were run only with the bench's clock high (5 and 10 ns); the write pulse itself ends after 1.05 to 1.79 ns at 1.40 V, but no write with a shorter clock high was run, so 5 ns (fast) and 10 ns (low-voltage) are the write high times to use.

## Timing

Read access is measured from CLK at 50% to the last DOUT bit at 50%, with each DOUT pin driving a kit buf_2 input and 10 fF, and the inputs driven by kit buf_2 cells from 100 ps edges. The bench reads word 31 after word 0 and word 0 after word 31, so every row address bit, the block and every output change.

| Parameter | Fast mode | Low-voltage mode | Conditions, run |
|---|---|---|---|
| Read access, CLK to DOUT, max | 4.02 ns | 6.90 ns | ss, -40 C, at 1.62 V and 1.40 V, access bench (`signoff sim signoff/sram.toml access --corner ss`) |
| Read access after a clock low at its minimum, max | 4.43 ns | 7.48 ns | ss, -40 C, the `make clock-low` run nearest below the minimum low (0.30 and 0.56 ns) |
| Read access at 1.98 V, max | | 2.93 ns (row slice, ss, 85 C); 2.27 ns on the macro at sf, -40 C | every corner at -40 and 85 C on the row slice, and the macro at the slice's worst point, CI run |
| Read access, CLK to DOUT, typical | 3.16 ns at 1.62 V, 2.58 ns at 1.80 V | 4.85 ns at 1.40 V, 2.76 ns at 1.80 V | tt, 27 C, plot runs |
| Minimum clock high time, reads | 1.9 ns | 3.9 ns | worst corner plus 25%, see below, plot runs |
| Minimum clock high time, writes | 5 ns | 10 ns | the write high times of the march at every corner |
| Minimum clock low time | 0.4 ns | 0.6 ns | worst corner plus 25%, see below, plot runs |
| Minimum clock period, reads | 5.7 ns | 9.6 ns | 50% duty cycle, worst corner plus 25%, see below, plot runs |
| Minimum clock period, writes | 5.7 ns | 10.6 ns | write high time plus the minimum clock low, and no shorter than a read's period |
| Clock period used by the benches | 10 ns | 20 ns | 50% duty cycle |
| Input set-up time, CE, WE, A and DIN to CLK rising, min | 0.4 ns | 0.6 ns | the minimum clock low; inputs moved as CLK fell and read right at ss and sf, -40 C and ff, 85 C, see below (`make input-window`) |
| Input hold time, CE, WE, A and DIN after CLK rising | until CLK falls | until CLK falls | the same runs, and every bench; inputs from flip-flops on the rising edge failed, see below |

The access ends when CLK falls (ACT falls, and a read whose sense enable has not fired yet is lost), but the falling edge reaches the control through the same dummy decoder path as the rising one, so a read needs CLK high only until sense enable has fired and set the DOUT latch, less one dummy-path delay. The shortest high time was found by bisection on the access bench with CLK falling earlier (`make clock-high`): six steps between 1 ns and half the bench clock and, where every high time down to 1 ns passed, three more steps between 0.25 and 1 ns. A high time passes when both reads return their preset words and the access time is no more than 1% above that of the bench's own clock. The high time is measured at the CLK pin, after its buf_2 driver.

| Corner, mode, supply | Access, bench clock | Shortest passing high time | Access there | Longest failing high time | Runs |
|---|---|---|---|---|---|
| ss, -40 C, low-voltage, 1.40 V | 6.94 ns | 3.05 ns | 6.98 ns | 2.92 ns (a read lost) | 7 |
| ss, -40 C, fast, 1.62 V | 4.05 ns | 1.48 ns | 4.01 ns | 1.42 ns (a read lost) | 7 |
| tt, 27 C, fast, 1.80 V | 2.58 ns | 1.02 ns | 2.59 ns | 0.93 ns (a read lost) | 11 |

The points are in build/plots/clock_high_runs.csv, one run folder each under build/plots/runs/clock_high (macro with the extracted array, mismatch off). These runs were made on the circuit with the repaired read loop (see the design notes, Read after a short clock low returned the last word). Below the shortest passing high time a read is lost. Because the falling edge reaches the control only through the dummy decoder path, the read in low-voltage mode at ss, -40 C needs CLK high for 3.05 ns although sense enable comes 5.35 ns after the edge (plot run at ss, -40 C, 1.40 V).

The minimum clock high time of a read is the shortest passing high time at ss, -40 C at the mode's lowest supply plus 25%, rounded up to 0.1 ns (1.48 ns to 1.9 ns, 3.05 ns to 3.9 ns). The margin covers the bisection step, mismatch and the corners that the search did not run, none of which was simulated with a short clock.

### Clock low and period

A short clock low leaves the replica bitline and the bitlines of the last access little time to recover before the next edge. The bitlines are restored inside the clock high, once the word line has closed and the amplifiers have decided, so they do not depend on the low. The replica does: if RBL has not recovered by the next rising edge, its precharge stays on, the word line waits for it and the read comes late, and sense enable waits for this access's block select. Below the shortest passing low the edge is lost and the read returns the previous word.

The shortest low was found by bisection on the short_low bench (`make clock-low`, benches/units/clock_low.py): CLK high for the bench's half period (5 ns fast, 10 ns low-voltage), the low set at the source between 0.3 and 1.0 ns in five steps, at ss and sf, -40 C, at each mode's lowest supply. The bench writes and reads eight words with alternating data, so three reads follow a read of the other block and two follow a write of the complement in the same block, and each case passes when all its bits read right. The period was searched the same way at 50% duty between 4 and 8 ns (fast) and 7 and 14 ns (low-voltage), with every read counted. Lows and periods are measured at the CLK pin, after its buf_2 driver.

| Corner, mode, supply | Case | Shortest passing | Access there | Longest failing | Runs |
|---|---|---|---|---|---|
| ss, -40 C, fast, 1.62 V | read after a read | 0.25 ns (lowest run) | 4.49 ns | none | 7 |
| ss, -40 C, fast, 1.62 V | read after a write | 0.25 ns (lowest run) | 3.91 ns | none | 7 |
| sf, -40 C, fast, 1.62 V | read after a read | 0.27 ns | 3.75 ns | 0.25 ns (every bit of the reads after a read lost) | 7 |
| sf, -40 C, fast, 1.62 V | read after a write | 0.25 ns (lowest run) | not measured | none | 7 |
| ss, -40 C, low-voltage, 1.40 V | read after a read | 0.40 ns | 7.68 ns | 0.38 ns | 6 |
| ss, -40 C, low-voltage, 1.40 V | read after a write | 0.40 ns | 6.83 ns | 0.38 ns | 6 |
| sf, -40 C, low-voltage, 1.40 V | read after a read | 0.40 ns | 6.46 ns | 0.38 ns | 6 |
| sf, -40 C, low-voltage, 1.40 V | read after a write | 0.11 ns (lowest run) | not measured | none | 7 |
| ss, -40 C, fast, 1.62 V | period | 4.50 ns | 4.01 ns | 4.38 ns | 6 |
| sf, -40 C, fast, 1.62 V | period | 4.00 ns (lowest run) | 3.40 ns | none | 7 |
| ss, -40 C, low-voltage, 1.40 V | period | 7.66 ns | 6.94 ns | 7.44 ns | 6 |
| sf, -40 C, low-voltage, 1.40 V | period | 7.00 ns (lowest run) | 5.86 ns | none | 7 |

These searches, the clock high search and the plots ran on the circuit of b0d58c0, before the replica precharge latch took its set input from ACC in place of ACC_N (design notes, Replica word line lighter than the drawn LWL, attempts G and H), which made the read 0.03 to 0.04 ns faster at ss, -40 C. On the final circuit the shortest passing points were run again and still pass: clock low 0.27 ns (sf, fast), 0.40 ns (sf and ss, low-voltage), all 48 bits, and clock high 1.48 ns (ss, fast, access 3.99 ns) and 3.05 ns (ss, low-voltage, access 6.94 ns), both within 1% of the bench clock's access. The points are in build/plots/clock_low_runs.csv and the summary in build/plots/clock_low.csv, one run folder each under build/plots/runs/clock_low (macro with the extracted array, mismatch off). At sf, where the reads after a write passed down to the lowest run, the last DOUT edge of those reads fell outside its measure window, so no access is given there. The period fails when the access no longer fits before the next edge, since each read is sampled just before it.

The minimum clock low is the shortest passing low of the worst case and corner plus 25%, rounded up to 0.1 ns (0.27 ns to 0.4 ns in fast mode, 0.40 ns to 0.6 ns in low-voltage mode), and the minimum period is found the same way (4.50 ns to 5.7 ns, 7.66 ns to 9.6 ns). A read after a short low comes later than after a long one (4.43 ns at 0.30 ns low in fast mode, 7.48 ns at 0.56 ns low in low-voltage mode, ss, -40 C, against 4.05 and 6.94 ns on the bench's clock in the same runs), and the table at the top gives it separately. A write needs its own high time (5 or 10 ns), so its period is that plus the minimum low. The short_low bench in CI reads after the low-voltage minimum (0.60 ns at the pin) at sf, -40 C, 1.40 V (rows short_low and short_low_sae_wait).

### Input set-up and hold

CE, WE, A and DIN may change only while CLK is low, and must then be steady for at least the minimum clock low before the next rising edge. The benches change their inputs as CLK falls or while it is low (short_low halfway through the clock high, and flop_inputs, below, just after the rising edge), and `make input-window` (benches/units/input_window.py) runs the short_low bench with the inputs changing at the source together with CLK's fall and the clock low 30 ps short of the minimum at the source, so that the inputs reach the pins less than the set-up time before the edge. Each point writes and reads eight words, and every bit read right (macro with the extracted array, mismatch off):

| Corner, mode, supply | Clock low at the pin | Set-up at the pins | Bits read right |
|---|---|---|---|
| ss, -40 C, fast, 1.62 V | 0.328 ns | 0.359 ns | 48 of 48 |
| sf, -40 C, fast, 1.62 V | 0.324 ns | 0.351 ns | 48 of 48 |
| ff, 85 C, fast, 1.98 V | 0.357 ns | 0.372 ns | 48 of 48 |
| ss, -40 C, low-voltage, 1.40 V | 0.475 ns | 0.524 ns | 48 of 48 |
| sf, -40 C, low-voltage, 1.40 V | 0.478 ns | 0.518 ns | 48 of 48 |
| ff, 85 C, low-voltage, 1.98 V | 0.558 ns | 0.573 ns | 48 of 48 |

The set-up time at the pins is measured from an address pin's 50% point to CLK's, for a rising and a falling input. The hold runs until CLK falls because the address and data flip-flops take their inputs on GCLK_A and GCLK_D, which rise 0.18 ns after CLK at the pin at ff, 85 C, 1.98 V and 0.38 to 0.39 ns at ss, -40 C, 1.62 V, and the CE flip-flop on CLK_CE, 0.09 and 0.19 ns after it (flop_inputs bench, fast mode, `signoff sim signoff/sram.toml flop_inputs --corner ss,ff`). The flop_inputs bench drives every input from a kit sky130_fd_sc_hd__dfxtp_1 flip-flop clocked by the macro's own CLK net, so that the inputs move one clock-to-Q after each rising edge. It writes 0x55 to word 0, 0xAA to word 30, 0x55 to word 1 and 0xAA to word 31 and reads words 0, 30, 1, 31 and 0. At ff, 85 C, 1.98 V the flip-flops' outputs reached the pins 0.14 ns after CLK, the macro took them in place of the values they held at the edge, and 32 of the 40 read bits were wrong. At ss, -40 C, 1.62 V they reached the pins 0.381 ns after CLK, 5 ps after GCLK_A, and every bit read right, with no margin to spare. Inputs from flip-flops on the rising edge are therefore outside the window.

Not characterised: input capacitance and DOUT drive strength against load. There is no Liberty or other timing view.

## Area

The drawn array with its 32 LWL drivers and two tap rows spans 108.3 x 27.9 um, 3,022 um2 by signoff's figure array.area_um2 (its bounding box, the wells included), against a budget of 4,500 um2. The cell pitch is 7.95 um2.

The periphery is not drawn, so its area is an estimate. It holds 1,442 MOSFETs (3,170 in the macro netlist less the array's 1,728). At the drawn array's density of 1.75 um2 a transistor (3,022 um2 over 1,728) that is about 2,520 um2, and the whole macro about 5,540 um2. The periphery's devices are wider than the cell's and its wiring is less regular, so the drawn periphery will likely be larger than this estimate.

| Part | Area | Source |
|---|---|---|
| Array with LWL drivers and tap rows | 3,022 um2 (108.3 x 27.9 um) | drawn, signoff array.area_um2 |
| Periphery (decoder, control, replica, amplifiers, precharge, write drivers, latches, flip-flops) | about 2,520 um2 | estimate, transistor count times the array's area per transistor |
| Macro | about 5,540 um2 | estimate |

## Results against the specification

Every row of the specification and every row of the project's own, with its worst figure in the CI run. The cell margins and the retention voltage come from the bitcell's schematic, the row-slice rows from a slice of schematic blocks whose array wire loads are taken from the extracted array, and the macro rows from the macro with the extracted array.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, fast mode | 128 bits | 128 | tt | macro, extracted array | met |
| checkerboard_fast | 128 bits | 128 | every corner | macro, extracted array | met |
| checkerboard_lv, 1.40 V | 128 bits | 128 | every corner | macro, extracted array | met |
| access_fast, 1.62 V | at most 5 ns | 4.02 ns | ss, -40 C | macro, extracted array | met |
| access_lv, 1.40 V | at most 12 ns | 6.90 ns | ss, -40 C | macro, extracted array | met |
| read_snm, 1.40 V, mean - 3 sigma of 30 samples | at least 50 mV | 240 mV | sf, -40 C | bitcell schematic | met |
| write_margin, 1.40 V, mean - 3 sigma of 30 samples | at least 150 mV | 342 mV | fs, 85 C | bitcell schematic | met |
| sense_margin_fast, 1.62 V, sigma of offset over split, 30 samples | at most 0.2 | 0.0054 | ff | row slice, extracted array wire loads | met |
| sense_margin_lv, 1.40 V, sigma of offset over split, 30 samples | at most 0.2 | 0.0054 | ff | row slice, extracted array wire loads | met |
| read_energy, fast mode, 1.8 V, 27 C | at most 2 pJ | 4.59 pJ | tt | macro, extracted array | missed, pending |
| standby_leakage, 1.98 V, 85 C (stretch) | at most 1 uA | 12.6 uA | ff | macro, extracted array | missed, no attempt yet, pending (stretch) |
| unselected_droop, 1.40 V (stretch) | under 20 mV | 3.5 mV | sf, -40 C | macro, extracted array | met |
| model_agreement: model read access against the macro's, tt, 1.8 V | at most 15% | 0.71% | tt, fast mode | model against the macro, extracted array | met |
| model_vdd_high (own): the same at 1.98 V | at most 15% | 0.14% | tt, low-voltage mode | model against the macro, extracted array | met |
| model_march (own): the model's march on the corner's sets, both modes | 32 words | 32 | every corner | model in Icarus | met |
| address_tt (own): 32 words of distinct data read back | 32 words | 32 | tt | macro, extracted array | met |
| lwl_skew_fast, lwl_skew_lv (own): far LWL against RWL at half swing | within 30 ps | 16.8 ps (fast), 24.9 ps (low-voltage) | ss, -40 C | macro, extracted array | met |
| wl_close_fast, wl_close_lv (own): far LWL fallen before SAE rises | at least 0 ps | 46.9 ps (fast), 64.6 ps (low-voltage) | fs, 85 C | macro, extracted array | met |
| clock_hold_rbl (own): RBL over a 600 ns clock high after a read | at most 50 mV | 0.56 mV | ff, 1.98 V, 85 C, both modes | macro, extracted array | met |
| clock_hold_wl, clock_hold_sae, clock_hold_dout (own): pulses and DOUT in that hold | 1, 1, 16 bits | 1, 1, 16 | ff, 1.98 V, 85 C, both modes | macro, extracted array | met |
| power_up_idle (own): power-up without presets, supply step to 1.40 V and back | 96 bits | 96 | tt | macro, extracted array | met |
| access_lv_high (own): low-voltage read access at 1.98 V | at most 12 ns | 3.01 ns | ss, 85 C | row slice, extracted array wire loads | met |
| reads_lv_high (own): both reads right there | 2 reads | 2 | every corner, -40 and 85 C | row slice, extracted array wire loads | met |
| access_lv_high_macro (own): the slice's worst point on the macro | at most 12 ns | 2.33 ns | sf, -40 C | macro, extracted array | met |
| short_low (own): reads after the minimum clock low of 0.6 ns at the pin, after a read and after a write of the complement, 1.40 V | 48 bits | 48 | sf, -40 C | macro, extracted array | met |
| short_low_sae_wait (own): sense enable after the same read's block select | at least 0 ns | 1.99 ns | sf, -40 C | macro, extracted array | met |
| write_pulse (own): write LWL width over the cell's flip time, 1.40 V | at least 2 | 5.33 | fs, 85 C | row slice, extracted array wire loads | met |
| flop_inputs_model (own): read bits that the model gives as 0 or 1 where the macro reads otherwise, inputs from flip-flops on CLK, fast mode, 1.98 V | 0 bits | 0 (the macro read 32 of 40 bits wrong, the model gave X on all 40) | ff, 85 C | model against the macro, extracted array; CI run on 099e811 | met |
| retention_voltage (own, printed): lowest hold supply with mean - 3 sigma of the hold SNM above zero | at most 1.40 V | 0.36 V | sf, -40 C | bitcell schematic | met |
| checkerboard_array: all 256 cells, both phases, 1.40 V | 512 bits | 512 | sf and fs, -40 and 85 C | extracted array alone | met |
| DRC and LVS of the array | no error, match | no error, 1,728 devices and 52 ports match | | drawn array | met |

Read energy misses its limit. The design reads 4.59 pJ per access in the CI run on b980b8a against 2 pJ. Three recorded attempts took the schematic array from 5.02 to 3.62 pJ, the extracted array read 3.90 pJ before the fourth stage, the keeper, the second replica word line and the heavier replica load took it to 4.16 pJ, and the read-loop repair (sense-enable flags, the precharge that starts once the access is over, the equaliser and the replica precharge latch) to 4.59 pJ; these runs did not split the last step by part (design notes, Read energy attempts). The row stays open.

Standby leakage misses its stretch limit by a factor of 13 (12.6 uA at ff, 1.98 V, 85 C against 1 uA), in the stored pattern and in its complement alike. The macro has no standby mode, so all of its devices leak at full supply. No attempt to lower it has been made yet, and the row stands in signoff/pending under the project's own key stretch:standby_leakage.

Eight planted faults of the macro and one of the array run in CI, and the CI runs on b980b8a and 099e811 caught all of them: a cell pull-up at the pull-down's size by write_margin, the right block's sense enable held low and its read qualifier on the wrong block by short_low, the sense-enable flags left out by short_low_sae_wait, the keeper left out by clock_hold_rbl, the idle taps on RWL by reads_lv_high, the write delay left out by write_pulse, the right block's sense-enable pull-up at ten times its length by model_agreement, and the array's strap contact by LVS.

## Real-number model

model/sram32x8.sv is a behavioural SystemVerilog model of the macro for system simulation, with the same pins and VDD as a real-valued input. It reads each word one access time after the rising clock edge, holds DOUT otherwise, and adds each access's energy to a counter. It gives X on DOUT, and in the memory where a write may have gone wrong, wherever no transistor run backs the case:

- VDD outside the mode's range at a clock edge (below 1.62 V in fast mode or 1.40 V in low-voltage mode, above 1.98 V),
- a supply move of more than 1 mV between clock edges, which ends the open access and leaves DOUT X until the next read completes,
- VDD below 1.40 V at any time, which loses every word, since no macro run held its data below the 1.40 V of the power-up and idle bench,
- a read whose clock high time is shorter than the shortest that passed on the macro, scaled with the access time to the supply, or a write with a clock high time shorter than the bench's (5 ns in fast mode, 10 ns in low-voltage mode),
- a read or write whose clock low before its rising edge is shorter than the mode's minimum (CLOCK_LOW_MIN_FAST_NS, CLOCK_LOW_MIN_LV_NS),
- CE, WE, A or DIN moving inside its window, from the mode's set-up time before a rising edge (INPUT_SETUP_FAST_NS, INPUT_SETUP_LV_NS) until CLK falls: a bit that moved within the set-up time is taken as X, and a move while CLK is high gives X on DOUT for a read and in every word that a write may have reached (a read whose DIN alone moves, and a cycle with CE low that stays low, keep their result),
- an unknown control input, or a failed cell draw.

DOUT and the memory power up unknown, and the first read defines DOUT. The flag energy_known is cleared for good after a cycle with X on CE or WE, after an access outside the mode's range, and after an access in a mode whose set carries no energy.

The shortest clock low is one parameter a mode, 0.4 ns (fast) and 0.6 ns (low-voltage) at the CLK pin, the same at every corner and supply. These are the datasheet's minimums (Timing, Clock low and period): the shortest low that read right on the macro at ss and sf, -40 C, at the mode's lowest supply, plus 25%. The input set-up time is one parameter a mode too, with the same values, from the runs of Timing, Input set-up and hold.

Each corner and mode has its own parameter set, picked by the parameter CORNER. A set holds the read access at 1.40 (low-voltage mode only), 1.62, 1.80 and 1.98 V, with straight lines between them, the shortest read and write clock high times, the read and write energies and the read and write cell-fail probabilities. model/sram32x8_corners.svh holds the sets of all five corners in both modes. `make model-params` generates it from the model bench's runs, each with the macro at its own corner and mode (the design notes give the figures):

```
`include "sram32x8_corners.svh"
sram32x8 #(`SRAM32X8_CORNERS, .CORNER("ss")) memory (.CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din),
    .DOUT(dout), .LVMODE(lvmode), .VDD(vdd), .VSS(1'b0));
```

| Parameter | Taken from |
|---|---|
| Read access at each supply | row slice (control, replica, decoder, flip-flops and one left-block column, array wire loads from the extraction), the slower of a read of 1 and of 0 |
| Shortest read clock high time | the macro at the set's corner and mode, a ladder of five clock high times around the slice's shortest; the bench's own clock high (5 ns, 10 ns) where every rung lost its read |
| Shortest write clock high time | the macro's bench clock, 5 ns and 10 ns, the only write high times run |
| Read and write energy | the same macro run |
| Read and write cell-fail probability | 20 mismatch samples of the read butterfly and of the write trip at the mode's lowest supply, the normal tail below zero margin |
| Shortest clock low (CLOCK_LOW_MIN_FAST_NS, CLOCK_LOW_MIN_LV_NS) | the datasheet's minimum clock low, from `make clock-low` on the macro at ss and sf, -40 C, plus 25%, in the model's source |
| Input set-up time (INPUT_SETUP_FAST_NS, INPUT_SETUP_LV_NS) | the datasheet's input set-up time, from `make input-window` on the macro at ss and sf, -40 C and ff, 85 C, in the model's source |

In CI the `model` bench runs at every corner. It times the row slice and draws the cell margins afresh, takes the read clock high times and energies from the committed sets, runs the model's march over all 32 words in both modes and its reset test in Icarus, and at tt runs the macro in both modes. There the run's own mode takes its macro figures from that run, and the model's access time is compared with the macro at 1.80 V (model_agreement) and at 1.98 V (model_vdd_high). A corner or mode whose committed set is missing or was made at another supply gets the bench's own clock high and unknown energy.

| Figure at tt, 27 C | Fast mode | Low-voltage mode | Source |
|---|---|---|---|
| model read access at 1.80 V | 2.593 ns | 2.780 ns | model |
| macro read access at 1.80 V | 2.577 ns | 2.762 ns | macro, extracted array |
| access_error_pct (model_agreement, at most 15%) | 0.62% | 0.67% | model against the macro |
| model and macro read access at 1.98 V | 2.221 and 2.219 ns | 2.383 and 2.375 ns | model, macro with the extracted array |
| access_error_high_pct (model_vdd_high, at most 15%) | 0.10% | 0.36% | model against the macro |
| shortest read clock high time | 1.20 ns (1.01 ns lost a read) | 1.50 ns (1.27 ns lost a read) | macro, extracted array |
| read energy, write energy | 4.75 pJ, 2.12 pJ | 4.63 pJ, 2.12 pJ | macro, extracted array |
| cell-fail probability, read and write | below 1e-150 | below 1e-150 | bitcell schematic, 20 samples |

These figures are from `signoff sim signoff/sram.toml model --corner tt -j 1` on commit 80c2559. The read energy is the mean of the model deck's two reads on the current circuit. The read_energy row's 4.16 pJ is the energy bench's in the CI run on 0188302, before the read-loop changes of commits 237c38f and b0d58c0, so the two are not from the same circuit. The cell-fail probabilities extrapolate a normal tail far beyond what 20 samples show, and say only that no cell is expected to fail. The model takes the right block's timing to be the left block's, since its slice reads the left block. The comparison with the macro checks that: a planted slip that slows the right block's sense enable (a pull-up typed ten times its length) leaves the model at 2.59 and 2.78 ns and takes the macro to 3.38 and 4.20 ns, so model_agreement fails at 23.2% in fast mode and 33.8% in low-voltage mode (one run of the fault's copy with tests/faults/run_broken.sh on 80c2559). The ladder loses every rung there, so the model's read high time becomes the bench's own, and its march still reads all 32 words.

The flop_inputs bench in CI runs the macro at ff, 85 C, 1.98 V in fast mode with every input from a flip-flop on the rising edge (Timing, Input set-up and hold), replays the run's pin waveforms on the model with the committed ff set in Icarus (model/tb_replay.sv), and counts the read bits that the model gives as 0 or 1 where the macro reads otherwise (flop_inputs_model, at most 0). The model gives X on all 40.

## Read energy by block group

Each block group of the macro was put on its own supply once, outside CI (`make energy-split`, tt, 1.8 V, 27 C, fast mode, schematic array), on the circuit of the third energy attempt, before the fourth stage added the replica keeper, the second replica word line, the write delay and the heavier replica load. It was not run again since, so the split below is that older circuit's. Each figure is the group's charge over eight reads, each the complement of the one before, times VDD, per read. The energy bench on the same schematic gave 3.62 pJ. The current circuit reads 4.16 pJ with the extracted array in the CI run.

| Block group | pJ per read |
|---|---|
| Control (clock gates, dummy decoder, ACC copy, BSEL, PRE_N, WEN, SAE drivers) | 1.01 |
| Sense amplifiers | 0.93 |
| Output latches and DOUT loads | 0.43 |
| Flip-flops | 0.42 |
| Precharge (bitline restore) | 0.32 |
| Replica | 0.22 |
| Row decoder | 0.21 |
| Array (LWL drivers and word lines) | 0.08 |
| Write drivers | 0.00 |
| Total | 3.62 |

## Standby current

| Corner | Supply | Temperature | Current | Run |
|---|---|---|---|---|
| ff | 1.98 V | 85 C | 12.6 uA | CI run, standby_leakage row, the worse of the two patterns |
| ff | 1.98 V | 85 C | 13.1 to 13.2 uA | supply current over a 20 us clock high after a read, `make clock-hold-long` |
| tt | 1.80 V | 85 C | 1.44 uA | the same, at tt |

The leakage bench writes the checkerboard to words 0, 1, 30 and 31, stops the clock low with CE low for 20 periods and takes the mean supply current over the last two, then does the same with the complement, and the row takes the worse (fast mode, macro with the extracted array). Almost all of it flows through off pfets of 0.15 um length in the periphery and the LWL drivers. The macro has no standby mode, so all of its devices leak at full supply.

## What is not drawn yet

Only the array and its LWL drivers are drawn. The row decoder, the control, the replica column, the sense amplifiers, the precharge, the write drivers, the DOUT latches and the input flip-flops are schematics with estimated wire loads, so their area above is an estimate and their wiring is not extracted. There is no LEF and no timing view.

## Plots

![Read butterfly](butterfly.png)

Read butterfly of the bitcell at sf, -40 C, 1.40 V, the worst corner of read_snm in the CI run (plot runs, bitcell schematic, butterfly bench on benches/snm.sp). Mismatch is off, so this is the nominal cell at that corner, and both lobes give 292 mV. The row itself is judged at mean minus 3 sigma of 30 mismatch samples (240 mV).

![Read waveforms](read_waveforms.png)

Read of word 31 (row 15, right block) after word 0 in each mode at tt, 27 C: fast mode at 1.62 V and low-voltage mode at 1.40 V (plot runs, macro with the extracted array, the access bench writing its vectors). Shown are CLK, the selected LWL, the bitline pair of column 0, SAE of the right block and DOUT0. The LWL, SAE and DOUT0 cross half the supply at the times below (build/plots/waveforms.csv). The access time is that of the last DOUT bit over both reads of the bench.

| Mode, supply | LWL_R15 | SAE_R | DOUT0 | Read access |
|---|---|---|---|---|
| fast, 1.62 V | 1.53 ns | 2.33 ns | 3.04 ns | 3.16 ns |
| low-voltage, 1.40 V | 2.20 ns | 3.65 ns | 4.69 ns | 4.85 ns |

The word line closes before sense enable fires, so the amplifier resolves on bitlines that no cell pulls any more. The low bitline reaches ground before sense enable in both modes. The high bitline stays at VDD until sense enable and then falls by about 0.35 V (fast) and 0.25 V (low-voltage) under the amplifier's kickback, until the precharge restores both lines once the amplifiers have decided, well inside the clock high. Sense enable comes 0.80 ns after the LWL in fast mode and 1.45 ns after it in low-voltage mode.

![Read access against supply](access_vs_supply.png)

Read access against supply at tt, 27 C, in both modes, and at ss, -40 C at each mode's lowest supply (plot runs, macro with the extracted array). The dashed part runs the fast mode below its range, at 1.40 and 1.50 V. The points are in build/plots/access.csv. The two ss points agree with the reference runs of `make clock-high` to the last digit printed.

| Supply | Low-voltage mode, tt | Fast mode, tt | Low-voltage mode, ss, -40 C | Fast mode, ss, -40 C |
|---|---|---|---|---|
| 1.40 V | 4.85 ns | 4.50 ns (below its range) | 6.94 ns | |
| 1.50 V | 4.05 ns | 3.78 ns (below its range) | | |
| 1.62 V | 3.38 ns | 3.16 ns | | 4.06 ns |
| 1.80 V | 2.76 ns | 2.58 ns | | |
| 1.98 V | 2.38 ns | 2.22 ns | | |

At tt the low-voltage mode costs 7 to 8% of access time at the same supply.

![Array layout](array_layout.png)

The drawn array with its LWL drivers (`make layout`, picture by layout/picture.py).
