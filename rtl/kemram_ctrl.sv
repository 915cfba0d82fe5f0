// ==============================================================================
// kemram_ctrl.sv  -  kemram cycle controller
// ==============================================================================

// ------------------------------------------------------------------------------
// Latch-based clock gate
// ------------------------------------------------------------------------------

// The kit cell is used only when KEMRAM_KIT_CELLS is defined. SYNTHESIS is not
// used as the guard because read_slang defines it by default, and a plain Yosys
// run without the kit's Liberty would then meet an unknown module.
module kemram_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef KEMRAM_KIT_CELLS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated = clk & enable_latched;
`endif

endmodule

// ------------------------------------------------------------------------------
// Controller
// ------------------------------------------------------------------------------

module kemram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    output logic       pre_n,
    output logic [3:0] row,
    output logic       col,
    output logic       wl_en,
    output logic       we_en,
    output logic [7:0] wdata,
    output logic       se_launch
);

  logic       capture;
  logic       cs_latched;
  logic       we_latched;
  logic [1:0] reset_sync;
  logic       ready;
  logic       access_enable;
  logic       write_enable;
  logic       read_enable;
  logic       pre_gated;
  logic       wl_gated;
  logic       we_gated;
  logic       se_gated;

  // Input latches
  // Address, data and we follow the pins only while clk is low and cs is
  // high, so a bus that toggles while the macro is deselected stops here.
  // cs gates their clock and must be steady before clk falls. They also
  // follow while rst_n is low, or a bus that holds cs low through reset would
  // leave them unknown until the first access. ready cannot replace rst_n
  // because it never rises with the clock stopped, so the latches would stay
  // open. The cs latch opens whenever clk is low. Gated by its own value it
  // would never reopen after an idle cycle, and gated by the cs pin it would
  // keep 1 and repeat the last access.
  // No reset here on purpose. A reset that cuts a write short must not change
  // col or wdata while the word line is still closing, or the neighbouring
  // word would be written too. Only the interrupted word is left undefined.
  assign capture = !clk && (cs || !rst_n);

  always_latch begin
    if (capture) begin
      {row, col} = addr;
      wdata      = din;
      we_latched = we;
    end
  end

  always_latch begin
    if (!clk) cs_latched = cs;
  end

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ready = reset_sync[1];

  // Clock gates
  assign access_enable = ready & cs_latched;
  assign write_enable  = ready & cs_latched & we_latched;
  assign read_enable   = ready & cs_latched & ~we_latched;

  kemram_clock_gate pre_gate (.clk(clk), .enable(access_enable), .gated(pre_gated));
  kemram_clock_gate wl_gate  (.clk(clk), .enable(access_enable), .gated(wl_gated));
  kemram_clock_gate we_gate  (.clk(clk), .enable(write_enable),  .gated(we_gated));
  kemram_clock_gate se_gate  (.clk(clk), .enable(read_enable),   .gated(se_gated));

  // Strobes
  // rst_n cuts every strobe at once. ready is ANDed in as well because a gate
  // latch still holds its enable while clk is high, so a reset pulse that ends
  // inside the clock-high half would otherwise bring the strobe back at once.
  // ready only rises at a rising edge whose gate enables were still low, so it
  // never switches a strobe on its own.
  assign pre_n     = pre_gated & rst_n & ready;
  assign wl_en     = wl_gated  & rst_n & ready;
  assign we_en     = we_gated  & rst_n & ready;
  assign se_launch = se_gated  & rst_n & ready;

endmodule
