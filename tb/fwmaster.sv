// Bus master driven by the C bring-up through DPI (sw/sim/bus_dpi.c), with the ports of busmaster.
//
// At each free bus cycle the master asks the C driver for its next request (write, read, wait, stop
// the reference, or the end of its program) and carries it out with busmaster's timing: a write takes
// two cycles, a read holds sel and addr for two and samples at the end of the second. While it waits,
// and after the end, it parks on STATUS.
module fwmaster (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  program_code,
  input  logic [3:0]  argument,
  input  logic [15:0] rdata,
  output logic        sel,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] wdata,
  output logic [1:0]  event_code,
  output logic        event_toggle,
  output logic        parked,
  output logic        finished,
  output logic        failed
);

  import "DPI-C" function int bringup_next(input int program_code, input int program_argument, input int rdata,
                                           output int request_addr, output int request_data,
                                           output int request_cycles);

  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [1:0] EV_STOP = 2'd2;
  localparam int OP_DONE = 0, OP_WRITE = 1, OP_READ = 2, OP_WAIT = 3, OP_STOP_REF = 4;

  typedef enum logic [2:0] {S_START, S_ISSUE, S_WRITE, S_READ, S_WAIT, S_DONE} phase_t;

  phase_t      phase;
  logic [19:0] counter;
  logic [19:0] wait_cycles;
  logic [15:0] last_read;

  always_ff @(posedge clk or negedge rst_n) begin
    int op, request_addr, request_data, request_cycles;

    if (!rst_n) begin
      phase <= S_START;
      counter <= '0;
      wait_cycles <= '0;
      last_read <= '0;
      sel <= 1'b0;
      we <= 1'b0;
      addr <= STATUS;
      wdata <= '0;
      event_code <= '0;
      event_toggle <= 1'b0;
      finished <= 1'b0;
      failed <= 1'b0;
    end else begin
      we <= 1'b0;
      wdata <= '0;
      unique case (phase)
        // Settle a few cycles after reset
        S_START: begin
          sel <= 1'b1;
          addr <= STATUS;
          counter <= counter + 20'd1;
          if (counter == 20'd15) phase <= S_ISSUE;
        end

        S_ISSUE: begin
          op = bringup_next({28'd0, program_code}, {28'd0, argument}, {16'd0, last_read},
                            request_addr, request_data, request_cycles);
          sel <= 1'b1;
          addr <= STATUS;
          counter <= '0;
          unique case (op)
            OP_WRITE: begin
              addr <= request_addr[3:0];
              we <= 1'b1;
              wdata <= request_data[15:0];
              phase <= S_WRITE;
            end
            OP_READ: begin
              addr <= request_addr[3:0];
              phase <= S_READ;
            end
            OP_WAIT: begin
              wait_cycles <= request_cycles[19:0];
              phase <= S_WAIT;
            end
            OP_STOP_REF: begin
              event_code <= EV_STOP;
              event_toggle <= ~event_toggle;
            end
            OP_DONE: begin
              finished <= 1'b1;
              phase <= S_DONE;
            end
            default: begin
              finished <= 1'b1;
              failed <= 1'b1;
              phase <= S_DONE;
            end
          endcase
        end

        S_WRITE: begin
          addr <= STATUS;
          phase <= S_ISSUE;
        end

        S_READ: begin
          counter <= counter + 20'd1;
          if (counter != '0) begin
            last_read <= rdata;
            phase <= S_ISSUE;
          end
        end

        S_WAIT: begin
          counter <= counter + 20'd1;
          if (counter + 20'd1 >= wait_cycles) phase <= S_ISSUE;
        end

        S_DONE: begin
          sel <= 1'b1;
          addr <= STATUS;
        end

        default: phase <= S_START;
      endcase
    end
  end

  assign parked = sel && !we && addr == STATUS;

endmodule
