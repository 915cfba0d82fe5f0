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

The table gives each row of the specification and of the project, with its
limit, its worst figure, the corner of that figure and the run that made it.
Run W is the whole `signoff run signoff/kemram.toml` of the tree at commit
240fac4 (36 minutes on 8 cores). Runs S1 to S3 are `signoff sim` runs of one
bench: S1 macro_rw at tt (25.8 minutes), S2 read_access at tt, S3
read_access at sf_cold, fs_hot and ff_hot. S2 and S3 ran before the precharge
devices were halved.

| row | limit | figure | where | source | run |
|---|---|---|---|---|---|
| function_typical | at least 512 bits | 512 | tt | schematic | W, S1 |
| function_corners | at least 512 bits | 512 at every corner | all five | schematic | W |
| read_access | at most 4.5 ns | 2.90 ns | ss_cold | schematic (the specification asks for the extracted column) | W |
| bitline_differential | at least 90 mV | 197 mV (389 tt, 524 ff_hot, 211 sf_cold, 388 fs_hot) | ss_cold | schematic (extracted column asked for) | W |
| sense_offset_sigma | at most 10 mV | 4.26 mV, 40 samples | tt | schematic under mismatch | W |
| read SNM, mean minus 4 sigma, slow | at least 50 mV | 174 mV (mean 210, sigma 8.8, 40 samples) | ss, 1.08 V, 125 °C | schematic under mismatch | W |
| read SNM, mean minus 4 sigma, fast | at least 50 mV | 107 mV (mean 142, sigma 8.7, 40 samples) | ff, 1.08 V, 125 °C | schematic under mismatch | W |
| standby_current | at most 4 uA | 3.60 uA | ff_hot | schematic | W |
| supply_power | at most 250 uW | **264 uW, not met** | tt | schematic | W |
| retention_supply (stretch) | at most 600 mV | 120 mV, 40 samples | tt, 125 °C | schematic under mismatch | W |
| model_access_agreement | at most 15% | not built | | model | |
| model_150mhz (stretch) | at least 150 MHz | not built | | model | |
| controller_bench | 0 failures | 0 | | Icarus | W |
| controller_reset | 0 unknown outputs | 0 | | Icarus | W |
| controller route, slack, period, derate | as locked | not built | | OpenROAD | |
| rw_power_bits (project) | at least 256 bits | 256 | tt | schematic | W |
| unselected_wordline (project) | at most 10% of vdd | 0.51% | tt | schematic | W |
| half_selected_bitline (project) | at most 100 mV | 0.94 mV | tt | schematic | W |
| reset_neighbour (project) | 8 bits | 8 at every corner | all five | schematic | W |
| column_read_bits (project) | 2 bits | 2 at every corner | all five | schematic | W |
| sa_offset_same_draw (project) | at most 1 uV | 0.005 uV, 40 samples | tt | schematic under mismatch | W |

The read access was 2.10 ns at tt (S2), and 2.46 ns at sf_cold, 2.68 ns at
fs_hot and 1.77 ns at ff_hot (S3). Two plots
come from the CI run of commit faa4ccf: `doc/column_read.png` (column_read at
tt) shows the column read through the sense amplifier, and
`doc/read_butterfly.png` (read_snm sample 1 at ss, 1.08 V, 125 °C) a read
butterfly with both lobes.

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

macro_rw has about 2,300 PSP devices and runs 131 cycles. A cut of 16 active
cycles took 188 s of analysis at tt, which extrapolates to 25 minutes for the
whole bench, and the whole bench then took 25.8 minutes at tt (run S1, with
other simulations sharing the machine). Its `minutes` is 40, about 1.5 times
that. The options behind these times are gear integration, reltol 1e-3, KLU,
and `set xtrtol=7`, which undoes the drop of trtol to 1 that ngspice makes for
a circuit with XSPICE models (design notes, section 2.1).

The whole `signoff run` took 36 minutes on 8 cores (run W), with the five
corners of macro_rw side by side as the longest runs. The whole of CI (`.ci/run` on a clean clone of commit faa4ccf
with an empty HOME) took 32 minutes on 8 cores, ended in `SIGNOFF OPEN` with
only the rows of `signoff/pending` open, and gave the same figures as run W.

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
