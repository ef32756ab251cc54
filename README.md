# sram32x8: 256-bit SRAM macro with a divided word line (SKY130)

sram32x8 is a 32-word by 8-bit SRAM hard macro for the SKY130 process, built as hand-written transistor netlists on `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. The 16 x 16 array of 6T cells is split into two blocks of eight columns. A global word line (GWL) is a static decode of the row address A[4:1], and each block's local word line (LWL) is the AND of GWL and that block's timed select (BSEL_L or BSEL_R, from A0). Only the selected block's eight cells turn on, and only its bitlines leave precharge. Every access is self-timed by a replica bitline, and the static pin LVMODE picks the replica tap: fast mode reads within 5 ns at 1.62 V, and low-voltage mode reads and writes down to 1.40 V.

```
            CLK CE WE  A0  A[4:1]           DIN[7:0]                      LVMODE
             |  |  |    |    |                 |                            |
          +--v--v--v----v----v-----------------v----+                       |
          | flip-flops and clock gates (control)    |                       |
          +--+------------+--------------+----------+                       |
             | A[4:1]     | A0           | dummy decoder path               |
       +-----v------+     |       +------v-----------+   ACC   +------------v--+
       | row decoder|     |       | access pulse,    |-------->| replica:      |
       | GWL[15:0]  |     +------>| BSEL_L/BSEL_R,   |<--------| RWL, RBL,     |
       +-----+------+             | PRE_N, WEN, SAE  | RBL_DONE| detector      |
             | GWL (both blocks)  +---+---------+----+         +---------------+
     +-------v----------------+-------v----------------+
     | LWL = GWL.BSEL_L       | LWL = GWL.BSEL_R       |
     | left block, 16 x 8     | right block, 16 x 8    |
     | precharge, write drv,  | precharge, write drv,  |
     | sense amplifiers       | sense amplifiers       |
     +-----------+------------+-----------+------------+
                 +-------> DOUT latches <-+
                              DOUT[7:0]
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit df2b240 (`signoff run` on signoff/sram.toml and signoff/array.toml, every corner and sample that each row names, and the four planted faults of the macro and the one of the array, all caught). Every row that the earlier runs on 9fdd2aa and 7601b21 also measured gave the same figure, and so did every row of the run on 536300b, whose only changes since df2b240 outside the documents are a simpler bisection helper of `make clock-high` and the stretch row standby_leakage on the open items. The commits after 536300b change only documents. The macro rows simulate the macro with the extracted array (the 16 x 16 cells and their LWL drivers as drawn, capacitance extracted) and every other block as its schematic. The cell margins come from the bitcell's schematic, and the sense margin from a row slice whose array wire loads are taken from the extracted array. The real-number model's row compares the model, whose figures come from the row slice, with the macro. The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives every row with its run and source, the timing, the area, the model and the plots. Rows not met stand, with their best figure, in [signoff/pending](signoff/pending).

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, fast mode | 128 bits | 128 | tt | macro, extracted array | met |
| checkerboard_fast | 128 bits | 128 | every corner | macro, extracted array | met |
| checkerboard_lv, 1.40 V | 128 bits | 128 | every corner | macro, extracted array | met |
| access_fast, 1.62 V | at most 5 ns | 3.35 ns | ss, -40 C | macro, extracted array | met |
| access_lv, 1.40 V | at most 12 ns | 6.50 ns | ss, -40 C | macro, extracted array | met |
| read_snm, 1.40 V, mean - 3 sigma | at least 50 mV | 240 mV | sf, -40 C | bitcell schematic | met |
| write_margin, 1.40 V, mean - 3 sigma | at least 150 mV | 342 mV | fs, 85 C | bitcell schematic | met |
| sense_margin_fast, sigma of offset over split | at most 0.2 | 0.0094 | ff | row slice schematic, extracted array wire loads | met |
| sense_margin_lv, sigma of offset over split | at most 0.2 | 0.0060 | ff | row slice schematic, extracted array wire loads | met |
| read_energy, 1.8 V, 27 C | at most 2 pJ | 3.90 pJ | tt | macro, extracted array | missed after three attempts, pending |
| standby_leakage, 1.98 V, 85 C (stretch) | at most 1 uA | 12.1 uA | ff | macro, extracted array | missed, no attempt yet, pending (stretch) |
| unselected_droop, 1.40 V (stretch) | under 20 mV | 3.5 mV | sf, -40 C | macro, extracted array | met |
| model_agreement: model read access against the macro's, 1.8 V | at most 15% | 0.55% | tt, low-voltage mode | model against the macro, extracted array | met |
| address_tt (own row): 32 preset words of distinct data read back | 32 words | 32 | tt | macro, extracted array | met |
| checkerboard_array: all 256 cells, both phases, 1.40 V | 512 bits | 512 | sf and fs, -40 and 85 C | extracted array alone | met |
| DRC and LVS of the array | zero errors, match | zero errors, match | | drawn array | met |

Every read still splits the bitlines nearly fully (0.9 to 1.4 V at sense enable), because a 16-cell bitline falls faster than the gate path can close the word line. The sense margin gains from it, and read energy pays: three recorded attempts took it from 5.02 to 3.62 pJ on the schematic array (3.90 pJ with the extracted array in the CI run), and the rest is held by the full-swing bitlines, the flip-flops and the control (doc/design_notes.rst, Read energy attempts).

The drawn array is 108.0 x 27.9 um (3,022 um2 with its LWL drivers and tap rows, 7.95 um2 a cell), clean in DRC and matched by LVS (doc/array_layout.rst).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge captures the inputs and starts an access |
| CE | in | Chip enable, 1 = access this cycle |
| WE | in | 1 = write, 0 = read |
| A[4:0] | in | Word address. A0 picks the block (0 = left), A[4:1] the row |
| DIN[7:0] | in | Write data |
| DOUT[7:0] | out | Read data, held until the next read completes |
| LVMODE | in | Static. 0 = fast mode (1.62 to 1.98 V), 1 = low-voltage mode (1.40 to 1.98 V) |
| VDD, VSS | supply | One supply |

Bit i of word w sits in column i of block w mod 2, row w div 2. The control returns to precharge once CLK has fallen and the dummy decoder path has followed it, so a read needs CLK high for at least 1.2 ns in fast mode and 3.5 ns in low-voltage mode (the datasheet, Timing). Writes were run only with a 50% clock of 10 and 20 ns.

## Set-up and use

The project needs ngspice 45, Icarus Verilog (iverilog and vvp, for the model), the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy and pytest (and matplotlib for `make plots` only), the klayout Python module (`$PYTHON_EXE` has it) for the layout script, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification over corners and mismatch; only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands on the pending list.

Run the main job, the checkerboard and its inverse at the typical corner:

    make march

Pass the tests (the command that CI runs):

    make check

`make check` regenerates the typed-out netlists and decks and checks that they equal the committed ones, runs the pytest tests of the measurement scripts and of the model (its Icarus testbenches with their planted bugs), draws the array (`make layout`), then runs `signoff run` on each configuration in `signoff/` on half the cores and prints the open items. On a clean clone the whole of CI took 54 minutes and 192 CPU minutes on 8 cores in the run on 536300b (59 and 205 on df2b240), against the 220 allowed (design notes, Timing and CI time).

More targets run outside CI: `make model` runs the model's testbenches on the stand-in parameters of tests/cases/model_params.txt, `make plots` runs the datasheet's plots (doc/plots.py) and `make clock-high` the search for the shortest clock high time, `make units` runs the block benches (sense amplifier offset, flip-flop, decoder, timing slice) at tt, `make crossings` runs each block's shortest bench where the specification's ranges cross (benches/units/crossings.toml), and `make energy-split` puts each block group of the macro on its own supply and reports the read energy of each. `tests/faults/run_broken.sh PATCH BENCH` runs one bench on a copy of the project with a deliberate test bug.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE; `array.spice` and `sram32x8.ic` are typed out by `gen_array.py`, `row_decoder.spice` by `gen_row_decoder.py` |
| layout/ | `array.py` draws the array with its LWL drivers into build/gds/array.gds (`make layout`); `picture.py` renders doc/array_layout.png |
| benches/ | ngspice decks; the macro decks are typed out by `gen_benches.py`, the array-alone march by `gen_array_march.py`, the cell and slice decks are hand-written; `sense_margin.py` runs the sense-margin slice and offset search, `snm.py` computes the read SNM, `model.py` is the model bench |
| model/ | The real-number SystemVerilog model (`sram32x8.sv`) and its Icarus testbenches (the 32-word march and the reset test, which share their parameter list and clock cycle through two .svh includes) |
| signoff/ | `sram.limits.toml` (the specification's corners and rows), `sram.toml` (cells, benches, own rows), `array.limits.toml` and `array.toml` (the drawn array alone) and `pending` (open items) |
| tests/ | pytest tests of the measurement scripts, with their inputs in tests/cases/; deliberate test bugs in tests/faults/ |
| doc/ | The datasheet with its plots (`plots.py` makes them), design notes, the design review table and the array layout |
