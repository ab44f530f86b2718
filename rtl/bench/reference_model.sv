// caulkrail_ctrl reference model

module ctrl_reference_model #(
  parameter int SETTLE_CYCLES = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  input  logic       fire,
  output logic [7:0] prdata,
  output logic [2:0] en,
  output logic       band,
  output logic [2:0] trim,
  output logic [2:0] dtrim,
  output logic [1:0] rtrim,
  output logic       busy,
  output logic       flag,
  output logic [7:0] active
);

  // values as last written
  int want_en, want_band, want_trim, want_dtrim, want_rtrim;

  // values on the outputs
  int out_en, out_band, out_trim, out_dtrim, out_rtrim;

  // cycles left with en off before the new setting, and after it
  int off_left, settle_left;

  // fire pulse caught, and its two synchroniser stages
  bit pending, stage1, stage2;

  int cycles_active;
  bit sticky;

  function automatic bit setting_differs();
    return want_band != out_band || want_trim != out_trim
        || want_dtrim != out_dtrim || want_rtrim != out_rtrim;
  endfunction

  task automatic apply_setting();
    out_band  = want_band;
    out_trim  = want_trim;
    out_dtrim = want_dtrim;
    out_rtrim = want_rtrim;
  endtask

  // Set in the nonblocking region, so that a pulse rising on a clock edge
  // survives the clock process's clear in the same time step.
  always @(posedge fire) pending <= 1'b1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      want_en = 0; want_band = 1; want_trim = 4; want_dtrim = 0; want_rtrim = 0;
      out_en = 0; out_band = 1; out_trim = 4; out_dtrim = 0; out_rtrim = 0;
      off_left = 0;
      settle_left = 0;
      stage1 = 0;
      stage2 = 0;
      sticky = 0;
      cycles_active = 0;
    end else begin
      bit seen;
      bit write;
      seen = stage2;
      write = psel && penable && pwrite;

      // take this cycle's write
      if (write) begin
        case (paddr)
          4'h0: begin want_en = pwdata[2:0]; want_band = pwdata[3]; end
          4'h1: begin want_trim = pwdata[2:0]; want_dtrim = pwdata[6:4]; end
          4'h2: want_rtrim = pwdata[1:0];
          default: ;
        endcase
      end

      // step the setting sequence
      if (off_left > 0) begin
        off_left--;
        if (off_left == 0) begin
          apply_setting();
          settle_left = SETTLE_CYCLES;
        end
      end else if (settle_left > 0) begin
        if (setting_differs()) begin
          apply_setting();
          settle_left = SETTLE_CYCLES;
        end else begin
          settle_left--;
          if (settle_left == 0) out_en = want_en;
        end
      end else if (setting_differs()) begin
        out_en = 0;
        off_left = SETTLE_CYCLES;
      end else begin
        out_en = want_en;
      end

      // flag and count from the synchronised copy
      if (seen) sticky = 1;
      else if (write && paddr == 4'h3 && pwdata[1]) sticky = 0;

      if (write && paddr == 4'h4) cycles_active = seen;
      else if (seen && cycles_active < 255) cycles_active++;

      // move the synchroniser, then clear what it has carried
      stage2 = stage1;
      stage1 = pending;
      if (fire) pending = 1;
      else if (seen) pending = 0;
    end
  end

  // synchronous clear of the catcher while in reset
  always @(posedge clk) if (!rst_n && !fire) pending <= 1'b0;

  assign en     = out_en[2:0];
  assign band   = out_band[0];
  assign trim   = out_trim[2:0];
  assign dtrim  = out_dtrim[2:0];
  assign rtrim  = out_rtrim[1:0];
  assign busy   = off_left > 0 || settle_left > 0;
  assign flag   = sticky;
  assign active = cycles_active[7:0];

  always_comb begin
    case (paddr)
      4'h0:    prdata = {4'd0, 1'(want_band), 3'(want_en)};
      4'h1:    prdata = {1'b0, 3'(want_dtrim), 1'b0, 3'(want_trim)};
      4'h2:    prdata = {6'd0, 2'(want_rtrim)};
      4'h3:    prdata = {6'd0, sticky, busy};
      4'h4:    prdata = 8'(cycles_active);
      default: prdata = 8'd0;
    endcase
  end

endmodule
