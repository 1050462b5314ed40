// pll_ctrl with its bus master, reference events and monitor, as d_cosim runs it (one vector each way).
//
// The bus master is named by the macro BUS_MASTER (busmaster by default), so a master driven from C
// through DPI can take its place with the same ports. Inputs, most significant bit first:
// clk fb4 rst_n program_code[3:0] argument[3:0]. Outputs, most significant bit first: en hold preset
// presetb psel0 psel1 b0 b1 b2 b3, the live STATUS bits locked lol done cal_fail ref_lost state[2:0],
// then finished failed violation ref_off.
`ifndef BUS_MASTER
`define BUS_MASTER busmaster
`endif

module harness (
  input  logic [10:0] in_vec,
  output logic [21:0] out_vec
);

  logic        clk, fb4, rst_n;
  logic [3:0]  program_code, argument;
  logic        sel, we;
  logic [3:0]  addr;
  logic [15:0] wdata, rdata;
  logic        en, hold, preset, presetb, psel0, psel1, b0, b1, b2, b3;
  logic [1:0]  event_code;
  logic        event_toggle, parked, finished, failed, violation, ref_off;
  logic        parked_before;
  logic [15:0] status_seen, status;

  assign {clk, fb4, rst_n, program_code, argument} = in_vec;

  pll_ctrl dut (
    .clk, .rst_n, .fb4, .sel, .we, .addr, .wdata, .rdata,
    .en, .hold, .preset, .presetb, .psel0, .psel1, .b0, .b1, .b2, .b3
  );

  `BUS_MASTER master (
    .clk, .rst_n, .program_code, .argument, .rdata, .sel, .we, .addr, .wdata,
    .event_code, .event_toggle, .parked, .finished, .failed
  );

  refevents reference (.fb4, .rst_n, .event_code, .event_toggle, .ref_off);

  // STATUS straight from rdata while the master is parked on it, else as last read there. Taking it
  // live keeps it visible while clk is stopped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      parked_before <= 1'b0;
      status_seen <= '0;
    end else begin
      parked_before <= parked;
      if (parked && parked_before) status_seen <= rdata;
    end
  end

  assign status = (parked && parked_before) ? rdata : status_seen;

  monitor invariants (
    .clk, .rst_n, .hold, .preset, .presetb, .psel({psel1, psel0}), .band({b3, b2, b1, b0}),
    .status, .status_valid(parked && parked_before), .violation
  );

  assign out_vec = {en, hold, preset, presetb, psel0, psel1, b0, b1, b2, b3,
                    status[0], status[1], status[2], status[3], status[4], status[10:8],
                    finished, failed, violation, ref_off};

endmodule
