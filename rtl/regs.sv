// Register bus
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        start,
  output logic        manual,
  output logic        research,
  output logic [3:0]  manual_code,
  input  logic [3:0]  band,
  input  logic        locked,
  input  logic        ref_pending,
  input  logic        done,
  input  logic        cal_fail,
  input  logic [2:0]  state,
  input  logic        lol_set,
  input  logic        ref_set,
  input  logic        count_valid,
  input  logic [11:0] count
);

  localparam logic [3:0]  ADDR_CTRL   = 4'h0;
  localparam logic [3:0]  ADDR_BAND   = 4'h1;
  localparam logic [3:0]  ADDR_STATUS = 4'h2;
  localparam logic [3:0]  ADDR_COUNT  = 4'h3;
  localparam logic [3:0]  ADDR_ID     = 4'h4;
  localparam logic [15:0] ID          = 16'h4C43;

  logic        write;
  logic        lol;
  logic        ref_lost;
  logic [11:0] last_count;

  assign write = sel && we;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b0;
      start       <= 1'b0;
      manual      <= 1'b0;
      research    <= 1'b0;
      manual_code <= 4'h8;
      lol         <= 1'b0;
      ref_lost    <= 1'b0;
      last_count  <= '0;
    end else begin
      start <= write && addr == ADDR_CTRL && wdata[1];

      if (write && addr == ADDR_CTRL) begin
        enable   <= wdata[0];
        manual   <= wdata[2];
        research <= wdata[3];
      end

      if (write && addr == ADDR_BAND)
        manual_code <= wdata[3:0];

      // sticky flags, a new event wins over write-1-to-clear
      if (lol_set)
        lol <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[1])
        lol <= 1'b0;

      if (ref_set)
        ref_lost <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[4])
        ref_lost <= 1'b0;

      if (count_valid)
        last_count <= count;
    end

  // While the reference is gone clk is stopped and no flop here can change, so the fb4 domain's
  // pending flag is merged straight into the STATUS read until the clk domain has taken it over.
  always_comb begin
    rdata = '0;
    if (sel)
      case (addr)
        ADDR_CTRL:   rdata = {12'h000, research, manual, 1'b0, enable};
        ADDR_BAND:   rdata = {4'h0, band, 4'h0, manual_code};
        ADDR_STATUS: rdata = {5'h00, state, 3'b000, ref_lost || ref_pending, cal_fail, done,
                              lol || ref_pending, locked && !ref_pending};
        ADDR_COUNT:  rdata = {4'h0, last_count};
        ADDR_ID:     rdata = ID;
        default:     rdata = '0;
      endcase
  end

  logic unused_wdata;
  assign unused_wdata = ^wdata[15:5];

endmodule
