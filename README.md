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
           +-->|                 |                           +--------------------------------+
           |   +-----------------+                               ^ se, iso        ^ wr_en
           +--------------- se_early_n ---+                      |                |
                                          |                      |                |
  se_launch, we_en_n ---------------> sense_delay ---------------+                |
  we_en_n, done --------------------> write_enable -------------------------------+
```

## 2. Results

The whole-macro figures below come from the transistor netlist with Magic's
extraction of the drawn column core (section 2.2) in all eight slices, its
capacitors on the corner's wiring factor; the other column of each slice
carries the partner column's loads from the extraction of two abutted slices,
and the periphery keeps its estimated wire loads. They are labelled
extracted. The statistical rows come from benches of the
sense path and the bitcell alone, which are schematic. The model's figures
are labelled model (section 2.6). Each figure names the run that made it:
`sim` is `signoff sim signoff/kemram.toml BENCH --corner CORNER`, `run` is the
whole `signoff run`. signoff's own report calls every run of the macro's
configuration "on the schematic", because that configuration has no layout
check of its own, while its runs hold the core's extraction (each run's
cells.spice), as its note on the cells simulated without a layout shows.

### 2.1 Specification and project rows

The table gives each row of the specification and of the project, with its
limit, its worst figure, the corner of that figure and the run that made it.
Run J is the whole of CI (`.ci/run`) on a clean clone of commit 5e0da9f
(section 4), with the core at the slice pitch in every slice, the input
latches gated by cs, the row path as one subcircuit and the model's split
from the cell's drive; the model bench and the controller flow ran in it too.
The release run of the same commit (section 4) printed the same rows.

| row | limit | figure | where | source | run |
|---|---|---|---|---|---|
| function_typical | at least 512 bits | 512 | tt | extracted core | J |
| function_corners | at least 512 bits | 512 at every corner | all five | extracted core | J |
| read_access | at most 4.5 ns | 3.21 ns (2.26 tt, 1.89 ff_hot, 2.69 sf_cold, 2.89 fs_hot) | ss_cold | extracted core | J |
| bitline_differential | at least 90 mV | 128.8 mV (290.7 tt, 400.2 ff_hot, 142.5 sf_cold, 280.8 fs_hot) | ss_cold | extracted core | J |
| sense_offset_sigma | at most 10 mV | 4.60 mV, 40 samples, both bit lines discharged (section 2.5) | tt | schematic under mismatch | J |
| read SNM, mean minus 4 sigma, slow | at least 50 mV | 174 mV (mean 209.6, sigma 8.8, 40 samples) | ss, 1.08 V, 125 °C | schematic under mismatch | J |
| read SNM, mean minus 4 sigma, fast | at least 50 mV | 107 mV (mean 142.1, sigma 8.7, 40 samples) | ff, 1.08 V, 125 °C | schematic under mismatch | J |
| standby_current | at most 4 uA | 3.54 uA | ff_hot | extracted core | J |
| supply_power | at most 250 uW | 236.94 uW (235.26 in run I, 283.8 in run E) | tt | extracted core | J |
| retention_supply (stretch) | at most 600 mV | 120 mV, 40 samples | tt, 125 °C | schematic under mismatch | J |
| model_access_agreement | at most 15% | 4.5% (1.5 tt, 0.6 ss_cold, 0.4 sf_cold, 2.9 fs_hot) | ff_hot | model against extracted core | J |
| model_150mhz (stretch) | at least 150 MHz | 157.0 MHz | ss_cold | model | J |
| controller_bench | 0 failures | 0 | | Icarus | J |
| controller_reset | 0 unknown outputs | 0 | | Icarus | J |
| controller_route | 0 violations | 0 | slow and fast | OpenROAD | J |
| controller_slack | at least 0 ns | 0.118 ns, hold from cs to its latch | fast | OpenROAD with OpenSTA | J |
| controller_period | at most 10 ns | 10 ns | slow and fast | OpenROAD | J |
| controller_derate | at least 5% | 5% | slow and fast | OpenROAD with OpenSTA | J |
| rw_power_bits (project) | at least 256 bits | 256 | tt | extracted core | J |
| unselected_wordline (project) | at most 10% of vdd | 0.79% | ff_hot | extracted core | J |
| half_selected_bitline (project) | at most 100 mV | 0.60 mV | tt | extracted core | J |
| reset_neighbour (project) | 8 bits | 8 at every corner | all five | extracted core | J |
| column_read_bits (project) | 2 bits | 2 at every corner | all five | schematic | J |
| sa_offset_same_draw (project) | at most 1 uV | 0.005 uV, 40 samples | tt | schematic under mismatch | J |
| standby_toggle_current (project) | at most 4 uA | 3.54 uA with addr0 and din0 toggling at 10 MHz (5.36 in run I, before the gating) | ff_hot | extracted core | J |
| row_select (project) | at least 16 addresses | 16 at every corner; the highest other line 0.050 to 0.061% of vdd | all five | schematic row path | J |
| column_core_bits (column_core) | 2 bits | 2 at tt, ss_cold and ff_hot | three | extracted layout | J |
| model_split (project) | at least 90 mV | 136.9 mV (296.2 tt, 429.0 ff_hot, 140.7 sf_cold, 301.3 fs_hot) | ss_cold | model | J |
| model_split_agreement (project) | at most 15% | 7.3% (1.9 tt, 4.5 ss_cold, 7.2 ff_hot, 1.1 sf_cold) | fs_hot | model against extracted core | J |

The transistor splits at se of read_access and of the model bench
(bitline_differential here, and the splits of sections 2.3, 2.5 and 2.6) come
from runs with gear integration, trtol 7 and a 0.5 ns largest time step. That
step places se late, so these figures overstate the split at se. No run with
a finer step is recorded, so the size of the overstatement is not given. The
model's split agreement and the read margin of the datasheet (section 6.1)
are measured against these figures.

The supply power was 264 uW in the first landing. The design notes
(section 1.8) give the four attempts that brought it to 236.6 uW on the
schematic and the two in the layout that brought the extracted figure from
304.4 to 283.8 uW. On the core at the slice pitch, with the undrawn column's
true loads and the bit-line shields, three more attempts followed (design
notes, section 1.13): the compact block with the isolated sense amplifier,
the gated write enable and the earlier word-line close gave 250.16 uW, the
decoder in two banks 235.26 uW, and iso held after a write 236.76 uW, which
was not kept. Run J gave 236.94 uW on the same circuit of the array; the
commits between runs I and J changed the controller (gated latches, with
the output delay of row, col and wdata from 0.44 to 0.69 ns), the start of
the operating-point solve and the row path's place in the netlist hierarchy,
and which of them moved the power by 1.7 uW was not isolated.
standby_toggle_current is a binding row since the addr, din and we latches
are gated by cs, and signoff/pending holds no row.

### 2.2 Drawn column core

`layout/column_core.py` draws the core of one slice with gdstk: sixteen
bitcells mirrored in pairs, bit-line precharge and equalize, the mux pair, and
under them the sense and write block with the data-line precharge, the sense
amplifier and the write driver. The block is drawn in one tier under both
columns of the slice, 5.44 by 26.13 um about the slice's centre line, so the
core's column lies over its right half and the partner column over its left
half. It is mirrored about that line with the nets of each pair exchanged.
The latch PMOS and the quad of latch and input NMOS are common-centroid, two
rows each with field-poly dummies at both ends, and every wire over the
matched rows is on the axis or mirrored (design notes, section 3.7).

The partner column is the same column cell mirrored about the slice axis, and
neighbouring slices meet mirrored about their shared edge. Word lines, pre_n
and the supply rails run from edge to edge, the select lines stop short of
each edge and take col and col_n from a strap on Metal3 (section 3.5), and a
vdd shield on Metal2 runs on every column edge, so that no bit line faces the
bit line of a neighbouring column (section 3.6). The same script writes
build/layout/slice_pair.gds, two slices side by side at the 5.44 um pitch,
which signoff/column_core.toml lists beside the core so that DRC and LVS judge
the joins against cells/slice_pair.sp. `doc/column_core.png` shows the core.

The table gives the drawn core's figures. Run I is the whole of CI on a clean
clone (section 4), whose column_core sign-off ran DRC, LVS, extraction,
column_core_read at three corners and the layout fault.

| item | figure | run |
|---|---|---|
| DRC (kit KLayout deck), column_core and slice_pair | 0 errors | I |
| LVS (Magic and netgen), column_core and slice_pair | match, 123 and 452 devices | I |
| area of column_core, bounding box | 419.42 um² (5.64 by 74.37 um; 1,007.19 um² before) | I |
| slice pitch and slice area | 5.44 um; 838.84 um² for two slices (slice_pair), 419.42 um² a slice | I |
| sense and write block | 5.44 by 26.13 um (9.72 by 54.38 um before) | layout/column_core.py, commit d432a59 |
| column_core_bits, extracted | 2 of 2 at tt, ss_cold and ff_hot | I |
| data-line split at se, extracted (column_core_read) | 424.6 mV tt, 242.6 mV ss_cold, 541.0 mV ff_hot | I |
| LU.b, worst distance to a substrate tie | 9.845 um (limit 20 um), nothing uncovered, on both cells | `make rules` in run I |
| wide-metal spacing | 0 violations on both cells | `make rules` in run I |

The extraction gives the wire loads below, every capacitor on the net with
coupling counted, before the redraw (commit 5824233) and now (commit d432a59,
`signoff extract signoff/column_core.toml column_core slice_pair`). The
budgets of the floorplan are at most 40 fF of switching wire in the sense
block (sa, sab, tail, se and its copies) and at most 8 fF on each data line.

| net | before | now, column_core | now, in slice_pair |
|---|---|---|---|
| dl, dlb | 11.18, 11.18 fF | 7.55, 7.81 fF | 8.38 to 8.86 fF, with the partner column's track and mux |
| bl, blb | 11.87, 11.64 fF | 18.74, 18.08 fF | 19.71, 19.08 fF (partner 19.62, 19.04 fF) |
| bl to the neighbour's bl | not drawn | none | 1.08 fF (8.10 fF before the shields) |
| sa, sab | 15.12, 14.85 fF | 8.72, 8.83 fF | |
| tail, n1, n2 | 8.35, 5.93, 6.28 fF | 1.41, 1.10, 1.18 fF | |
| se, iso, se_b, se_d | 8.25, none, 2.99, 6.06 fF | 1.03, 0.98, 0.69, 1.21 fF | |
| switching wire of the sense block | 55.6 fF | 22.9 fF | |
| pre_n | 7.52 fF | 3.95 fF | |
| wl0, wl15 (a column) | 0.87, 0.86 fF | 0.96, 0.95 fF | 0.94, 0.93 fF |

Each data line carries 7.55 and 7.81 fF in the core, inside the 8 fF budget,
and 8.4 to 8.9 fF in the slice, where it also reaches the partner column's
mux, so the budget is missed there by up to 0.9 fF. The shields add about
7 fF to each bit line against the unshielded column alone, and take the
coupling between neighbouring bit lines from 8.10 to 1.08 fF. On the layout
of commit 5824233 with 8.1 fF added between the core's and the partner's bit
line, read_access at ss_cold gave a split of 66.8 mV against 106.3 mV
(design notes, section 3.6).

### 2.3 Extracted core in the whole macro

read_access, macro_rw, rw_power, standby, standby_toggle and the model bench
simulate Magic's extraction of the core in every slice. The copy that they
simulate carries each capacitor on the corner's cap_cpara (`make wiring`), so
ss_cold has the wcs wiring (1.1) and ff_hot the bcs wiring (0.9), and the
undrawn column carries the partner column's loads from the extraction of two
abutted slices. The table sets read_access of run I beside run E, the CI run
of the landing before the core was redrawn, whose wiring was typical at every
corner and whose undrawn column carried estimates.

| corner | read access, run I | read access, run E | split at se, run I | split at se, run E |
|---|---|---|---|---|
| tt | 2.256 ns | 2.355 ns | 290.8 mV | 272 mV |
| ss_cold | 3.210 ns | 3.289 ns | 128.8 mV | 115 mV |
| ff_hot | 1.889 ns | 1.979 ns | 400.5 mV | 379 mV |
| sf_cold | 2.687 ns | 2.770 ns | 142.5 mV | 121 mV |
| fs_hot | 2.891 ns | 3.014 ns | 280.8 mV | 281 mV |

The compact block takes each data line from 11.2 to 7.6 fF of wire, while the
shielded bit lines carry 19.7 fF in the row against 11.9 fF before, so the
split at ss_cold rose from 115 to 129 mV, above the 120 mV that the
architecture budgets for the sense instant, with the wcs wiring and the
neighbour's coupling included. On the layout of commit 5824233 the wcs factor
alone had taken the split at ss_cold from 114.9 to 106.3 mV (design notes,
section 2.10).

### 2.4 Power by block group

A bench-only copy of the macro with each block group on a supply port of its
own (`make energy`, configuration sweeps/kemram_sweeps.toml) gave the energy a
cycle below in rw_power's pattern at tt, on the schematic of commit d6fa6a3,
with the wire estimates of the core that the slice carried before the core was
drawn. The total, 236.63 uW, equals rw_power's schematic figure of the same
cells. The extracted core adds about 68 uW (section 2.3), most of it in the
wiring of the sense amplifier's nets, which the schematic did not estimate.
The split was not run again on the core at the slice pitch, with the isolated
sense amplifier, the gated write enable and the decoder banks, so the table
describes the circuit of commit d6fa6a3 only. The design notes (sections 1.11
to 1.13) give the effect of each change on rw_power.

| group | energy a cycle | share |
|---|---|---|
| columns (cells, bit-line precharge and equalize, mux) | 0.452 pJ | 19.1% |
| decoder | 0.430 pJ | 18.2% |
| data-line precharge | 0.295 pJ | 12.5% |
| strobe buffers | 0.245 pJ | 10.3% |
| sense amplifiers | 0.229 pJ | 9.7% |
| word-line enable and hold | 0.218 pJ | 9.2% |
| output latches with the dout loads | 0.213 pJ | 9.0% |
| sense delay | 0.097 pJ | 4.1% |
| column and data holds | 0.089 pJ | 3.8% |
| word-line drivers | 0.081 pJ | 3.4% |
| row-rail buffers | 0.018 pJ | 0.8% |
| total | 2.366 pJ | 100% |

### 2.5 Corners and mismatch outside CI

The make targets `offset`, `snm` and `crossings` run `signoff sim` on
sweeps/kemram_sweeps.toml, which adds five crossing corners to the sign-off
configuration. CI never runs them.

The offset and SNM benches hold only the sense path and the bitcell, whose
devices have not changed since commit dca4754. Read SNM with 300 samples at
1.08 V and 125 °C (`make snm`, commit dca4754, schematic): ss mean 206.9 mV,
sigma 11.0 mV, mean minus 4 sigma 162.7 mV; ff mean 139.5 mV, sigma 10.9 mV,
mean minus 4 sigma 95.9 mV. Both meet 50 mV. Sense amplifier offset (the two
runs of `make offset`, commit 1925530, schematic under mismatch): sigma
4.40 mV with 300 samples at tt (mean -0.42 mV, between -13.7 and 13.2 mV),
3.46 mV with 40 samples at ss_cold and 4.17 mV with 40 samples at ff_hot, all
under the 10 mV of the row. sa_offset sinks 20 uA from both bit lines with
the split on top, so both data lines have fallen when se fires. A read
discharges one line and leaves the other near vdd, which is expected to give
a larger sigma, and no bench measures the offset in that condition.
Redrawing the same sample moved the offset by at most 0.005 uV.
`doc/offset_histogram.png` shows the three runs.

The crossings ran each block's shortest bench once at each corner below.
read_access, standby and column_read ran again on the core at the slice pitch
(`signoff sim sweeps/kemram_sweeps.toml BENCH --corner` with the five
crossings, on commit e05ef5d, the commit of run H, with the extracted core on
the corner's wiring factor). sa_offset (two samples) and read_snm ran on
commit dca4754 on the schematic and were not run again, because the devices of
the sense amplifier and the bitcell have not changed since. No bench failed
and no row was missed.

| crossing | read access, extracted | split, extracted | standby, extracted | read SNM mean, sigma | offset sigma, 2 samples |
|---|---|---|---|---|---|
| ss, 1.08 V, 125 °C | 3.48 ns | 208 mV | 0.12 uA | 205.6, 5.5 mV | 4.50 mV |
| ff, 1.08 V, 125 °C | 2.42 ns | 298 mV | 3.11 uA | 139.0, 8.7 mV | 4.01 mV |
| ff, 1.32 V, -40 °C | 1.60 ns | 341 mV | 0.04 uA | 215.8, 9.0 mV | 4.97 mV |
| ss with bcs passives | 2.63 ns | 282 mV | 0.004 uA | 249.4, 6.0 mV | 4.93 mV |
| ff with wcs passives | 1.95 ns | 278 mV | 0.12 uA | 184.7, 8.7 mV | 5.29 mV |

The worst read access over the operating range is at ss, 1.08 V and 125 °C,
3.48 ns, above the 3.21 ns of the specification's ss_cold corner (section
2.1), and 3.84 ns on the layout of commit d6fa6a3. column_read read both bits
at every crossing.

`doc/access_corners.png` plots read_access of CI run H and of these crossings
against temperature. It was drawn from the two runs' folders with the command
below, where CLONE is the clean clone in which run H ran.

    python3 -m kemram.plots access doc/access_corners.png \
        CLONE/build/signoff/kemram "CI run H on commit e05ef5d" \
        build/sweeps/crossings_read_access "crossing corners on commit e05ef5d"

### 2.6 Model

`kemram/model.py` predicts the read access, the data-line split at se, the
read failure probability and f_max from parameters that short decks
(`benches/model`) measure at the corner on the netlist that signoff writes,
with the drawn core as extracted on the corner's wiring factor (datasheet,
section 6.2). The data lines split from the moment the access device turns
on: the model integrates the cell current, read against the word-line
voltage and against the bit line's fall (the access device stays saturated),
along the selected word line's waveform as the path deck prints it at each
tenth of vdd, and adds the lag of the data line behind the bit line through
the mux and the share of the fall that the other data line follows (design
notes, sections 4.4 and 4.5). The model bench runs it at each corner
together with a cut of read_access that holds its two reads, and prints
both. The table is run J (section 2.1).

| corner | access, transistors | access, model | difference | split, transistors | split, model | split difference | f_max, model | log10 of read failure, model |
|---|---|---|---|---|---|---|---|---|
| tt | 2.261 ns | 2.228 ns | 1.5% | 290.7 mV | 296.2 mV | 1.9% | 224.5 MHz | -260 |
| ss_cold | 3.205 ns | 3.186 ns | 0.6% | 131.0 mV | 136.9 mV | 4.5% | 157.0 MHz | -59 |
| ff_hot | 1.890 ns | 1.805 ns | 4.5% | 400.2 mV | 429.0 mV | 7.2% | 276.9 MHz | -546 |
| sf_cold | 2.687 ns | 2.675 ns | 0.4% | 142.2 mV | 140.7 mV | 1.1% | 186.9 MHz | -62 |
| fs_hot | 2.883 ns | 2.800 ns | 2.9% | 280.8 mV | 301.3 mV | 7.3% | 178.6 MHz | -273 |

The split agrees within 7.3% at every corner (project row
model_split_agreement, at most 15%), against 16.0% low at tt in run I, when
the model discharged the line as through a resistor and started it at the
driver's 50% point. The failure probability uses the model's split against
an offset of 8.40 mV (root-sum-square of the three matched pairs) and noise
that is an estimate from .noise.

Two planted faults shorten the sense-delay chain, and the model bench
reruns at every corner under each: short_sense_delay draws its last two
pairs at minimum length, short_sense_delay_last_pair the last pair alone. The
table gives how far each figure moved in run J (model against transistors,
split in mV and access in ns; the transistors are the bench's own cut of
read_access under the same patch).

| corner | split, no slip | split, last pair | split, last two pairs | access, no slip | access, last pair | access, last two pairs |
|---|---|---|---|---|---|---|
| tt | 296.2 / 290.7 | 198.7 / 215.0 | 142.4 / 170.1 | 2.228 / 2.261 | 2.145 / 2.183 | 2.102 / 2.140 |
| ss_cold | 136.9 / 131.0 | 81.5 / 86.6 | 58.4 / 65.7 | 3.186 / 3.205 | 3.138 / 3.140 | 3.134 / 3.113 |
| ff_hot | 429.0 / 400.2 | 304.2 / 300.6 | 238.5 / 236.8 | 1.805 / 1.890 | 1.746 / 1.809 | 1.722 / 1.761 |
| sf_cold | 140.7 / 142.2 | 81.6 / 90.0 | 49.2 / 55.1 | 2.675 / 2.687 | 2.626 / 2.620 | 2.626 / 2.607 |
| fs_hot | 301.3 / 280.8 | 203.0 / 201.2 | 152.4 / 159.3 | 2.800 / 2.883 | 2.711 / 2.766 | 2.686 / 2.705 |

model_split misses under both: 81.5 mV at ss_cold for the last pair and
49.2 mV at sf_cold for the last two pairs. The agreement rows follow the
patch and are no catch. The transistors under the last pair alone give
86.6 mV at ss_cold in this cut and 83.0 mV in read_access with the patch on a
copy (operating point helped by rshunt, design notes, section 4.7), so one
pair at minimum length would already fail bitline_differential: the chain's
margin at the cold corners is about one pair.

### 2.7 Controller flow

`flow/run.sh` runs the kit's stock OpenROAD flow ($FLOW_HOME, or
/opt/orfs/flow) on the controller with sg13g2_stdcell, a 10 ns clock, the slow
and fast Liberty corners and a 5% derate, and `kemram/flow_report.py` reads
the figures from the flow's reports. In run J, with the addr, din and we
latches gated by cs: 111 cells (14 sg13g2_dlhq_1 latches behind one
sg13g2_a21oi_1 of clk, cs and rst_n, an sg13g2_dllrq_1 for cs, 4
sg13g2_lgcp_1 clock gates and 16 hold-repair delay cells among them),
1,538.6 um² of cell area, 0 routing violations, worst slack 0.118 ns (hold
from cs to its own latch at the fast corner), 2.03 minutes on three cores.
Input setup is 5.37 ns before the rising clock at the slow corner (addr[2])
and hold 0.50 ns after it (cs, slow); cs must be steady 0.18 ns before the
falling edge (datasheet, section 4.3). The input loads that it prints, the
larger of the two corners, are 11.4 fF on clk, 8.1 on cs, 6.5 on rst_n, 3.1
on we, 5.9 on the largest addr bit and 5.5 on the largest din bit. Before the
gating (run F) it had 91 cells and 1,199.3 um², with setup 5.09 and hold
0.30 ns.

The planted logic fault strobes_without_ready leaves ready out of the four
strobes, so a reset pulse that ends inside the clock-high half brings pre_n,
wl_en and we_en back at its release; controller_bench printed 9 failures
under it in run J (6 in run I, before the bench gained its deselected
cycles). The fault latches_ignore_cs opens the addr, din and we latches
whatever cs is, and controller_bench printed 22,911 failures under it, the
first where row, col and wdata moved in a deselected cycle.

### 2.8 Characterisation outside CI

`make characterise` runs, through `signoff sim` on sweeps/kemram_sweeps.toml,
the figures that an integrator needs and CI does not gate (datasheet,
sections 4.2, 4.3 and 7.1). Its one run, on commit bcdd8fb with the extracted
core, took about 50 minutes of wall time with other runs on the machine:

- setup_hold at ss_cold and ff_hot: 7 decks a kind at ss_cold and 8 at ff_hot,
  each holding every test of its kind at its own offset. Every test failed at
  its early bound and passed at its late one. The least passing setup was
  0.35 ns for addr at ss_cold and 0.225 ns for cs rising at ff_hot, and
  0.006 to 0.069 ns for every other test; every hold test passed with the new
  value at the edge and failed 0.05 ns before it. The sweep printed the
  bisection's bound for addr at ff_hot (0.10 ns), although a later step had
  passed it at 0.069 ns; commit 29b624a narrows the bounds on every verdict.
- clock_to_dout at ff_hot failed: the command printed no figure, because its
  measures print their trigger and target times on the same line, which the
  reader of figures does not take. Commit 29b624a prints each measure on a
  line of its own, and the sweep, run alone on that commit, gave 1.547 ns for
  the fastest dout bit and 1.758 ns for the slowest.
- cycle_energy at tt, ss_cold and ff_hot: 2.83, 2.04 and 3.78 pJ a read,
  2.43, 1.93 and 2.96 pJ a write, and 1.9, 1.1 and 47.0 fJ an idle cycle
  with the clock running (0.7, 0.3 and 45.9 fJ with addr and din toggling).
- standby at tt and ss_cold: 0.022 and 0.0014 uA.

### 2.9 Row path

kemram/netlists.py types the row path as one subcircuit (`cells/row_path.sp`:
the four row-rail buffers, the decoder with its replica, the word-line enable
and the sixteen drivers, with their wires), which kemram_analog instantiates
and the bench row_path drives alone, with the pre_n and wl_en buffers of
kemram_analog. The controller's strobes and row bits arrive as PWL sources
on its timing at 100 MHz, and each word line carries the access gates and
wire of 16 columns. The bench opens the sixteen row addresses in turn and
prints rows_single, the addresses that open their own word line above half
of vdd and no other (project row row_select), and wl_other_pct, the highest
other line as a share of vdd. In run J it gave 16 at all five corners, with
wl_other_pct between 0.050 and 0.061%, in 3.4 minutes of CPU for the five
corners together (2.9 under the fault). The planted fault stuck_row_rail puts vss on the
supply pin of bit 2's rail buffer, so ra2 and ra2_n both stay low and every
address opens two lines: 0 of 16 at every corner. The selected line rises
about 65 mV above vdd at ss_cold in this bench (1.145 V, row_path on commit
1522f5e); its cause was not looked into.

## 3. Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and
d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `FLOW_HOME`, Magic and netgen (the extraction and
LVS that `signoff` runs), KLayout with its Python module (the kit's DRC
deck), GNU make, Python 3 (numpy, scipy, gdstk, matplotlib, pytest), the IHP
SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off tool. The
last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every check that failed stands in
`signoff/pending`.

Two commands set the macro up and run it:

| command | what it does | time |
|---|---|---|
| `make typical` | builds the controller library for d_cosim, draws and extracts the core, and runs macro_rw at the typical corner, printing its figures | about 27 minutes of CPU on one core, with no output until the end |
| `make test` | the test command of CI (`.ci/run`): the Python tests, then `signoff run` on each configuration in `signoff/` | about 45 minutes on 8 cores (section 4) |

`make typical` writes the physical checkerboard and its inverse into all 32
words at 100 MHz and reads every word back after each pass, 64 reads of 8
bits, on the whole transistor macro with the extracted core in every slice.
Its run folder is `build/signoff/kemram.sim.macro_rw/spec/macro_rw/tt` (the
deck, its log and `macro_rw.txt`, the waveforms of the word lines, bit lines
and dout that kemram/macro_post.py reads). On a fresh clone of commit eb70f77
with an empty HOME it took 26.8 minutes of CPU (53 minutes of wall time on a
machine busy with two other whole runs), and its last lines were:

```
macro_rw tt: bits_correct=512, wl_unselected_pct=0.67998, bl_half_drop_mv=0.59501
row function_typical, met on the schematic: 512 bits (at least 512) at tt
row function_corners, met on the schematic: 512 bits (at least 512) at tt
row unselected_wordline, met on the schematic: 0.679978 % (at most 10) at tt
row half_selected_bitline, met on the schematic: 0.595012 mV (at most 100) at tt
Not a sign-off. Schematic of sg13g2_buf_2, ctrl_buffer, ctrl_hold, sense_delay, write_enable and 7 more; runs in build/signoff/kemram.sim.macro_rw/spec
```

bits_correct counts the bits read back right (512 of 512 is a pass),
wl_unselected_pct is the highest word line that should stay closed, as a
share of vdd, and bl_half_drop_mv the largest drop of a half-selected bit
line before its word line opens. Each `row` line judges one row of the
specification or the project against its limit at this corner only:
function_corners is judged at every corner in CI, so its line at tt is one
of five. `met on the schematic` is signoff's name for a run of this
configuration, whose core is nevertheless the extraction (section 2). `Not a
sign-off` reminds that one bench at one corner signs nothing off.

`make tables` rebuilds the device and delay tables in `doc/tables/`, `make
netlists` and `make benches` retype the generated netlists and decks, and
`rtl/tb/run.sh` runs the controller's Icarus benches. `make layout` draws the
column core and the two abutted slices, `make wiring` extracts the core with
`signoff extract` and types the copy of its extraction whose capacitors follow
the corner's factor, and `make rules` measures LU.b and the wide-metal spacing
on both cells (all three run in CI). `make energy`, `make offset`, `make snm` and `make crossings`
run the sweeps of sections 2.4 and 2.5 outside CI; the last three take about
an hour each on two cores. `make characterise` runs the integrator's figures
of the datasheet outside CI (setup and hold, the fastest dout, the energy of
each cycle and standby at tt and ss_cold), in about an hour on four cores.

## 4. Simulation time

The whole of CI (`.ci/run` on a clean clone of commit 5e0da9f with an empty
HOME, run J) ended in `SIGNOFF PASS` for the column core (DRC, LVS and
extraction of column_core and slice_pair, column_core_read at three corners,
the layout fault caught by LVS) and `SIGNOFF PASS` for the macro, with 26 of
26 spec items and all six planted faults of the macro caught; the 299 Python
tests passed. It took 255.7 minutes of CPU (user; 1.2 minutes system) and
72.3 minutes of wall time on 8 cores, with the release run below and a
`make typical` on two other clones beside it for most of that time, so the
wall time is about 1.6 times that of an idle machine (run I took 44.3
minutes for 248.5 minutes of CPU).

CI ran once more on a clean clone of commit 6fd8cf3 (run K), after one
pin-source and one PWL writer replaced the copies in the deck generators (the
generated decks are unchanged), the flow report named its ports once and the
tests shared one ngspice runner. It ended in `SIGNOFF PASS` for both
configurations with every figure of run J to the printed digits, 26 of 26
spec items and 6 of 6 faults, in 43.5 minutes of wall time and 251.8 minutes
of CPU (user; 1.1 minutes system) on the otherwise idle 8-core machine.

`signoff run --release` on both configurations, on another clean clone of
the same commit after `make all` (the build of CI), printed for the column
core `SIGNOFF PASS column_core: 6 passed; not applicable: lef, rebuilt,
goals` and for the macro `SIGNOFF PASS kemram: 4 passed; not applicable:
logic, liberty, arcs, reference, rebuilt`, with 26 of 26 spec items and 6 of
6 faults, in 73.2 minutes of wall time and 257.4 minutes of CPU; both
reports carry the release mark. Nothing stands in signoff/pending.

### 4.1 CPU time of each bench

The table gives the CPU time of each bench and fault of the macro's
configuration in run J, read from /proc every 3 s for each ngspice run that
CI started, by run folder, from 34 minutes into the run. Runs that had ended
by then (the first read_access, sa_offset, read_snm and retention runs,
standby, the controller benches and flow, the column core's configuration,
the builds and the Python tests) are given from run I, whose folders' first
and last file times give their CPU time because every ngspice run is one
thread and that machine was otherwise idle. Their decks have not changed
since, except the operating point of read_access (about 0.5 minutes less a
run), so their run J time is about what the table gives.

| bench or fault | runs | CPU, minutes | source |
|---|---|---|---|
| macro_rw | 5 corners | 134.3 (24.9 to 29.4 each) | run J |
| rw_power | tt | 14.3 | run J |
| fault swapped_wdata_bits (rw_power) | tt | 13.7 | run J |
| model | 5 corners | about 13 (2.6 a corner) | run J, the decks before minute 34 from the faults' runs |
| fault short_sense_delay (model) | 5 corners | 13.1 | run J |
| fault short_sense_delay_last_pair (model) | 5 corners | 13.1 | run J |
| row_path | 5 corners | 3.4 | run J |
| fault stuck_row_rail (row_path) | 5 corners | 2.9 | run J |
| standby_toggle | ff_hot | 1.1 | run J |
| column_read | 5 corners | 1.0 | run J |
| sa_offset | 40 samples at tt | 22.4 | run I |
| read_access | 5 corners | 17.6 (about 15 with the faster operating point) | run I |
| retention | 40 samples | 2.8 | run I |
| standby | ff_hot | 1.2 | run I |
| controller_flow | | 1.2 | run I |
| read_snm | 80 samples | 0.8 | run I |
| controller benches, column core configuration, builds, tests | | about 2 | run I |
| all, measured by `time` | | 255.7 | run J |

### 4.2 The floor

The target was 170 minutes of CPU without cutting a check, a corner, a
sample count or the design. Run J's 255.7 minutes are not under it, and the
table shows why no such cut exists: the five macro_rw runs alone take 134
minutes, and the other checks that no option can shorten (the two rw_power
runs, the three model runs at five corners, the offset bisection and the
read_access corners) add about 105. macro_rw is a transient of 131 cycles with
about 2,300 PSP devices whose load takes 93% of the time; at tt a 150 ns cut
took 1,469 accepted time points with 6,914 Newton iterations (design notes,
section 2.13). Every solver set-up that was tried shortens the transient by
at most 14% (reltol 2e-3; trtol 14, -12%; trapezoidal steps, -9%) by
loosening the solution, and starting from the initial conditions changed the
circuit's state, so none is kept. What was cut without loss: the direct
operating-point solve, which failed before gmin stepping at tt and at
ss_cold (about
0.5 minutes of every whole-macro run), the model bench's cell deck and its
transistor cut (211 to 170 s a corner, design notes, section 4.6) and the
layout and extraction, which the Makefile now builds once. The offset
bisection keeps its 5 ps step, because 10 ps moved a sample's offset from
1.19 to 0.99 mV. On a machine with 2 cores run J's CPU time comes to about
128 minutes of wall time, over the 120 minutes that a CI run may take; the
macro_rw runs, 26 minutes each, would then set the wall time with two of them
at a time.

### 4.3 Earlier runs

Run I (commit 78dd400, the core at the slice pitch) took 44.3 minutes of wall
time and 248.5 minutes of CPU on the idle machine and ended in `SIGNOFF PASS`
for both configurations, with 23 of 23 spec items and three faults of the
macro. Run H (commit e05ef5d) failed only on the fault short_sense_delay,
whose transistor cut lost its operating point at ss_cold (design notes,
section 2.11). Run E (commit e1e8e5f, before the core was redrawn) took 40.6
minutes and 210.5 minutes of CPU and ended in `SIGNOFF OPEN` on supply_power
(283.8 uW); the release run after it ended in `SIGNOFF FAIL` on that row
alone. Run D (commit d32c04d) took 73 minutes of wall time and 341 minutes of
CPU, and run C (commit 92fa3cb) ended in `SIGNOFF FAIL` on five macro_rw
time-outs at 40 minutes.

## 5. Contents

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; column, array, row_path, kemram_analog and slice_pair are typed out by `kemram/netlists.py` |
| `benches/` | ngspice decks; the whole-macro decks, the row-path deck and cycle_energy are typed out by `kemram/benches.py`; `benches/model` holds the model's short decks |
| `rtl/` | the controller, its d_cosim wrapper and build script, and its Icarus benches |
| `flow/` | the controller's OpenROAD flow script with its configuration, SDC and hooks |
| `kemram/` | table builder, netlist and bench generators, SNM extractor, post scripts, energy split, the layout rule script, the copy of the extraction on the corner's wiring factor, the model, the setup-and-hold search and fast clock-to-dout (`kemram/characterise.py`), the flow report reader and the plots |
| `layout/` | the gdstk script of the drawn column core and of two abutted slices |
| `sweeps/` | the configuration of the runs outside CI, with the crossing corners, the energy benches and the characterisation |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | design review, design notes and the device tables |
| `tests/` | Python tests of the project's own measurements, generators and rule script, with their cases and the planted faults |
