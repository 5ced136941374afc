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
  localparam int          FRAME_BITS    = 26;
  localparam logic [15:0] FRAME_KEY     = 16'h5A3C;
  localparam logic [1:0]  FRAME_TRAILER = 2'b01;

  localparam logic [3:0]  MODE_VBE      = 4'd1;
  localparam logic [3:0]  MODE_VREF     = 4'd2;
  localparam logic [3:0]  MODE_IREF     = 4'd3;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  logic [FRAME_BITS-2:0] history;
  logic [2:0]            select_pending;
  logic [2:0]            select;
  logic [1:0]            gap_count;

  // Lint accepts trim without a reader, because the block has no trim input
  // yet.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]            trim;
  /* verilator lint_on UNUSEDSIGNAL */

  // --------------------------------------------------------------------------
  // Key search
  // --------------------------------------------------------------------------
  // window including the bit on this edge
  logic [FRAME_BITS-1:0] window;
  logic                  frame_found;
  logic [3:0]            frame_mode;
  logic [3:0]            frame_trim;

  // A frame shifted by one lost or extra edge ends in 00, or in 11 against
  // the high tm_sdi of the gap, so the trailer refuses it.
  assign window      = {history, tm_sdi};
  assign frame_found = (window[25:10] == FRAME_KEY) && (window[1:0] == FRAME_TRAILER);
  assign frame_mode  = window[9:6];
  assign frame_trim  = window[5:2];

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
  // The window is not cleared on a decode. A partial frame left by a stopped
  // clock can then complete with the head of the next frame, and that frame
  // still decodes on its own last edge.
  //
  // A gap edge that shifts in a 0 drops the pending select. Every key starts
  // with a 0, so a clock that stops in the gap and resumes with a new frame
  // never raises the old mode.
  always_ff @(posedge tm_sck or negedge tm_rst_n) begin
    if (!tm_rst_n) begin
      history        <= '0;
      trim           <= '0;
      select_pending <= '0;
      select         <= '0;
      gap_count      <= '0;
    end else begin
      history <= window[FRAME_BITS-2:0];

      if (frame_found) begin
        trim           <= frame_trim;
        select_pending <= frame_select;
        select         <= '0;
        gap_count      <= 2'd2;
      end else if (gap_count != 2'd0) begin
        if (!tm_sdi) begin
          select_pending <= '0;
          gap_count      <= 2'd0;
        end else begin
          if (gap_count == 2'd1) begin
            select <= select_pending;
          end
          gap_count <= gap_count - 2'd1;
        end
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
