# kemram

kemram is a 256-bit synchronous single-port SRAM macro, 32 words by 8 bits, on
IHP SG13G2 for the sequencer of a power-management chip. It uses sg13_lv
devices only, runs from one core rail of 1.08 to 1.32 V between -40 and
125 °C, and is specified at 100 MHz. It carries the blocks of a published
90 nm 1-kb block to this process: 6T cells, a footed dynamic NOR row decoder
with AND-type word-line drivers, PMOS precharge and equalize, a
transmission-gate column mux, stacked NMOS write drivers, and the
decoupled-latch, current-controlled sense amplifier around which the design is
built. The cycle controller is SystemVerilog; everything else is hand-written
SPICE on the kit's transistors.

## 1. Block diagram

```
 clk rst_n cs we addr[4:0] din[7:0]
   |
 +-v---------------------------+   pre_n, wl_en, we_en, se_launch (clock gates)
 | kemram_ctrl (SystemVerilog) |   row[3:0], col, wdata[7:0] (latches, open while clk is low)
 +-----------------------------+
   |  ctrl_buffer / ctrl_hold (transistors)
   v
 +-------------+   dec0..15   +-----------------+  wl0..15   +--------------------------------+
 | row_decoder |------------->| wordline_driver |----------->| array: 8 slices                |
 | + replica   |--done--+     | x16             |            |  slice = 2 columns of 16 cells |
 +-------------+        |     +-----------------+            |   precharge, column_mux pair,  |
                        v              ^ wle                 |   data-line precharge,         |
               +-----------------+     |                     |   sense_amp, write_driver,     |
  wl_en ------>| wordline_enable |-----+---- hold ---------->|   output_latch --> dout[b]     |
  se ------+-->|                 |                           +--------------------------------+
           |   +-----------------+                                   ^ se
  se_launch --> sense_delay ----------------------------------------+
```

## 2. Results

Every figure below comes from the transistor schematic with estimated wire
loads. No column is drawn yet, so nothing is from an extracted layout, and no
figure comes from the model, which is not built yet. Each figure names the run
that made it: `sim` is `signoff sim signoff/kemram.toml BENCH --corner CORNER`,
`run` is the whole `signoff run signoff/kemram.toml`.

RESULTS_TABLE

Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## 3. Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and
d_cosim, Verilator, Icarus Verilog, Yosys, GNU make, Python 3 (numpy, scipy,
gdstk, matplotlib, pytest), the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. The last line that `signoff run`
prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every check that failed stands in `signoff/pending`.

Two commands set the macro up and run it:

| command | what it does |
|---|---|
| `make typical` | builds the controller library for d_cosim and runs macro_rw at the typical corner, printing its figures |
| `make test` | the test command of CI (`.ci/run`): the Python tests, then `signoff run` on each configuration in `signoff/` |

`make tables` rebuilds the device and delay tables in `doc/tables/`, `make
netlists` and `make benches` retype the generated netlists and decks, and
`rtl/tb/run.sh` runs the controller's Icarus benches.

## 4. Simulation time

SIM_TIME

## 5. Contents

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; column, array and kemram_analog are typed out by `kemram/netlists.py` |
| `benches/` | ngspice decks; the whole-macro decks are typed out by `kemram/benches.py` |
| `rtl/` | the controller, its d_cosim wrapper and build script, and its Icarus benches |
| `kemram/` | table builder, netlist and bench generators, SNM extractor and the post scripts |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | design review, design notes and the device tables |
| `tests/` | Python tests of the project's own measurements and generators |
