// ============================================================================
// pufref_tmctl_bench.sv  Self-checking bench of controller and model
// ============================================================================

`timescale 1ns/1ps

module pufref_tmctl_bench;

  // --------------------------------------------------------------------------
  // Tester timing, ns
  // --------------------------------------------------------------------------
  localparam int SCK_PERIOD   = 100;
  localparam int SCK_LOW      = 50;
  localparam int EXTRA_RISE   = 25;
  localparam int EXTRA_HIGH   = 12;
  localparam int GAP_EDGES    = 3;
  localparam int LONG_GAP     = 8;
  localparam int STOP_TIME    = 20_000;
  localparam int RESET_HOLD   = 1_000;
  localparam int RESET_LEAD   = 10;

  localparam int DWELL_NORMAL = 10_000;
  localparam int DWELL_VBE    = 200_000;
  localparam int DWELL_VREF   = 1_000_000;
  localparam int DWELL_IREF   = 100_000;

  localparam int RAMP_STEPS   = 1_000;
  localparam int RAMP_STEP    = 10;
  localparam int READY_POLL   = 1_000;
  localparam int READY_POLLS  = 1_000;
  localparam int VREF_SAMPLE  = 500;
  localparam int WATCHDOG     = 1_000_000_000;

  // --------------------------------------------------------------------------
  // Supply and temperature
  // --------------------------------------------------------------------------
  localparam real VDDA        = 3.3;
  localparam real TEMPERATURE = 27.0;

  // --------------------------------------------------------------------------
  // Frame format
  // --------------------------------------------------------------------------
  localparam int          FRAME_BITS    = 26;
  localparam logic [15:0] FRAME_KEY     = 16'h5A3C;
  localparam logic [1:0]  FRAME_TRAILER = 2'b01;

  localparam int EDGE_LOST  = 0;
  localparam int EDGE_ONE   = 1;
  localparam int EDGE_EXTRA = 2;

  // --------------------------------------------------------------------------
  // Physical windows of the readings
  // --------------------------------------------------------------------------
  localparam real VREF_LOW  = 1.15;
  localparam real VREF_HIGH = 1.25;
  localparam real VBE_LOW   = 0.3;
  localparam real VBE_HIGH  = 0.9;
  localparam real IREF_LOW  = 50e-9;
  localparam real IREF_HIGH = 1e-6;

  // --------------------------------------------------------------------------
  // Controller and model
  // --------------------------------------------------------------------------
  logic tm_sck;
  logic tm_sdi;
  logic tm_rst_n;
  logic sel_vbe;
  logic sel_vref;
  logic sel_iref;

  real  vdda;
  real  temp_c;
  real  vref;
  real  ibias0;
  real  ibias1;
  real  ibias2;
  real  ibias3;
  real  test_value;
  logic test_is_current;
  logic test_routed;
  logic ready;

  pufref_tmctl controller (
    .tm_sck   (tm_sck),
    .tm_sdi   (tm_sdi),
    .tm_rst_n (tm_rst_n),
    .sel_vbe  (sel_vbe),
    .sel_vref (sel_vref),
    .sel_iref (sel_iref)
  );

  pufref_model model (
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

  logic [2:0] selects;
  assign selects = {sel_iref, sel_vref, sel_vbe};

  // --------------------------------------------------------------------------
  // Counts
  // --------------------------------------------------------------------------
  int    cases;
  int    checks;
  int    failures;
  string case_name = "start";

  real   reading [4];
  real   vref_lowest  = 1e9;
  real   vref_highest = -1e9;
  real   ready_us;

  task automatic check(input logic condition, input string detail);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("miss %s: %s at %t", case_name, detail, $realtime);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
  endtask

  function automatic logic [2:0] mode_select(input logic [3:0] mode);
    case (mode)
      4'd1:    return 3'b001;
      4'd2:    return 3'b010;
      4'd3:    return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  function automatic logic [FRAME_BITS-1:0] frame_word(input logic [3:0] mode, input logic [3:0] trim);
    return {FRAME_KEY, mode, trim, FRAME_TRAILER};
  endfunction

  // --------------------------------------------------------------------------
  // Decode monitor
  // --------------------------------------------------------------------------
  // The key match is read from inside the controller, because a decode of
  // mode 0 or of another trim leaves the selects as they were.
  int         edge_count;
  int         decode_count;
  int         decode_edge;
  logic [7:0] decoded_word;
  logic       watch_decodes = 1'b0;
  logic [7:0] allowed_word;

  always @(posedge tm_sck) begin
    edge_count++;
    if (controller.frame_found === 1'b1) begin
      decode_count++;
      decode_edge  = edge_count;
      decoded_word = {controller.frame_mode, controller.frame_trim};
      if (watch_decodes) begin
        check(decoded_word === allowed_word,
              $sformatf("decoded mode %0d trim %0d where mode %0d trim %0d was sent",
                        decoded_word[7:4], decoded_word[3:0], allowed_word[7:4], allowed_word[3:0]));
      end
    end
  end

  // --------------------------------------------------------------------------
  // Break-before-make and VREF monitors
  // --------------------------------------------------------------------------
  logic watch_selects = 1'b0;
  logic watch_vref    = 1'b0;

  always @(selects) begin
    if (watch_selects) begin
      checks++;
      if ((sel_vbe + sel_vref + sel_iref) > 2'd1 || $isunknown(selects)) begin
        failures++;
        $display("miss break_before_make: selects %b in case %s at %t", selects, case_name, $realtime);
      end
    end
  end

  always #(VREF_SAMPLE) begin
    if (watch_vref) begin
      if (vref < vref_lowest)  vref_lowest  = vref;
      if (vref > vref_highest) vref_highest = vref;
      check(vref >= VREF_LOW && vref <= VREF_HIGH,
            $sformatf("VREF at %.4f V with selects %b", vref, selects));
    end
  end

  // --------------------------------------------------------------------------
  // Tester
  // --------------------------------------------------------------------------
  // One bit period with its data set while tm_sck is low. A lost edge leaves
  // the clock low, and an extra edge adds a short pulse ahead of the normal
  // one, both with the same data.
  task automatic bit_period(input logic value, input int edges);
    tm_sdi = value;
    if (edges == EDGE_ONE) begin
      #(SCK_LOW)              tm_sck = 1'b1;
      #(SCK_PERIOD - SCK_LOW) tm_sck = 1'b0;
    end else if (edges == EDGE_EXTRA) begin
      #(EXTRA_RISE)                        tm_sck = 1'b1;
      #(EXTRA_HIGH)                        tm_sck = 1'b0;
      #(SCK_LOW - EXTRA_RISE - EXTRA_HIGH) tm_sck = 1'b1;
      #(SCK_PERIOD - SCK_LOW)              tm_sck = 1'b0;
    end else begin
      #(SCK_PERIOD);
    end
  endtask

  task automatic send_bits(input logic [FRAME_BITS-1:0] word, input int count,
                           input int slip_position, input int slip_edges);
    for (int position = 0; position < count; position++) begin
      bit_period(word[FRAME_BITS-1-position], (position == slip_position) ? slip_edges : EDGE_ONE);
    end
  endtask

  task automatic send_gap(input int edges);
    repeat (edges) bit_period(1'b1, EDGE_ONE);
  endtask

  // A whole frame, with the selects held until the decoding edge and all
  // dropped on it. A frame after a stopped partial one may see an earlier
  // decode of stale bits, which can only drop the selects.
  task automatic send_frame_checked(input logic [3:0] mode, input logic [3:0] trim,
                                    input logic [2:0] held, input logic allow_early_drop);
    logic [FRAME_BITS-1:0] word;
    word = frame_word(mode, trim);
    for (int position = 0; position < FRAME_BITS - 1; position++) begin
      bit_period(word[FRAME_BITS-1-position], EDGE_ONE);
      if (allow_early_drop) begin
        check(selects === held || selects === 3'b000,
              $sformatf("selects %b at frame bit %0d, %b or none expected", selects, position, held));
      end else begin
        check(selects === held,
              $sformatf("selects %b at frame bit %0d, %b expected", selects, position, held));
      end
    end
    bit_period(word[0], EDGE_ONE);
    check(decode_edge == edge_count && decoded_word === {mode, trim},
          $sformatf("frame of mode %0d trim %0d not decoded on its last edge", mode, trim));
    check(selects === 3'b000, $sformatf("selects %b after the decoding edge", selects));
  endtask

  // Gap edges after a decode, tm_sdi high. The new select rises on the
  // second edge.
  task automatic send_gap_checked(input logic [3:0] mode, input int edges);
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      bit_period(1'b1, EDGE_ONE);
      if (edge_index < 2) begin
        check(selects === 3'b000, $sformatf("selects %b at gap edge %0d", selects, edge_index));
      end else begin
        check(selects === mode_select(mode),
              $sformatf("selects %b at gap edge %0d after mode %0d", selects, edge_index, mode));
      end
    end
  endtask

  task automatic change_mode(input logic [3:0] mode, input logic [3:0] trim, input int gap_edges);
    send_frame_checked(mode, trim, selects, 1'b0);
    send_gap_checked(mode, gap_edges);
  endtask

  // Reset with tm_sck low, held without a clock
  task automatic pulse_reset;
    tm_rst_n = 1'b0;
    #1;
    check(selects === 3'b000, $sformatf("selects %b after tm_rst_n fell, no clock", selects));
    #(RESET_HOLD);
    tm_rst_n = 1'b1;
    #(SCK_PERIOD);
  endtask

  // --------------------------------------------------------------------------
  // Readings on the model's test pin
  // --------------------------------------------------------------------------
  task automatic read_pin(input logic [3:0] mode);
    read_pin_value(mode);
    if (mode < 4) reading[mode] = test_value;
  endtask

  task automatic read_pin_value(input logic [3:0] mode);
    case (mode)
      4'd1: begin
        #(DWELL_VBE);
        check(test_routed === 1'b1 && test_is_current === 1'b0 &&
              test_value >= VBE_LOW && test_value <= VBE_HIGH,
              $sformatf("VBE mode reads %.4g, routed %b, current %b", test_value, test_routed, test_is_current));
      end
      4'd2: begin
        #(DWELL_VREF);
        check(test_routed === 1'b1 && test_is_current === 1'b0 &&
              test_value >= VREF_LOW && test_value <= VREF_HIGH,
              $sformatf("VREF_RAW mode reads %.4g, routed %b, current %b", test_value, test_routed, test_is_current));
      end
      4'd3: begin
        #(DWELL_IREF);
        check(test_routed === 1'b1 && test_is_current === 1'b1 &&
              test_value >= IREF_LOW && test_value <= IREF_HIGH,
              $sformatf("current mode reads %.4g, routed %b, current %b", test_value, test_routed, test_is_current));
      end
      default: begin
        #(DWELL_NORMAL);
        check(test_routed === 1'b0,
              $sformatf("mode %0d leaves the pin routed, reading %.4g", mode, test_value));
      end
    endcase
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  logic [3:0] mode_order [6] = '{4'd1, 4'd0, 4'd2, 4'd0, 4'd3, 4'd0};
  logic [3:0] stop_trims [2] = '{4'd0, 4'd11};

  task automatic every_mode;
    begin_case("every_mode");
    pulse_reset();
    read_pin(4'd0);
    foreach (mode_order[index]) begin
      change_mode(mode_order[index], 4'd0, GAP_EDGES);
      read_pin(mode_order[index]);
    end
  endtask

  task automatic back_to_back;
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        begin_case("back_to_back");
        pulse_reset();
        change_mode(from[3:0], 4'(from * 4 + to), GAP_EDGES);
        change_mode(to[3:0], 4'(15 - from * 4 - to), (to % 2) ? LONG_GAP : GAP_EDGES);
        change_mode(from[3:0], 4'd0, GAP_EDGES);

        begin_case("back_to_back_reset");
        pulse_reset();
        change_mode(from[3:0], 4'd0, GAP_EDGES);
        pulse_reset();
        change_mode(to[3:0], 4'd0, GAP_EDGES);
      end
    end
  endtask

  // Every single lost or extra edge at every bit of every mode and trim
  // word: the frame decodes as sent or not at all, and the next clean frame
  // decodes normally.
  task automatic slips;
    logic [3:0] mode;
    logic [3:0] trim;
    logic [3:0] previous;
    int         decodes_before;
    for (int word = 0; word < 256; word++) begin
      mode     = 4'(word / 16);
      trim     = 4'(word % 16);
      previous = 4'((mode + 1) % 4);
      for (int position = 0; position < FRAME_BITS; position++) begin
        for (int edges = EDGE_LOST; edges <= EDGE_EXTRA; edges += 2) begin
          begin_case("slip");
          pulse_reset();
          change_mode(previous, 4'd0, GAP_EDGES);

          decodes_before = decode_count;
          allowed_word   = {mode, trim};
          watch_decodes  = 1'b1;
          send_bits(frame_word(mode, trim), FRAME_BITS, position, edges);
          send_gap(GAP_EDGES);
          watch_decodes  = 1'b0;

          if (decode_count != decodes_before) begin
            check(selects === mode_select(mode),
                  $sformatf("selects %b after a %s edge at bit %0d of mode %0d trim %0d",
                            selects, edges == EDGE_LOST ? "lost" : "extra", position, mode, trim));
          end else begin
            check(selects === mode_select(previous),
                  $sformatf("selects %b after a refused frame, mode %0d kept", selects, previous));
          end

          change_mode(4'((mode + 2) % 4), 4'd0, GAP_EDGES);
        end
      end
    end
  endtask

  // Reset at every bit of a frame and of its gap, in either clock phase
  task automatic reset_at_every_bit;
    logic [3:0]            raised;
    logic [3:0]            sent;
    logic [FRAME_BITS-1:0] word;
    for (int mode = 1; mode < 4; mode++) begin
      for (int position = 0; position < FRAME_BITS + GAP_EDGES; position++) begin
        begin_case("reset_at_bit");
        raised = 4'(mode);
        sent   = 4'(mode % 3 + 1);
        word   = frame_word(sent, 4'd0);
        pulse_reset();
        change_mode(raised, 4'd0, GAP_EDGES);

        send_bits(word, (position < FRAME_BITS) ? position : FRAME_BITS, -1, EDGE_ONE);
        if (position > FRAME_BITS) send_gap(position - FRAME_BITS);

        tm_sdi = (position < FRAME_BITS) ? word[FRAME_BITS-1-position] : 1'b1;
        if (position % 2 == 0) begin
          #(SCK_LOW) tm_sck = 1'b1;
          #(RESET_LEAD) tm_rst_n = 1'b0;
          #1;
          check(selects === 3'b000, $sformatf("selects %b with tm_rst_n low at bit %0d, clock high", selects, position));
          #(RESET_HOLD) tm_sck = 1'b0;
        end else begin
          #(RESET_LEAD) tm_rst_n = 1'b0;
          #1;
          check(selects === 3'b000, $sformatf("selects %b with tm_rst_n low at bit %0d, clock low", selects, position));
          #(RESET_HOLD);
        end
        #(SCK_PERIOD) tm_rst_n = 1'b1;
        #(SCK_PERIOD);
        check(selects === 3'b000, $sformatf("selects %b after release at bit %0d", selects, position));

        change_mode(4'(sent % 3 + 1), 4'd0, GAP_EDGES);
      end
    end
  endtask

  // Clock stopped inside a frame, then a new frame. The partial frame's mode
  // never rises, and the new one decodes on its last edge.
  task automatic clock_stopped_mid_frame;
    int raised;
    int partial;
    int next;
    for (int first = 1; first < 4; first++) begin
      for (int shift = 1; shift < 3; shift++) begin
        raised  = first;
        partial = (first + shift - 1) % 3 + 1;
        next    = 6 - raised - partial;
        foreach (stop_trims[trim_index]) begin
          for (int count = 1; count < FRAME_BITS; count++) begin
            begin_case("stop_mid_frame");
            pulse_reset();
            change_mode(4'(raised), 4'd0, GAP_EDGES);
            send_bits(frame_word(4'(partial), stop_trims[trim_index]), count, -1, EDGE_ONE);
            #(STOP_TIME);
            check(selects === mode_select(4'(raised)),
                  $sformatf("selects %b with the clock stopped after %0d bits", selects, count));
            send_frame_checked(4'(next), 4'd0, mode_select(4'(raised)), 1'b1);
            send_gap_checked(4'(next), GAP_EDGES);
          end
        end
      end
    end
  endtask

  // Clock stopped in the gap before the select rises, then a new frame
  task automatic clock_stopped_in_gap;
    for (int raised = 1; raised < 4; raised++) begin
      for (int sent = 1; sent < 4; sent++) begin
        for (int next = 0; next < 4; next++) begin
          for (int gap_edges = 0; gap_edges < 2; gap_edges++) begin
            if (sent == raised || next == sent) continue;
            begin_case("stop_in_gap");
            pulse_reset();
            change_mode(4'(raised), 4'd0, GAP_EDGES);
            send_frame_checked(4'(sent), 4'd0, mode_select(4'(raised)), 1'b0);
            send_gap_checked(4'(sent), gap_edges);
            #(STOP_TIME);
            check(selects === 3'b000,
                  $sformatf("selects %b with the clock stopped after %0d gap edges", selects, gap_edges));
            send_frame_checked(4'(next), 4'd0, 3'b000, 1'b0);
            send_gap_checked(4'(next), GAP_EDGES);
          end
        end
      end
    end
  endtask

  task automatic unused_modes;
    for (int mode = 4; mode < 16; mode++) begin
      begin_case("unused_mode");
      pulse_reset();
      change_mode(4'(mode % 3 + 1), 4'd0, GAP_EDGES);
      change_mode(4'(mode), 4'd0, GAP_EDGES);
      read_pin(4'(mode));
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // tm_rst_n starts high and falls, because a low drive at time zero races
  // the flip-flops.
  initial begin
    $timeformat(-6, 3, " us", 0);
    tm_sck   = 1'b0;
    tm_sdi   = 1'b0;
    tm_rst_n = 1'b1;
    vdda     = 0.0;
    temp_c   = TEMPERATURE;
    #(RESET_LEAD) tm_rst_n = 1'b0;
    watch_selects = 1'b1;

    // supply ramp and start-up
    begin_case("start_up");
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(RAMP_STEP) vdda = VDDA * step / RAMP_STEPS;
    end
    for (int poll = 0; poll < READY_POLLS && ready !== 1'b1; poll++) begin
      #(READY_POLL);
    end
    check(ready === 1'b1, "model not ready 1 ms after the supply ramp");
    ready_us = $realtime / 1000.0;
    watch_vref = 1'b1;
    tm_rst_n   = 1'b1;
    #(SCK_PERIOD);

    every_mode();
    back_to_back();
    slips();
    reset_at_every_bit();
    clock_stopped_mid_frame();
    clock_stopped_in_gap();
    unused_modes();

    watch_vref = 1'b0;
    $display("ready_us = %.1f", ready_us);
    $display("reading_vbe_v = %.5f", reading[1]);
    $display("reading_vref_raw_v = %.5f", reading[2]);
    $display("reading_iref_na = %.3f", reading[3] * 1e9);
    $display("reading_open = %.3g", reading[0]);
    $display("vref_lowest_v = %.5f", vref_lowest);
    $display("vref_highest_v = %.5f", vref_highest);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(WATCHDOG);
    $display("logic bench stopped by its watchdog at %t", $realtime);
    $fatal(1);
  end

endmodule
