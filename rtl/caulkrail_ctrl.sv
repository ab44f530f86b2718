// caulkrail control logic

module caulkrail_ctrl #(
  parameter int unsigned SETTLE_CYCLES = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  input  logic       fire,
  output logic [2:0] en,
  output logic       band,
  output logic [2:0] trim,
  output logic [2:0] dtrim,
  output logic [1:0] rtrim
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_TRIM   = 4'h1;
  localparam logic [3:0] ADDR_RTRIM  = 4'h2;
  localparam logic [3:0] ADDR_STATUS = 4'h3;
  localparam logic [3:0] ADDR_COUNT  = 4'h4;

  localparam logic       BAND_RESET = 1'b1;
  localparam logic [2:0] TRIM_RESET = 3'd4;

  localparam int unsigned WAIT_BITS = $clog2(SETTLE_CYCLES);

  typedef enum logic [1:0] {
    IDLE,
    DRAIN,
    SETTLE
  } state_t;

  logic       write, write_ctrl, write_trim, write_rtrim;
  logic [2:0] en_request, en_request_next;
  logic       band_request, band_request_next;
  logic [2:0] trim_request, trim_request_next;
  logic [2:0] dtrim_request, dtrim_request_next;
  logic [1:0] rtrim_request, rtrim_request_next;
  logic       setting_change;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;

  logic       caught;
  logic       fire_meta;
  logic       fire_seen;
  logic       sticky;
  logic [7:0] count;

  assign write = psel & penable & pwrite;

  // take this cycle's write into the requested values
  assign write_ctrl  = write && paddr == ADDR_CTRL;
  assign write_trim  = write && paddr == ADDR_TRIM;
  assign write_rtrim = write && paddr == ADDR_RTRIM;

  assign en_request_next    = write_ctrl  ? pwdata[2:0] : en_request;
  assign band_request_next  = write_ctrl  ? pwdata[3]   : band_request;
  assign trim_request_next  = write_trim  ? pwdata[2:0] : trim_request;
  assign dtrim_request_next = write_trim  ? pwdata[6:4] : dtrim_request;
  assign rtrim_request_next = write_rtrim ? pwdata[1:0] : rtrim_request;

  assign setting_change = {band_request_next, trim_request_next, dtrim_request_next, rtrim_request_next}
                       != {band, trim, dtrim, rtrim};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_request    <= '0;
      band_request  <= BAND_RESET;
      trim_request  <= TRIM_RESET;
      dtrim_request <= '0;
      rtrim_request <= '0;
    end else begin
      en_request    <= en_request_next;
      band_request  <= band_request_next;
      trim_request  <= trim_request_next;
      dtrim_request <= dtrim_request_next;
      rtrim_request <= rtrim_request_next;
    end
  end

  // sequence a setting change through en off, a wait, the new setting, a wait and en back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      en         <= '0;
      band       <= BAND_RESET;
      trim       <= TRIM_RESET;
      dtrim      <= '0;
      rtrim      <= '0;
    end else begin
      case (state)
        IDLE:
          if (setting_change) begin
            en         <= '0;
            wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
            state      <= DRAIN;
          end else begin
            en <= en_request_next;
          end

        DRAIN:
          if (wait_count == '0) begin
            {band, trim, dtrim, rtrim} <= {band_request_next, trim_request_next,
                                           dtrim_request_next, rtrim_request_next};
            wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
            state      <= SETTLE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // The pairs have been off for the whole drain, so a later setting
        // is applied at once and only the settling wait starts again.
        SETTLE:
          if (setting_change) begin
            {band, trim, dtrim, rtrim} <= {band_request_next, trim_request_next,
                                           dtrim_request_next, rtrim_request_next};
            wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
          end else if (wait_count == '0) begin
            en    <= en_request_next;
            state <= IDLE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        default: state <= IDLE;
      endcase
    end
  end

  // Catch each fire pulse on an asynchronous set, since a 2.5 ns pulse can
  // fall between two clock edges. The set wins over the clear while fire is
  // high. The reset is synchronous here because read_slang takes one
  // asynchronous load per flop, so rst_n must stay low across a clock edge.
  always_ff @(posedge clk or posedge fire) begin
    if (fire)
      caught <= 1'b1;
    else if (fire_seen || !rst_n)
      caught <= 1'b0;
  end

  // synchronise the catcher
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fire_meta <= 1'b0;
      fire_seen <= 1'b0;
    end else begin
      fire_meta <= caught;
      fire_seen <= fire_meta;
    end
  end

  // Set the sticky flag and count each cycle of the synchronised copy. A
  // firing seen in the cycle of a clearing write is kept, so none is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sticky <= 1'b0;
      count  <= '0;
    end else begin
      if (fire_seen)
        sticky <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[1])
        sticky <= 1'b0;

      if (write && paddr == ADDR_COUNT)
        count <= {7'd0, fire_seen};
      else if (fire_seen && count != 8'hff)
        count <= count + 1'b1;
    end
  end

  // read the registers
  always_comb begin
    case (paddr)
      ADDR_CTRL:   prdata = {4'd0, band_request, en_request};
      ADDR_TRIM:   prdata = {1'b0, dtrim_request, 1'b0, trim_request};
      ADDR_RTRIM:  prdata = {6'd0, rtrim_request};
      ADDR_STATUS: prdata = {6'd0, sticky, state != IDLE};
      ADDR_COUNT:  prdata = count;
      default:     prdata = '0;
    endcase
  end

endmodule
