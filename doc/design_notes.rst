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

1.10 Isolated sense amplifier, gated write enable, word line closed at se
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

1.11 Decoder in two banks, and smaller precharge devices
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
operating point of row_path failed at ss_cold. The bench ramps its supplies
from 0 V in 0.2 ns and places the first clock edge at 2 ns, after done has
settled from power-up.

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

The model's split at se is larger than the transistor's at the slow corners,
because it counts the full read current from the moment the far word line
crosses vdd/2, while at ss the access device conducts little until the line
is well above its threshold.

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
alias row is written over. Fix, not built: a check that one word line opens
for each of the 16 row addresses, which the fault would then be planted
against. Until then fault_stuck_row_rail stays in signoff/pending.
