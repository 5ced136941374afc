// ============================================================================
// pufref_model_tb.sv  Model figures for the model bench
// ============================================================================

`timescale 1ns / 1ps

module pufref_model_tb;

  real  vdda;
  real  temp_c;
  logic sel_vbe;
  logic sel_vref;
  logic sel_iref;
  real  vref;
  real  ibias0;
  real  ibias1;
  real  ibias2;
  real  ibias3;
  real  test_value;
  logic test_is_current;
  logic test_routed;
  logic ready;

  pufref_model #(
`include "pufref_model_corner.svh"
  ) dut (
    .vdda            (vdda),
    .temp_c          (temp_c),
    .sel_vbe         (sel_vbe),
    .sel_vref        (sel_vref),
    .sel_iref        (sel_iref),
    .vref            (vref),
    .ibias0          (ibias0),
    .ibias1          (ibias1),
    .ibias2          (ibias2),
    .ibias3          (ibias3),
    .test_value      (test_value),
    .test_is_current (test_is_current),
    .test_routed     (test_routed),
    .ready           (ready)
  );

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------
  localparam real PI = 3.14159265358979;

  // the startup bench's ramp and window, ns
  localparam real RAMP_START_NS  = 10e3;
  localparam real RAMP_NS        = 10e3;
  localparam real RAMP_STEP_NS   = 10.0;
  localparam real WINDOW_NS      = 210e3;
  localparam real FINAL_NS       = 10e3;
  localparam int  START_SAMPLES  = int'(WINDOW_NS / RAMP_STEP_NS);

  // supply sine for the rejection, V, and its least steps a period
  localparam real SINE_AMPLITUDE = 10e-3;
  localparam int  SINE_STEPS     = 400;

  real supply;
  real corner_temp_c;
  int  failures = 0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("model check failed at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // --------------------------------------------------------------------------
  // Start-up from the 10 us ramp
  // --------------------------------------------------------------------------
  real start_vref [START_SAMPLES];

  task automatic start_up;
    real final_vref;
    real last_outside_ns;
    real ready_ns;
    real level;
    real sum;
    int  count;

    vdda     = 0.0;
    temp_c   = corner_temp_c;
    ready_ns = -1.0;
    for (int k = 0; k < START_SAMPLES; k++) begin
      if (k * RAMP_STEP_NS >= RAMP_START_NS + RAMP_NS)
        vdda = supply;
      else if (k * RAMP_STEP_NS > RAMP_START_NS)
        vdda = supply * (k * RAMP_STEP_NS - RAMP_START_NS) / RAMP_NS;
      #(RAMP_STEP_NS);
      start_vref[k] = vref;
      if (ready && ready_ns < 0.0)
        ready_ns = (k + 1) * RAMP_STEP_NS;
    end

    // final value, the mean of the last 10 us
    sum   = 0.0;
    count = 0;
    for (int k = START_SAMPLES - int'(FINAL_NS / RAMP_STEP_NS); k < START_SAMPLES; k++) begin
      sum += start_vref[k];
      count++;
    end
    final_vref = sum / count;

    // last sample outside 1 %
    level = 0.01 * final_vref;
    last_outside_ns = 0.0;
    for (int k = 0; k < START_SAMPLES; k++)
      if (start_vref[k] - final_vref > level || final_vref - start_vref[k] > level)
        last_outside_ns = (k + 1) * RAMP_STEP_NS;

    check(ready_ns > 0.0, "ready never rises after the ramp");
    $display("startup_us = %0.6f", (last_outside_ns - RAMP_START_NS) * 1e-3);
    $display("ready_us = %0.6f", (ready_ns - RAMP_START_NS) * 1e-3);
    $display("final_vref_v = %0.9f", final_vref);
  endtask

  // --------------------------------------------------------------------------
  // Settled supply gain
  // --------------------------------------------------------------------------
  task automatic supply_steps;
    real low;
    real high;

    vdda = 3.0;
    #(500e3);
    low  = vref;
    vdda = 3.6;
    #(500e3);
    high = vref;
    vdda = supply;
    #(500e3);
    $display("supply_gain_mv_per_v = %0.9f", (high - low) / 0.6 * 1e3);
  endtask

  // --------------------------------------------------------------------------
  // Supply rejection at one frequency
  // --------------------------------------------------------------------------
  // A sine of 10 mV on vdda settles for a number of periods and is read over
  // as many more by its fundamental. The sine moves in steps no longer than
  // the model's own, because the supply path's zero answers each step of a
  // coarse staircase with a spike that a reading once a step would miss.
  task automatic rejection(input real frequency_hz, input int periods, input string name);
    real step_ns;
    real phase;
    real in_phase;
    real quadrature;
    real amplitude;
    int  period_steps;
    int  steps;

    period_steps = SINE_STEPS;
    if (1e9 / (frequency_hz * period_steps) > dut.STEP_NS)
      period_steps = int'($ceil(1e9 / (frequency_hz * dut.STEP_NS)));
    step_ns    = 1e9 / (frequency_hz * period_steps);
    steps      = periods * period_steps;
    in_phase   = 0.0;
    quadrature = 0.0;
    for (int k = 0; k < 2 * steps; k++) begin
      phase = 2.0 * PI * (k % period_steps) / period_steps;
      vdda  = supply + SINE_AMPLITUDE * $sin(phase);
      #(step_ns / 2.0);
      if (k >= steps) begin
        in_phase   += vref * $sin(phase);
        quadrature += vref * $cos(phase);
      end
      #(step_ns / 2.0);
    end
    vdda = supply;
    #(100e3);

    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / steps;
    $display("%s = %0.6f", name, -20.0 * $log10(amplitude / SINE_AMPLITUDE));
  endtask

  // --------------------------------------------------------------------------
  // Outputs at one temperature
  // --------------------------------------------------------------------------
  task automatic point(input string label, input real temperature_c);
    real vbe_value;
    real vref_raw_value;
    real iref_value;

    temp_c = temperature_c;
    #1;
    check(ready, "ready low at a settled point");
    check(!test_routed && test_value == 0.0, "pin routed with no select");

    sel_vbe = 1'b1;
    #1;
    check(test_routed && !test_is_current, "VBE mode flags");
    vbe_value = test_value;
    sel_vbe   = 1'b0;

    sel_vref = 1'b1;
    #1;
    check(test_routed && !test_is_current, "VREF_RAW mode flags");
    vref_raw_value = test_value;
    sel_vref       = 1'b0;

    sel_iref = 1'b1;
    #1;
    check(test_routed && test_is_current, "current mode flags");
    iref_value = test_value;
    sel_iref   = 1'b0;
    #1;

    $display("%s %0.3f %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e %0.9e",
             label, temperature_c, vref, ibias0, ibias1, ibias2, ibias3,
             vbe_value, vref_raw_value, iref_value);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("vdd=%f", supply) || !$value$plusargs("temp=%f", corner_temp_c)) begin
      $display("model check failed: +vdd= and +temp= are needed");
      $finish;
    end
    sel_vbe  = 1'b0;
    sel_vref = 1'b0;
    sel_iref = 1'b0;

    start_up();
    supply_steps();
    rejection(1e3, 4, "psrr_1k_db");
    rejection(100e3, 40, "psrr_100k_db");

    // two selects short nodes, which the pin flags
    sel_vbe  = 1'b1;
    sel_vref = 1'b1;
    #1;
    check(!test_routed && test_value == -1.0, "two selects not flagged");
    sel_vbe  = 1'b0;
    sel_vref = 1'b0;
    #1;

    point("corner", corner_temp_c);
    for (int t = -40; t <= 125; t += 5)
      point("sweep", t);

    // supply below the start-up threshold
    vdda = 0.5 * dut.START_SUPPLY;
    #1;
    check(vref == 0.0 && !ready && ibias0 == 0.0, "outputs with the supply below threshold");

    $display("model_failures = %0d", failures);
    $finish;
  end

endmodule
