// A binary counter clocked by fb4 runs freely and keeps a Gray copy in its own flops, so one bit changes
// per fb4 edge. clk samples the Gray copy through a two-flop synchroniser and converts it back to a
// running total. We take a window's count as the difference of two totals, so back-to-back windows lose
// no edge between them.
module fbcount #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb4,
  input  logic             fb4_rst_n,
  output logic [WIDTH-1:0] total
);

  // fb4 domain
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb4 or negedge fb4_rst_n)
    if (!fb4_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // clk domain
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] decoded;

  sync2 #(.WIDTH(WIDTH)) gray_sync_inst (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sync)
  );

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign decoded[i] = ^gray_sync[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) total <= '0;
    else        total <= decoded;

endmodule
