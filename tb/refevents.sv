// Reference events for the testbench, timed in the fb4 domain because clk stops with the reference.
//
// A toggle from the bus master starts one event: a gap of five fb4 cycles (20 fb cycles, a slip) or a
// stop of 36 fb4 cycles (about 0.93 us). ref_off gates the reference in the deck and rests at 0, so a
// model that has not been reset yet runs on the reference.
module refevents (
  input  logic       fb4,
  input  logic       rst_n,
  input  logic [1:0] event_code,
  input  logic       event_toggle,
  output logic       ref_off
);

  localparam logic [1:0] EV_GAP = 2'd1, EV_STOP = 2'd2;
  localparam logic [5:0] GAP_CYCLES = 6'd5, STOP_CYCLES = 6'd36;

  logic [2:0] toggle_sync;
  logic [5:0] remaining;

  always_ff @(posedge fb4 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      remaining <= '0;
      ref_off <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], event_toggle};

      if (toggle_sync[2] != toggle_sync[1]) begin
        unique case (event_code)
          EV_GAP: begin
            ref_off <= 1'b1;
            remaining <= GAP_CYCLES;
          end
          EV_STOP: begin
            ref_off <= 1'b1;
            remaining <= STOP_CYCLES;
          end
          default: ;
        endcase
      end else if (remaining > 6'd1) begin
        remaining <= remaining - 6'd1;
      end else if (remaining == 6'd1) begin
        remaining <= '0;
        ref_off <= 1'b0;
      end
    end
  end

endmodule
