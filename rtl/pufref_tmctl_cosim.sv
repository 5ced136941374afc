// ============================================================================
// pufref_tmctl_cosim.sv  Controller wrapper for d_cosim
// ============================================================================

// Keep one vector each way, because the d_cosim generator for Verilator
// reorders ports. d_cosim lists each vector from its top bit down.
module pufref_tmctl_cosim (
  input  logic [2:0] tm_in,    // {tm_rst_n, tm_sdi, tm_sck}
  output logic [2:0] sel_out   // {sel_iref, sel_vref, sel_vbe}
);

  pufref_tmctl controller (
    .tm_sck   (tm_in[0]),
    .tm_sdi   (tm_in[1]),
    .tm_rst_n (tm_in[2]),
    .sel_vbe  (sel_out[0]),
    .sel_vref (sel_out[1]),
    .sel_iref (sel_out[2])
  );

endmodule
