=============================
kemram design review findings
=============================

1. Findings and their cover
===========================

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it by reading and calculation and reported
only faults that they could show. A second reading of the plan added the last
three rows (R1 to R3). The table gives each failing case, its severity, the fix
and the test or run that covers it. A cover marked *pending* names the part
that brings it, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The strobes from clock gates lead flip-flop outputs by about 0.15 ns,
       so a write pulls the old column's bit line low and flips a
       half-selected cell, and the decoder foot turns on against the old row
       rails.
     - high
     - row, col, wdata, we and cs are held in latches transparent while clk
       is low. Write drivers need we_en and the decoder's done. Each
       co-simulated output has its own kit cell delay.
     - macro_rw prints the lowest half-selected bit line before its word line
       is half open (project row ``half_selected_bitline``, at most 100 mV
       below vdd).
   * - 2
     - The decoder precharges before the word line has closed, opening every
       word line at the end of a write, or the foot fights the precharge for
       0.3 ns.
     - high
     - The foot is pre_n AND its delayed copy. The decoder precharge PMOS turn
       on only while pre_n is low and wle has fallen.
     - macro_rw prints the highest unselected word line within 1 ns of each
       clock edge (project row ``unselected_wordline``, at most 10% of vdd).
       rw_power at tt gives the energy.
   * - 3
     - The offset budget took a device sigma as a pair sigma, so a 40-sample
       sigma reads above 10 mV on 15 to 30% of seeds.
     - high
     - Each pair is budgeted by root-sum-square. The input pair was 2 um² per
       device at L = 0.5 um and the latch PMOS 1 um². After the first landing
       the input pair went to 1 um² per device to cut its kick on the data
       lines, and the measured sigma stayed at 4.25 mV at tt.
     - sa_offset at 40 samples in CI, and 300 samples at tt with 40 at
       ss_cold and ff_hot outside CI (make offset, README section 2.5).
   * - 4
     - macro_rw takes 20 to 40 minutes a corner, over the default 30-minute
       limit of a bench run.
     - high
     - The bench was timed on 16 cycles at tt and extrapolated, its
       ``minutes`` set from that, and the simulator options chosen to halve
       the time (README, section 4).
     - The timed 16-cycle run and the timed whole CI run in the README.
   * - 5
     - The model left out the controller and buffer delays and came out 36%
       low at ss_cold.
     - high
     - The model sums every stage of the cycle, including the deck's own
       controller delay and the buffers.
     - The model bench at all five corners in CI (row
       ``model_access_agreement``). kemram/model.py adds the controller's
       bridge and cell delays read from the co-simulation's own file, and
       the buffers and chain from a deck at the corner.
   * - 6
     - The physical checkerboard written in address order hides swapped data
       bits, a stuck row rail and a read that leaves dout unchanged.
     - medium
     - Column 0 of every row is written before column 1, reads go in an order
       where consecutive words and rows differ, and rw_power gives each word
       its own byte and counts its bits.
     - macro_rw and rw_power (project row ``rw_power_bits``). The fault
       swapped_wdata_bits transposes wdata3 and wdata4 in the netlist
       generator, and rw_power_bits catches it (224 of 256 bits at tt). A
       stuck row rail is not seen in the data: by a reading of both
       patterns, a rail stuck low in bits 1 to 3 opens two rows that the
       checkerboard fills alike and that rw_power reads before the alias is
       written. The row path (row-rail buffers, decoder with its replica,
       word-line enable and the sixteen drivers) is now one generated
       subcircuit that kemram_analog and the bench row_path both use, and
       row_path counts the row addresses that open exactly their own word
       line above half of vdd (project row ``row_select``, 16 of 16 at every
       corner). The fault stuck_row_rail puts vss on the supply pin of bit
       2's rail buffer in the generator, so ra2 and ra2_n both stay low and
       every address opens two lines: row_path gave 0 of 16 at all five
       corners on a patched copy, against 16 of 16 unpatched (schematic
       row path). A rail stuck low with its complement working, which opens
       two rows only at the addresses with bit k set, is not planted; the
       measure's tests count that case as 15 of 16 for one address.
   * - 7
     - An SNM extractor that returns the larger lobe raises mean minus
       4 sigma by 17 to 32 mV.
     - medium
     - The extractor returns the smaller lobe's square.
     - tests/test_snm.py feeds lobes of 100 and 60 mV in both orders and
       expects 60 mV. read_snm prints both lobes.
   * - 8
     - Reset released in the clock-high half lets the decoder evaluate row 0
       with the strobes back on, so word 0 is overwritten.
     - medium
     - Reset is asserted asynchronously and released through a two-flop
       synchroniser, so strobes start again only at a rising edge.
     - controller_bench and controller_reset in Icarus. The fault
       strobes_without_ready drops ready from the strobes, and
       controller_bench catches the strobes that return at a reset release
       inside the clock-high half.
   * - 9
     - The sense-enable instant gave 0.3 V, not 120 mV, at ss_cold and up to
       0.8 V at ff_hot.
     - low
     - Sense enable is placed C_DL × 120 mV / I_cell after the word line, with
       the cell current of the slowest corner.
     - read_access's bitline_differential at all five corners, and rw_power.
       The model's predicted split is held to the same 90 mV (project row
       ``model_split``) and to within 15% of the transistors' (project row
       ``model_split_agreement``). The faults short_sense_delay, two pairs of
       the chain at minimum length, and short_sense_delay_last_pair, the
       last pair alone, make model_split miss.
   * - R1
     - The column and data latches open at clk fall while a word line may
       still be open, so a new col or wdata reaches the mux or the write
       driver before the line closes and overwrites the neighbouring word.
     - high
     - col and wdata pass through a transistor latch (ctrl_hold) that holds
       them while wle or its delayed copy is high, so they change only after
       every word line has closed.
     - rw_power writes word k and then reads word k-1, so every write is
       followed by a new addr[0] applied 1 ns after the rising edge, while
       the written word line is still open; the read catches a neighbour
       that was overwritten (project row ``rw_power_bits``).
   * - R2
     - Reset during a write clears col and wdata while the row stays, so the
       open word line writes 0x00 into the neighbouring word.
     - high
     - The row, col and wdata latches have no reset and hold through it.
       rst_n forces the strobes low after the clock gates.
     - read_access cuts a write of word 1 by reset 2.5 ns after its edge and
       reads word 0 back (project row ``reset_neighbour``).
   * - R3
     - ngspice's reset redraws the mismatch at each bisection step, so the
       offset sigma reads low (about 8 mV for a true 12 mV).
     - medium
     - Already handled: the seed stands in the deck as ``.option seed``,
       which reset applies again, so one sample keeps its draw.
     - sa_offset repeats its first step after the search and prints the
       difference of an analog node (project row ``sa_offset_same_draw``, at
       most 1 uV).

2. Findings on the first landing
================================

The first landing was read again in its netlists, README, design notes and the
waveforms of one clean-clone CI run, and read_access and standby were run at
further points. A second reading of the netlists for faults between blocks
found no high fault. The table lists the findings in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Supply power is 264 uW at tt against the limit of 250 uW.
     - high
     - See the design notes, section 1.8, for the energy split and each
       attempt with its figure: 236.6 uW on the schematic after four, and
       283.8 uW on the extracted core after two more in the layout. The
       core at the slice pitch and the cycle changes of section 4 brought it
       to 235.26 uW (run I) and 236.94 uW (run J), so the row is met.
     - rw_power at tt (row ``supply_power``) on the extracted core in CI.
   * - L2
     - Both passes of macro_rw write column 0 of every row before column 1,
       so a write to column 0 that upsets the column-1 cell of its row is
       always rewritten before it is read.
     - low
     - The second pass writes column 1 of every row first, with the cycle
       count unchanged.
     - macro_rw at all five corners (rows ``function_typical`` and
       ``function_corners``). tests/test_generated.py checks the order of
       both passes.
   * - L3
     - highest_unselected_wordline looked within 1 ns of each clock edge,
       but at ss_cold the selected word line opens about 1.6 ns after the
       edge, so a glitch while it opens went unseen.
     - low
     - Each cycle is watched from 1 ns before its rising edge until its
       selected word line has closed, and within 1 ns of the falling edge. A
       cycle whose line never opens or never closes fails.
     - macro_rw at all five corners (project row ``unselected_wordline``).
       tests/test_macro_post.py plants a glitch 2 ns after the edge.
   * - L4
     - read_access at ss, 1.08 V, 125 °C is slower than at ss_cold, so the
       datasheet's access row did not give the worst case over the
       operating range.
     - medium
     - The crossing corners outside CI include this point, and the
       datasheet gives the worst access over the range beside the
       specification's corner.
     - The crossing runs recorded in the README.
   * - L5
     - The input latches are open while clk is low, and ctrl_hold while hold
       is low, so a bus that toggles while the macro is idle charges
       internal nets and raises the idle current.
     - low
     - The addr, din and we latches open only while cs is high (or rst_n is
       low), so an idle bus moves nothing in the macro (section 5). The
       datasheet keeps static inputs as the standby condition.
     - standby_toggle at ff_hot, now the binding project row
       ``standby_toggle_current`` (at most 4 uA): 3.54 uA with the extracted
       core, as with static inputs, against 5.36 uA before the gating (CI
       run I). The fault latches_ignore_cs opens the latches whatever cs is,
       and controller_bench catches it.
   * - L6
     - The keeper comment in row_decoder said that the low trip point
       releases the keeper early, and the output latch gave its trip point
       as 0.35 V.
     - low
     - The keeper comment says that the low trip point holds the keeper on
       until the row is well down. The output latch's trip point is given
       as 0.45 to 0.5 V.
     - Read in the netlists.

3. Findings on the drawn core
=============================

The drawn core was read in its layout, netlists and extraction and in the
waveforms of the landed macro, with single runs of read_access and rw_power
and a split of the supply power by net group on the extracted core. The table
lists the findings in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sense and write block is 9.72 by 54.38 um under a slice of two
       2.72 um columns, so eight slices overlap by 4.28 um or the array
       widens from 43.5 to 77.8 um. The Metal1 word line stops 0.09 um short
       of each column edge, and sel and sel_n run the whole column width,
       where the mirrored partner takes the other select.
     - high
     - The block is redrawn under the slice, word lines run edge to edge,
       and each column's selects stop short of its edges and take col and
       col_n from straps on Metal3, the partner's crossed.
     - DRC and LVS of column_core and of slice_pair, two abutted slices with
       their partner columns, in signoff/column_core.toml.
   * - D2
     - The undrawn column carries 5.76 fF a bit line and 0.50 fF of word
       line a column, against 11.87 fF and 0.86 to 0.96 fF extracted, so the
       even column and the supply power were flattered (rw_power at tt
       289.9 uW with the extracted values, against 283.8 uW).
     - medium
     - kemram/netlists.py types the undrawn column's loads from the
       extraction of the drawn column and names the run. The model takes the
       drawn word line for both columns.
     - rw_power at tt (row ``supply_power``) and the model bench.
   * - D3
     - Magic's extraction is plain capacitors, so ss_cold and ff_hot
       simulated the drawn wiring at its typical value. read_access at
       ss_cold with the extraction scaled by 1.1 gave 106.3 mV and 3.348 ns
       against 114.9 mV and 3.289 ns.
     - medium
     - The whole-macro benches simulate a copy of the extraction with each
       capacitor on scale={cap_cpara}, typed by kemram/wiring.py at build
       time, and the model applies the same factor.
     - read_access and bitline_differential at ss_cold and ff_hot in CI.
       tests/test_wiring.py checks the copy and the factor of each section.
   * - D4
     - In writes se is low, so the decoupling PMOS join sa and sab to the
       written data line (sab dips to 0.52 V at tt and the output latch's
       detectors draw 13.7 uW), and in reads the word line closes 0.30 ns
       after se, so the low bit line swings 0.8 V against the plan's 0.5 V.
     - medium
     - The decoupling PMOS take iso, which is se OR we_en, and the word-line
       enable takes the sense delay's se_n. Both change the cycle and were
       reviewed first (section 4).
     - rw_power at tt, and every row at every corner.
   * - D5
     - In the tiled row each bit line runs 0.32 um from the mirrored
       neighbour's bit line and couples 8.1 fF to it, and every column edge
       separates the selected column from a half-selected one whose line
       falls in every read. read_access at ss_cold with that coupling
       between the core's bl and the partner's bl (opposite data in the two
       cells) gave a split of 66.8 mV against 106.3 mV.
     - high
     - Shield tracks on Metal2 on both column edges, with the bit lines moved
       in (design notes, section 3.6). The remaining coupling to the
       neighbour is about 1 fF.
     - The extraction of four abutted columns, and read_access at ss_cold on
       the undrawn column's loads taken from the row.

4. Review of the changed cycle
==============================

The changes that isolate the sense amplifier on iso, gate the write drivers
once by wr_en, close the word line from the sense delay's se_n and redraw the
sense block under the slice were given, with the specification, to a reader
who had no part in them. The reader worked the cases through the netlists and
short decks of their own (column_read and the row path with the changes) at
tt, ss_cold and ff_hot, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 235 uW target is out of reach with the changes as listed: by the
       energy split the compact block can remove at most 34.5 uW of the
       added wiring, iso adds a line that switches in every write, and the
       undrawn column's true loads add 7.9 uW, which leaves about 243 uW
       even with no added wire.
     - high
     - The row decoder was split into two banks, so 7 rows discharge in a
       cycle, not 15. With the compact block and the cycle changes the
       extracted core gave 250.16 uW, and with the banks 235.26 uW. Each
       attempt is recorded with its figure in the design notes, section
       1.13.
     - rw_power at tt (row ``supply_power``) after each change.
   * - C2
     - Bit lines of neighbouring columns face each other across the column
       edge, so a half-selected neighbour's falling line couples into the
       selected high line, and no bench sees it.
     - high
     - As finding D5: shields on the column edges.
     - As finding D5.
   * - C3
     - Taking se_n into the word-line enable closes the word line only 35
       to 107 ps sooner, because the path still has four stages, and the
       added load on se_n delays se by 42 to 83 ps.
     - medium
     - The word-line enable takes an earlier node of the sense-delay chain,
       so the line starts to fall as se rises, and the model's sense delay
       is measured with the new load.
     - read_access (the split at every corner) and rw_power at tt.
   * - C4
     - iso falls with we_en at the end of a write while wr_en still holds
       the written data line at 0 V, so sa and sab still sag to about
       0.8 V in every write and are recharged.
     - medium
     - Tried and not kept: iso held high by a late copy of we_en_n keeps sa
       and sab up, but rw_power at tt rose from 235.26 to 236.76 uW (design
       notes, section 1.13). The sag moves no output, since se stays low and
       the output latch holds through a write.
     - rw_power at tt, and macro_rw at every corner, whose reads follow
       writes of the other value.
   * - C5
     - A via stack from sel to the Metal3 col line, mirrored with the
       column, would select the partner with the core.
     - medium
     - The select straps are not part of the mirrored column: a strap cell
       per slice joins the core's sel to col and the partner's to col_n.
     - LVS of slice_pair against a schematic with the partner on the other
       select.
   * - C6
     - iso leads the tail's enable by only 27 ps at ff_hot when it rises,
       and the decoupling reopens 127 to 269 ps before the tail is off when
       it falls.
     - low
     - iso is driven hard enough to lead the tail at every corner; its fall
       is not timed against the tail, because the word line has closed by
       then and the data lines are precharged at once.
     - read_access at every corner (the split and both reads).
   * - C7
     - The data lines of a mirrored slice reach the core's mux and the
       partner's at different distances, so dl and dlb may carry unequal
       wire, which adds a fixed offset that sa_offset on the schematic
       cannot see.
     - low
     - The redrawn block is mirrored about the slice axis, and both data
       lines join both columns' mux outputs at mirrored points. The core's
       extraction gives 7.55 and 7.81 fF; the 0.26 fF comes from the vdd
       drop into the column and the se_d strip under the dlb riser. A
       bisection of sa_offset's deck, run directly in ngspice on the
       extracted core at tt without mismatch, gave a systematic offset of
       -1.08 mV against -0.82 mV on the schematic.
     - The extracted capacitances in the README (section 2.2) and the
       design notes, section 3.7.
   * - C8
     - A read cut by reset just after se rises can leave dout between the
       rails or at either value.
     - low
     - The datasheet states that a read cut by reset leaves dout undefined.
     - Read in the datasheet.

5. Review of the gated input latches
====================================

The change that opens the addr, din and we latches only while the incoming cs
is high was given, with the specification, to a reader who had no part in it.
The reader worked the cases through a copy of the controller with its
self-checking bench, a copy of the reset test that starts with cs low, the
stock flow on that copy and the co-simulation library built from it, and
reported the findings below. The cases worked with no fault were cs rising or
falling inside the clock-low half, an idle cycle between a write and a read of
the same word and of the other word of its row, reset while deselected, a
glitch of cs while clk is low, and dout in idle cycles.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - On a bus that holds cs low through reset, the gated latches never
       open, so row, col and wdata keep their power-up unknown value until
       the first selected cycle (13 unknown outputs in a reset test that
       starts with cs low).
     - medium
     - The latches also open while rst_n is low. The synchronised ready is
       not used there, because with the clock stopped it never rises and the
       latches would stay open.
     - controller_reset: a second controller has cs low from power-up,
       through reset and 40 idle cycles with changing pins, and gives 0
       unknown outputs (13 without the rst_n term).
   * - G2
     - Synthesis gates the clock of the 14 latches with one cell of clk and
       cs, and OpenSTA infers a clock-gating check that times cs against the
       falling clk edge. cs must therefore be steady while clk is low, and
       the hold repair on the gated branch changes the setup and hold of
       every input.
     - low
     - No design change: the constraints deliver cs 2.0 ns after the rising
       edge. The datasheet gives the setup of cs against the falling edge
       and the flow's new figures of every input (section 4.3). OpenSTA
       prints the gating hold check one period high, so it guards nothing
       (design notes, section 5.4).
     - controller_flow (rows controller_slack and controller_route) and the
       pin figures it prints.
   * - G3
     - The co-simulation gave row, col and wdata the delay of the ungated
       latch, about 0.35 ns short of the gated branch.
     - low
     - benches/controller.inc gives them sg13g2_a21oi_1 and sg13g2_dlhq_1 in
       series at the slow Liberty corner (0.686 and 0.693 ns). They change in
       the restore half, so no access figure moves.
     - read_access at tt (2.256 ns, as before) and the whole-macro benches
       of CI.
   * - G4
     - standby_toggle holds clk low, so the case of a running clock with cs
       low and a busy bus was measured by no bench.
     - low
     - cycle_energy (``make characterise``) runs four clocked idle cycles
       with static pins and four in which addr and din toggle in every
       cycle, and prints the energy of each.
     - cycle_energy at tt, ss_cold and ff_hot, recorded in the datasheet
       (section 7.1).

6. Items of the release
=======================

The release closed four weaknesses that the earlier readings left open and
gave the integrator's view of the macro. The table gives each item with its
fix and the test or run that covers it. Run J is the whole of CI on a clean
clone of commit 5e0da9f, and the release run is ``signoff run --release`` on
both configurations of the same commit (README, section 4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The row-rail buffers of the macro and those of the row-path deck were
       separate copies, so a slip in the product's row path reached no
       bench, and a rail stuck low in bits 1 to 3 showed in no data pattern
       (finding 6).
     - medium
     - kemram/netlists.py types the row path as one subcircuit, which
       kemram_analog and the bench row_path both use. row_path applies the
       sixteen row addresses through the control buffers and counts those
       that open exactly their own word line.
     - Project row ``row_select``: 16 of 16 at every corner in run J. The
       fault stuck_row_rail gave 0 of 16 at all five corners.
   * - E2
     - With cs low the input latches followed the bus, so an idle macro on a
       shared bus drew 5.36 uA at ff_hot against the 4 uA of standby.
     - medium
     - The addr, din and we latches open only while cs is high or rst_n is
       low (section 5 gives the reading of this change).
     - Project row ``standby_toggle_current``, now binding: 3.54 uA at
       ff_hot in run J. controller_bench checks the new rule with deselected
       cycles and the fault latches_ignore_cs (22,911 failures);
       controller_reset covers a power-up with cs low; controller_slack
       stays at 0.118 ns.
   * - E3
     - The model's split ran 16% below the transistors' at tt, and a sense
       delay shortened by one pair of its chain passed model_split while the
       transistors missed 90 mV.
     - medium
     - The model takes the cell's drive against the bit line's fall and the
       word line's own waveform from the path deck, and starts the
       development where the access device turns on (design notes, section
       4.5).
     - Project row ``model_split_agreement``: at most 7.3% at every corner
       in run J. The faults short_sense_delay and short_sense_delay_last_pair
       take model_split to 49.2 and 81.5 mV (README, section 2.6).
   * - E4
     - The datasheet lacked what an integrator wires against: the dout load
       and clock drive, the fastest dout, setup and hold as the transistors
       need them, pin loads, dout after reset, the energy of each kind of
       cycle, standby at tt and ss, the macro's area and the sign-off state.
     - low
     - ``make characterise`` (outside CI) runs the setup and hold search at
       ss_cold and ff_hot, the fastest dout with the fast controller, the
       energy of each cycle and standby at tt and ss_cold; the controller
       flow prints each pin's load.
     - The run of commit bcdd8fb and the fastest dout of commit 29b624a
       (README, section 2.8), and the datasheet's sections 2, 4, 7, 9.1 and
       its sign-off state. ``make typical`` ran on a fresh clone of commit
       eb70f77 with an empty HOME (README, section 3).
   * - E5
     - CI took 248.5 minutes of CPU (run I), and a 2-core machine would need
       about 124 minutes of wall time against the 120 that CI may take.
     - medium
     - The operating points skip the direct solve, which failed at tt and
       ss_cold, the model's decks are lighter, and the layout and extraction
       build once.
       No check, corner, sample count or part of the design was cut.
     - The CPU table of run J and the analysis of its floor (README, section
       4): 255.7 minutes with the three new benches and faults, above the
       target of 170, because the five macro_rw runs alone take 134 minutes.
       Not met.
   * - E6
     - No release run had been made on the core at the slice pitch.
     - low
     - Both configurations were run with ``--release`` on the commit of
       run J.
     - ``SIGNOFF PASS column_core`` and ``SIGNOFF PASS kemram`` with
       nothing pending (README, section 4; datasheet, sign-off state).
   * - E7
     - The datasheet claimed the dout hold beyond ff_hot, a split at a late se
       and an offset sigma without its bench's condition.
     - low
     - Each statement names its condition.
     - Documents only (datasheet, sections 4.2 and 8).
