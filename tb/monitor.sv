// Invariants of pll_ctrl's outputs and status, checked on every clk edge after reset.
module monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        preset,
  input  logic        presetb,
  input  logic [1:0]  psel,
  input  logic [3:0]  band,
  input  logic [15:0] status,
  input  logic        status_valid,
  output logic        violation
);

  logic       locked, cal_fail;
  logic [2:0] state;
  logic       hold_before;
  logic [3:0] band_before;
  logic [7:0] settle;
  logic [7:0] reported;

  assign locked = status[0];
  assign cal_fail = status[3];
  assign state = status[10:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_before <= 1'b1;
      band_before <= '0;
      settle <= '0;
      reported <= '0;
      violation <= 1'b0;
    end else begin
      hold_before <= hold;
      band_before <= band;
      if (settle != 8'd4) begin
        settle <= settle + 8'd1;
      end else begin
        if (presetb == preset) report("presetb is not the complement of preset");
        if (preset && !hold) report("preset high with the PFD released");
        if (psel == 2'b11) report("psel 11 selects no preset level");
        if (!hold && !hold_before && band != band_before) report("band changed with the loop closed");
        if (status_valid && locked && cal_fail) report("locked together with cal_fail");
        if (status_valid && locked && state != 3'd6) report("locked outside the locked state");
        if (status_valid && state == 3'd7 && !cal_fail) report("failed state without cal_fail");
      end
    end
  end

  // Only the first few violations are printed, every one is counted in the sticky flag
  task automatic report(input string what);
    violation <= 1'b1;
    if (reported < 8'd8) begin
      reported <= reported + 8'd1;
      $display("monitor: %s (hold %b preset %b presetb %b psel %b band %0d status %h)",
               what, hold, preset, presetb, psel, band, status);
    end
  endtask

endmodule
