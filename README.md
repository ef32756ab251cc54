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

All figures are from the schematic (no layout exists yet), simulated in ngspice by `signoff`. The run that made each figure is named beside it. Rows not yet met are listed, with their best figure, in [signoff/pending](signoff/pending).

RESULTS_TABLE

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

`make check` regenerates the typed-out netlists and decks and checks that they equal the committed ones, runs the pytest tests of the measurement scripts, then runs `signoff run` on each configuration in `signoff/` and prints the open items. It takes about CI_MINUTES minutes on 8 cores.

Two more targets run outside CI: `make units` runs the block benches (sense amplifier offset, flip-flop, decoder, timing slice) at tt, and `make energy-split` puts each block group of the macro on its own supply and reports the read energy of each.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE; `array.spice` and `sram32x8.ic` are typed out by `gen_array.py` |
| benches/ | ngspice decks; the macro decks are typed out by `gen_benches.py`, the cell and slice decks are hand-written; `snm.py` computes the read SNM |
| signoff/ | `sram.limits.toml` (the specification's corners and rows), `sram.toml` (cells, benches, own rows) and `pending` (open items) |
| tests/ | pytest tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | Design notes and the design review table |
