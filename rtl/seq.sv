// After enable we wait for the bias and the oscillator, then run the band search (or take the manual
// band) with the PFD held and vctrl preset. The loop is closed by dropping preset first and hold four
// cycles later. A loss of lock or of the reference restarts the search when research is set, else we go
// back to locking with the lock sum cleared.
module seq #(
  parameter int BIAS_WAIT = 128,
  parameter int VCO_START = 32,
  parameter int CLOSE_GAP = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       manual,
  input  logic       research,
  input  logic       search_done,
  input  logic       cal_fail,
  input  logic       acquired,
  input  logic       lost,
  input  logic       ref_event,
  output logic [2:0] state,
  output logic       en,
  output logic       hold,
  output logic       preset,
  output logic       search_start,
  output logic       load_manual,
  output logic       lock_clear,
  output logic       lol_set
);

  localparam logic [2:0] OFF      = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] VCO      = 3'd2;
  localparam logic [2:0] SEARCH   = 3'd3;
  localparam logic [2:0] CLOSE    = 3'd4;
  localparam logic [2:0] LOCKING  = 3'd5;
  localparam logic [2:0] LOCKED   = 3'd6;
  localparam logic [2:0] FAILED   = 3'd7;

  logic [7:0] timer;
  logic [2:0] state_next;
  logic       search_next;
  logic       load_next;
  logic       clear_next;
  logic       restart;

  // search again on start, or on a reference loss mid-search
  assign restart = start || (ref_event && state == SEARCH);

  always_comb begin
    state_next  = state;
    search_next = 1'b0;
    load_next   = 1'b0;
    clear_next  = 1'b0;

    if (!enable) begin
      state_next = OFF;
    end else begin
      case (state)
        OFF: begin
          state_next = BIAS;
          load_next  = manual;
        end

        BIAS:
          if (timer == 8'(BIAS_WAIT - 1))
            state_next = VCO;

        VCO:
          if (timer == 8'(VCO_START - 1)) begin
            state_next  = manual ? CLOSE : SEARCH;
            search_next = !manual;
          end

        SEARCH:
          if (search_done)
            state_next = CLOSE;

        CLOSE:
          if (timer == 8'(CLOSE_GAP - 1)) begin
            state_next = cal_fail ? FAILED : LOCKING;
            clear_next = !cal_fail;
          end

        LOCKING:
          if (ref_event) begin
            state_next  = research ? SEARCH : LOCKING;
            search_next = research;
            clear_next  = !research;
          end else if (acquired) begin
            state_next = LOCKED;
          end

        LOCKED:
          if (lost || ref_event) begin
            state_next  = research ? SEARCH : LOCKING;
            search_next = research;
            clear_next  = !research;
          end

        default: ;
      endcase

      if (restart && state >= SEARCH) begin
        state_next  = SEARCH;
        search_next = 1'b1;
        clear_next  = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      en           <= 1'b0;
      hold         <= 1'b1;
      preset       <= 1'b1;
      search_start <= 1'b0;
      load_manual  <= 1'b0;
      lock_clear   <= 1'b0;
      lol_set      <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= (state_next != state) ? '0 : timer + 1'b1;
      en           <= state_next != OFF;
      hold         <= state_next <= CLOSE;
      preset       <= state_next <= SEARCH;
      search_start <= search_next;
      load_manual  <= load_next;
      lock_clear   <= clear_next;
      lol_set      <= ref_event || (lost && state == LOCKED);
    end

endmodule
