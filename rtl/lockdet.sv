// We count back-to-back windows of 256 clk cycles and add each (count - 128) to a running sum, which
// stays within +-1 while the loop is phase-locked and drifts when it slips cycles. Before lock, 32
// windows in a row within +-1 raise acquired, and the run starts over when the sum leaves +-1 or steps
// twice the same way, so a loop off by more than about 1.2 MHz never gets there. Once locked, the sum is
// only kept, and lost is raised when it leaves +-3.
module lockdet #(
  parameter int WINDOW  = 256,
  parameter int WINDOWS = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        watch,
  input  logic        clear,
  input  logic [11:0] total,
  output logic        acquired,
  output logic        lost,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam logic signed [13:0] TARGET = 14'(WINDOW / 2);

  logic              running;
  logic [7:0]        timer;
  logic [11:0]       start_total;
  logic signed [13:0] sum;
  logic [5:0]        good;
  logic              stepped;
  logic              stepped_up;

  logic [11:0]        window_count;
  logic signed [13:0] sum_base;
  logic signed [13:0] sum_next;
  logic [5:0]         good_base;
  logic               within_one;
  logic               beyond_three;
  logic               step_up;
  logic               step_down;
  logic               repeat_step;

  assign window_count = total - start_total;
  assign sum_base     = clear ? '0 : sum;
  assign good_base    = clear ? '0 : good;
  assign sum_next     = sum_base + $signed({2'b00, window_count}) - TARGET;
  assign within_one   = (sum_next >= -14'sd1) && (sum_next <= 14'sd1);
  assign beyond_three = (sum_next < -14'sd3) || (sum_next > 14'sd3);
  assign step_up      = sum_next > sum_base;
  assign step_down    = sum_next < sum_base;

  // We also restart the run on the first step after a restart, because a drifting loop's first
  // crossing comes at a random phase and a run counted from there would pass almost two counts of
  // drift. Only a step back the other way is jitter at a count boundary.
  assign repeat_step  = (step_up || step_down) && (clear || !stepped || stepped_up == step_up);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      timer       <= '0;
      start_total <= '0;
      sum         <= '0;
      good        <= '0;
      stepped     <= 1'b0;
      stepped_up  <= 1'b0;
      acquired    <= 1'b0;
      lost        <= 1'b0;
      count_valid <= 1'b0;
      count       <= '0;
    end else begin
      acquired    <= 1'b0;
      lost        <= 1'b0;
      count_valid <= 1'b0;

      if (!run) begin
        running <= 1'b0;
        timer   <= '0;
        sum     <= '0;
        good    <= '0;
        stepped <= 1'b0;
      end else if (!running) begin
        running     <= 1'b1;
        start_total <= total;
      end else if (timer != 8'(WINDOW - 1)) begin
        timer <= timer + 1'b1;
        sum   <= sum_base;
        good  <= good_base;
        if (clear)
          stepped <= 1'b0;
      end else begin
        timer       <= '0;
        start_total <= total;
        count       <= window_count;
        count_valid <= 1'b1;

        if (watch) begin
          sum  <= sum_next;
          lost <= beyond_three;
        end else begin
          if (step_up || step_down) begin
            stepped    <= 1'b1;
            stepped_up <= step_up;
          end else if (clear) begin
            stepped <= 1'b0;
          end

          if (!within_one) begin
            sum  <= '0;
            good <= '0;
          end else if (repeat_step) begin
            sum  <= sum_next;
            good <= '0;
          end else if (good_base == 6'(WINDOWS - 1)) begin
            sum      <= sum_next;
            good     <= good_base;
            acquired <= 1'b1;
          end else begin
            sum  <= sum_next;
            good <= good_base + 1'b1;
          end
        end
      end
    end

endmodule
