// ============================================================================
// pufref_model.sv  Real-number model of Pufref
// ============================================================================

`timescale 1ns / 1ps

module pufref_model #(
  // typical parameters, written by rtl/make_model_defaults.py
`include "rtl/pufref_model_tt.svh"
) (
  input  real  vdda,              // V
  input  real  temp_c,            // C
  input  logic sel_vbe,
  input  logic sel_vref,
  input  logic sel_iref,
  output real  vref,              // V
  output real  ibias0,            // A
  output real  ibias1,            // A
  output real  ibias2,            // A
  output real  ibias3,            // A
  output real  test_value,        // V, or A in current mode
  output logic test_is_current,
  output logic test_routed,
  output logic ready
);

  // --------------------------------------------------------------------------
  // Temperature forms
  // --------------------------------------------------------------------------
  localparam real ZERO_C_K    = 273.15;
  localparam real REFERENCE_K = 300.15;

  // bandgap voltage, a + b T + c T ln(T / T0)
  function automatic real bandgap(input real a, input real b, input real c,
                                  input real kelvin);
    return a + b * kelvin + c * kelvin * $ln(kelvin / REFERENCE_K);
  endfunction

  // PTAT current over a resistor with its own TC
  function automatic real ptat(input real at_reference, input real tc1,
                               input real tc2, input real kelvin);
    real delta;
    delta = kelvin - REFERENCE_K;
    return at_reference * (kelvin / REFERENCE_K)
           / (1.0 + tc1 * delta + tc2 * delta * delta);
  endfunction

  // --------------------------------------------------------------------------
  // Supply path and start-up constants
  // --------------------------------------------------------------------------
  // S (1 + s / wz) / (1 + s / wp) is split into a direct share wp / wz of the
  // supply and a first-order low-pass on the rest.
  localparam real PI            = 3.14159265358979;
  localparam real SUPPLY_TAU    = 1.0 / (2.0 * PI * SUPPLY_POLE_HZ);
  localparam real SUPPLY_DIRECT = SUPPLY_POLE_HZ / SUPPLY_ZERO_HZ;

  // Steps of the timer that advances both settles. Each update is exact for
  // a supply held since the last one, but the outputs hold between updates,
  // which delays the low-pass share by half a step. A hundredth of the
  // supply time constant keeps that under 0.05 dB on the rejection.
  localparam real SUPPLY_STEP_NS = SUPPLY_TAU * 1e9 / 100.0;
  localparam real START_STEP_NS  = START_TAU_US * 1e3 / 200.0;
  localparam real STEP_NS        = (SUPPLY_STEP_NS < START_STEP_NS)
                                   ? SUPPLY_STEP_NS : START_STEP_NS;

  localparam real READY_BAND     = 0.01;
  localparam real SETTLED_SHARE  = 1.0 - 1e-9;
  localparam real SUPPLY_QUIET_V = 1e-9;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  real  kelvin;
  real  supply_held    = 0.0;
  real  supply_lowpass = 0.0;
  real  supply_seen;
  real  last_update_ns = 0.0;
  real  start_ns       = 0.0;
  real  settle         = 0.0;
  real  vref_settled;
  real  vbe_value;
  real  vref_raw_value;
  real  iref_value;
  logic powered        = 1'b0;
  logic moving         = 1'b0;
  logic tick           = 1'b0;
  logic shorted        = 1'b0;

  // --------------------------------------------------------------------------
  // Update
  // --------------------------------------------------------------------------
  always @(vdda, temp_c, sel_vbe, sel_vref, sel_iref, tick) begin : update
    real now_ns;
    real age_s;

    now_ns = $realtime;
    kelvin = temp_c + ZERO_C_K;

    // low-pass part, the supply held since the last update
    supply_lowpass = supply_held + (supply_lowpass - supply_held)
                     * $exp(-(now_ns - last_update_ns) * 1e-9 / SUPPLY_TAU);
    supply_held    = vdda;
    last_update_ns = now_ns;

    // power and start-up
    if (!powered && vdda >= START_SUPPLY) begin
      powered  = 1'b1;
      start_ns = now_ns;
    end else if (powered && vdda < START_SUPPLY) begin
      powered = 1'b0;
    end

    // The supply path starts from rest when the settle begins, because its
    // zero and pole describe the running block and not the supply ramp.
    settle = 0.0;
    age_s  = (now_ns - start_ns) * 1e-9 - START_DELAY_US * 1e-6;
    if (powered && age_s > 0.0)
      settle = 1.0 - $exp(-age_s / (START_TAU_US * 1e-6));
    else
      supply_lowpass = vdda;
    if (settle > SETTLED_SHARE)
      settle = 1.0;

    // reference
    supply_seen  = SUPPLY_DIRECT * vdda + (1.0 - SUPPLY_DIRECT) * supply_lowpass;
    vref_settled = bandgap(VREF_A, VREF_B, VREF_C, kelvin)
                   + SUPPLY_GAIN * (vdda - VFIT);
    vref         = settle * (bandgap(VREF_A, VREF_B, VREF_C, kelvin)
                             + SUPPLY_GAIN * (supply_seen - VFIT));
    ready        = powered
                   && (vref - vref_settled <= READY_BAND * vref_settled)
                   && (vref_settled - vref <= READY_BAND * vref_settled);

    // bias sinks
    ibias0 = settle * ptat(IBIAS0_27C, IBIAS0_TC1, IBIAS0_TC2, kelvin);
    ibias1 = settle * ptat(IBIAS1_27C, IBIAS1_TC1, IBIAS1_TC2, kelvin);
    ibias2 = settle * ptat(IBIAS2_27C, IBIAS2_TC1, IBIAS2_TC2, kelvin);
    ibias3 = settle * ptat(IBIAS3_27C, IBIAS3_TC1, IBIAS3_TC2, kelvin);

    // test pin
    vbe_value      = settle * bandgap(VBE_A, VBE_B, VBE_C, kelvin);
    vref_raw_value = settle * bandgap(VREF_RAW_A, VREF_RAW_B, VREF_RAW_C, kelvin);
    iref_value     = settle * ptat(IREF_27C, IREF_TC1, IREF_TC2, kelvin);

    case ({sel_iref, sel_vref, sel_vbe})
      3'b000: begin test_value = 0.0;            test_is_current = 1'b0; test_routed = 1'b0; end
      3'b001: begin test_value = vbe_value;      test_is_current = 1'b0; test_routed = 1'b1; end
      3'b010: begin test_value = vref_raw_value; test_is_current = 1'b0; test_routed = 1'b1; end
      3'b100: begin test_value = iref_value;     test_is_current = 1'b1; test_routed = 1'b1; end

      // Two or more selects short their nodes in the circuit, which no
      // model value follows, and an unknown select routes nothing known.
      // The pin reads -1, a value no mode gives, and each entry into that
      // state is reported.
      default: begin
        test_value      = -1.0;
        test_is_current = 1'b0;
        test_routed     = 1'b0;
        if (!shorted)
          $display("pufref_model: at %0.3f ns selects %b%b%b route no single node",
                   $realtime, sel_iref, sel_vref, sel_vbe);
      end
    endcase
    shorted = !(test_routed || {sel_iref, sel_vref, sel_vbe} === 3'b000);

    // keep the timer running while a settle is under way
    moving = powered && ((settle < 1.0)
                         || (supply_lowpass - supply_held > SUPPLY_QUIET_V)
                         || (supply_held - supply_lowpass > SUPPLY_QUIET_V));
  end

  // --------------------------------------------------------------------------
  // Timer
  // --------------------------------------------------------------------------
  // One update after time zero, so inputs set at time zero are always seen
  initial #0 tick = !tick;

  always begin : timer
    wait (moving);
    #(STEP_NS);
    tick = !tick;
  end

endmodule
