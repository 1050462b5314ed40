// Scripted bus master: runs one fixed register program on pll_ctrl's bus.
//
// Each program is a short list of steps read from a table (write, read and compare, read and keep,
// poll until a field matches, wait, request a reference event, park). Between steps and after the
// last one the master parks on STATUS, so a monitor can watch the live status bits there. Every read
// holds sel and addr for two cycles and samples at the end of the second, which suits a combinational
// or a registered rdata alike.
module busmaster (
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

  // Registers and fields
  localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, STATUS = 4'h2, COUNT = 4'h3, ID = 4'h4;
  localparam logic [15:0] ENABLE = 16'h0001, START = 16'h0002, MANUAL = 16'h0004, RESEARCH = 16'h0008;
  localparam logic [15:0] LOCKED = 16'h0001, LOL = 16'h0002, DONE = 16'h0004, CAL_FAIL = 16'h0008,
                          REF_LOST = 16'h0010, STATE = 16'h0700;

  // Programs (program_code); any other code parks at once
  localparam logic [3:0] P_COLD = 4'd1, P_MANUAL = 4'd2, P_MANUAL_RESEARCH = 4'd3,
                         P_REGISTERS = 4'd4, P_SLIP = 4'd5, P_REF_STOP = 4'd6;

  // Reference events, carried out in the fb4 domain
  localparam logic [1:0] EV_GAP = 2'd1, EV_STOP = 2'd2;

  typedef enum logic [2:0] {OP_PARK, OP_WRITE, OP_EXPECT, OP_KEEP, OP_SAME, OP_POLL, OP_WAIT, OP_EVENT}
    op_t;

  typedef struct packed {
    op_t         op;
    logic [3:0]  addr;
    logic [15:0] mask;
    logic [15:0] value;
    logic [19:0] cycles;
  } step_t;

  function automatic step_t make(op_t op, logic [3:0] a, logic [15:0] m, logic [15:0] v, logic [19:0] n);
    step_t s;
    s.op = op;
    s.addr = a;
    s.mask = m;
    s.value = v;
    s.cycles = n;
    return s;
  endfunction

  function automatic step_t park();
    return make(OP_PARK, STATUS, 16'h0, 16'h0, 20'd0);
  endfunction

  function automatic step_t write(logic [3:0] a, logic [15:0] v);
    return make(OP_WRITE, a, 16'hffff, v, 20'd0);
  endfunction

  function automatic step_t check(logic [3:0] a, logic [15:0] m, logic [15:0] v);
    return make(OP_EXPECT, a, m, v, 20'd0);
  endfunction

  function automatic step_t keep(logic [3:0] a);
    return make(OP_KEEP, a, 16'hffff, 16'h0, 20'd0);
  endfunction

  function automatic step_t same(logic [3:0] a, logic [15:0] m);
    return make(OP_SAME, a, m, 16'h0, 20'd0);
  endfunction

  function automatic step_t poll(logic [15:0] m, logic [15:0] v, logic [19:0] limit);
    return make(OP_POLL, STATUS, m, v, limit);
  endfunction

  function automatic step_t pause(logic [19:0] n);
    return make(OP_WAIT, STATUS, 16'h0, 16'h0, n);
  endfunction

  function automatic step_t request(logic [1:0] ev);
    return make(OP_EVENT, STATUS, 16'h0, {14'd0, ev}, 20'd0);
  endfunction

  // Limits in clk cycles of 12.8 ns: a search with every neighbour tried, a lock, a loss of lock
  localparam logic [19:0] SEARCH_LIMIT = 20'd24000, LOCK_LIMIT = 20'd16000, LOSS_LIMIT = 20'd4000;

  function automatic step_t program_step(logic [3:0] code, logic [3:0] arg, logic [5:0] pc);
    step_t s = park();
    unique case (code)
      P_COLD: unique case (pc)
        0: s = write(CTRL, ENABLE | START);
        1: s = check(CTRL, 16'h000f, ENABLE);
        default: s = park();
      endcase

      P_MANUAL: unique case (pc)
        0: s = write(BAND, {12'd0, arg});
        1: s = write(CTRL, ENABLE | MANUAL);
        2: s = check(BAND, 16'h000f, {12'd0, arg});
        default: s = park();
      endcase

      // Manual lock, then automatic re-search: after lock CTRL drops manual and sets research, so the
      // loss of lock when the reference steps (at a time the deck sets) starts a full search
      P_MANUAL_RESEARCH: unique case (pc)
        0: s = write(BAND, {12'd0, arg});
        1: s = write(CTRL, ENABLE | MANUAL);
        2: s = poll(LOCKED, LOCKED, LOCK_LIMIT);
        3: s = write(CTRL, ENABLE | RESEARCH);
        4: s = check(STATUS, LOCKED | STATE, LOCKED | 16'h0600);
        5: s = poll(LOL, LOL, LOSS_LIMIT);
        6: s = poll(LOCKED | DONE, LOCKED | DONE, SEARCH_LIMIT + LOCK_LIMIT);
        7: s = check(STATUS, LOL | CAL_FAIL | STATE, LOL | 16'h0600);
        default: s = park();
      endcase

      // Reset values, read-back, read-only fields and write-one-to-clear, with the PLL off
      P_REGISTERS: unique case (pc)
        0:  s = check(CTRL, 16'hffff, 16'h0000);
        1:  s = check(BAND, 16'h000f, 16'h0008);
        2:  s = check(STATUS, 16'h071f, 16'h0000);
        3:  s = check(COUNT, 16'hffff, 16'h0000);
        4:  s = check(ID, 16'hffff, 16'h4c43);
        5:  s = check(4'h5, 16'hffff, 16'h0000);
        6:  s = check(4'hf, 16'hffff, 16'h0000);
        7:  s = keep(BAND);
        8:  s = write(BAND, 16'h0003);
        9:  s = check(BAND, 16'h000f, 16'h0003);
        10: s = same(BAND, 16'h0f00);
        11: s = write(BAND, 16'hfffc);
        12: s = check(BAND, 16'h000f, 16'h000c);
        13: s = same(BAND, 16'h0f00);
        14: s = write(CTRL, MANUAL | RESEARCH);
        15: s = check(CTRL, 16'h000f, MANUAL | RESEARCH);
        16: s = write(CTRL, 16'h0000);
        17: s = check(CTRL, 16'h000f, 16'h0000);
        18: s = keep(STATUS);
        19: s = write(STATUS, 16'hffff);
        20: s = same(STATUS, 16'h070d);
        21: s = check(STATUS, LOL | REF_LOST, 16'h0000);
        22: s = keep(COUNT);
        23: s = write(COUNT, 16'h5a5a);
        24: s = same(COUNT, 16'hffff);
        25: s = write(ID, 16'h0000);
        26: s = check(ID, 16'hffff, 16'h4c43);
        27: s = write(4'h6, 16'hffff);
        28: s = check(4'h6, 16'hffff, 16'h0000);
        29: s = check(BAND, 16'h000f, 16'h000c);
        30: s = write(BAND, 16'h0008);
        31: s = check(STATUS, 16'h071f, 16'h0000);
        default: s = park();
      endcase

      // A slip of the reference with re-search off: loss of lock, then locked again, flag kept
      P_SLIP: unique case (pc)
        0:  s = write(BAND, {12'd0, arg});
        1:  s = write(CTRL, ENABLE | MANUAL);
        2:  s = poll(LOCKED, LOCKED, LOCK_LIMIT);
        3:  s = pause(20'd128);
        4:  s = request(EV_GAP);
        5:  s = poll(LOL, LOL, LOSS_LIMIT);
        6:  s = check(STATUS, LOCKED, 16'h0000);
        7:  s = poll(LOCKED, LOCKED, LOCK_LIMIT);
        8:  s = check(STATUS, LOL | REF_LOST, LOL);
        9:  s = write(STATUS, LOL);
        10: s = check(STATUS, LOL | LOCKED, LOCKED);
        default: s = park();
      endcase

      // The reference stops for about a microsecond; the master resumes when clk returns
      P_REF_STOP: unique case (pc)
        0: s = write(BAND, {12'd0, arg});
        1: s = write(CTRL, ENABLE | MANUAL);
        2: s = poll(LOCKED, LOCKED, LOCK_LIMIT);
        3: s = pause(20'd390);
        4: s = request(EV_STOP);
        5: s = pause(20'd64);
        6: s = check(STATUS, LOCKED | LOL | REF_LOST, LOL | REF_LOST);
        7: s = write(STATUS, REF_LOST);
        8: s = check(STATUS, REF_LOST | LOL, LOL);
        default: s = park();
      endcase

      default: s = park();
    endcase
    return s;
  endfunction

  // Sequencer
  typedef enum logic [1:0] {S_START, S_ISSUE, S_SAMPLE, S_DONE} phase_t;

  phase_t      phase;
  logic [5:0]  pc;
  logic [19:0] counter;
  logic [15:0] kept;
  step_t       step;

  assign step = program_step(program_code, argument, pc);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= S_START;
      pc <= '0;
      counter <= '0;
      kept <= '0;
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
          if (counter == 20'd15) begin
            counter <= '0;
            phase <= S_ISSUE;
          end
        end

        S_ISSUE: begin
          sel <= 1'b1;
          addr <= step.addr;
          counter <= '0;
          unique case (step.op)
            OP_PARK: begin
              finished <= 1'b1;
              phase <= S_DONE;
            end
            OP_WRITE: begin
              we <= 1'b1;
              wdata <= step.value;
              phase <= S_SAMPLE;
            end
            OP_EVENT: begin
              addr <= STATUS;
              event_code <= step.value[1:0];
              event_toggle <= ~event_toggle;
              pc <= pc + 6'd1;
            end
            default: phase <= S_SAMPLE;
          endcase
        end

        // Second cycle of a read (a write comes back here to end its cycle)
        S_SAMPLE: begin
          counter <= counter + 20'd1;
          unique case (step.op)
            OP_WRITE: begin
              addr <= STATUS;
              pc <= pc + 6'd1;
              phase <= S_ISSUE;
            end
            OP_EXPECT: if (counter != '0) begin
              if ((rdata & step.mask) != (step.value & step.mask)) begin
                failed <= 1'b1;
                $display("busmaster: program %0d step %0d read %h at %h, expected %h under mask %h",
                         program_code, pc, rdata, step.addr, step.value, step.mask);
              end
              pc <= pc + 6'd1;
              phase <= S_ISSUE;
            end
            OP_KEEP: if (counter != '0) begin
              kept <= rdata;
              pc <= pc + 6'd1;
              phase <= S_ISSUE;
            end
            OP_SAME: if (counter != '0) begin
              if ((rdata & step.mask) != (kept & step.mask)) begin
                failed <= 1'b1;
                $display("busmaster: program %0d step %0d read %h at %h, was %h under mask %h",
                         program_code, pc, rdata, step.addr, kept, step.mask);
              end
              pc <= pc + 6'd1;
              phase <= S_ISSUE;
            end
            OP_POLL: if (counter != '0) begin
              if ((rdata & step.mask) == (step.value & step.mask)) begin
                pc <= pc + 6'd1;
                phase <= S_ISSUE;
              end else if (counter == step.cycles) begin
                failed <= 1'b1;
                $display("busmaster: program %0d step %0d timed out, STATUS %h, waiting for %h under mask %h",
                         program_code, pc, rdata, step.value, step.mask);
                pc <= pc + 6'd1;
                phase <= S_ISSUE;
              end
            end
            OP_WAIT: if (counter == step.cycles) begin
              pc <= pc + 6'd1;
              phase <= S_ISSUE;
            end
            default: phase <= S_ISSUE;
          endcase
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
