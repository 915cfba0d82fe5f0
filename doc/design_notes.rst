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

1.9 Reset pulse in the clock-high half
--------------------------------------

A short reset pulse inside the clock-high half re-armed the strobes when rst_n
rose, because each clock gate's latch still held its enable. The strobes are
now gated by the synchronised reset (ready) as well as by rst_n.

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
