// ============================================================================
// pufref_tmctl.sv  Serial test-mode controller
// ============================================================================

module pufref_tmctl (
  input  logic tm_sck,
  input  logic tm_sdi,
  input  logic tm_rst_n,
  output logic sel_vbe,
  output logic sel_vref,
  output logic sel_iref
);

  // --------------------------------------------------------------------------
  // Frame format
  // --------------------------------------------------------------------------
  localparam logic [15:0] FRAME_KEY  = 16'h5A3C;
  localparam logic [3:0]  MODE_VBE   = 4'd1;
  localparam logic [3:0]  MODE_VREF  = 4'd2;
  localparam logic [3:0]  MODE_IREF  = 4'd3;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  logic [22:0] history;
  logic [2:0]  select_pending;
  logic [2:0]  select;
  logic [1:0]  gap_count;

  // Lint accepts trim without a reader, because the block has no trim input
  // yet.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  trim;
  /* verilator lint_on UNUSEDSIGNAL */

  // --------------------------------------------------------------------------
  // Key search
  // --------------------------------------------------------------------------
  // 24-bit window including the bit on this edge
  logic [23:0] window;
  logic        frame_found;
  logic [3:0]  frame_mode;

  assign window      = {history, tm_sdi};
  assign frame_found = (window[23:8] == FRAME_KEY);
  assign frame_mode  = window[7:4];

  // mode to one-hot select
  logic [2:0] frame_select;

  always_comb begin
    case (frame_mode)
      MODE_VBE:  frame_select = 3'b001;
      MODE_VREF: frame_select = 3'b010;
      MODE_IREF: frame_select = 3'b100;
      default:   frame_select = 3'b000;
    endcase
  end

  // --------------------------------------------------------------------------
  // Decode and break-before-make
  // --------------------------------------------------------------------------
  // The window clears on the decoding edge, so no bit of a decoded frame can
  // take part in a second key match.
  always_ff @(posedge tm_sck or negedge tm_rst_n) begin
    if (!tm_rst_n) begin
      history        <= '0;
      trim           <= '0;
      select_pending <= '0;
      select         <= '0;
      gap_count      <= '0;
    end else if (frame_found) begin
      history        <= '0;
      trim           <= window[3:0];
      select_pending <= frame_select;
      select         <= '0;
      gap_count      <= 2'd2;
    end else begin
      history        <= window[22:0];

      // raise two edges after the decode
      if (gap_count == 2'd1) begin
        select <= select_pending;
      end
      if (gap_count != 2'd0) begin
        gap_count <= gap_count - 2'd1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  assign sel_vbe  = select[0];
  assign sel_vref = select[1];
  assign sel_iref = select[2];

endmodule
