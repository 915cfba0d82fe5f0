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
the table of results of the README. All of them are schematic figures with
estimated wire loads.

6. Changes from the published block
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
