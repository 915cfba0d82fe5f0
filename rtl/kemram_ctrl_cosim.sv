// ==============================================================================
// kemram_ctrl_cosim.sv  -  controller wrapper for d_cosim with Verilator
// ==============================================================================

// vlnggen orders separate ports its own way, so the controller is reached
// through one input and one output vector. Bit 16 is the first node of each
// d_cosim node list.
module kemram_ctrl_cosim (
    input  logic [16:0] in_vec,
    output logic [16:0] out_vec
);

  kemram_ctrl ctrl (
      .clk      (in_vec[16]),
      .rst_n    (in_vec[15]),
      .cs       (in_vec[14]),
      .we       (in_vec[13]),
      .addr     (in_vec[12:8]),
      .din      (in_vec[7:0]),
      .pre_n    (out_vec[16]),
      .row      (out_vec[15:12]),
      .col      (out_vec[11]),
      .wl_en    (out_vec[10]),
      .we_en    (out_vec[9]),
      .wdata    (out_vec[8:1]),
      .se_launch(out_vec[0])
  );

endmodule
