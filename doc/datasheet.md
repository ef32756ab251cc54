# sram32x8 datasheet

sram32x8 is a 256-bit synchronous SRAM macro for SKY130, organised as 32 words of 8 bits on a 16 x 16 array of 6T cells. The array is split into two blocks of eight columns with a divided word line. A global word line (GWL) is decoded from the row address A[4:1], and each block's local word line (LWL) is the AND of GWL and that block's select, so only the eight cells of the addressed word turn on and only their bitlines leave precharge. Every access is self-timed from the rising clock edge by a replica bitline. The static pin LVMODE picks the replica tap and with it the supply range: fast mode for 1.62 to 1.98 V and low-voltage mode for 1.40 to 1.98 V, both over -40 to 85 C.

The macro is hand-written transistor SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`. The array and its LWL drivers are drawn; every other block is a schematic so far (see What is not drawn yet).

Unless a figure says otherwise, it comes from the CI run on a clean clone of commit df2b240 (`signoff run` on signoff/sram.toml and signoff/array.toml, every corner and sample that each row names), called "the CI run" below. The figures marked "plot runs" come from `make plots` and `make clock-high` on the circuit of commit 9fdd2aa, which has the same cells; the later commits added the model bench, reordered the march and changed no cell, and every row that the CI runs on 9fdd2aa, 7601b21, df2b240 and 536300b measured gave the same figure. Both simulate the macro with the extracted array (the drawn array and LWL drivers, capacitance extracted by Magic) and every other block as its schematic. signoff's own table marks the macro rows "on the schematic", because the macro as a whole is not drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge captures CE, WE, A and DIN and starts an access |
| CE | in | Chip enable, 1 = access this cycle |
| WE | in | 1 = write, 0 = read |
| A[4:0] | in | Word address. A0 picks the block (0 = left), A[4:1] the row |
| DIN[7:0] | in | Write data |
| DOUT[7:0] | out | Read data, held until the next read completes |
| LVMODE | in | Static. 0 = fast mode, 1 = low-voltage mode |
| VDD, VSS | supply | One supply, 1.40 to 1.98 V |

Bit i of word w is stored in column i of block w mod 2, row w div 2. A write leaves DOUT unchanged. With CE low only the clock buffer and the CE flip-flop toggle.

## Modes

LVMODE only chooses the replica tap. In fast mode eight replica cells pull the replica bitline down, in low-voltage mode one (the other seven then hold their storage side high), so sense enable comes later after the word line rises and the cell has longer to split its bitlines. Nothing else in the macro changes with the pin, and it must be held static.

| | Fast mode (LVMODE = 0) | Low-voltage mode (LVMODE = 1) |
|---|---|---|
| Supply | 1.62 to 1.98 V | 1.40 to 1.98 V |
| Replica taps | 8 | 1 |
| Bench clock period | 10 ns | 20 ns |

Because a 16-cell bitline falls faster than the gate path can close the word line, the bitlines split nearly fully in both modes (0.9 to 1.4 V at sense enable in the CI run). Low-voltage mode therefore does not decide whether a nominal cell reads. It buys time: once, outside CI, the fast mode was run at 1.40 V, below its range, on the macro with the extracted array (design notes, What LVMODE buys, on the design of the third energy attempt before its latch resets were widened). It wrote and read 128 of 128 bits at ss, -40 C and at sf, 85 C, and its figures are in the table below against those of low-voltage mode at the same point in the CI run.

| Corner, 1.40 V | Mode | Read access | Sense enable after CLK | Split at sense enable |
|---|---|---|---|---|
| ss, -40 C | fast, below its range | 5.31 ns | 3.75 ns | 1100 mV |
| ss, -40 C | low-voltage (CI run) | 6.50 ns | 4.90 ns | 1405 mV |
| sf, 85 C | fast, below its range | 3.56 ns | 2.40 ns | 904 mV |
| sf, 85 C | low-voltage (CI run) | 4.10 ns | 2.93 ns | 1377 mV |

Sense enable comes about 1.15 ns later in low-voltage mode at ss, -40 C, which covers a cell weakened by mismatch, a slow corner or a heavier bitline. Only the low-voltage mode is signed off below 1.62 V, so a system that lowers its supply below 1.62 V must set LVMODE first, and it pays in access time.

## Timing

Read access is measured from CLK at 50% to the last DOUT bit at 50%, with each DOUT pin driving a kit buf_2 input and 10 fF, and the inputs driven by kit buf_2 cells from 100 ps edges. The bench reads word 31 after word 0 and word 0 after word 31, so every row address bit, the block and every output change.

| Parameter | Fast mode | Low-voltage mode | Conditions, run |
|---|---|---|---|
| Read access, CLK to DOUT, max | 3.35 ns | 6.50 ns | ss, -40 C, at 1.62 V and 1.40 V, CI run |
| Read access, CLK to DOUT, typical | 2.61 ns at 1.62 V, 2.13 ns at 1.80 V | 4.16 ns at 1.40 V, 2.39 ns at 1.80 V | tt, 27 C, plot runs |
| Minimum clock high time, reads | 1.2 ns | 3.5 ns | worst corner plus 25%, see below, plot runs |
| Clock period used by the benches | 10 ns | 20 ns | 50% duty cycle |

The control returns to precharge when CLK falls, but the falling edge reaches it through the same dummy decoder path as the rising one (the dummy flip-flop is clocked by the gated clock, and ACT follows it). A read therefore needs CLK to stay high only until sense enable has fired and set the DOUT latch, less one dummy-path delay, which is shorter than the access time. The shortest high time was found by bisection on the access bench with CLK falling earlier (`make clock-high`, benches/units/clock_high.py): six steps between 1 ns and half the bench clock, and, where every high time down to 1 ns passed, three more steps between 0.25 and 1 ns. A high time passes when both reads return their preset words and the access time is no more than 1% above that of the bench's own clock. The high time is measured at the CLK pin, after its buf_2 driver.

| Corner, mode, supply | Access, bench clock | Shortest passing high time | Access there | Longest failing high time | Runs |
|---|---|---|---|---|---|
| ss, -40 C, low-voltage, 1.40 V | 6.50 ns | 2.78 ns | 6.47 ns | 2.64 ns | 7 |
| ss, -40 C, fast, 1.62 V | 3.35 ns | 0.95 ns | 3.32 ns | 0.85 ns | 11 |
| tt, 27 C, fast, 1.80 V | 2.13 ns | 0.65 ns | 2.12 ns | 0.56 ns | 11 |

The points are in build/plots/clock_high_runs.csv, one run folder each under build/plots/runs/clock_high (macro with the extracted array, mismatch off). No high time gave a late read: every run either read both words in its full access time or lost one of the two reads, so the limit is a loss of data and not a slower read. In low-voltage mode the read needs CLK high for 2.8 ns at ss, -40 C, although sense enable comes 4.9 ns after the edge.

The minimum clock high time is stated as the shortest passing high time at ss, -40 C at the mode's lowest supply plus 25%, rounded up to 0.1 ns (0.95 ns to 1.2 ns, 2.78 ns to 3.5 ns). The margin is there for the bisection step (under 0.15 ns), for mismatch and for the corners that the search did not run. None of these was simulated with a short clock. It holds for reads only. A write holds the word line for all of ACT, so its pulse shortens with the clock high time, and writes were run only with the bench clock (5 ns high in fast mode, 10 ns in low-voltage mode). Until a write is run with a shorter clock, that is the high time to use for writes.

Not characterised yet: set-up and hold times of CE, WE, A and DIN to their flip-flops (the flip-flop bench measures clock to Q only), the minimum clock low time, write cycle timing apart from the bench clock (every march writes and reads at 10 ns in fast mode and 20 ns in low-voltage mode), input capacitance, DOUT drive strength against load, and power-up behaviour. There is no Liberty or other timing view.

## Area

The drawn array with its 32 LWL drivers and two tap rows is 108.0 x 27.9 um, 3,022.128 um2 by signoff's figure array.area_um2 (7.95 um2 a cell), against a budget of 4,500 um2.

The periphery is not drawn, so its area is an estimate. It holds 1,342 MOSFETs (3,070 in the macro netlist less the array's 1,728). At the drawn array's density of 1.75 um2 a transistor (3,022 um2 over 1,728) that is about 2,350 um2, and the whole macro about 5,370 um2. The periphery's devices are wider than the cell's and its wiring is less regular, so the drawn periphery will likely be larger than this estimate.

| Part | Area | Source |
|---|---|---|
| Array with LWL drivers and tap rows | 3,022 um2 (108.0 x 27.9 um) | drawn, signoff array.area_um2 |
| Periphery (decoder, control, replica, amplifiers, precharge, write drivers, latches, flip-flops) | about 2,350 um2 | estimate, transistor count times the array's area per transistor |
| Macro | about 5,370 um2 | estimate |

## Results against the specification

Every row of the specification, with its worst figure in the CI run. The cell margins come from the bitcell schematic and the sense margin from a row slice whose array wire loads are taken from the extracted array.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, fast mode | 128 bits | 128 | tt | macro, extracted array | met |
| checkerboard_fast | 128 bits | 128 | every corner | macro, extracted array | met |
| checkerboard_lv, 1.40 V | 128 bits | 128 | every corner | macro, extracted array | met |
| access_fast, 1.62 V | at most 5 ns | 3.35 ns | ss, -40 C | macro, extracted array | met |
| access_lv, 1.40 V | at most 12 ns | 6.50 ns | ss, -40 C | macro, extracted array | met |
| read_snm, 1.40 V, mean - 3 sigma of 30 samples | at least 50 mV | 240 mV | sf, -40 C | bitcell schematic | met |
| write_margin, 1.40 V, mean - 3 sigma of 30 samples | at least 150 mV | 342 mV | fs, 85 C | bitcell schematic | met |
| sense_margin_fast, 1.62 V, sigma of offset over split, 30 samples | at most 0.2 | 0.0094 | ff | row slice schematic, extracted array wire loads | met |
| sense_margin_lv, 1.40 V, sigma of offset over split, 30 samples | at most 0.2 | 0.0060 | ff | row slice schematic, extracted array wire loads | met |
| read_energy, fast mode, 1.8 V, 27 C | at most 2 pJ | 3.90 pJ | tt | macro, extracted array | missed |
| standby_leakage, 1.98 V, 85 C (stretch) | at most 1 uA | 12.1 uA | ff | macro, extracted array | missed, no attempt yet, pending (stretch) |
| unselected_droop, 1.40 V (stretch) | under 20 mV | 3.5 mV | sf, -40 C | macro, extracted array | met |
| model_agreement: model read access against the macro's, tt, 1.8 V | at most 15% | 0.55% | tt, low-voltage mode | model (parameters from the row slice) against the macro, extracted array | met |
| address_tt (own row): 32 words of distinct data read back | 32 words | 32 | tt | macro, extracted array | met |
| checkerboard_array: all 256 cells, both phases, 1.40 V | 512 bits | 512 | sf and fs, -40 and 85 C | extracted array alone | met |
| DRC and LVS of the array | no error, match | no error, 1,728 devices and 52 ports match | | drawn array | met |

Read energy misses its limit. The design reads 3.90 pJ per access in the CI run against 2 pJ, after three recorded attempts that took the schematic array from 5.02 to 3.62 pJ. The full-swing bitlines, the flip-flops and the control hold most of what is left (design notes, Read energy attempts), and the row stays open.

Standby leakage misses its stretch limit by a factor of twelve (12.1 uA at ff, 1.98 V, 85 C against 1 uA). The macro has no standby mode, so all of its devices leak at full supply. No attempt to lower it has been made yet. The row stands in signoff/pending under the project's own key stretch:standby_leakage (design notes, Standby leakage against its stretch limit).


## Real-number model

model/sram32x8.sv is a behavioural SystemVerilog model of the macro for system simulation, with the same pins and VDD as a real-valued input. It reads each word one access time after the rising clock edge, holds DOUT otherwise, and gives X on DOUT wherever the macro is not signed off: below a mode's lowest supply or above 1.98 V, on an unknown control input, when CLK falls before the minimum high time, or when a cell draw fails. DOUT and the memory power up unknown, as the silicon does, and the first read defines DOUT.

Its figures are parameters. In CI they come from the `model` bench at the typical corner, which simulates them each time it runs (benches/model.py; design notes, Real-number model).

| Parameter | What | Taken from |
|---|---|---|
| T_ACCESS_FAST_LOW_NS, T_ACCESS_FAST_HIGH_NS, T_ACCESS_LV_LOW_NS, T_ACCESS_LV_HIGH_NS | read access at each mode's lowest supply and at the corner's; a straight line in between and above | row slice (control, replica, decoder, flip-flops and one left-block column, array wire loads from the extraction), the slower of a read of 1 and of 0 |
| T_HIGH_MIN_FAST_NS, T_HIGH_MIN_LV_NS | shortest clock high time of a read | the same slice, six bisection steps |
| E_READ_*_PJ, E_WRITE_*_PJ | energy per read and per write, scaled with the square of VDD | the macro run of the bench, in the bench's mode |
| P_READ_FAIL_*, P_WRITE_FAIL_* | probability that one cell fails a read or a write | 20 mismatch samples of the read butterfly and of the write trip at each mode's lowest supply, the normal tail below zero margin |

| Figure at tt, 1.8 V, 27 C | Fast mode | Low-voltage mode | Source |
|---|---|---|---|
| model read access | 2.138 ns | 2.374 ns | model |
| macro read access | 2.134 ns | 2.387 ns | macro, extracted array |
| access_error_pct (row model_agreement, at most 15%) | 0.21% | 0.55% | model against the macro |
| model read access at the mode's lowest supply | 2.620 ns at 1.62 V | 4.192 ns at 1.40 V | model |
| shortest clock high time of a read | 0.56 ns | 0.87 ns | row slice |
| read energy, write energy | 4.08 pJ, 3.55 pJ | 4.14 pJ, 5.11 pJ | macro, extracted array |
| cell-fail probability, read and write | below 1e-80 | below 1e-80 | bitcell schematic, 20 samples |

These figures are from the model bench in the CI run on commit df2b240 (the same figures as the run on 7601b21). Icarus runs the model's own testbenches in the same bench: distinct data written to all 32 words and read back, then the complement, in both modes (64 words of 64 in each), and a reset test that fails on any unknown output after the first read. The model is characterised at the typical corner only. At ss, -40 C the macro's access is 3.35 ns (fast, 1.62 V) and 6.50 ns (low-voltage, 1.40 V), well above the model's typical figures, so a system simulation that needs the worst case must not take the typical model for it. The cell-fail probabilities extrapolate a normal tail far beyond what 20 samples show, and say only that no cell is expected to fail at the typical corner.

The model takes the right block's timing to be the left block's, since its slice reads the left block. The comparison with the macro checks that assumption: a planted slip that slows the right block's sense enable (a pull-up typed 1.5 um long for 0.15 um) leaves the model at 2.14 ns and takes the macro to 3.56 ns, and model_agreement fails at 39.9% (fast) and 36.9% (low-voltage).

## Read energy by block group

Each block group of the macro was put on its own supply once, outside CI (`make energy-split`, tt, 1.8 V, 27 C, fast mode, schematic array, design notes, Read energy attempts, after the third attempt). Each figure is the group's charge over eight reads, each the complement of the one before, times VDD, per read. The energy bench on the same schematic gave 3.62 pJ; with the extracted array the CI run gave 3.90 pJ, and that run did not split the groups.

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
| ff | 1.98 V | 85 C | 12.1 uA | CI run, standby_leakage row |
| tt | 1.80 V | 27 C | 0.067 uA | `signoff sim signoff/sram.toml leakage --corner tt` (plot runs) |

The leakage bench writes the checkerboard to eight words, then stops the clock low with CE low and takes the mean supply current from 280 to 300 ns, about 190 ns after the last clock edge (fast mode, macro with the extracted array). The current rises 180 times from tt, 27 C to ff, 85 C, 1.98 V.

## What is not drawn yet

Only the array and its LWL drivers are drawn. The row decoder, the control, the replica column, the sense amplifiers, the precharge, the write drivers, the DOUT latches and the input flip-flops are schematics with estimated wire loads, so their area above is an estimate and their wiring is not extracted. There is no LEF and no timing view.

## Plots

![Read butterfly](butterfly.png)

Read butterfly of the bitcell at sf, -40 C, 1.40 V, the worst corner of read_snm in the CI run (plot runs, bitcell schematic, butterfly bench on benches/snm.sp). Mismatch is off, so this is the nominal cell at that corner, and both lobes give 292 mV. The row itself is judged at mean minus 3 sigma of 30 mismatch samples (240 mV).

![Read waveforms](read_waveforms.png)

Read of word 31 (row 15, right block) after word 0 in each mode at tt, 27 C: fast mode at 1.62 V and low-voltage mode at 1.40 V (plot runs, macro with the extracted array, the access bench writing its vectors). Shown are CLK, the selected LWL, the bitline pair of column 0, SAE of the right block and DOUT0. The LWL, SAE and DOUT0 cross half the supply at the times below (build/plots/waveforms.csv); the access time is that of the last DOUT bit over both reads of the bench.

| Mode, supply | LWL_R15 | SAE_R | DOUT0 | Read access |
|---|---|---|---|---|
| fast, 1.62 V | 1.51 ns | 1.81 ns | 2.50 ns | 2.61 ns |
| low-voltage, 1.40 V | 2.18 ns | 3.01 ns | 4.04 ns | 4.16 ns |

The high bitline stays at VDD until sense enable and then falls by 0.38 V (fast) and 0.30 V (low-voltage) while the amplifier resolves, until the precharge restores it after CLK falls. The low bitline reaches 0.46 V at sense enable in fast mode and ground in low-voltage mode. Sense enable comes 0.30 ns after the LWL in fast mode and 0.84 ns after it in low-voltage mode.

![Read access against supply](access_vs_supply.png)

Read access against supply at tt, 27 C, in both modes, and at ss, -40 C at each mode's lowest supply (plot runs, macro with the extracted array). The dashed part runs the fast mode below its range, at 1.40 and 1.50 V. The points are in build/plots/access.csv. The two ss points agree with the CI run to the last digit printed.

| Supply | Low-voltage mode, tt | Fast mode, tt | Low-voltage mode, ss, -40 C | Fast mode, ss, -40 C |
|---|---|---|---|---|
| 1.40 V | 4.16 ns | 3.74 ns (below its range) | 6.50 ns | |
| 1.50 V | 3.46 ns | 3.11 ns (below its range) | | |
| 1.62 V | 2.90 ns | 2.61 ns | | 3.35 ns |
| 1.80 V | 2.39 ns | 2.13 ns | | |
| 1.98 V | 2.05 ns | 1.83 ns | | |

At tt the low-voltage mode costs 11 to 12% of access time at the same supply.

![Array layout](array_layout.png)

The drawn array with its LWL drivers (`make layout`, picture by layout/picture.py).
