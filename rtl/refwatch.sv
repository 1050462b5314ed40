// clk sends a slow toggle (clk/8) into the fb4 domain, where every change clears a 3-bit counter.
// Eight fb4 cycles with no change mean clk has stopped, so the fb4 side flips lost_toggle and raises
// pending at once, for gating, since no clk flop can act then. When clk runs again the clk domain sees
// the flip, answers with ack and raises ref_event for one cycle.
module refwatch (
  input  logic clk,
  input  logic rst_n,
  input  logic fb4,
  input  logic fb4_rst_n,
  output logic pending,
  output logic ref_event
);

  logic [2:0] beat;
  logic       ack;
  logic       lost_sync;

  // clk beat

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) beat <= '0;
    else        beat <= beat + 1'b1;

  // fb4 domain watch
  logic       beat_sync;
  logic       beat_seen;
  logic       ack_sync;
  logic       lost_toggle;
  logic [2:0] idle;
  logic       clear;

  sync2 beat_sync_inst (
    .clk  (fb4),
    .rst_n(fb4_rst_n),
    .d    (beat[2]),
    .q    (beat_sync)
  );

  sync2 ack_sync_inst (
    .clk  (fb4),
    .rst_n(fb4_rst_n),
    .d    (ack),
    .q    (ack_sync)
  );

  assign clear   = beat_sync ^ beat_seen;
  assign pending = lost_toggle ^ ack_sync;

  always_ff @(posedge fb4 or negedge fb4_rst_n)
    if (!fb4_rst_n) begin
      beat_seen   <= 1'b0;
      idle        <= '0;
      lost_toggle <= 1'b0;
    end else begin
      beat_seen <= beat_sync;
      if (clear)
        idle <= '0;
      else if (idle != 3'd7)
        idle <= idle + 1'b1;
      else if (!pending)
        lost_toggle <= ~lost_toggle;
    end

  // clk domain answer
  sync2 lost_sync_inst (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (lost_toggle),
    .q    (lost_sync)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ack <= 1'b0;
    else        ack <= lost_sync;

  assign ref_event = lost_sync ^ ack;

endmodule
