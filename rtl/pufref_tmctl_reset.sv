// ============================================================================
// pufref_tmctl_reset.sv  Controller reset from unknown state
// ============================================================================

`timescale 1ns/1ps

module pufref_tmctl_reset;

  // --------------------------------------------------------------------------
  // Timing, ns
  // --------------------------------------------------------------------------
  localparam int SCK_PERIOD  = 100;
  localparam int SCK_LOW     = 50;
  localparam int RESET_FALL  = 50;
  localparam int SETTLE      = 5;
  localparam int SAMPLE      = 10;
  localparam int STOP_TIME   = 2_000;
  localparam int CLOCK_EDGES = 64;
  localparam int GAP_EDGES   = 3;

  localparam logic [15:0] FRAME_KEY     = 16'h5A3C;
  localparam logic [1:0]  FRAME_TRAILER = 2'b01;

  // --------------------------------------------------------------------------
  // RTL and gate-level controllers, one stimulus
  // --------------------------------------------------------------------------
  logic       tm_sck;
  logic       tm_sdi;
  logic       tm_rst_n;
  logic [2:0] rtl_selects;
  logic [2:0] gate_selects;

  pufref_tmctl rtl (
    .tm_sck   (tm_sck),
    .tm_sdi   (tm_sdi),
    .tm_rst_n (tm_rst_n),
    .sel_vbe  (rtl_selects[0]),
    .sel_vref (rtl_selects[1]),
    .sel_iref (rtl_selects[2])
  );

  pufref_tmctl_gates gates (
    .tm_sck   (tm_sck),
    .tm_sdi   (tm_sdi),
    .tm_rst_n (tm_rst_n),
    .sel_vbe  (gate_selects[0]),
    .sel_vref (gate_selects[1]),
    .sel_iref (gate_selects[2])
  );

  // --------------------------------------------------------------------------
  // Sampler
  // --------------------------------------------------------------------------
  // Every output bit is sampled every SAMPLE ns from SETTLE after tm_rst_n
  // falls. Each unknown or floating bit counts once. The gate-level outputs
  // are also compared with the RTL's, so that a netlist that does nothing
  // can't pass.
  string phase = "start";
  logic  sampling = 1'b0;
  int    samples;
  int    rtl_unknowns;
  int    gate_unknowns;
  int    gate_mismatches;

  always #(SAMPLE) begin
    if (sampling) begin
      samples++;
      for (int index = 0; index < 3; index++) begin
        if ($isunknown(rtl_selects[index])) begin
          rtl_unknowns++;
          $display("unknown RTL select %0d = %b, %s, at %t", index, rtl_selects[index], phase, $realtime);
        end
        if ($isunknown(gate_selects[index])) begin
          gate_unknowns++;
          $display("unknown gate select %0d = %b, %s, at %t", index, gate_selects[index], phase, $realtime);
        end
      end
      if (gate_selects !== rtl_selects) begin
        gate_mismatches++;
        $display("gate selects %b, RTL %b, %s, at %t", gate_selects, rtl_selects, phase, $realtime);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Tester
  // --------------------------------------------------------------------------
  task automatic bit_period(input logic value);
    tm_sdi = value;
    #(SCK_LOW)              tm_sck = 1'b1;
    #(SCK_PERIOD - SCK_LOW) tm_sck = 1'b0;
  endtask

  task automatic send_frame(input logic [3:0] mode);
    logic [25:0] word;
    word = {FRAME_KEY, mode, 4'd0, FRAME_TRAILER};
    for (int position = 25; position >= 0; position--) bit_period(word[position]);
    repeat (GAP_EDGES) bit_period(1'b1);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // tm_rst_n starts high and falls, because a low drive at time zero races
  // the flip-flops. Until then every register holds x.
  initial begin
    $timeformat(-9, 0, " ns", 0);
    tm_sck   = 1'b0;
    tm_sdi   = 1'b0;
    tm_rst_n = 1'b1;

    #(RESET_FALL) tm_rst_n = 1'b0;
    #(SETTLE) sampling = 1'b1;

    phase = "reset low, clock stopped";
    #(STOP_TIME);

    phase = "reset low, clock running";
    send_frame(4'd2);
    for (int count = 0; count < CLOCK_EDGES; count++) bit_period(count[0]);

    // release with tm_sck low
    phase = "released, clock stopped";
    #(SCK_LOW) tm_rst_n = 1'b1;
    #(STOP_TIME);

    phase = "released, clock running";
    send_frame(4'd1);
    send_frame(4'd3);
    for (int count = 0; count < CLOCK_EDGES; count++) bit_period(count[1]);
    send_frame(4'd2);

    phase = "released, clock stopped in test mode";
    #(STOP_TIME);

    phase = "reset low again, clock stopped";
    tm_rst_n = 1'b0;
    #(STOP_TIME);

    sampling = 1'b0;
    $display("samples = %0d", samples);
    $display("rtl_unknowns = %0d", rtl_unknowns);
    $display("gate_unknowns = %0d", gate_unknowns);
    $display("gate_mismatches = %0d", gate_mismatches);
    $display("unknowns = %0d", rtl_unknowns + gate_unknowns);
    $finish(0);
  end

endmodule
