// We binary-search the band at vpre 0.85 V for the 5.0 GHz crossing, count the bands either side of it
// and keep the one nearer W/2. That band is counted again with vctrl preset to 0.45 V and to 1.25 V, and
// the two counts must bracket W/2. If they don't, the neighbour on the short side gets the same check,
// and if it fails too we set cal_fail and close in whichever of the two bands came nearer.
module bandsearch #(
  parameter int SETTLE = 160,
  parameter int WINDOW = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        start,
  input  logic        load,
  input  logic        manual,
  input  logic [3:0]  manual_code,
  input  logic [11:0] total,
  output logic [3:0]  code,
  output logic [1:0]  psel,
  output logic        done,
  output logic        found,
  output logic        cal_fail,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam logic [11:0] HALF      = 12'(WINDOW / 2);
  localparam logic [1:0]  PSEL_MID  = 2'b00;
  localparam logic [1:0]  PSEL_LOW  = 2'b01;
  localparam logic [1:0]  PSEL_HIGH = 2'b10;

  typedef enum logic [2:0] {
    IDLE,
    SAR,
    CAND_LOW,
    CAND_HIGH,
    BRACKET_BOTTOM,
    BRACKET_TOP,
    FINAL
  } phase_t;

  phase_t      phase;
  logic        counting;
  logic [10:0] timer;
  logic [11:0] start_total;
  logic [3:0]  sar;
  logic [3:0]  trial_bit;
  logic [11:0] kept_distance;
  logic [11:0] bottom_count;
  logic        neighbour;
  logic [3:0]  best_code;
  logic [11:0] best_miss;
  logic        failed;
  logic        manual_run;

  // window results
  logic [11:0] window_count;
  logic [11:0] distance;
  logic [3:0]  sar_kept;
  logic        too_fast;
  logic        too_slow;
  logic [11:0] miss;

  assign window_count = total - start_total;
  assign distance     = (window_count >= HALF) ? window_count - HALF : HALF - window_count;
  assign sar_kept     = (window_count >= HALF) ? code : sar;
  assign too_fast     = bottom_count > HALF;
  assign too_slow     = window_count < HALF;

  always_comb
    if (too_fast)      miss = bottom_count - HALF;
    else if (too_slow) miss = HALF - window_count;
    else               miss = '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      counting      <= 1'b0;
      timer         <= '0;
      start_total   <= '0;
      code          <= 4'd8;
      psel          <= PSEL_MID;
      sar           <= '0;
      trial_bit     <= '0;
      kept_distance <= '0;
      bottom_count  <= '0;
      neighbour     <= 1'b0;
      best_code     <= '0;
      best_miss     <= '0;
      failed        <= 1'b0;
      manual_run    <= 1'b0;
      done          <= 1'b0;
      found         <= 1'b0;
      cal_fail      <= 1'b0;
      count_valid   <= 1'b0;
      count         <= '0;
    end else begin
      done        <= 1'b0;
      count_valid <= 1'b0;

      if (start) begin
        if (manual) begin
          phase <= FINAL;
          code  <= manual_code;
        end else begin
          phase <= SAR;
          code  <= 4'b1000;
        end
        psel       <= PSEL_MID;
        counting   <= 1'b0;
        timer      <= '0;
        sar        <= '0;
        trial_bit  <= 4'b1000;
        neighbour  <= 1'b0;
        failed     <= 1'b0;
        manual_run <= manual;
        found      <= 1'b0;
        cal_fail   <= 1'b0;
      end else if (load) begin
        code     <= manual_code;
        psel     <= PSEL_MID;
        found    <= 1'b0;
        cal_fail <= 1'b0;
      end else if (!run) begin
        phase    <= IDLE;
        psel     <= PSEL_MID;
        counting <= 1'b0;
        timer    <= '0;
      end else if (phase != IDLE) begin
        if (!counting) begin
          // preset settle
          if (timer != 11'(SETTLE - 1)) begin
            timer <= timer + 1'b1;
          end else begin
            timer <= '0;
            if (phase == FINAL) begin
              phase    <= IDLE;
              done     <= 1'b1;
              found    <= !manual_run;
              cal_fail <= failed;
            end else begin
              counting    <= 1'b1;
              start_total <= total;
            end
          end
        end else if (timer != 11'(WINDOW - 1)) begin
          timer <= timer + 1'b1;
        end else begin
          // window closed
          timer       <= '0;
          counting    <= 1'b0;
          count       <= window_count;
          count_valid <= 1'b1;

          case (phase)
            SAR: begin
              sar <= sar_kept;
              if (trial_bit != 4'b0001) begin
                trial_bit <= trial_bit >> 1;
                code      <= sar_kept | (trial_bit >> 1);
              end else begin
                code  <= sar_kept;
                phase <= CAND_LOW;
              end
            end

            CAND_LOW: begin
              kept_distance <= distance;
              if (code == 4'd15) begin
                phase <= BRACKET_BOTTOM;
                psel  <= PSEL_LOW;
              end else begin
                code  <= code + 1'b1;
                phase <= CAND_HIGH;
              end
            end

            CAND_HIGH: begin
              if (kept_distance <= distance)
                code <= code - 1'b1;
              phase <= BRACKET_BOTTOM;
              psel  <= PSEL_LOW;
            end

            BRACKET_BOTTOM: begin
              bottom_count <= window_count;
              phase        <= BRACKET_TOP;
              psel         <= PSEL_HIGH;
            end

            BRACKET_TOP: begin
              phase <= FINAL;
              psel  <= PSEL_MID;
              if (miss != '0) begin
                if (!neighbour) begin
                  neighbour <= 1'b1;
                  best_code <= code;
                  best_miss <= miss;
                  if (too_fast && code != 4'd15) begin
                    code  <= code + 1'b1;
                    phase <= BRACKET_BOTTOM;
                    psel  <= PSEL_LOW;
                  end else if (!too_fast && code != 4'd0) begin
                    code  <= code - 1'b1;
                    phase <= BRACKET_BOTTOM;
                    psel  <= PSEL_LOW;
                  end else begin
                    failed <= 1'b1;
                  end
                end else begin
                  failed <= 1'b1;
                  if (best_miss <= miss)
                    code <= best_code;
                end
              end
            end

            default: phase <= IDLE;
          endcase
        end
      end
    end

endmodule
