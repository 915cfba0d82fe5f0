=====================
kemram design notes
=====================

Each note records a failure met while the macro was built, its cause and the
fix. Figures name the run that showed them. All are schematic figures.

1. Circuits
===========

1.1 Sense amplifier kick on the data lines
------------------------------------------

With the tail and the decoupling PMOS both on se, the tail conducted while the
decoupling devices were still on, and both data lines fell 0.35 V at the sense
instant (column_read at tt, by hand). The tail now takes a copy of se delayed
by two inverters. A common fall of about 0.35 V remains after the latch
isolates, coupled through the gate capacitance of the 2 um² input pair as its
sources are pulled down. It is common mode, and the word line closes at se
through the word-line enable and its driver. macro_rw, which reads every word
twice after such kicks, is the check that no cell is disturbed.

1.2 Bitcell leakage
-------------------

The first cell leaked 6.7 nA at ff_hot, over the 6 nA budget, through its
0.15/0.13 um pull-ups (2.8 nA off current). The pull-ups were lengthened to
0.5 um and widened to 0.4 um, which gave 5.0 nA per cell and kept the read SNM
at ff (151 mV against 120 mV at 0.15/0.5 um). Lengthening the NMOS instead
would have tripled their leakage: in sg13_lv an NMOS of W = 0.3 um leaks
2.1 nA at L = 0.13 um and 7.0 nA at 0.2 um at ff_hot (reverse short-channel
effect).

1.3 Narrow access device
------------------------

A 0.15 um access device (cell ratio 2.0 on paper) lowered the read SNM at ff
from 125 to 115 mV, because narrow sg13_lv devices are stronger per micron.
The access device stays at 0.2 um.

1.4 Metastable cells at power-up
--------------------------------

The standby bench read 4.5 mA at ff_hot and 1.6 mA at tt. Every cell had
solved to its metastable point in the operating point (both nodes at 0.55 V at
tt) and stayed there in a transient with no noise, drawing crowbar current.
The whole-macro benches now give every cell and output latch an initial
condition, the checkerboard for standby and the complement of the first data
written for the other benches, so every first write flips every bit.

1.5 Replica row fell before the last row
----------------------------------------

With the replica's pull-down as wide as a row's, the replica fell 9 to 17 ps
before the slowest unselected row (row_path at each corner). The shared foot
node starts near 0.84 V, so the pull-down width hardly matters early in the
evaluation. The replica's pull-down is now 0.35 um against 0.5 um in a row,
and it trails the last row by 16 to 32 ps.

1.6 Periphery leakage
---------------------

The row path and the buffers first drew 2.5 uA at ff_hot through wide
minimum-length PMOS that are off in standby. The word-line driver, hold, se and
ctrl_hold output PMOS moved to L = 0.18 um and the wle, foot, done and buffer
output PMOS to 0.15 um, which gave 1.5 uA at the cost of about 50 ps on wle
at ss_cold. The sense-delay chain moved to L = 0.23 um to keep 1.0 ns at tt.

1.7 Word line slow to close after se
------------------------------------

At ss_cold wle took 0.36 ns to fall after se, and the word line 0.35 ns more.
A larger se_n inverter and NAND3 PMOS in wordline_enable, and a 0.8 um NAND
PMOS and 2 um output NMOS in the driver, close the line 0.26 ns after wle.

1.8 Supply power over the limit
-------------------------------

rw_power gave 276 uW at tt against the limit of 250 uW (signoff sim, rw_power
at tt). A run of 16 cycles with the array on a supply of its own split it into
134 uW for the array and 138 uW for the row path, buffers and holds. Three
changes were tried on that cut, each against the same base of 272 uW:

* bit-line and data-line precharge at 0.5/0.5/0.3 um in place of 1/1/0.5 um,
  260 uW. Kept, since the lines still return to vdd in well under the 5 ns
  restore half.
* sense amplifier input pair at 1 um² in place of 2 um², 264 uW. Not kept,
  because the offset budget of the design review needs 2 um² per device.
* pre_n buffer at fanout 8 in place of 12, no change. Not kept.

A sense delay shorter by one inverter pair was tried as well. It took the
data-line split at ss_cold from 177 mV to 94 mV (read_access at ss_cold and
sf_cold), too close to the 90 mV limit, and was not kept. By estimate from the
line capacitances, about 0.2 pJ a cycle goes into the data lines and bit lines
falling about 0.4 V together at the sense instant, through the gate
capacitance of the input pair, and 0.16 pJ into the half-selected bit lines,
which a cell empties in every cycle. The row stayed in the open items with its
best figure.

A bench-only copy of the macro with each block group on a supply of its own
(energy_split at tt, schematic) then gave the split of the table in the
datasheet. After the first attempt below, the decoder took 0.49 pJ a cycle,
the columns 0.45 pJ, the data-line precharge 0.30 pJ, the strobe buffers
0.25 pJ, the sense amplifiers 0.23 pJ and the word-line enable 0.22 pJ of a
total of 2.48 pJ. Four attempts followed, each kept on top of the one before
it and each measured by rw_power at tt on the schematic with 256 of 256 bits
correct.

1. Input pair at 1 um² per device (2/0.5 um), write-driver devices at 1 um
   with one finger, mux NMOS at 0.5 um: 247.9 uW. The kick of the input pair on
   the data lines halves with its gate area. sa_offset gave a sigma of
   4.25 mV over 40 samples at tt, inside the 7 mV root-sum-square target of
   the design review, and read_access at ss_cold 2.92 ns with a split of
   253 mV.
2. Word line closed sooner after se (se_n inverter 2 um, NAND3 PMOS on se_n
   3 um, wle pull-down 4 um, driver NAND PMOS 1.2 um and output NMOS 3 um):
   247.4 uW. The larger devices on wle cost about what the shorter bit-line
   discharge saves.
3. Decoder pull-downs at 0.35 um (replica 0.25 um), the driver's dec NMOS at
   0.7 um and the output latch's se devices at 0.5 um: 240.9 uW. Fifteen
   rows discharge in every cycle, so each femtofarad of a row counts fifteen
   times.
4. Driver NAND PMOS back at 0.8 um, decoder foot at 6 um with its gate driver
   at 3.45 um, the data holds' output stage at a third of the column hold's,
   and the first stage of the wl_en, we_en and se_launch buffers halved:
   236.6 uW. read_access at ss_cold gave 2.96 ns with a split of 182 mV, as
   the rows now fall a little later against the fixed sense delay.

With Magic's extraction of the drawn core in every slice the row is judged on
the layout, where the sense block's wiring, which the schematic did not
estimate, adds to every cycle. Two more attempts went into the layout, each
measured by rw_power at tt on the extracted core with 256 of 256 bits.

5. Data lines on risers of their own with short shared tracks (section 3.3),
   11.3 fF a line in place of 28.9 fF: 304.4 uW.
6. Switching columns of the sense block spaced apart, se and tail on Metal4,
   empty tracks between switching tracks (section 3.4), 82 fF of switching
   wire a slice in place of 124 fF: 283.8 uW.

The row stays in the open items at 283.8 uW. What is left is the wiring of sa,
sab and tail to the supply shields and the latch's own diffusions, which only
a more compact sense block would cut, and the bit-line and data-line swing of
the read cycle.

1.9 Reset pulse in the clock-high half
--------------------------------------

A short reset pulse inside the clock-high half re-armed the strobes when rst_n
rose, because each clock gate's latch still held its enable. The strobes are
now gated by the synchronised reset (ready) as well as by rst_n.

1.10 Loads of the undrawn column
--------------------------------

The undrawn column of each slice carried estimates from a 1.8 um row (5.76 fF
a bit line, 0.50 fF of word line a column), while Magic's extraction of the
drawn column gave 11.87 and 11.64 fF on its bit lines and 0.86 to 0.96 fF on
its word lines. The even column's reads and the supply power rested on the
lighter figures. kemram/netlists.py now types column_wires from the
extraction of the drawn column, naming the run that gave the figures, and the
model takes the drawn word line for both columns of a slice.

1.11 Isolated sense amplifier, gated write enable, word line closed at se
-------------------------------------------------------------------------

The core's decoupling PMOS take iso and its write drivers are two NMOS on
wr_en (commit 7a5352e), and the periphery now makes both signals. iso is a
NAND of the sense delay's se_n and the we_en buffer's first stage, so it rises
beside se in a read and with we_en in a write. wr_en comes from the new
write_enable cell, so done and we_en no longer run into the slices and their
wires are periphery estimates of 3 fF. The word-line enable takes se_early_n,
an inverter on the last node of the sense-delay chain, in place of its own
inverter on se. se_n itself rises one gate after se_launch falls, which is
about when wl_en falls, and could have reopened the word line after a read.

Commit 7a5352e itself runs but is miswired: the old slice passes as many
nodes to the new core as it has ports, so iso sat on sa and wr_en on done. The
baseline was therefore the circuit of commit 5824233. Every step was measured
on the core's schematic with a scratch copy of signoff/kemram.toml in which
the core has no layout and the benches' initial conditions name the
schematic's cells, since ngspice ignored the extraction's names, and signoff
voided the runs. The core's schematic carries no wire, so these figures are
below the extracted ones. The table gives rw_power at tt and read_access at
ss_cold, each step on top of the one before.

========  =============================================  ========  ====  ==========  ========
commit    change                                         rw_power  bits  access      split
========  =============================================  ========  ====  ==========  ========
5824233   baseline                                       228.4 uW  256   2.97 ns     285 mV
91a5c54   write_enable as NAND and inverter, iso on se   232.4 uW  256   2.97 ns     316 mV
232ea2a   iso from the sense delay                       217.8 uW  256   failed      failed
abc0f31   word line closed from se_early_n               215.7 uW  256   3.09 ns     350 mV
d71cb93   wr_en as a NOR of we_en_n and done_n           209.2 uW  256   3.08 ns     352 mV
========  =============================================  ========  ====  ==========  ========

The first write enable made wr_en with a NAND and an inverter on we_en, two
gates later than a we_en wired to the drivers, and rw_power rose by 3.9 uW.
The drivers held their data line low while the data-line precharge turned on
at the falling edge. The NOR of we_en_n and done_n falls one gate after the
buffer's first stage, and took 6.5 uW off. read_access at ss_cold failed its
operating point on commit 232ea2a (gmin and source stepping), and passed on
the next two commits after dynamic gmin stepping. The access at ss_cold grew
by 0.12 ns, and the split by 34 mV, because se_n now also drives the iso NAND.
macro_rw at tt on commit 0925f4b (the circuit of d71cb93) read 512 of 512
bits, with the highest unselected word line at 0.52% of vdd and the lowest
half-selected bit line 1.3 mV down.

1.12 Decoder in two banks, and smaller precharge devices
--------------------------------------------------------

Fifteen of the decoder's rows discharged in every cycle. The rows now form two
banks by address bit 3, and only the addressed bank is precharged, so the
rows of the other bank rest low and 7 rows discharge in a cycle. Each bank has
its own foot of 3 um and its own replica, whose precharge is gated like its
rows, and done is a NOR of the two replicas. rw_power at tt then gave
194.0 uW against 209.2 uW with 256 of 256 bits (commit 76983c8 against
d71cb93, schematic core), and row_path at tt, whose rows alternate between
the banks, gave 0.243 pJ a cycle for the decoder against 0.386 pJ and a
replica 32 ps behind the last row of its bank. read_access at ss_cold gave
3.08 ns and a split of 336 mV, 16 mV less than before, because done now
waits for the NOR of the replicas.

The first attempt kept one foot for both banks and gave only 0.3 uW. At every
restore the precharging bank's rows charged the shared foot through their
conducting pull-downs, the foot charged the idle rows through their bit-3
pull-downs, and each idle row's keeper then pulled it to vdd. The idle rows
therefore discharged in every cycle as before.

The precharge and column-mux cells are frozen while the core is redrawn, so
smaller precharge devices were measured in a scratch copy only: 0.35, 0.35 and
0.2 um on the bit lines in place of 0.5, 0.5 and 0.3 um, and 0.3, 0.3 and
0.15 um on the data lines, which with the isolated sense amplifier restore
only the data line and help the selected bit line through the mux. Together
they take about 11 um of gate off pre_n. rw_power at tt gave 204.3 uW against
209.2 uW with 256 of 256 bits, and read_access at ss_cold 3.08 ns with a split
of 357 mV and all 8 bits of its reset test, so the lines were restored in
time at the slow corner.

1.13 Supply power on the core at the slice pitch
------------------------------------------------

The supply power was judged again once the core tiled: the sense and write
block redrawn under the slice (section 3.7), bit-line shields on the column
edges (section 3.6), the undrawn column on the loads of two abutted slices
(section 1.10) and the drawn wiring on the corner's factor (section 2.10).
The shields alone add about 7 fF to each bit line. Each attempt below was
measured by rw_power at tt on the extracted core with 256 of 256 bits
correct, on top of the one before it.

1. Compact block with the cycle changes reviewed first (design review,
   section 4): the decoupling PMOS on iso, which is se OR we_en, so the
   latch stays off a written data line; wr_en made once as a NOR of we_en_n
   and done_n, with two-device write stacks; and the word line closed from
   the end of the sense-delay chain. 250.16 uW (signoff sim, rw_power at tt,
   commit 852342a). read_access at ss_cold gave 3.164 ns with a split of
   136.4 mV, and at sf_cold 2.663 ns and 152.2 mV.
2. Row decoder in two banks by address bit 3, each with its own foot,
   replica and enable, so that only the addressed bank's eight rows
   discharge and precharge in a cycle (section 1.12): 235.26 uW (signoff
   sim, rw_power at tt, commit dd72b43).
3. iso held high after a write by a late copy of we_en_n (four inverters of
   0.35 um length, about 0.5 ns at ss_cold), so that the latch nodes are not
   joined to the written data line before the precharge has restored it:
   236.76 uW (signoff sim, rw_power at tt, commit 237dc8d). The sag of sa and
   sab at the end of a write is gone, but the late chain and the longer iso
   pulse cost more than the recharge saved, so the change was taken out
   again. read_access at ss_cold gave 3.223 ns and a split of 132.1 mV with
   it.

The row is met at 235.26 uW with the second attempt.

1.14 Input latches on an idle bus
---------------------------------

The address, data and we latches were open whenever clk was low, so a bus
that toggled while the macro was deselected switched row, col and wdata in the
array. With addr0 and din0 toggling at 10 MHz, cs low and the clock stopped,
the analog macro drew 5.36 uA at ff_hot against the 4 uA of the standby row
(standby_toggle, extracted core, run I). These latches now open only while clk
is low and cs is high, or while rst_n is low. The cs latch still opens
whenever clk is low. Without the rst_n term, a controller whose bus holds cs
low through reset kept its 13 row, col and wdata outputs unknown until the
first access (controller_reset on a scratch copy without the term). With the
change, standby_toggle at ff_hot gives 3.538 uA, the same as standby to within
0.1 nA (signoff sim, standby_toggle and standby at ff_hot, commit d0641d9,
extracted core with the other blocks as schematics).

The latch clock now depends on cs, so cs must be steady before clk falls
(datasheet, section 4.3). The controller bench used to set every pin inside
the clock-low half, which that rule no longer allows for cs. Its cycles now
set cs in the clock-high half before the cycle and the other pins again while
clk is low.

2. Simulation
=============

2.1 Time of the whole-macro runs
--------------------------------

A seven-cycle cut of macro_rw took 137 s at tt with reltol 1e-3, of which
111 s was device evaluation (about 2,300 PSP devices, 17 ms an iteration).
ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE model is
present, which doubled the time points. ``set xtrtol=7`` before the transient
and KLU brought it to 60 s with the same figures (16 of 16 bits, highest
unselected word line 0.8% of vdd).

2.2 d_cosim drops output events
-------------------------------

With inputs that changed while clk was low, d_cosim lost controller output
changes at ff_hot (row3 and col missing, and 92 of 120 checks failed in a
stress deck with skewed input edges). When two input events land in one analog
step, the output changes of the first are lost. A dac_bridge that placed a
breakpoint at every input event cured it, but stopped the whole macro with
'timestep too small' at 25 ns (macro_rw at tt under signoff sim). The benches
instead change every pin 1 ns after the rising edge, when the controller's
latches are closed and no input event can move an output.

2.3 Operating point with reltol 1e-4
------------------------------------

read_access failed its operating point at tt with reltol 1e-4 (singular matrix
at a data line, then gmin and source stepping failed). The whole-macro benches
all run at reltol 1e-3 with gear integration.

2.4 Control-language figures
----------------------------

The first macro_rw counted its figures in the ngspice control language and
reported an unselected word line at 103% of vdd and a half-selected bit line
1.2 V low. Read from the same run's waveforms, the real figures were 0.8% and
under 1 mV: the half-selected bit lines discharge fully while a write holds the
word line open, and the window ran past the word line's opening. The figures
now come from kemram/macro_post.py, which has its own tests. A ``.meas
param`` line, and a ``par()`` expression in a ``.meas``, failed once the deck
ran its transient from a control block (standby and column_read), so those
measures moved into the control block as well. In the control
language, ``>`` in a ``let`` is a redirection (``gt`` compares), and a vector
made after a ``tran`` belongs to that run's plot, so values that must outlive a
run are kept in shell variables.

2.5 Operating point of the row path at ss_cold
----------------------------------------------

The dynamic rows, keepers and latches have no unique DC solution, and the
operating point of the first row-path deck failed at ss_cold. That deck
ramped its supplies from 0 V in 0.2 ns and placed the first clock edge at
2 ns, after done had settled from power-up. The row_path bench that replaced
it, on the macro's own row-path subcircuit, ramps its supply the same way and
places the first edge at 5 ns.

2.6 Offset bisection near the decision point
--------------------------------------------

sa_offset first required the latch to resolve to at least 0.5 V at each step.
Near the offset the latch is slow to resolve, and the check stopped the search.
The bisection now follows the sign of the latch output.

2.7 Extracted core in the whole macro
-------------------------------------

With the drawn core's extraction in all eight slices, read_access at tt had
not finished after 20 minutes, against 4 minutes on the schematic. A cut of
the first 1.5 ns took 2,553 Newton iterations over 76 time points, against 42
over 17 on the schematic. Removing the 322 coupling capacitors of the core
(Magic's netlist, capacitance only) brought it to 333 iterations, and moving
each of them to ground at both ends to 129 over 17 points. Over the first
16 ns the grounded netlist then took 244 iterations against 264 for the
schematic. A copy of the extraction with its coupling capacitors split to
ground completed read_access at tt (2.45 ns and a split of 198.6 mV) and at
sf_cold, where the split was 87.8 mV, under the limit of 90 mV. rw_power at tt
did not finish within its 30 minutes. A variant with the decoder pull-downs
back at 0.5 um, tried for more split, stopped at ss_cold on a time step too
small at the pre_n buffer. The drawn data lines carry about 29 fF each in the extraction,
where the schematic's estimate was 2 fF of wire. These runs shared the
machine with up to nine others, so their times are upper bounds.

The slowness was the linear solver, not the circuit. With the coupling
capacitors KLU kept the pivot order of its first factorisation, lost accuracy,
and Newton needed about 30 iterations a time point. With ``pivrel=1`` it
pivots on the largest entry again, and a 2.5 ns cut of read_access with
Magic's netlist took 91 iterations over 32 time points, as the schematic did
(the Sparse 1.3 solver gave the same count, at twice the time a point). The
option costs nothing on the schematic (macro_rw cut to 170 ns: 8,362
iterations against 8,735 without it). read_access at tt then took 4.9 minutes
on Magic's netlist in all eight slices, against 3.4 on the schematic, with the
machine lightly loaded. The split at sf_cold was mended in the layout
(section 3.3), and the whole-macro benches now simulate the extracted core.

2.8 macro_rw over its limit in CI
---------------------------------

In the clean-clone CI run of commit 92fa3cb all five macro_rw runs stopped at
their 40-minute limit, while a 16-cycle cut of the same deck took 191 s with
the machine idle (188 s in the first landing), about 26 minutes for the whole
bench. The run shared 8 cores with the other benches and the planted fault's
rw_power, and each macro_rw used its whole 40 minutes of CPU. With the
extracted core macro_rw at tt took 47 minutes with six other runs on the
machine, so its ``minutes`` is now 90 and rw_power's 45 (24 minutes at tt).

2.9 CI's CPU time
-----------------

CI's CPU time is over its target of 180 minutes, most of it in the five
macro_rw runs. Four solver set-ups were tried on macro_rw cut to 170 ns at tt,
schematic, four runs side by side: gear with KLU as in every bench, 295 s;
the same with ``pivrel=1``, 293 s; trapezoidal integration, 264 s; looser
``vntol`` (10 uV) and ``abstol`` (10 pA), 286 s. None comes near the factor of
two that the target needs, so the benches keep gear. The cut took 2,085 time
points, about 16,000 for the whole bench by extrapolation, each with some
2,300 PSP devices to evaluate, and a run that shares the machine takes about
1.5 times its idle CPU time (295 s against 191 s for a cut of similar
length).

2.10 Wiring at the slow and fast corners
----------------------------------------

The corners with wcs and bcs passives scale the kit's own capacitors by
cap_cpara (1.1 and 0.9), but Magic writes its extraction as plain capacitors,
so every corner simulated the drawn wiring at its typical value. The
whole-macro benches now simulate a copy of the extraction in which each
capacitor keeps its value and carries scale={cap_cpara}, typed by
kemram/wiring.py at build time (make wiring). signoff matches and sums the
copy by its numeric values. On the layout of commit 5824233, read_access at
ss_cold with the copy gave 3.348 ns and a split of 106.3 mV, against 3.289 ns
and 114.9 mV with the plain extraction (signoff sim, read_access at ss_cold,
in a scratch checkout of that commit with the copy named by ``extracted``).
The model reads the same copy and applies the factor of the corner's CAP
section.

2.11 Operating point under the planted sense-delay fault
--------------------------------------------------------

CI run H (README, section 4) caught two of the three planted faults of the
macro. With short_sense_delay applied, the model bench's transistor cut of
read_access failed its operating point at ss_cold (dynamic gmin, true gmin and
source stepping all failed, with trouble at clk_i), so model_split had no
value there. signoff counts a row that gives no value as an error and not as
a catch, although the model's split at sf_cold was 40.7 mV. The same deck
converged by dynamic gmin stepping with itl1=300, 300 Newton iterations a step
in place of ngspice's 100, and the long decks now carry it. With it the fault's
model split was 32.9 mV at ss_cold and 40.7 mV at sf_cold (signoff sim, model
at ss_cold and sf_cold, in a scratch copy with the decks of commit 78dd400 and the patch
applied).

2.12 Co-simulation library rebuilt under a running bench
---------------------------------------------------------

A run of make cosim while standby and standby_toggle were running at ff_hot
stopped both ngspice runs with exit code -11. build_cosim.sh copied the new
library over the old one in place, while ngspice still had the old file
mapped. The script now writes the library beside the target and renames it
over the target, so a running bench keeps the old file. A rebuild during
read_access at tt then left that run going.

2.13 CPU time of the whole-macro runs on the drawn core
-------------------------------------------------------

macro_rw at tt, cut to 150 ns (the reset cycles and 11 accesses) from the deck
of CI run I, was timed with ngspice's rusage, with up to five other runs on the
8-core machine. The cut took 189 s of analysis: 75 s
for the operating point and 114 s for 1,469 accepted time points with 6,914
Newton iterations, 93% of it in the device load. The operating point spent its
first 300 iterations in a direct Newton solve that failed, then converged by
dynamic gmin stepping. ``noopiter`` skips the direct solve: 44 s, with the
same transient to the iteration, and the whole-macro decks now carry it. The
other set-ups changed the transient by: ``trtol`` 14 in place of 7, -12%;
reltol 2e-3, -14%; trapezoidal integration, -9%; pin changes 3.5 ns after the
edge in place of 1 ns, +4%. None is kept, because each loosens the solution
for a tenth of the time. Starting the transient from the initial conditions
(``uic``) skips the operating point, but a bit line read 0.72 V in one run and
1.19 V in the other 2.5 ns after an edge at 114.5 ns, so the start changes the
circuit's state and was dropped.

sa_offset runs 13 transients a sample with ngspice's default largest step,
which is the 5 ps print step. A largest step of 10 or 25 ps took a sample from
33 s to 20 s, but its offset moved from 1.19 to 0.99 mV (seed 1, tt), while
2 ps gave 1.187 mV, so the 5 ps step stays.

2.14 Characterisation runs
--------------------------

1. The sweep clock_to_dout printed no figure in the run of ``make
   characterise`` on commit bcdd8fb. Cause: a trig/targ measure prints its
   trigger and target times on the same line as its value, and the reader of
   ``name = number`` lines takes only whole lines. Fix: the deck prints each
   measure on a line of its own (commit 29b624a), and the sweep then gave
   1.547 ns.
2. The setup search printed 0.10 ns for addr at ff_hot while a later step,
   run for the cs test, had passed addr at 0.069 ns. Cause: a test whose
   bounds were already within the resolution kept running at their middle,
   but its verdicts no longer moved its bounds. Fix: every verdict between
   the bounds narrows them.

3. Layout
=========

3.1 Bitcell and column
----------------------

pSD enclosed the pull-up Activ by only 0.18 um (pSD.c), but pSD.i asks for
0.30 um beyond the gate ends. The transistor function now draws pSD 0.30 um past
the gate ends, and the cell grew by 0.08 um so that the well tie keeps pSD.d1.
Metal1 pads under a lone contact and Via1 on bl, blb and vss were under the
0.09 um² of M1.d and are now 0.40 by 0.26 um. Near the equalizer the enlarged
pads came within 0.13 to 0.15 um of pre_n and sel_n (M1.b), so plain Via1
pads are used there, and the pre_n line moved up 0.03 um, which leaves Cnt.e
at exactly 0.14 um. A Via1 and Via2 stack on pre_n had no Metal2 of its own
(M2.d) and got a 0.4 um pad, and a Via2 pad 0.21 um tall on a 0.20 um jog left a
0.005 um notch (M2.b). The pad height now equals the jog.

3.2 Sense amplifier and write driver
------------------------------------

The quad of the latch NMOS and the input pair ends on tail. A dummy on
diffusion with source and drain on tail and its gate on vss is not a shorted
device, and LVS counted 14 NMOS against 13. Those dummies are poly on field
oxide tied to vss. The first extracted core read 0 bits at ss_cold, with sa and
sab at about 40 fF and dl at 35 fF, one-sided coupling of se to sab (1.67 fF
against 0.43 fF to sa) and se_b and se_d running the full height of the block,
which put 0.55 ns between se and the tail. The enable inverters moved next to
each other, the tracks of each pair now lie on neighbouring slots with a
shield between groups, and every column over the matched rows is on the axis
or mirrored. The systematic offset of the extracted block went from -7.1 mV to
-2.6 mV at tt, and sa to sab coupling from 7.3 fF to 2.8 fF with one empty
track between them. A second substrate tie row under the NWell brought the
worst LU.b distance from over 20 um to 10.8 um.

3.3 Data-line wiring
--------------------

The extraction gave each data line 28.9 fF of wire against the 2 fF that the
schematic estimated, so the read path carried about 76 fF against the
architecture's 60 fF and the split at sf_cold fell to 87.8 mV with the
extracted core (section 2.7). Most of it was the Metal3 column of each line,
0.21 um beside the full-height vdd or vss column (about 0.23 fF/um over 48
um), and the rest the five Metal2 tracks of each line, stretched across the
whole block to mirror the other line's. Shortening the tracks alone saved 4
fF. The long run of each line became a Metal4 riser (Metal5 since section 3.4) with nothing beside it but
the other riser 3.1 um away, the tracks reach only from their vias to the
riser, dl and dlb share one track (left and right half) in the precharge,
equalizer and write-driver channels, and the two quad channels have an empty
track on each side of the data lines. The vdd and vss columns moved out to
slots 10, se_d got a mirrored column, pre_n enters both of the block's pre_n
columns, and the ground jog crosses on Metal4. Each line now carries 11.3 fF
(dl and dlb within 0.1%), sa and sab 20.2 and 19.9 fF with 2.049 and 2.035 fF
to se, and the core is 967 um², 1.64 um taller.

On the way the first Metal4 version gave dl 0.4 fF more than dlb, because dl's
track lay farther from both quad rows and its gate poly was longer. dlb now
comes first in the shared channel. Moving the supply columns let the sa column
see the one-sided se_d column (0.200 against 0.076 fF), which the mirrored
se_d column mended, and the ground via stack's Metal3 pad under 0.144 um²
failed M3.d until it was 0.2 by 0.72 um.

3.4 Switching wiring of the sense block
---------------------------------------

With the extracted core in every slice rw_power gave 304.4 uW at tt against
236.6 uW on the schematic, because the nets of the sense block that swing in
every cycle carried about 124 fF of wire a slice (sa and sab 20 fF each, tail
17 fF, se 15 fF, n1 and n2 9 fF each, pre_n 9 fF), which the schematic had not
estimated. Most of it was Metal3 columns at 0.21 um from each other over the
block's height. n1, n2 and tail moved out beyond the data-line risers, every
switching column got empty slots beside it, se and tail went up to Metal4, the
data-line risers to Metal5, and empty tracks were put between the switching
tracks of the gate and drain channels. The sum fell to 82 fF a slice (sa and
sab 15 fF, tail 8 fF, se 8 fF), with the data lines at 11.2 fF, and the core
grew to 1,007 um². sa to sab rose from 2.9 to 4.0 fF, because se no longer runs
between them. The rest goes mostly to the supply shields and to the latch's
own diffusions.

Five trials failed on the way. sa on Metal5 lost its port label in LVS, raised
sa to sab to 4.1 fF with nothing between the columns, and at slot 8 grew every
paired sa track to 16.5 fF, so sa stayed on Metal3. se on Metal4 between the
risers raised dl to 12.1 fF, since Magic still couples two wires 1.6 um apart
by about 0.03 fF/um, and tail on Metal5 beside the risers added 0.7 fF to
each data line. Each empty track above the write driver lengthens the risers
by 0.41 um, which the move of the risers to Metal5 paid for.

3.5 Column at the slice pitch
-----------------------------

In the array the partner column of a slice is the core's column cell mirrored
about the slice axis, and neighbouring slices meet mirrored about their
shared edge, so every edge of the column meets its own mirror image. The word
lines now run from edge to edge on Metal1, as pre_n and the supply rails
already did. Three shapes would not have met their mirror images and were
drawn to the edge or pulled back: the bitcell NWell stopped 0.02 um short of
each edge (a 0.04 um gap against NW.b), the bit-line pads of the bitcell came
within 0.06 um of it (now 0.09 um, half of M1.b) and the pSD of the pull-ups
lay 0.30 um from its mirror (pSD.b asks 0.31 um). The first abutment check
caught the last, and the other two were found at the edges before it.

The select lines stop 0.09 um short of each edge, since the mirrored
neighbour carries the other select. Each rises on a Via1 and Via2 stack to a
Metal3 pad, sel under blb below the NMOS mux and sel_n beside dl between the
mux and the equalizer. A select strap in each slice runs col over the bottom
tie row and col_n over the first cell, both across the slice on Metal3, and
joins the core's sel to col and sel_n to col_n and the partner's the other
way round. The two stubs that reach col_n cross col on Metal4. The lines lie
above the ntap row, so the sense block can join pre_n and vdd in the column
below them, provided its Metal3 keeps clear of the stubs at x = ±0.72 and
±2.46 um in the slice's frame.

The extraction of the column alone and of four abutted columns (two slices
without their sense blocks) gave the wiring below, in fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Column alone, before
     - Column alone, now
     - In the row, now
   * - wl0
     - 0.867
     - 0.884
     - 0.876 a column
   * - wl1
     - 0.957
     - 0.986
     - 0.965 a column
   * - bl
     - 11.81
     - 11.88
     - 18.43
   * - blb
     - 11.60
     - 11.66
     - 18.22
   * - sel
     - 0.869
     - 1.105
     - 3.73 a slice (col)
   * - sel_n
     - 0.957
     - 1.240
     - 3.77 a slice (col_n)

In the row each bit line couples 8.1 fF to the bit line of the mirrored
neighbour, whose Metal2 track runs 0.32 um away over the whole column. The
partner column reads the same word line, so a neighbour that discharges its
bit line pulls a quiet one down by about 0.44 of its own swing. The loads of
the undrawn columns and the read margin must be taken from the row, not
from the column alone.

Three trials failed on the way. The Via2 pads had 0.005 um of Metal3 at
their ends (M3.c1, 0.05 um) and were lengthened. A sel_n via on dl at the
centre of its line came 0.165 um from the data-line contacts of the mux
PMOS and 0.155 um from the equalizer's (M1.b), so it moved to x = 0.72 um and
0.025 um up, where the lower edge of its pad is flush with the line. Its
mirror on the dlb side failed M1.b as well, because the equalizer is not
centred on the column (0.175 um against 0.235 um to its contacts), so sel
moved to the blb side instead. The first strap ran col below sel and col_n
above sel_n, where every Metal3 join of the sense block into the column
would have crossed them, and put 2.9 fF between col and col_n at 0.25 um
apart, against 1.5 fF now.

3.6 Bit-line shields
--------------------

In the row each bit line ran 0.32 um from the bit line of the mirrored
neighbour and coupled 8.1 fF to it. The neighbour is half-selected in every
read, so its bit line falls while the selected one should hold. With 8.1 fF
between the core's bl and the partner's bl added to the slice of commit
5824233, read_access at ss_cold gave a split of 66.8 mV against 106.3 mV
without it (signoff sim in a scratch checkout, wiring on the wcs factor), so
the bitline_differential row would have failed in the tiled array. Each column
edge now carries a vdd shield on Metal2, 0.2 um wide and centred on the edge,
so that the neighbour draws the same shape over it. The shields run from the
top tie row down to the lower end of the bit lines at the NMOS mux. The
Metal1 rail of every bitcell pair and the well-tie rail above the precharge
drop a Via1 onto both shields, so the shields also carry the supply of the
cells and no other vdd track runs over the array. The Metal2 tracks of the
column lie at the centres below.

.. list-table::
   :header-rows: 1

   * - Track
     - Centre (um)
   * - vdd shield
     - 0 and 2.72
   * - bl and blb
     - 0.425 and 2.295
   * - vss
     - 1.36
   * - dl and dlb, below the mux
     - 0.95 and 1.77
   * - vdd stubs on the well-tie rail
     - 0.95 and 1.77

The bit lines cannot move farther in, because the bitcell's Via1 must sit on
the access device's drain pad, whose Metal1 ends 0.18 um from q. The vss
track at the centre holds the sources of the pull-downs, and every substrate
tie row joins it there.

The first shields carried vss and joined every substrate tie row, while vdd
ran on two tracks of its own at 0.95 and 1.77 um over the cells. Those tracks
carried nothing that the shields could not, and each bit line paid about
3.1 fF for them. Each bit line now couples 10.6 fF to vdd (the shield and the
crossing rails) and 2.9 fF to vss, against 6.5 and 10.3 fF with vss shields.

Below the array the contacts of the precharge and mux devices lie 0.31 and
0.88 um from the edge, off the tracks, and each joins its Via1 on Metal1.
The precharge reaches vdd on Metal1 at the well-tie rail. The core drops its
supply onto that rail from Metal3 at x = 0.95 um, so a Metal2 stub 0.8 um
tall sits under the Via2 there to meet M2.d, and a second stub at 1.77 um
keeps bl and blb alike. The sel riser sits under the end of blb and the sel_n
riser at x = 0.90 um in the gap of the dl track. Both Metal3 pads reach out
to the strap's stubs at 0.72 and 2.46 um, so the strap and the clearance
that the sense block keeps are unchanged. The shields end 1.54 um above the
lower edge of the column, which keeps them clear of the data-line jogs of
the core.

The extraction of the column alone and of four abutted columns (two slices
without their sense blocks) gave the wiring below, in fF. The word lines
are given for one column.

.. list-table::
   :header-rows: 1

   * - Net
     - Alone, no shields
     - Alone, vss shields
     - Alone, vdd shields
     - Row, no shields
     - Row, vss shields
     - Row, vdd shields
   * - bl
     - 11.88
     - 21.72
     - 18.61
     - 18.43
     - 22.69
     - 19.59
   * - blb
     - 11.66
     - 21.14
     - 18.03
     - 18.22
     - 22.15
     - 19.05
   * - bl to the neighbour's bl
     - none
     - none
     - none
     - 8.10
     - 1.08
     - 1.08
   * - wl0
     - 0.884
     - 0.966
     - 0.954
     - 0.876
     - 0.953
     - 0.943
   * - wl1
     - 0.986
     - 1.031
     - 1.020
     - 0.965
     - 1.007
     - 0.996

The column_read bench at ss_cold, with the column's bit-line loads set to
the row's figures and a neighbour column on each side that discharges the
bit line next to the one that should hold, read the splits below at se.

.. list-table::
   :header-rows: 1

   * - Bit-line loads
     - Split at se (mV)
   * - column alone, no shields (11.9 fF)
     - 344
   * - in the row, no shields (10.3 fF and 8.1 fF to the neighbour)
     - 242
   * - in the row, vss shields (21.6 fF and 1.1 fF to the neighbour)
     - 279
   * - in the row, vdd shields (18.5 fF and 1.1 fF to the neighbour)
     - 293

Scaled by the same ratio, the 106.3 mV of read_access at ss_cold on the
column alone would become about 90 mV, level with the 90 mV of the
bitline_differential row, against about 86 mV with vss shields. Every fF of
bit line costs about 2 uW of supply power at tt, because half-selected lines
swing to ground in every cycle, so the 3.1 fF saved on each line is worth
about 6 uW. The undrawn column's loads in kemram/netlists.py still hold the
figures of the column alone before the shields, and must be taken again
from the extracted core once the sense block joins it.

Three trials failed on the way to the vss shields. With the device contacts
at 0.26 and 0.835 um the half gap beside each gate came to 0.1425 um, off the
5 nm grid, and the snapped gates of the blb side were narrower than 0.13 um
(Gat.a). The contacts now lie on the grid. The next cut passed DRC, but LVS
found bl, blb, dl, dlb and vdd shorted. Magic reads Via1 grown by 0.11 um on
each side and shrunk back, so two cuts 0.22 um apart in both x and y become
one contact, and the bit-line and data-line vias of each mux row, 0.22 um
apart, joined the tracks. The vias of one row are now staggered by at least
0.43 um. Moving the devices inward left 0.30 um of pSD gap between the left
and right PMOS (pSD.b asks 0.31 um), and one pSD now covers both.

3.7 Sense and write block under the slice
-----------------------------------------

The sense and write block was redrawn in one tier under the two columns of a
slice, for the cells with iso and wr_en. It is 5.44 by 26.13 um (9.72 by
54.38 um before) and spans x = -2.72 to 2.72 um about the slice's centre line,
so the core's column lies over its right half and the partner column over its
left half. The core's bounding box is 5.64 by 74.37 um, or 419.4 um².

The block is mirrored about the centre line with the nets of each pair
exchanged (dl and dlb, sa and sab, n1 and n2, wdata and wdata_n). The latch
PMOS and the quad of latch and input NMOS are each two rows, the lower row
the upper one mirrored, with field-poly dummies at both ends. dl and dlb come
down from the mux outputs of both columns on Metal2 stubs at the top (x =
±0.95 and ±1.77 um), meet on two tracks and reach the rows below on Metal4
risers at ±0.81 um. sa and sab run on Metal3 columns, and wdata and wdata_n on
Metal5, to stubs on the lower edge. se (Metal2), iso, wr_en, pre_n, vdd and
vss (Metal1) run edge to edge, and pre_n and vdd rise on Metal4 into the
column. Three abutted blocks, each mirrored about the shared edge, are clean
in the kit's three DRC decks.

The extraction of the core gives the wire loads below in fF, set beside those
of the landed layout (commit 5824233).

===================================================  ========  ========
Net                                                  Before    After
===================================================  ========  ========
dl, dlb                                              11.18     7.46, 7.69
bl, blb                                              11.87,    11.91,
                                                     11.64     11.65
sa, sab                                              15.12,    8.72,
                                                     14.85     8.83
tail                                                 8.35      1.40
se, iso                                              8.25,     1.03, 0.98
                                                     none
se_b, se_d                                           2.99,     0.69,
                                                     6.06      1.20
n1, n2                                               5.93,     1.10,
                                                     6.28      1.18
pre_n                                                7.52      3.86
wdata, wdata_n                                       0.95,     3.36,
                                                     1.67      3.30
sa, sab, tail, se, iso, se_b and se_d together       55.6      22.8
every switching net of the block                     81.8      36.7
===================================================  ========  ========

Every switching net couples to sa and sab within 0.02 fF of each other. The
sa_offset bisection, run directly in ngspice on the extracted core at tt without
mismatch, gives a systematic offset of -1.08 mV against -0.82 mV on the
schematic. dlb carries 0.23 fF more than dl, from the supply drop in the
column and 0.047 fF from the se_d strip between the inverter rows, which lies
under the dlb riser. The write data carry more wire than before, because the
write driver stays at the top, next to the data-line joins.

Five trials failed on the way.

1. Magic's ext2spice hung for more than 3 minutes on the first layout. Two
   poly shapes 0.02 um apart (a precharge gate pad and the end of a
   decoupling gate, also a Gat.b error) were enough to stop it, and moving
   the decoupling row down 0.17 um cured it.
2. The 0.3 um equalizer and inverter NMOS were drawn 0.06 um long and off the
   axis, because mos() compares the width with 0.16 + 2 x 0.07 in floating
   point and widened them as narrow devices (two Act.b errors). The block
   now passes that width exactly. The column's own equalizer is still drawn
   that way.
3. LVS found the substrate tie under the inverters joined to vss only through
   the substrate. Two Metal5 straps now join it to the ground at the top,
   since Metal2 to Metal4 have no free track there.
4. In the first extraction iso coupled 0.157 fF to sa and 0.087 fF to sab
   through the outer track of the upper latch PMOS channel, and sab carried
   0.35 fF more wire than sa, because sa had the inner track in both quad
   channels. A vdd track now shields that channel from iso (0.090 and
   0.072 fF), and the lower quad channel has sab inside.
5. wdata and wdata_n on Metal3 beside the latch columns carried 1.76 fF each
   to sa or sab, and on Metal5 0.25 um from the ground straps 3.1 fF each to
   vss. They now lie at ±1.80 um with the straps at ±2.45 um.

The block was drawn against the column of section 3.5 and then joined to the
shielded column of section 3.6. pre_n rises on Metal4 on the axis to the
height of the column's pre_n line, crosses on Metal3 to x = 0.90 um and drops
there through a Via2 and a Via1 onto the line, in the Metal2 gap between bl
and the vss track. It leaves the axis on Metal3 because the select strap's
col_n stub runs on Metal4 at 0.72 um. vdd rises on Metal4 at 2.45 um and drops
onto the Metal2 stub at 1.77 um, whose Via1 joins the well-tie rail and
through it the shields. Below the mux the column's vss track runs on Metal3
from the lower edge of the column to y = -3.60 um and returns to Metal2 above
the data-line tracks, with a Metal2 pad for the bottom tie row. The core
alone and two abutted slices are clean in DRC and match in LVS, and the
planted fault is caught. The worst LU.b distance is 9.85 um and the
wide-metal check finds no violation.

The extraction of the joined core gives the wire loads below in fF, beside
the block alone on the column of section 3.5.

=============================================  ==============  ==============
Net                                            Old column      Joined
=============================================  ==============  ==============
dl, dlb                                        7.46, 7.69      7.55, 7.81
bl, blb                                        11.91, 11.65    18.74, 18.08
sa, sab                                        8.72, 8.83      8.72, 8.83
tail                                           1.40            1.41
se, iso                                        1.03, 0.98      1.03, 0.98
se_b, se_d                                     0.69, 1.20      0.69, 1.21
n1, n2                                         1.10, 1.18      1.10, 1.18
pre_n                                          3.86            3.95
wdata, wdata_n                                 3.36, 3.30      3.49, 3.43
sa, sab, tail, se, iso, se_b and se_d          22.8            22.8
=============================================  ==============  ==============

In the two abutted slices each bl carries 19.6 to 19.7 fF and each blb 19.0
to 19.1 fF, of which 1.08 fF goes to the bit line of the mirrored neighbour,
and the outer blb at each end of the row carries 18.1 fF. The word lines carry 0.93 to
1.00 fF a column. There each data line also carries the partner column's
track and mux wiring, 8.38 to 8.86 fF in all, which the column_core_read
bench stands in for with 2.5 fF on each line. The column_core_read bench
on the joined core gives the figures below.

=========  ==================  ===============
Corner     Split at se (mV)    Bits correct
=========  ==================  ===============
tt         424.6               2
ss_cold    242.6               2
ff_hot     541.0               2
=========  ==================  ===============

Five trials failed on the way to the join.

6. After the merge the block's risers followed DL_X to ±0.95 um, so their
   Metal3 pads came 0.17 um from the sa and sab columns at ±1.32 um (M3.b),
   and the precharge islands, which are placed from the risers, left pSD
   gaps of 0.035 um (pSD.b). The risers went back to ±0.81 um, and only the
   stubs at the top follow DL_X and DLB_X.
7. The ground stubs at ±1.36 um were 0.26 um wide and the Via2 pads of the
   Metal5 strap stacks 0.29 um, 0.18 um from the data-line stubs (M2.b). At
   0.2 um the stub under the partner column fell below M2.d in the core
   alone, which has no partner column, and a longer stub came 0.1 um from
   the via pad of the write driver's dl contact. The core now draws the
   first 0.17 um of the partner's vss track above that stub.
8. pre_n crossed on Metal4 from the axis to x = 0.80 um, through the strap's
   col_n stub at 0.72 um, and LVS found pre_n and col_n shorted. Its Metal2
   pad also lay 0.045 um from bl (M2.b). pre_n now crosses on Metal3 to
   0.90 um, where a 0.2 by 0.72 um Metal2 pad fits between bl, the vss
   track, the sel_n pad and the vdd stub.
9. The Metal5 ground stacks at ±2.50 um met their mirror images across the
   slice edge 0.13 um apart on Metal1 and 0.15 um apart on Metal2 and
   Metal5 (M1.b, M2.b, M5.b). They moved to ±2.45 um, 0.25 um from their
   mirrors, which adds 0.13 fF to each write-data line.
10. With every join clean, dlb carried 8.06 fF and dl 7.80 fF, against the
    8 fF budget, because the Metal2 vss track of the shielded column lies
    0.21 um from both data-line tracks (0.35 um on the old column). Taking
    the vss track onto Metal3 past the data-line tracks saved 0.25 fF on
    each line.

4. Model
========

4.1 Model access against the extracted core
-------------------------------------------

kemram/model.py sums the stages of the sense branch (controller, se_launch
buffer, sense chain, regeneration and output latch) and takes the split at
se from the word-line branch. Each attempt below was run by hand with the
model bench's own command at the corner's header and netlist, and the
transistor access is the bench's cut of read_access on the extracted core.

1. The path deck had the schematic sense amplifier with lumped data-line
   loads. At tt the model gave 2.07 ns against 2.36 ns (12.2% low). Stage by
   stage, se came 0.12 ns early and the regeneration and output took
   0.72 ns against 0.88 ns. The drawn core carries 15 fF of wire on each of
   sa and sab and 8.3 fF on se, which the schematic cell did not have.
2. Every slice of the path deck got the drawn core, as extracted, beside the
   other column, with its column selected. The regeneration then matched,
   but the sense chain still read 1.036 ns against the transistor run's
   1.097 ns from se_launch to se, with the same load on se.
3. The short decks had run with trapezoidal steps of 5 ps, while the
   whole-macro benches use gear with a 0.5 ns largest step. With the benches'
   options the chain reads 1.091 ns. The decks of the model now use them, so
   that the model and the transistor run share the integration error. At tt
   the model gives 2.31 ns against 2.36 ns (1.9% low).

The split at se that the model gave with these attempts ran high at the slow
corners. Section 4.4 gives the cause and the present form.

4.2 Noise of the sense amplifier
--------------------------------

The first .noise deck left the latch free, so the operating point settled at
the latch's balanced point (sa and sab at 0.49 V at tt), where the loop gain
is far above one and the gain from dl to the latch nodes was 0.016. Referred
to the input, that read 20 mV. At the sense instant the latch nodes still
sit at the data-line level. The deck now holds them there and takes the
difference of their currents as the output, which gives 1.4 to 1.6 mV over
the band up to 1/(4 tau) of the regeneration.

4.3 Operating point of the path deck
------------------------------------

The path deck's operating point fails gmin stepping and is then found by
source stepping. ngspice prints a warning that contains "failed", which the
first version of the bench took for an error. Only error lines and aborted
analyses now void a deck.

4.4 Data-line split at se
-------------------------

The model gave 231.7 mV at se at ss_cold against 136.7 mV in the
transistors, and with short_sense_delay it still gave 149.3 mV at ss_cold
and 132.7 mV at sf_cold (transistors 78.8 and 76.2 mV), so model_split passed
on the fault. Each attempt below was run at ss_cold with the model bench on
the extracted core.

1. The split counted the full read current (i_cell_ua, word line at vdd)
   from the moment the far word line crossed vdd/2. A slow word-line ramp on
   one cell at ss_cold gives 0.2 uA at 0.5 vdd, 2.1 uA at 0.6 vdd, 14.0 uA
   at 0.8 vdd and 31.4 uA at vdd, so the access device conducts little until
   the line is well up.
2. The word line was taken as the Elmore exponential from the end of the
   driver's intrinsic delay (tau_WL 54 ps), and the bit line was integrated
   with the current of that ramp at each instant. The effective development
   fell from 0.431 to 0.360 ns and the split to 197.7 mV, still 45% high. A
   probe of the transistor run, with wl15, se and both bit and data lines of
   slice 7 written to a raw file, showed the bit lines 190 mV apart at se
   but the data lines only 137 mV. dlb was 55 mV behind blb through the
   column mux, and the data line that holds 1 fell 16 mV along with its
   partner. The probe also showed the precharge release lifting both bit
   lines about 30 mV above vdd before the word line opens.
3. The cell deck now also ramps bl with dl free and dl with bl free. The two
   lags (135 and 100 ps at ss_cold) are the mux resistance times the
   capacitance on each side, and the data line follows the lumped line with
   the two in series (57 ps). A third copy ramps bl with the partner lines
   floating, and the share that dlb follows (0.10) divides the split by
   1.10. The model gave 153.0 mV, 11.9% high, and 74.8 mV on the fault.

Two slips of the new code were met on the way. The first model run stopped
at the cell deck because the fractions of vdd were cut from the ramp figure
names with a wrong slice, so they are now read from a table of fraction and
name. The data line first followed the midpoint of the lumped line in each
integration step and so came half a step late, which the known answer with
no mux lag caught (0.28086 against 0.28089 V). Each step now takes the line
as straight and is exact for it.

The figures of the model bench with this form at each corner follow
(`signoff sim signoff/kemram.toml model --corner ...` on the extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Split, model
     - Split, transistors
     - Split error
     - Access, model
     - Access, transistors
     - Access error
     - f_max, model
   * - tt
     - 273.1 mV
     - 288.2 mV
     - 5.3%
     - 2.216 ns
     - 2.253 ns
     - 1.6%
     - 225.6 MHz
   * - ss_cold
     - 153.0 mV
     - 136.7 mV
     - 11.9%
     - 3.163 ns
     - 3.193 ns
     - 0.9%
     - 158.1 MHz
   * - ff_hot
     - 380.8 mV
     - 405.7 mV
     - 6.1%
     - 1.820 ns
     - 1.885 ns
     - 3.5%
     - 274.7 MHz
   * - sf_cold
     - 161.0 mV
     - 152.2 mV
     - 5.8%
     - 2.661 ns
     - 2.663 ns
     - 0.1%
     - 187.9 MHz
   * - fs_hot
     - 280.9 mV
     - 286.7 mV
     - 2.0%
     - 2.801 ns
     - 2.885 ns
     - 2.9%
     - 178.5 MHz

With short_sense_delay applied to a copy of the tree, the model gave 145.8,
74.8, 229.2, 66.8 and 157.5 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot
against 162.7, 78.8, 242.6, 76.2 and 169.2 mV in the transistors, so
model_split misses at ss_cold and sf_cold and the fault is caught. Its
access stayed within 1.9% and f_max at ss_cold was 161.7 MHz.

The rest of the error at ss_cold is mostly in the word-line branch. The
model's wle rises 32 ps before the transistors' and its far word line
reaches vdd/2 a further 26 ps early. The driver deck switches wle in 60 ps,
while in the transistor run wle takes about 170 ps from 0 V to vdd. At
ff_hot the share that the floating partner follows is 0.16 against 0.10 to
0.11 elsewhere. It probably also holds the leakage of the hot cells over the
2 ns ramp, which was not separated, and the model is 6.1% low there.

4.5 Split from the cell's drive and the word line's waveform
-----------------------------------------------------------

With the form of section 4.4 the model's split lay below the transistors' at
every corner, by 16.0% at tt and 12.7% at ff_hot (CI run on commit 78dd400).
Each step below was run with the model's short decks at the corner and
compared with the transistor figures of that run.

1. The lumped line was discharged as through a resistor, so the cell current
   fell with the bit line as (vdd - dV) / vdd. The access device stays
   saturated: with the word line at vdd and bl ramped down, the read current
   at tt is 57.1 uA at vdd, 54.8 uA with bl 0.2 vdd down and 49.7 uA at
   0.5 vdd down, against 45.7 and 28.5 uA for a resistor. The cell deck now
   reads that curve in its first copy, and the model takes the cell current
   from it. At tt the split rose from 244.3 to 258.4 mV.
2. The split started at the driver's intrinsic delay, an intercept of 50%
   points, with the Elmore exponential after it. The path deck now prints
   when the selected word line crosses each tenth of vdd under its lumped
   load, and the model uses that waveform, delayed by the wire's Elmore term.
   The cell current is zero below about 0.3 vdd, so the development starts
   where the access device turns on. The deck's line then reached vdd/2 at
   1.160 ns from clk at tt, against 1.126 ns in the transistors.
3. The path deck's done rose 35 ps after the transistors' (from wl_en_c,
   0.573 against 0.538 ns at tt). Its operating point left all 16 decoder
   rows high, so the first evaluation discharged the bank that is not
   addressed as well, while in the macro those rows stay low from one
   evaluation to the next. Rows 0 to 7 now start low. The deck's word line
   then reached vdd/2 at 1.128 ns at tt.

The partner's coupling is now read in the copy that ramps dl, with blb and
dlb floating, and not in a copy of its own (section 4.6). It reads 0.112
against 0.106 at tt, which lowers the split by 0.5%.

The figures of the model bench with this form follow (`signoff sim
signoff/kemram.toml model --corner ...` on commit f0ad444, extracted core;
the split in mV and the access in ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Split, model
     - Split, transistors
     - Split error
     - Access, model
     - Access, transistors
     - Access error
   * - tt
     - 296.2
     - 290.8
     - 1.9%
     - 2.228
     - 2.261
     - 1.5%
   * - ss_cold
     - 136.9
     - 130.9
     - 4.6%
     - 3.186
     - 3.205
     - 0.6%
   * - ff_hot
     - 429.0
     - 400.5
     - 7.1%
     - 1.805
     - 1.884
     - 4.2%
   * - sf_cold
     - 140.7
     - 142.2
     - 1.1%
     - 2.675
     - 2.687
     - 0.4%
   * - fs_hot
     - 301.3
     - 280.8
     - 7.3%
     - 2.800
     - 2.883
     - 2.9%

The row model_split_agreement holds split_error_pct within 15% at every
corner. What is left is in the timing of the two branches. At tt the
model's se comes 20 ps before the transistors' (controller 8 ps, se_launch
buffer 7 ps, chain 6 ps), and at ss_cold the path deck's wle comes 25 ps
before the transistors'. At the hot corners the model runs 7% high.

4.6 Cost of the model bench
---------------------------

The model bench runs at every corner of every model fault. The CPU time of
each deck at tt follows, before (commit dd41de0) and after (commit f0ad444),
from `time` on each ngspice run of the bench. The runs shared the machine
with other work, so a few seconds either way are noise.

.. list-table::
   :header-rows: 1

   * - Deck
     - Before
     - After
   * - cell
     - 19.3 s
     - 10.3 s
   * - driver
     - 0.2 s
     - 0.2 s
   * - path
     - 26.6 s
     - 25.9 s
   * - noise
     - 0.2 s
     - 0.2 s
   * - access
     - 161.5 s
     - 119.0 s
   * - total
     - 207.8 s
     - 155.6 s

The cell deck had one slice for the load, one for the lag of bl behind dl,
one for the coupling and one for the precharge load. The copy that ramps dl
now also floats blb and dlb and gives the coupling, and the precharge load
is the charge that pre_n takes over the two other slices as the precharge
lets go. The model integrates the cell current once, and the development
time comes from the same loop.

ngspice's own account of the transistor cut at tt (``rusage all``) gave
147.6 s of analysis, of which 74.8 s were the transient and the rest the
operating point: 300 Newton iterations that always failed before dynamic
gmin stepping converged. The cut now sets noopiter, which goes to gmin
stepping at once, and stops at 95 ns, in the clock-high half of the last
read. Its figures are unchanged at every corner (t_access 2.26096 ns and a
split of 290.793 mV at tt before and after). The cut also sets
``rshunt=1e12`` (1 pS from every node to ground), without which its
operating point failed under the last-pair slip at ss_cold (section 4.7).
At ss_cold without the slip it left t_access at 3.205418 ns and the split
at 130.944 mV, while the first read, which sets neither, moved from 2.907 to
2.896 ns. At tt (commit 9d0a993) it gave 2.260958 ns and 290.792 mV, and the
cut took 127.5 s, the whole bench 170 s of CPU against 211 s before. Two other changes were tried and dropped. A print step of 0.5 ns in place of 0.05 ns made the run slower
(245 s, stopped). Dropping the last idle cycle also removed the pin changes
1 ns into the second read, and with them the break points that set its time
steps, so t_read1 moved from 2.2610 to 2.2667 ns and its split from 295.0 to
300.5 mV, with no gain in time.

4.7 Last sense-delay pair at minimum length
-------------------------------------------

The review of the drawn core (finding 14) asked for a second model fault
with only the last pair of the sense-delay chain (XMC15P/N, XMC16P/N) at
0.13 um. It is planted as short_sense_delay_last_pair, because the
transistors miss the limit of bitline_differential under it at ss_cold.
With the patch applied to a copy of commit f0ad444, read_access at ss_cold
failed its operating point (dynamic gmin, true gmin and source stepping,
with a singular matrix at ra1_n), and so did the model bench's cut of it.
With ``rshunt=1e12`` added to the copy's read_access deck, dynamic gmin
stepping converged and read_access gave 83.0 mV (reads of 1 and 0 at 92.3
and 83.0 mV) and 3.130 ns, so bitline_differential misses. At sf_cold
read_access gave 91.7 mV (92.5 and 91.7 mV) and 2.619 ns with the deck as it
is. The model bench's cut now carries rshunt=1e12 as well (section 4.6).

The table gives each figure under the slip and under the planted fault
short_sense_delay (last two pairs at 0.13 um), from the model bench on
copies of commit f0ad444 with each patch applied (signoff sim, model, at
each corner). The transistor figures are those of the bench's cut of
read_access. The row at ss_cold under the slip is from commit 9d0a993, whose
cut carries rshunt=1e12. Splits are in mV and access times in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Split, model
     - Split, transistors
     - Access, model
     - Access, transistors
   * - tt
     - design
     - 296.2
     - 290.8
     - 2.228
     - 2.261
   * - tt
     - last pair
     - 198.7
     - 214.9
     - 2.145
     - 2.183
   * - tt
     - last two pairs
     - 142.4
     - 170.1
     - 2.102
     - 2.140
   * - ss_cold
     - design
     - 136.9
     - 130.9
     - 3.186
     - 3.205
   * - ss_cold
     - last pair
     - 81.5
     - 86.7
     - 3.138
     - 3.141
   * - ss_cold
     - last two pairs
     - 58.4
     - 65.7
     - 3.134
     - 3.113
   * - ff_hot
     - design
     - 429.0
     - 400.5
     - 1.805
     - 1.884
   * - ff_hot
     - last pair
     - 304.2
     - 300.6
     - 1.746
     - 1.804
   * - ff_hot
     - last two pairs
     - 238.5
     - 236.7
     - 1.722
     - 1.762
   * - sf_cold
     - design
     - 140.7
     - 142.2
     - 2.675
     - 2.687
   * - sf_cold
     - last pair
     - 81.6
     - 90.0
     - 2.626
     - 2.620
   * - sf_cold
     - last two pairs
     - 49.2
     - 55.0
     - 2.626
     - 2.607
   * - fs_hot
     - design
     - 301.3
     - 280.8
     - 2.800
     - 2.883
   * - fs_hot
     - last pair
     - 203.0
     - 201.3
     - 2.711
     - 2.766
   * - fs_hot
     - last two pairs
     - 152.4
     - 159.3
     - 2.686
     - 2.705

The transistor split under the slip depends on the deck by several
millivolts. At ss_cold the bench's cut gave 86.7 mV against 83.0 mV in
read_access, and at sf_cold 90.0 mV against 91.7 mV. The two decks hold the
same reads but change their pins at other times, and those break points set
the time steps of the second read. The model gives 81.5 and 81.6 mV under
the slip at ss_cold and sf_cold, so model_split misses at both (signoff sim,
model at ss_cold, on a copy of commit 9d0a993 with the patch applied).

Under short_sense_delay the model gives 58.4 and 49.2 mV at ss_cold and
sf_cold, so model_split still catches it. At tt the model's split under that
fault is 16.3% below the transistors', outside the 15% of
model_split_agreement, and 7.5% below under the last-pair slip. Both
figures follow the patch, so that row is no catch for either fault.

5. Controller flow
==================

5.1 Power grid of a small block
-------------------------------

With the default core utilisation the core was too narrow for the stock
grid's TopMetal1 straps, and pdngen stopped with PDN-0185. The utilisation is
20%, which gives a die of about 95 by 95 um for 91 cells.

5.2 Port budgets and the clock tree
-----------------------------------

The flow clears SDC_FILE before the clock tree is built, so the script after
the tree reads the SDC under a name of its own (KEMRAM_SDC). The input and
output delays count from the mean clock arrival at the latches, which exists
only once the tree is built, so timing repair runs after it
(SKIP_CTS_REPAIR_TIMING with a repair in POST_CTS_TCL).

5.3 Clock as data
-----------------

The worst hold path runs from clk through the clock gate of pre_n to the
output, so the clock is the data. report_checks then folds the clock network
into one row and shows no cell arc, so the report that reads the applied
derate expands the clock path.

5.4 Clock gating of the input latches
-------------------------------------

Synthesis makes the enable of the address, data and we latches from one
sg13g2_a21oi_1 with clk on B1 and an inverter on cs, and maps the latches to
sg13g2_dlhq_1. OpenSTA infers a clock-gating check on that gate, with setup of
cs and rst_n against the falling clk edge. Its hold check on the same gate
pairs the launch of one cycle with the rising edge of the cycle before, so its
reported slack is one period high (10.26 ns at the fast corner). Taken against
the rising edge of the launch, the report's own arrivals give 0.26 ns at the
fast corner and 0.56 ns at the slow one. The worst slack of the run (0.118 ns,
hold of cs at its own latch) is below both, so controller_slack is not
affected and the constraints are unchanged.

6. Test patterns
================

6.1 Stuck row rail
------------------

The fix for the design review's finding 6 was meant to make a stuck row rail
miss in macro_rw or rw_power. A reading of both patterns (no run) shows that
it does not for a rail stuck low in row bits 1 to 3. Such a rail opens rows
r and r+2^k together at the lower address. Cause: the physical checkerboard
of macro_rw depends on the row's parity only, so the two rows hold equal
data; and rw_power reads each word right after the next write, before the
alias row is written over. Fix: the row path became one generated
subcircuit, and the bench row_path checks that each of the 16 row addresses
opens exactly its own word line (project row row_select). The fault
stuck_row_rail is planted against it and gave 0 of 16 at every corner in CI
run J.
