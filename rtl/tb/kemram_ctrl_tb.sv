// ==============================================================================
// kemram_ctrl_tb.sv  -  self-checking testbench for the cycle controller
// ==============================================================================

`timescale 1ns / 1ps

module kemram_ctrl_tb;

  localparam int HALF_PS       = 5000;
  localparam int EDGE_GUARD_PS = 100;
  localparam int RANDOM_CYCLES = 5000;
  localparam int REPORT_LIMIT  = 20;

  logic       clk;
  logic       rst_n;
  logic       cs;
  logic       we;
  logic [4:0] addr;
  logic [7:0] din;
  logic       pre_n;
  logic [3:0] row;
  logic       col;
  logic       wl_en;
  logic       we_en;
  logic [7:0] wdata;
  logic       se_launch;

  int failures = 0;
  int seed     = 20240611;

  kemram_ctrl dut (.*);

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  // Low first, so rising edges fall at 5, 15, 25 ns and so on.
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  // The controller may strobe in the clock-high half that follows the third
  // rising edge seen with rst_n high, and only while rst_n stays high. A reset
  // pulse of any length starts the count again.
  logic [4:0] addr_at_edge;
  logic [7:0] din_at_edge;
  logic       cs_at_edge;
  logic       we_at_edge;
  int         edges_since_release = 0;

  always @(posedge clk) begin
    addr_at_edge = addr;
    din_at_edge  = din;
    cs_at_edge   = cs;
    we_at_edge   = we;
    if (rst_n === 1'b1 && edges_since_release < 3) edges_since_release++;
  end

  always @(negedge rst_n) edges_since_release = 0;

  // Address, data and we follow the pins while clk is low and cs is high or
  // rst_n is low, and otherwise keep their value exactly. cs follows its pin
  // whenever clk is low.
  logic [4:0] addr_held;
  logic [7:0] din_held;
  logic       we_held;
  logic       cs_held;

  always @(clk, rst_n, cs, we, addr, din) begin
    if (clk === 1'b0 && (cs === 1'b1 || rst_n === 1'b0)) begin
      addr_held = addr;
      din_held  = din;
      we_held   = we;
    end
    if (clk === 1'b0) cs_held = cs;
  end

  task automatic report(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("mismatch at %0t ps: %s", $time, message);
  endtask

  task automatic check();
    logic access;

    access = clk && rst_n && edges_since_release >= 3 && cs_at_edge;

    if (pre_n !== access) report($sformatf("pre_n is %b, expected %b", pre_n, access));
    if (wl_en !== access) report($sformatf("wl_en is %b, expected %b", wl_en, access));
    if (we_en !== (access && we_at_edge))
      report($sformatf("we_en is %b, expected %b", we_en, access && we_at_edge));
    if (se_launch !== (access && !we_at_edge))
      report($sformatf("se_launch is %b, expected %b", se_launch, access && !we_at_edge));
    if (access && (addr_held !== addr_at_edge || din_held !== din_at_edge || we_held !== we_at_edge))
      report("an access met latches that did not hold the pins of its rising edge");
    if ({row, col} !== addr_held)
      report($sformatf("row, col is %h, %b, expected %h, %b", row, col, addr_held[4:1], addr_held[0]));
    if (wdata !== din_held) report($sformatf("wdata is %h, expected %h", wdata, din_held));
    if (dut.we_latched !== we_held)
      report($sformatf("latched we is %b, expected %b", dut.we_latched, we_held));
    if (dut.cs_latched !== cs_held)
      report($sformatf("latched cs is %b, expected %b", dut.cs_latched, cs_held));
  endtask

  // ----------------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------------

  // Just after every clock edge and in the middle of every phase; the stimulus
  // adds a sample after each of its own changes.
  always @(clk) begin
    #0.001 check();
    #2.5 check();
  end

  // ----------------------------------------------------------------------------
  // Edge checks
  // ----------------------------------------------------------------------------

  // Strobes may rise only at a rising clk edge and fall only at a falling clk
  // edge or when rst_n falls. Row, column and data may move only while clk is
  // low. The checks wait 1 ps so that the edge times below are up to date.
  realtime last_rise  = -1.0;
  realtime last_fall  = -1.0;
  realtime last_reset = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  task automatic check_strobe_edge(input string name, input logic level);
    realtime now;
    now = $realtime;
    #0.001;
    if (now == 0.0) return;
    if (level === 1'b1 && now != last_rise) report({name, " rose away from a rising clk edge"});
    if (level === 1'b0 && now != last_fall && now != last_reset)
      report({name, " fell away from a falling clk edge or reset"});
    if (level !== 1'b0 && level !== 1'b1) report({name, " went unknown"});
  endtask

  always @(pre_n) check_strobe_edge("pre_n", pre_n);
  always @(wl_en) check_strobe_edge("wl_en", wl_en);
  always @(we_en) check_strobe_edge("we_en", we_en);
  always @(se_launch) check_strobe_edge("se_launch", se_launch);

  always @(row, col, wdata) begin
    if ($realtime > 0.0 && clk !== 1'b0) report("row, col or wdata moved while clk was high");
    if ($realtime > 0.0 && cs === 1'b0 && rst_n === 1'b1)
      report("row, col or wdata moved while the macro was deselected");
  end

  // ----------------------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------------------

  function automatic int random_range(input int low, input int high);
    return low + int'({$random(seed)} % (high - low + 1));
  endfunction

  // Wait a random time inside what is left of the current half period, clear
  // of both edges. Steps of 10 ps keep every change off the sampling instants,
  // which lie 1 ps after an edge or a change and 2.501 ns after an edge.
  task automatic wait_inside_phase(output int waited_ps);
    int left_ps;
    left_ps   = HALF_PS - int'(longint'($realtime * 1000.0) % HALF_PS);
    waited_ps = 10 * random_range(EDGE_GUARD_PS / 10, (left_ps - 2 * EDGE_GUARD_PS) / 10);
    #(waited_ps * 1ps);
  endtask

  task automatic apply(input logic cs_value, input logic we_value, input logic [4:0] addr_value,
                       input logic [7:0] din_value);
    cs   = cs_value;
    we   = we_value;
    addr = addr_value;
    din  = din_value;
    #0.001 check();
  endtask

  // One cycle, from the clock-high half before its rising edge to that edge.
  // cs is set in the clock-high half and held through the clock-low half, as
  // its clock gating requires. The other pins are set with it, or replaced by
  // random ones when scrambled, and set again in the clock-low half.
  task automatic cycle(input logic cs_value, input logic we_value, input logic [4:0] addr_value,
                       input logic [7:0] din_value, input bit scramble);
    int waited_ps;
    if (clk !== 1'b1) @(posedge clk);
    wait_inside_phase(waited_ps);
    if (scramble) apply(cs_value, random_range(0, 1), random_range(0, 31), random_range(0, 255));
    else          apply(cs_value, we_value, addr_value, din_value);
    @(negedge clk);
    wait_inside_phase(waited_ps);
    apply(cs_value, we_value, addr_value, din_value);
    @(posedge clk);
  endtask

  // A deselected cycle on a busy bus: we, addr and din take random values in
  // the clock-high half and change again several times while clk is low.
  task automatic idle_cycle(input int changes);
    int waited_ps;
    if (clk !== 1'b1) @(posedge clk);
    wait_inside_phase(waited_ps);
    apply(1'b0, random_range(0, 1), random_range(0, 31), random_range(0, 255));
    @(negedge clk);
    repeat (changes) begin
      #(10 * random_range(10, 100) * 1ps);
      apply(1'b0, ~we, ~addr ^ 5'(random_range(0, 31)), ~din ^ 8'(random_range(0, 255)));
    end
    @(posedge clk);
  endtask

  task automatic set_reset(input logic level);
    rst_n = level;
    #0.001 check();
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    int waited_ps;

    rst_n = 1'b0;
    apply(1'b1, 1'b1, 5'd0, 8'h00);

    // Release in a clock-low half, then the first three edges
    repeat (3) @(negedge clk);
    wait_inside_phase(waited_ps);
    set_reset(1'b1);
    repeat (4) cycle(1'b1, 1'b1, 5'd3, 8'h11, 1'b0);

    // Writes and reads of the review cases
    cycle(1'b1, 1'b1, 5'd6,  8'hFF, 1'b0);
    cycle(1'b1, 1'b1, 5'd17, 8'h00, 1'b0);
    cycle(1'b1, 1'b0, 5'd0,  8'h00, 1'b0);
    cycle(1'b1, 1'b0, 5'd30, 8'h00, 1'b0);
    cycle(1'b0, 1'b1, 5'd9,  8'hA5, 1'b0);
    cycle(1'b0, 1'b0, 5'd9,  8'hA5, 1'b1);

    // Inputs changed while clk is high
    cycle(1'b1, 1'b1, 5'd21, 8'h5A, 1'b1);
    cycle(1'b1, 1'b0, 5'd10, 8'hC3, 1'b1);

    // A write, a deselected cycle on a busy bus, and a read of the same word
    cycle(1'b1, 1'b1, 5'd9, 8'hA5, 1'b0);
    idle_cycle(4);
    cycle(1'b1, 1'b0, 5'd9, 8'h5A, 1'b0);

    // Several deselected cycles after a read, then a write
    repeat (3) idle_cycle(random_range(1, 4));
    cycle(1'b1, 1'b1, 5'd22, 8'h96, 1'b1);

    // Reset pulse inside one clock-high half during a write
    cycle(1'b1, 1'b1, 5'd9, 8'h3C, 1'b0);
    #1.0 set_reset(1'b0);
    #2.0 set_reset(1'b1);
    repeat (5) cycle(1'b1, 1'b1, 5'd9, 8'h3C, 1'b0);

    // Reset during a write, released in a later clock-high half
    #1.5 set_reset(1'b0);
    repeat (2) @(posedge clk);
    #2.2 set_reset(1'b1);
    repeat (5) cycle(1'b1, 1'b0, 5'd9, 8'h00, 1'b1);

    // Reset asserted in a clock-low half, released in a clock-high half
    @(negedge clk);
    #1.0 set_reset(1'b0);
    @(posedge clk);
    #0.7 set_reset(1'b1);
    repeat (5) cycle(1'b1, 1'b0, 5'd31, 8'hFF, 1'b0);

    // Reset pulse while deselected, the bus still busy
    idle_cycle(2);
    @(negedge clk);
    #1.2 set_reset(1'b0);
    #2.0 set_reset(1'b1);
    repeat (4) idle_cycle(3);
    cycle(1'b1, 1'b0, 5'd9, 8'h00, 1'b0);

    // Random cycles with occasional reset pulses; one in four is deselected,
    // and half of those see a busy bus
    repeat (RANDOM_CYCLES) begin
      if (random_range(0, 49) == 0) begin
        fork
          begin
            int pulse_waited_ps;
            repeat (random_range(0, 1)) @(clk);
            wait_inside_phase(pulse_waited_ps);
            set_reset(1'b0);
            repeat (random_range(1, 6)) @(clk);
            wait_inside_phase(pulse_waited_ps);
            set_reset(1'b1);
          end
        join_none
      end
      if (random_range(0, 3) != 0)
        cycle(1'b1, random_range(0, 1), random_range(0, 31), random_range(0, 255),
              random_range(0, 1));
      else if (random_range(0, 1) == 0)
        idle_cycle(random_range(1, 4));
      else
        cycle(1'b0, random_range(0, 1), random_range(0, 31), random_range(0, 255),
              random_range(0, 1));
    end

    wait fork;
    repeat (4) @(negedge clk);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
