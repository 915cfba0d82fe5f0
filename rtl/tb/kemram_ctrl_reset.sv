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
  task automatic sample();
    if (!armed) return;
    for (int i = 0; i < 17; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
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
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
