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

All figures are from the schematic, since no layout exists yet, simulated in ngspice by `signoff`. The figures below come from the CI run of `signoff run signoff/sram.toml` on a clean clone (schematic, every corner and sample that each row names). Rows not yet met stand, with their best figure, in [signoff/pending](signoff/pending).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt: checkerboard and inverse, fast mode | 128 bits | 128 | tt | met |
| checkerboard_fast | 128 bits | 128 | every corner | met |
| checkerboard_lv, 1.40 V | 128 bits | 128 | every corner | met |
| access_fast, 1.62 V | at most 5 ns | 3.08 ns | ss, -40 C | met |
| access_lv, 1.40 V | at most 12 ns | 6.00 ns | ss, -40 C | met |
| read_snm, 1.40 V, mean - 3 sigma | at least 50 mV | 240 mV | sf, -40 C | met |
| write_margin, 1.40 V, mean - 3 sigma | at least 150 mV | 342 mV | fs, 85 C | met |
| sense_margin_fast, sigma of offset over split | at most 0.2 | 0.0054 | sf | met |
| sense_margin_lv, sigma of offset over split | at most 0.2 | 0.0050 | ff | met |
| read_energy, 1.8 V, 27 C | at most 2 pJ | 5.02 pJ | tt | missed, pending |
| standby_leakage, 1.98 V, 85 C (stretch) | at most 1 uA | 15.6 uA | ff | missed |
| unselected_droop, 1.40 V (stretch) | under 20 mV | 0.08 mV | ss, -40 C | met |
| model_agreement | at most 15% | not measured | | the model is not written yet, pending |
| address_tt (own row): 32 words of distinct data | 32 words | 32 | tt | met |

Every read splits the bitlines nearly fully (1.2 to 1.6 V at sense enable), because a 16-cell bitline falls faster than any gate path can close the word line. The sense margin gains from it, and read energy pays: the control and the sense amplifiers take 3 of the 5 pJ.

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

Bit i of word w sits in column i of block w mod 2, row w div 2. Each access must complete within the high half of the clock: the control returns to precharge when CLK falls.

## Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification over corners and mismatch; only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands on the pending list.

Run the main job, the checkerboard and its inverse at the typical corner:

    make march

Pass the tests (the command that CI runs):

    make check

`make check` regenerates the typed-out netlists and decks and checks that they equal the committed ones, runs the pytest tests of the measurement scripts, then runs `signoff run` on each configuration in `signoff/` and prints the open items. It takes about 100 minutes on 8 cores (an estimate from the last whole run, see the design notes).

Two more targets run outside CI: `make units` runs the block benches (sense amplifier offset, flip-flop, decoder, timing slice) at tt, and `make energy-split` puts each block group of the macro on its own supply and reports the read energy of each.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE; `array.spice` and `sram32x8.ic` are typed out by `gen_array.py` |
| layout/ | `array.py` draws the array with its LWL drivers into build/gds/array.gds (`make layout`); `picture.py` renders doc/array_layout.png |
| benches/ | ngspice decks; the macro decks are typed out by `gen_benches.py`, the array-alone march by `gen_array_march.py`, the cell and slice decks are hand-written; `snm.py` computes the read SNM |
| signoff/ | `sram.limits.toml` (the specification's corners and rows), `sram.toml` (cells, benches, own rows), `array.limits.toml` and `array.toml` (the drawn array alone) and `pending` (open items) |
| tests/ | pytest tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | Design notes, the design review table and the array layout |
