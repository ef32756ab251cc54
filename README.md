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

Every row of the specification, with its worst figure, the run that made it and whether it comes from the model, the schematic or the extracted layout, is in one table in the datasheet ([doc/datasheet.md](doc/datasheet.md), Results against the specification). In the CI run on a clean clone of commit 099e811 every row is met except read_energy (4.59 pJ against 2 pJ, after three recorded attempts) and the stretch row standby_leakage (12.6 uA against 1 uA). Both stand with their best figures in [signoff/pending](signoff/pending), the list of open items that CI prints. The drawn array is 108.3 x 27.9 um (3,022 um2), clean in DRC and matched by LVS (Array layout, in doc/).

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

Bit i of word w sits in column i of block w mod 2, row w div 2. Hold CLK and CE low while the supply moves, and set LVMODE before the supply goes below 1.62 V. The datasheet gives the timing, the clock high times that were run, power-up and the idle sequence (Using the macro).

## Set-up and use

The project needs ngspice 45, Icarus Verilog (iverilog and vvp, for the model), the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy and pytest (and matplotlib for `make plots` only), the klayout Python module (`$PYTHON_EXE` has it) for the layout script, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification over corners and mismatch; only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands on the pending list.

Run the main job, the checkerboard and its inverse at the typical corner:

    make march

Pass the tests (the command that CI runs):

    make check

`make check` regenerates the typed-out netlists and decks and checks that they equal the committed ones, runs the pytest tests of the measurement scripts and of the model (its Icarus testbenches with their planted bugs), draws the array (`make layout`), then runs `signoff run` on each configuration in `signoff/` on half the cores and prints the open items. On a clean clone of 099e811 with an empty HOME, pinned to two cores (`taskset -c 0,1`) with nothing else on the machine, the whole of `.ci/run` took 108 minutes 52 seconds and 212 CPU minutes (12,305 s user, 410 s system) and exited 0: array SIGNOFF PASS, sram SIGNOFF OPEN with read_energy on the open items, and all eight planted faults of the macro caught. That is within the 220 CPU minutes allowed but over the 100 minutes, so ci_time stands on the open items (design notes, Two-core CI run of 099e811).

More targets run outside CI: `make model` runs the model's testbenches on the stand-in parameters of tests/cases/model_params.txt, `make plots` runs the datasheet's plots (doc/plots.py), `make clock-high` the search for the shortest clock high time and `make clock-low` the search for the shortest clock low time and clock period, `make input-window` runs reads and writes whose inputs move as CLK falls after each mode's minimum clock low at ss, sf and ff, `make units` runs the block benches (sense amplifier offset, flip-flop, decoder, timing slice) at tt, `make crossings` runs each block's shortest bench where the specification's ranges cross (benches/units/crossings.toml), `make energy-split` puts each block group of the macro on its own supply and reports the read energy of each, `make clock-hold-long` holds CLK high for 20 us after a read at ff and tt, 85 C, `make ce-idle` runs deselected cycles on a running clock at ss and ff, `make power-corners` runs the power-up and idle bench at the corners that CI leaves out, and `make model-params` writes the model's parameter sets of all five corners (model/sram32x8_corners.svh), whose macro figures the model bench in CI reads back, so it must run again after a change to the circuit. `tests/faults/run_broken.sh PATCH BENCH` runs one bench on a copy of the project with a deliberate test bug.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE; `array.spice` and `sram32x8.ic` are typed out by `gen_array.py`, `row_decoder.spice` by `gen_row_decoder.py` |
| layout/ | `array.py` draws the array with its LWL drivers into build/gds/array.gds (`make layout`); `picture.py` renders doc/array_layout.png |
| benches/ | ngspice decks; the macro decks are typed out by `gen_benches.py`, the array-alone march by `gen_array_march.py`, the cell and slice decks are hand-written; `sense_margin.py` runs the sense-margin slice and offset search, `snm.py` computes the read SNM, `model.py` is the model bench, `flop_inputs.py` replays the flop_inputs run's pin waveforms on the model |
| model/ | The real-number SystemVerilog model (`sram32x8.sv`), its parameter sets of the five corners (`sram32x8_corners.svh`, generated by `gen_corners.py` through `make model-params`) and its Icarus testbenches (the 32-word march and the reset test, which share their parameter list and clock cycle through two .svh includes, and `tb_replay.sv`, which replays a macro run's pin events) |
| signoff/ | `sram.limits.toml` (the specification's corners and rows), `sram.toml` (cells, benches, own rows), `array.limits.toml` and `array.toml` (the drawn array alone) and `pending` (open items) |
| tests/ | pytest tests of the measurement scripts, with their inputs in tests/cases/; deliberate test bugs in tests/faults/ |
| doc/ | The datasheet with its plots (`plots.py` makes them), design notes, the design review table and the array layout |
