=================
kemram datasheet
=================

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
addr[4:1] selects the row and addr[0] the column of each pair.

2. Pins
=======

The macro has the pins below. Inputs are sampled at the rising edge of clk.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - clock, 100 MHz, 50% duty cycle
   * - rst_n
     - input
     - asynchronous reset, active low, released at a rising edge
   * - cs
     - input
     - cycle enable; low gives an idle cycle
   * - we
     - input
     - 1 writes din, 0 reads
   * - addr[4:0]
     - input
     - word address
   * - din[7:0]
     - input
     - write data
   * - dout[7:0]
     - output
     - read data, held until the next read
   * - vdd, vss
     - supply
     - core rail, 1.08 to 1.32 V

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
static. The input latches are open while clk is low, so a bus that toggles
the address or data pins of an idle macro charges internal nets. With addr0
and din0 toggling at 10 MHz the idle current of the analog macro is 5.2 uA at
ff_hot (standby_toggle with the extracted core, a figure that gates nothing) against
3.47 uA with static inputs. The controller is simulated as logic, so its own
latches are not counted in either figure.

4. Cycle
========

At the rising edge the controller's clock gates raise pre_n, wl_en and either
we_en or se_launch. The decoder evaluates once its delayed foot turns on, and
its replica row raises done when every unselected row has fallen. The
word-line enable then opens the selected word line. In a read the sense
enable fires a designed delay after se_launch, which closes the word line, and
the output latch takes the sense amplifier's decision. In a write the driver
pulls one data line of each bit to 0 while the word line is open for the whole
access phase. At the falling edge every strobe falls, the word line closes,
and only then do the decoder precharge and the held column and data inputs
move.

Pins may change at any time after the hold time that follows a rising edge.
Their new values pass the controller's latches at the falling edge and reach
the column mux and the write drivers only after every word line has closed.
A write cut short by reset leaves only the word being written undefined.

5. Characteristics
==================

The measured figures, with the corner and the run that made each one, are in
the table of results of the README. The whole-macro figures come from the
transistor netlist with the extraction of the drawn core in every slice (the
other column of each slice and the periphery carry estimated wire loads). The
statistical figures come from benches of the sense path and the bitcell,
which are schematic.

The read access of the specification's slow corner (ss_cold) is 3.29 ns with
the extracted core, with a data-line split of 115 mV at the sense instant
(2.96 ns and 182 mV on the schematic with estimated wires). Over the whole
operating range the slowest point is ss at 1.08 V and 125 °C, where read_access
gave 3.84 ns with an extracted core whose sense block still carried the
longer switching wiring of an earlier layout (crossing runs of the README,
section 2.5). Both are within the limit of 4.5 ns.

The plot below gives the read access at every sign-off and crossing corner
against temperature. Filled markers are CI run D on commit d32c04d, and open
markers are the crossing runs on the layout of commit d6fa6a3, before the
switching wiring of the sense block was cut in commit 40953ca.

.. image:: access_corners.png
   :width: 700px

The supply power at tt is 283.8 uW with the extracted core, over the limit of
250 uW, and the row is listed as open in signoff/pending. The schematic with estimated
wires gives 236.6 uW. The difference is the wiring of the sense and write
block, which switches in every cycle.

6. Power by block group
=======================

The energy a cycle of each block group in rw_power's pattern (writes and reads
alternating at 100 MHz, tt) is given below. It was measured on the schematic
with each group on a supply port of its own (energy_split, commit d6fa6a3),
with estimated wires in the core, at a total of 236.6 uW. The extracted core
adds the wiring of the sense and write block, which brings the macro to the
figure of section 5.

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

7. Drawn core
=============

The core of one slice (column 15 with its precharge, mux pair, data-line
precharge, write driver and sense amplifier) is drawn under the kit's ordinary
logic rules. It passes the kit's DRC deck and LVS, and its extraction reads
both bits at tt, ss_cold and ff_hot. Its bounding box is 1,007 um², most of
it the 9.7 um wide sense and write block below the 2.72 um column. Each data
line carries 11.2 fF of wire and each bit line 11.9 fF. The whole-macro
benches simulate this extraction in all eight slices.

.. image:: column_core.png
   :width: 120px

8. Changes from the published block
===================================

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
     - latches transparent while clk is low, with col and wdata held again until every word line has closed
     - strobes never lead the address and data, and a new column never reaches an open word line
