// ==============================================================================
// kemram_ctrl_reset.sv  -  unknown-output check of the controller from reset
// ==============================================================================

`timescale 1ns / 1ps

module kemram_ctrl_reset;

  localparam int CYCLES = 400;

  logic        clk;
  logic        rst_n;
  logic        cs;
  logic        we;
  logic [4:0]  addr;
  logic [7:0]  din;
  logic        pre_n;
  logic [3:0]  row;
  logic        col;
  logic        wl_en;
  logic        we_en;
  logic [7:0]  wdata;
  logic        se_launch;

  logic [16:0] outputs;
  logic [16:0] unknown_seen = '0;
  bit          armed        = 1'b0;
  int          seed         = 31337;

  kemram_ctrl dut (.*);

  assign outputs = {pre_n, row, col, wl_en, we_en, wdata, se_launch};

  // A second controller on a bus that holds cs low through reset and after it
  logic        idle_rst_n;
  logic        idle_we;
  logic [4:0]  idle_addr;
  logic [7:0]  idle_din;
  logic        idle_pre_n;
  logic [3:0]  idle_row;
  logic        idle_col;
  logic        idle_wl_en;
  logic        idle_we_en;
  logic [7:0]  idle_wdata;
  logic        idle_se_launch;

  logic [16:0] idle_outputs;
  logic [16:0] idle_unknown_seen = '0;
  bit          idle_armed        = 1'b0;
  bit          idle_done         = 1'b0;
  int          idle_seed         = 4711;

  kemram_ctrl idle_dut (
      .clk      (clk),
      .rst_n    (idle_rst_n),
      .cs       (1'b0),
      .we       (idle_we),
      .addr     (idle_addr),
      .din      (idle_din),
      .pre_n    (idle_pre_n),
      .row      (idle_row),
      .col      (idle_col),
      .wl_en    (idle_wl_en),
      .we_en    (idle_we_en),
      .wdata    (idle_wdata),
      .se_launch(idle_se_launch)
  );

  assign idle_outputs = {idle_pre_n, idle_row, idle_col, idle_wl_en, idle_we_en, idle_wdata,
                         idle_se_launch};

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // ----------------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------------

  // At every clock edge, 1 ps after it and in the middle of every phase, from
  // the moment reset is first asserted.
  // The second controller is counted from the release of its reset, because
  // its latches open during reset only while clk is low.
  task automatic sample();
    for (int i = 0; i < 17; i++) begin
      if (armed && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
      if (idle_armed && idle_outputs[i] !== 1'b0 && idle_outputs[i] !== 1'b1)
        idle_unknown_seen[i] = 1'b1;
    end
  endtask

  always @(clk) begin
    sample();
    #0.001 sample();
    #2.5 sample();
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  function automatic int random_range(input int low, input int high);
    return low + int'({$random(seed)} % (high - low + 1));
  endfunction

  function automatic int idle_random(input int low, input int high);
    return low + int'({$random(idle_seed)} % (high - low + 1));
  endfunction

  // The controller starts with its latches and synchroniser unknown, and reset
  // is first asserted inside a clock-high half during an enabled write.
  initial begin
    rst_n = 1'b1;
    cs    = 1'b1;
    we    = 1'b1;
    addr  = 5'd9;
    din   = 8'hA5;

    #7.3 rst_n = 1'b0;
    armed = 1'b1;
    #0.001 sample();

    // Held for three cycles, released in a clock-high half
    repeat (3) @(posedge clk);
    #2.2 rst_n = 1'b1;
    #0.001 sample();

    // Traffic with reset pulses at random points
    repeat (CYCLES) begin
      @(negedge clk);
      #(10 * random_range(10, 480) * 1ps);
      cs   = random_range(0, 3) != 0;
      we   = random_range(0, 1);
      addr = random_range(0, 31);
      din  = random_range(0, 255);
      #0.001 sample();
      if (random_range(0, 19) == 0) begin
        repeat (random_range(0, 1)) @(clk);
        #(10 * random_range(10, 480) * 1ps);
        rst_n = 1'b0;
        #0.001 sample();
        repeat (random_range(1, 6)) @(clk);
        #(10 * random_range(10, 480) * 1ps);
        rst_n = 1'b1;
        #0.001 sample();
      end
    end

    repeat (2) @(negedge clk);
    wait (idle_done);
    $display("power-up with cs high: %0d unknown, with cs low: %0d unknown",
             $countones(unknown_seen), $countones(idle_unknown_seen));
    $display("unknown_outputs = %0d", $countones(unknown_seen) + $countones(idle_unknown_seen));
    $finish(0);
  end

  // cs low from power-up: reset asserted in a clock-high half, released in a
  // clock-low half, then deselected cycles with we, addr and din changing
  initial begin
    idle_rst_n = 1'b1;
    idle_we    = 1'b1;
    idle_addr  = 5'd9;
    idle_din   = 8'hA5;

    #6.1 idle_rst_n = 1'b0;
    #0.001 sample();

    repeat (2) @(posedge clk);
    @(negedge clk);
    #2.3 idle_rst_n = 1'b1;
    idle_armed = 1'b1;
    #0.001 sample();

    repeat (40) begin
      @(posedge clk);
      #(10 * idle_random(10, 480) * 1ps);
      idle_we   = idle_random(0, 1);
      idle_addr = idle_random(0, 31);
      idle_din  = idle_random(0, 255);
      #0.001 sample();
      @(negedge clk);
      #(10 * idle_random(10, 480) * 1ps);
      idle_we   = idle_random(0, 1);
      idle_addr = idle_random(0, 31);
      idle_din  = idle_random(0, 255);
      #0.001 sample();
    end
    idle_done = 1'b1;
  end

endmodule
