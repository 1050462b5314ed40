// Control logic of the PLL
module pll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb4,
  input  logic        sel,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        en,
  output logic        hold,
  output logic        preset,
  output logic        presetb,
  output logic        psel0,
  output logic        psel1,
  output logic        b0,
  output logic        b1,
  output logic        b2,
  output logic        b3
);

  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] LOCKING = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;

  logic        clk_rst_n;
  logic        fb4_rst_n;
  logic [11:0] total;
  logic        ref_pending;
  logic        ref_event;

  logic        enable;
  logic        start;
  logic        manual;
  logic        research;
  logic [3:0]  manual_code;

  logic [2:0]  state;
  logic        search_start;
  logic        load_manual;
  logic        lock_clear;
  logic        lol_set;

  logic [3:0]  code;
  logic [1:0]  psel;
  logic        search_done;
  logic        found;
  logic        cal_fail;
  logic        search_valid;
  logic [11:0] search_count;

  logic        acquired;
  logic        lost;
  logic        lock_valid;
  logic [11:0] lock_count;

  // resets
  rstsync clk_rstsync (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_n_sync(clk_rst_n)
  );

  rstsync fb4_rstsync (
    .clk       (fb4),
    .rst_n     (rst_n),
    .rst_n_sync(fb4_rst_n)
  );

  // feedback count and reference watch
  fbcount fbcount_inst (
    .clk      (clk),
    .rst_n    (clk_rst_n),
    .fb4      (fb4),
    .fb4_rst_n(fb4_rst_n),
    .total    (total)
  );

  refwatch refwatch_inst (
    .clk      (clk),
    .rst_n    (clk_rst_n),
    .fb4      (fb4),
    .fb4_rst_n(fb4_rst_n),
    .pending  (ref_pending),
    .ref_event(ref_event)
  );

  // sequence, search, lock
  seq seq_inst (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .enable      (enable),
    .start       (start),
    .manual      (manual),
    .research    (research),
    .search_done (search_done),
    .cal_fail    (cal_fail),
    .acquired    (acquired),
    .lost        (lost),
    .ref_event   (ref_event),
    .state       (state),
    .en          (en),
    .hold        (hold),
    .preset      (preset),
    .search_start(search_start),
    .load_manual (load_manual),
    .lock_clear  (lock_clear),
    .lol_set     (lol_set)
  );

  bandsearch bandsearch_inst (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .run        (state == SEARCH),
    .start      (search_start),
    .load       (load_manual),
    .manual     (manual),
    .manual_code(manual_code),
    .total      (total),
    .code       (code),
    .psel       (psel),
    .done       (search_done),
    .found      (found),
    .cal_fail   (cal_fail),
    .count_valid(search_valid),
    .count      (search_count)
  );

  lockdet lockdet_inst (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .run        (state == LOCKING || state == LOCKED),
    .watch      (state == LOCKED),
    .clear      (lock_clear),
    .total      (total),
    .acquired   (acquired),
    .lost       (lost),
    .count_valid(lock_valid),
    .count      (lock_count)
  );

  // bus
  regs regs_inst (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .sel        (sel),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (rdata),
    .enable     (enable),
    .start      (start),
    .manual     (manual),
    .research   (research),
    .manual_code(manual_code),
    .band       (code),
    .locked     (state == LOCKED),
    .ref_pending(ref_pending),
    .done       (found),
    .cal_fail   (cal_fail),
    .state      (state),
    .lol_set    (lol_set),
    .ref_set    (ref_event),
    .count_valid(search_valid || lock_valid),
    .count      (search_valid ? search_count : lock_count)
  );

  // analog controls
  assign presetb = ~preset;
  assign {psel1, psel0} = psel;
  assign {b3, b2, b1, b0} = code;

endmodule
