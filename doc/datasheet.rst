=================
kemram datasheet
=================

Sign-off state: signed off. ``signoff run --release`` on commit 5e0da9f
printed ``SIGNOFF PASS column_core`` (DRC, LVS and extraction of the drawn
core and of two abutted slices, its read at three corners) and ``SIGNOFF
PASS kemram`` (26 of 26 rows of the specification and the project at their
corners, 6 of 6 planted faults caught), with nothing pending. CI run J on the
same commit, and CI run K on commit 6fd8cf3, whose code changes leave every
deck unchanged, printed the same verdicts and figures (README, section 4).

1. Description
==============

kemram is a synchronous single-port static RAM of 32 words by 8 bits on IHP
SG13G2, built from sg13_lv devices on one core rail. A cycle starts at the
rising clock edge. The clock-high half is the access phase and the clock-low
half restores the bit lines, the data lines and the decoder. Read data appear
on dout within the access phase and are held until the next read, so writes and
idle cycles never move dout.

The array has 16 rows and 16 columns. Bit b occupies columns 2b and 2b+1, which
share one sense amplifier and one write driver through a 2:1 column mux.
addr[4:1] selects the row and addr[0] the column of each pair. The cycle
controller is standard-cell logic (section 9). Everything else is transistors:
the row decoder with its replica row, the word-line enable and drivers, the
sense-delay chain, the columns, the decoupled-latch current-controlled sense
amplifiers and the output latches.

::

  clk rst_n cs we addr din
    |
  kemram_ctrl (latches and clock gates, sg13g2_stdcell)
    |  pre_n, wl_en, we_en, se_launch; row, col, wdata
  ctrl_buffer, ctrl_hold
    |                 |                         |
  row_decoder --> wordline_enable --> 16 wordline_driver --> wl0..wl15
  (two banks)  done  ^ se_early_n                               |
    |                |                                          v
  se_launch --> sense_delay --> se, iso --> 8 slices: two columns, mux, precharge,
  done, we_en --> write_enable --> wr_en -->  sense_amp, write_driver, output_latch --> dout

The macro has no feedback amplifier and no self-biased block. Every analog
block is switched by the cycle and has no bias point of its own, so no
stability or start-up figure applies.

2. Pins
=======

The macro has the pins below. Inputs are sampled at the rising edge of clk.
The load of an input is the routed controller's wire from the pin to the
cells that it drives, with their input capacitance, the larger of the slow and
fast Liberty corners; for a bus it is that of its largest bit
(controller_flow on commit 762ef76, OpenROAD's report_net on the final
design). dout is specified into 20 fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Load
   * - clk
     - input
     - clock, 100 MHz, 50% duty cycle
     - 11.4 fF
   * - rst_n
     - input
     - asynchronous reset, active low, released at a rising edge
     - 6.5 fF
   * - cs
     - input
     - cycle enable; low gives an idle cycle and holds addr, din and we out
       of the macro
     - 8.1 fF
   * - we
     - input
     - 1 writes din, 0 reads
     - 3.1 fF
   * - addr[4:0]
     - input
     - word address
     - 5.9 fF
   * - din[7:0]
     - input
     - write data
     - 5.5 fF
   * - dout[7:0]
     - output
     - read data, held until the next read
     - drives 20 fF
   * - vdd, vss
     - supply
     - core rail, 1.08 to 1.32 V
     -

3. Operating conditions
=======================

The macro is specified over the conditions below. The five corners of the
sign-off combine them as in the locked limits of the specification.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 °C
     - 27 °C
     - 125 °C
   * - Clock frequency
     -
     - 100 MHz
     - 100 MHz

Standby is specified with clk stopped low, cs low and every other input
static. The address, data and we latches open only while cs is high, so a
bus that toggles the other pins of an idle macro moves nothing inside it: the
project row standby_toggle_current holds the idle current with addr0 and din0
toggling at 10 MHz to the 4 uA of standby at ff_hot (section 5). The
controller is simulated as logic, so its own latches are not counted.

4. Cycle and timing
===================

4.1 Cycle
---------

At the rising edge the controller's clock gates raise pre_n, wl_en and either
we_en or se_launch. The decoder bank of the addressed row evaluates once its
delayed foot turns on, and its replica row raises done when every unselected
row of the bank has fallen. The word-line enable then opens the selected word
line. In a read the sense enable fires a designed delay after se_launch, iso
rises with it and isolates each sense amplifier's latch from its data lines,
the word line starts to close from the end of the sense-delay chain, and the
output latch takes the sense amplifier's decision. In a write iso rises with
we_en, so the latch stays off the data lines, and wr_en, which is we_en AND
done, lets the driver pull one data line of each bit to 0 while the word line
is open for the whole access phase. At the falling edge every strobe falls, the word line closes,
and only then do the decoder precharge and the held column and data inputs
move. A write cut short by reset leaves only the word being written undefined.

The addr, din and we latches are open while clk is low and cs is high, or
while rst_n is low, and the cs latch whenever clk is low. A deselected cycle
therefore leaves the row, column and data of the last selected cycle in the
array, whatever the bus does.

4.2 Clock to dout
-----------------

The table gives the clock-to-dout time of a read of the far column (bit 7 of
word 31, the worse of reading 1 and 0) at each corner of the sign-off. The
time runs from clk, as a kit sg13g2_buf_2 drives it from a 0.1 ns ramp, to
dout at vdd/2 into 20 fF, 5 fF of wire and the input of a kit sg13g2_buf_2
(2.4 to 2.8 fF, about 28 fF in all). The transistor figure is the whole macro with the extracted core in every slice,
its wiring on the corner's capacitance factor, and the controller
co-simulated with the kit cells' delays at the slow Liberty corner. The model
figure is kemram/model.py with parameters from short decks at the same corner
(section 6.2). Both come from the model bench in CI run J of the README
(commit 5e0da9f), whose transistor run is the cut of read_access that holds
its two reads; they agree with read_access of the same run to 8 ps.

The transistor splits at se come from runs with gear integration, trtol 7
and a 0.5 ns largest time step. That step places se later than a finer
solution does, so the split is read late and overstates the split at se. No
run with a finer step is recorded, so the size of the overstatement is not
given here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, extracted core
     - Model
     - Difference
     - Split at se, transistors
     - Split at se, model
   * - tt (1.20 V, 27 °C)
     - 2.261 ns
     - 2.228 ns
     - 1.5%
     - 290.7 mV
     - 296.2 mV
   * - ss_cold (1.08 V, -40 °C)
     - 3.205 ns
     - 3.186 ns
     - 0.6%
     - 131.0 mV
     - 136.9 mV
   * - ff_hot (1.32 V, 125 °C)
     - 1.890 ns
     - 1.805 ns
     - 4.5%
     - 400.2 mV
     - 429.0 mV
   * - sf_cold (1.08 V, -40 °C)
     - 2.687 ns
     - 2.675 ns
     - 0.4%
     - 142.2 mV
     - 140.7 mV
   * - fs_hot (1.08 V, 125 °C)
     - 2.883 ns
     - 2.800 ns
     - 2.9%
     - 280.8 mV
     - 301.3 mV

The fastest dout sets the hold of the register that captures it. At ff_hot,
with the controller's output delays of the fast Liberty corner (sg13g2_lgcp_1
CLK to GCLK, 0.121 ns rising, in place of the slow 0.256 ns), reads that move
all eight dout bits gave 1.547 ns for the fastest bit and 1.758 ns for the
slowest over four reads (the sweep clock_to_dout of ``make characterise``,
run on its own on commit 29b624a, extracted core, the same clock drive and
dout load). At ff_hot into 20 fF, dout holds its old value for at least
1.5 ns after the rising edge. The sweep ran at ff_hot only. At fast
transistors, 1.32 V and -40 °C, the fastest corner of the operating range,
dout changes sooner than 1.5 ns after the edge, and a load lighter than 20 fF
makes it change sooner still. No hold figure is given for those conditions.

Over the whole operating range the slowest read found is 3.48 ns at ss,
1.08 V and 125 °C (README, section 2.5). The plot gives the read access at
every sign-off and crossing corner against temperature. Filled markers are CI
run H on commit e05ef5d, and open markers are the crossing runs on the same
commit.

.. image:: access_corners.png
   :width: 700px

4.3 Setup and hold
------------------

The address, data and we inputs pass latches that are open while clk is low
and cs is high, and close at the rising edge, so they are timed against that
edge. cs gates the clock of these latches and must be steady while clk is
low: its setup is timed against the falling edge and its hold against the
rising edge. A bus that holds cs low therefore leaves the address and data in
the array unchanged, whatever the other pins do.

The window that the macro guarantees comes from OpenSTA in the controller's
flow (section 9) at the slow and fast Liberty corners with a 5% derate, as
the required arrival at the pins (controller_flow on commit 762ef76). OpenSTA
times a latch input against its opening edge when no time is borrowed, so the
setup of addr, din and we is that of data that reach the latch before it
opens, half a period before the rising edge. Data may arrive later by
borrowing, which the table does not claim.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Worst corner
     - Source
   * - addr, din, we setup to clk rising
     - 5.37 ns
     - slow
     - controller_flow, OpenSTA
   * - addr, din, we hold after clk rising
     - 0.01 ns
     - fast
     - controller_flow, OpenSTA
   * - cs setup to clk falling
     - 0.18 ns
     - fast
     - controller_flow, OpenSTA
   * - cs hold after clk rising
     - 0.50 ns
     - slow
     - controller_flow, OpenSTA

How late the transistors let an input arrive was found on the whole macro
with the extracted core and the co-simulated controller, by a bisection of
each input's arrival at ss_cold and ff_hot to 62.5 ps (``make characterise``,
sweep setup_hold on commit bcdd8fb). In each test one group of pins takes its
value late (setup) or its next value early (hold), and reads that follow
must return every byte written or stored. The co-simulated latches close
exactly at the rising edge and carry the slow Liberty delays of the gated
latch at every corner, so the figures are those of the analog macro behind
the latches. The input buffers, the hold-repair delay cells and the latch's
own setup and hold, which OpenSTA times, come on top. The bits of a bus
change 0.15 ns apart (d_cosim loses one of two input events in one analog
step), bit 0 last for setup and first for hold, so the bus figures are those
of addr0 and din0. The table gives the least passing offset and, in brackets,
the largest failing one, both in ns before the edge for setup and after it
for hold, as the verdicts in the run's log give them. That run printed the
bisection's own bound, 0.10 ns for addr at ff_hot, although a later step,
run for cs, passed addr at 0.069 ns; the search now narrows on every
verdict.

.. list-table::
   :header-rows: 1

   * - Test
     - Setup at ss_cold
     - Setup at ff_hot
     - Hold at ss_cold
     - Hold at ff_hot
   * - addr (a write of word 22 after a read of word 9, all five bits)
     - 0.350 ns (0.288)
     - 0.069 ns (0.038)
     - 0 ns (-0.050)
     - 0 ns (-0.050)
   * - din (all eight bits of a write)
     - 0.038 ns (-0.025)
     - 0.006 ns (-0.025)
     - 0 ns (-0.050)
     - 0 ns (-0.050)
   * - we rising (read to write)
     - 0.038 ns (-0.025)
     - 0.006 ns (-0.025)
     - 0 ns (-0.050)
     - 0 ns (-0.050)
   * - we falling (write to read)
     - 0.038 ns (-0.025)
     - 0.006 ns (-0.025)
     - 0 ns (-0.050)
     - 0 ns (-0.050)
   * - cs rising (idle to write)
     - 0.038 ns (-0.025)
     - 0.225 ns (0.194)
     -
     -
   * - cs falling (write to idle)
     - 0.038 ns (-0.025)
     - 0.006 ns (-0.025)
     - 0 ns (-0.050)
     - 0 ns (-0.050)

Every test failed at its earliest bound (0.4 ns after the edge for setup,
0.6 ns before it for hold) and passed at its latest (1.6 ns before, 1.0 ns
after), and each figure took seven or eight runs, kept with their verdicts in
the sweep's run folders. The analog macro behind the latches needs at most
0.35 ns of setup (addr at ss_cold, 0.23 ns for cs rising at ff_hot) and no
hold, far inside the OpenSTA window.

4.4 Clock high and low
----------------------

The clock-high time must hold the read access (section 4.2), and the
clock-low time the restore after a write, when one bit line and one data line
of each slice start from 0 V. The model gives the restore as the controller's
falling delay, the pre_n buffer and the precharge of the data-line load,
first at the precharge's full current and then as an RC, to within 10 mV of
vdd. Only 5 ns halves (100 MHz) are simulated on transistors. The least times
below are model figures from the model bench of CI run J.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least clock high (access)
     - Least clock low (restore)
     - f_max at 50% duty
   * - tt
     - 2.23 ns
     - 0.81 ns
     - 224 MHz
   * - ss_cold
     - 3.19 ns
     - 1.03 ns
     - 157 MHz
   * - ff_hot
     - 1.81 ns
     - 0.69 ns
     - 277 MHz
   * - sf_cold
     - 2.68 ns
     - 0.83 ns
     - 187 MHz
   * - fs_hot
     - 2.80 ns
     - 0.98 ns
     - 179 MHz

4.5 Reset and dout
------------------

rst_n forces every strobe low at once and is released at a rising edge,
after which the controller starts cycles at the third rising edge seen with
rst_n high. No word line opens while rst_n is low. dout is not reset: the
output latches change only while se is high, so dout keeps the last read
data through a reset and through writes and idle cycles. After power-up dout
is undefined until the first read. A read cut by reset just after se rises
can leave dout between the rails or at either value, and the next read
defines it again.

5. Electrical characteristics
=============================

The table gives every row of the specification with its limit, the worst
figure over the corners at which the row is judged, that corner and the
source of the figure. Every figure comes from CI run J, the whole of CI on a
clean clone of commit 5e0da9f (README, section 4), which also ran the model
bench and the controller flow, and the release run of the same commit gave
the same rows. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - function_typical
     - at least 512 bits
     - 512
     - tt
     - extracted core
   * - function_corners
     - at least 512 bits
     - 512
     - every corner
     - extracted core
   * - read_access
     - at most 4.5 ns
     - 3.21 ns
     - ss_cold
     - extracted core
   * - bitline_differential
     - at least 90 mV
     - 128.8 mV (late se, section 4.2)
     - ss_cold
     - extracted core
   * - sense_offset_sigma
     - at most 10 mV
     - 4.60 mV (40 samples, both bit lines discharged, section 8)
     - tt
     - schematic under mismatch
   * - read_snm_mean_slow (mean minus 4 sigma)
     - at least 50 mV
     - 174 mV
     - ss, 1.08 V, 125 °C
     - schematic under mismatch
   * - read_snm_sigma_slow (stretch)
     - as locked
     - 8.8 mV
     - ss, 1.08 V, 125 °C
     - schematic under mismatch
   * - read_snm_mean_fast (mean minus 4 sigma)
     - at least 50 mV
     - 107 mV
     - ff, 1.08 V, 125 °C
     - schematic under mismatch
   * - read_snm_sigma_fast (stretch)
     - as locked
     - 8.7 mV
     - ff, 1.08 V, 125 °C
     - schematic under mismatch
   * - standby_current
     - at most 4 uA
     - 3.54 uA
     - ff_hot
     - extracted core
   * - supply_power
     - at most 250 uW
     - 236.9 uW
     - tt
     - extracted core
   * - retention_supply (stretch)
     - at most 600 mV
     - 120 mV
     - tt, 125 °C
     - schematic under mismatch
   * - model_access_agreement
     - at most 15%
     - 4.5%
     - ff_hot
     - model against extracted core
   * - model_150mhz (stretch)
     - at least 150 MHz
     - 157.0 MHz
     - ss_cold
     - model
   * - controller_bench
     - 0 failures
     - 0
     - none (logic)
     - Icarus
   * - controller_reset
     - 0 unknown outputs
     - 0
     - none (logic)
     - Icarus
   * - controller_route
     - 0 violations
     - 0
     - slow and fast
     - OpenROAD
   * - controller_slack
     - at least 0 ns
     - 0.118 ns (hold from cs to its latch)
     - fast
     - OpenROAD with OpenSTA
   * - controller_period
     - at most 10 ns
     - 10 ns
     - slow and fast
     - OpenROAD
   * - controller_derate
     - at least 5%
     - 5%
     - slow and fast
     - OpenROAD with OpenSTA

The project adds the rows below, which guard parts of the design that the
specification does not name. The same run gave them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - standby_toggle_current
     - at most 4 uA
     - 3.54 uA (addr0 and din0 toggling at 10 MHz)
     - ff_hot
     - extracted core
   * - row_select
     - at least 16 addresses
     - 16
     - every corner
     - schematic row path
   * - model_split
     - at least 90 mV
     - 136.9 mV
     - ss_cold
     - model
   * - model_split_agreement
     - at most 15%
     - 7.3%
     - fs_hot
     - model against extracted core
   * - rw_power_bits
     - at least 256 bits
     - 256
     - tt
     - extracted core
   * - unselected_wordline
     - at most 10% of vdd
     - 0.79%
     - ff_hot
     - extracted core
   * - half_selected_bitline
     - at most 100 mV
     - 0.60 mV
     - tt
     - extracted core
   * - reset_neighbour
     - at least 8 bits
     - 8
     - every corner
     - extracted core

6. Read margin
==============

6.1 Split against offset and noise
----------------------------------

The sense amplifier decides on the data-line split at se against its offset
and noise. The offset in the model is the root-sum-square of the threshold
sigma of its three matched pairs (input pair, latch NMOS and latch PMOS, each
1 um² per device), from the kit's mismatch coefficients: 8.40 mV. It takes
every pair at full weight, so it is about twice the 4.40 mV that 300
mismatch samples gave (section 8). The noise is an estimate from .noise at
the sense instant and is not a transient noise figure: 0.9 to 1.8 mV over the
corners in run J. With the model's own split, the margin is at least 16.2
sigma and the base-10 logarithm of the read failure probability at most -59,
at ss_cold. The split of the transistors at the same corner (128.8 mV, read
at the late se of section 4.2) gives 15.3 sigma, so that margin is overstated
as well. Such a probability is far below any useful bound and gates nothing.

6.2 Model
---------

kemram/model.py sums the stages of the sense branch and takes the split at
se from the word-line branch, as below. Every parameter comes from a short
deck at the corner (benches/model) on the netlist that signoff writes for it,
with the drawn core as extracted, and the line capacitances of the core from
that extraction.

- The sense instant is the controller's delay (its bridges and the clock
  gate's slow Liberty delay), the se_launch buffer and the sense-delay chain.
- The access adds the sense amplifier's regeneration, a time constant times
  the logarithm of the swing ratio, measured at two splits on the drawn core,
  and the output latch and driver into 20 fF.
- The word line opens after the controller, the buffer, the decoder and its
  replica and the word-line enable, plus the Elmore delay of the driver and
  the line (thesis on a high-speed 2-kb SRAM, chapter 4, equations 3 and 4).
- The split is the cell's read current, read against the word-line voltage
  and against the bit line's fall, integrated along the selected word line's
  waveform from the moment the access device turns on, into the bit line
  (equations 5 and 6), followed by the data line's lag through the mux and
  less the share of the fall that the other data line follows.

In CI run J (README, section 2.6) the model's split agrees with the
transistors' within 7.3% at every corner (1.9% at tt, 4.5% at ss_cold), and
its access within 4.5%. The transistors' split is read at the late se of
section 4.2, so the split agreement holds against that figure. The project
rows model_split_agreement and model_access_agreement hold both within 15%,
and model_split holds the predicted split to the 90 mV of the specification,
which catches a sense delay shortened by one pair of its chain (81.5 mV at
ss_cold).

7. Energy and power
===================

7.1 Energy of a cycle
---------------------

The table gives the energy that the analog macro draws from vdd in one cycle
of each kind, on the whole macro with the extracted core in every slice and
the co-simulated controller, whose own energy is not counted (cycle_energy,
``make characterise`` on commit bcdd8fb). A write flips all eight bits of its
word, and each read moves all eight dout bits into their loads, so both are
the costliest data. The idle cycles run the clock with cs low, first with
static pins and then with addr and din toggling between words 31 and 0 and
bytes 0xFF and 0x00 in every cycle. The idle figures are the leakage of a
cycle and the rounding of the integral, and no bus activity reaches the
macro. rw_power's pattern, whose writes and reads move fewer bits, averages
2.35 pJ a cycle at tt (section 5).

.. list-table::
   :header-rows: 1

   * - Cycle
     - tt (1.20 V, 27 °C)
     - ss_cold (1.08 V, -40 °C)
     - ff_hot (1.32 V, 125 °C)
   * - read
     - 2.83 pJ
     - 2.04 pJ
     - 3.78 pJ
   * - write
     - 2.43 pJ
     - 1.93 pJ
     - 2.96 pJ
   * - idle, clock running, pins static
     - 1.9 fJ
     - 1.1 fJ
     - 47.0 fJ
   * - idle, clock running, addr and din toggling
     - 0.7 fJ
     - 0.3 fJ
     - 45.9 fJ

Standby with the clock stopped is 0.022 uA at tt and 0.0014 uA at ss_cold
(standby, ``make characterise`` on commit bcdd8fb), beside the figure at
ff_hot of section 5, all on the extracted core.

7.2 Power by block group
------------------------

The energy a cycle of each block group in rw_power's pattern (writes and reads
alternating at 100 MHz, tt) is given below. It was measured on the schematic
with each group on a supply port of its own (energy_split, commit d6fa6a3),
with estimated wires in the core, at a total of 236.6 uW. It was not run
again on the core at the slice pitch with the isolated sense amplifier, the
gated write enable and the decoder banks, which bring the extracted macro to
the 235.3 uW of section 5, so the table describes that earlier circuit
only.

.. list-table::
   :header-rows: 1

   * - Group
     - Energy a cycle
     - Share
   * - columns (cells, bit-line precharge and equalize, mux)
     - 0.452 pJ
     - 19.1%
   * - decoder
     - 0.430 pJ
     - 18.2%
   * - data-line precharge
     - 0.295 pJ
     - 12.5%
   * - strobe buffers
     - 0.245 pJ
     - 10.3%
   * - sense amplifiers
     - 0.229 pJ
     - 9.7%
   * - word-line enable and hold
     - 0.218 pJ
     - 9.2%
   * - output latches with the dout loads
     - 0.213 pJ
     - 9.0%
   * - sense delay
     - 0.097 pJ
     - 4.1%
   * - column and data holds
     - 0.089 pJ
     - 3.8%
   * - word-line drivers
     - 0.081 pJ
     - 3.4%
   * - row-rail buffers
     - 0.018 pJ
     - 0.8%
   * - total
     - 2.366 pJ
     - 100%

8. Statistics
=============

The sense amplifier's input offset was found by bisection on the schematic of
the sense path under mismatch, 300 samples at tt and 40 samples each at
ss_cold and ff_hot (`make offset`, commit 1925530). The sigma is 4.40 mV at
tt, 3.46 mV at ss_cold and 4.17 mV at ff_hot, against the limit of 10 mV.
The bench sinks 20 uA from both bit lines with the split on top, so both data
lines have fallen when se fires. A read discharges one line and leaves the
other near vdd, which puts the input pair at another operating point and is
expected to give a larger sigma. No bench of the project measures the offset
in that condition.

.. image:: offset_histogram.png
   :width: 600px

Read SNM with 300 samples at 1.08 V and 125 °C on the schematic bitcell
(`make snm`, commit dca4754): ss mean 206.9 mV and sigma 11.0 mV (mean minus
4 sigma 162.7 mV), ff mean 139.5 mV and sigma 10.9 mV (95.9 mV). The plot shows
the butterfly of the first sample at ss, 1.08 V and 125 °C in CI run D.

.. image:: read_butterfly.png
   :width: 420px

The column read below, from CI run D, shows one column of the schematic
reading 0 and 1 through the sense amplifier at tt.

.. image:: column_read.png
   :width: 700px

9. Drawn core and controller
============================

The core of one slice (column 15 with its precharge, mux pair, data-line
precharge, write driver and sense amplifier) is drawn under the kit's ordinary
logic rules with gdstk, and tiles the array at the slice pitch. The sense and
write block lies in one tier under both columns of the slice, the partner
column is the same column cell mirrored, and vdd shields on the column edges
keep each bit line from its neighbour's. The input pair and both latch pairs
of the sense amplifier are common-centroid with dummies. The table gives its
sign-off in run H (README, section 2.2), which also judged two abutted slices;
runs I and J and the release run of commit 5e0da9f gave the same DRC and LVS
verdicts.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - DRC, kit KLayout deck, core and two slices
     - 0 errors
   * - LVS, Magic and netgen, core and two slices
     - match
   * - bounding box of the core
     - 419.4 um² (5.64 by 74.37 um)
   * - slice pitch, area of a slice
     - 5.44 um, 419.4 um²
   * - sense and write block
     - 5.44 by 26.13 um
   * - wire on each data line, bit line (in the row), sa and sab
     - 7.55 and 7.81, 19.7 and 19.1, 8.72 and 8.83 fF
   * - switching wire of the sense block
     - 22.9 fF, budget 40 fF
   * - coupling between neighbouring bit lines
     - 1.08 fF
   * - worst distance to a substrate tie (LU.b)
     - 9.85 um, limit 20 um

.. image:: column_core.png
   :width: 120px

The controller is synthesised and laid out by the kit's stock OpenROAD flow
(flow/run.sh) with sg13g2_stdcell at a 10 ns clock, timed at the slow and
fast Liberty corners with a 5% derate. Synthesis gives the addr, din and we
latches sg13g2_dlhq_1 behind one sg13g2_a21oi_1 of clk, cs and rst_n, the cs
latch sg13g2_dllrq_1 and the strobes sg13g2_lgcp_1, and the hold repair adds
16 delay cells. It has 111 cells and 1,538.6 um² of cell area, with a die of
about 95 by 95 um that the stock power grid sets (controller_flow on commit
762ef76, 0.88 minutes). Routing ends with no violation, and the worst slack is
0.118 ns, a hold check at the fast corner from cs to its own latch.

9.1 Area
--------

Only the slices are drawn. The table gives the drawn area and an estimate of
the undrawn periphery, labelled as such. The estimate gives each periphery
device the area per device of the drawn sense and write block (142.2 um² for
20 devices with their dummies, 7.1 um²), which holds matched devices and
dummies and so overstates a logic row. The periphery counts the row path
(decoder, 16 word-line drivers, word-line enable, row-rail buffers, 338
devices), the sense delay and write enable (50), the strobe buffers (16), the
column and data holds (144) and the eight output latches (112).

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - eight slices (array, precharge, mux, sense amplifiers, write drivers)
     - 3,355 um²
     - drawn, four times the two-slice cell
   * - periphery, 660 devices
     - about 4,700 um²
     - estimate
   * - analog macro
     - about 8,050 um² (0.008 mm²)
     - drawn slices and estimate
   * - controller, cell area
     - 1,539 um²
     - OpenROAD, controller_flow

10. Changes from the published block
====================================

kemram carries the 1-kb block of the high-speed 2-kb SRAM thesis (chapter 2
and chapter 6, section 6.3) to this process. The table lists each change and
its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Published block
     - kemram
     - Reason
   * - Array
     - 32 by 32 cells, 4:1 column mux
     - 16 by 16 cells, 2:1 column mux
     - 256 bits serve the sequencer
   * - Devices and rail
     - 90 nm, 1.0 V
     - sg13_lv, one threshold, 1.08 to 1.32 V
     - the kit's core devices and rail
   * - Cell sizes
     - cell ratio 1.5 to 2, minimum lengths
     - cell ratio 1.75, pull-ups 0.4/0.5 um
     - leakage at 125 °C and read SNM at ff; longer NMOS leak more in sg13_lv
   * - Sense amplifier input pair
     - sized for delay and power (thesis, section 5.3)
     - 2/0.5 um per device, latch devices of 1 um²
     - 10 mV offset sigma without trim, with half the gate charge kicked into the data lines of a 2 um² pair
   * - Sense amplifier tail
     - on the sense enable (thesis, figure 5.2)
     - on a copy of the sense enable delayed by two inverters
     - the tail no longer conducts while the decoupling devices are on
   * - Decoder
     - dynamic NOR
     - footed dynamic NOR with a delayed foot and a replica row, precharge gated by the word-line enable
     - no word line opens while the row rails settle or the decoder precharges
   * - Input registers
     - an address latch and a timing control block
     - latches transparent while clk is low and cs is high, with col and wdata held again until every word line has closed
     - strobes never lead the address and data, a new column never reaches an open word line, and an idle bus moves nothing in the macro
   * - Sense amplifier isolation
     - decoupling devices on the sense enable
     - decoupling devices on iso, which is the sense enable OR we_en
     - the latch nodes no longer follow a written data line, and the output latch draws no crowbar current in writes
   * - Write enable
     - write drivers enabled per column
     - one wr_en, we_en AND the decoder's done, for all eight two-device write stacks
     - done and we_en no longer run into the slices
   * - Decoder banks
     - one dynamic NOR decoder
     - two banks by address bit 3, each with its own foot and replica, only the addressed bank precharged
     - 7 rows discharge in a cycle, not 15
   * - Bit-line shields
     - not described
     - a vdd track on every column edge
     - a half-selected neighbour's falling bit line no longer couples into the selected high line

11. Open items
==============

No item is open: signoff/pending holds no row, and the release run of
sign-off state at the top passed with nothing pending. The items below are
known limits of this datasheet, not open checks.

- The setup and hold that the datasheet guarantees are OpenSTA's, which
  times the input latches against their opening edge without borrowing
  (section 4.3). The search on the transistor macro shows far more room, but
  the controller's input paths and latch setup have not been added to it.
- The periphery is not drawn, so the macro's area outside the slices is an
  estimate (section 9.1), and the periphery's wires are estimates in every
  whole-macro run.
- The energy split by block group (section 7.2) describes an earlier
  circuit.
