// Reset test of pll_ctrl, no output unknown after reset with fb4 running or stopped
`timescale 1ps/1fs

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb4 = 1'b0;
  logic        sel = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  wire  [15:0] rdata;
  wire         en, hold, preset, presetb, psel0, psel1, b0, b1, b2, b3;

  pll_ctrl dut (.*);

  // clk, 78.125 MHz, can be stopped
  bit clk_running = 1'b1;

  always #6400 if (clk_running) clk = ~clk;

  // Behavioural oscillator behind fb4: 16 bands 60 MHz apart, 190 MHz/V, locked to 5.0 GHz once the
  // loop is closed in a band that reaches it. offset moves every band, slip detunes the locked loop;
  // fb4 stops with en low or when fb4_running is cleared.
  bit  fb4_running = 1'b0;
  real offset = 0.0;
  real slip = 0.0;

  function automatic real band_frequency(input logic [3:0] band, input real vctrl);
    return 5.36e9 + offset - 60.0e6 * band + 190.0e6 * (vctrl - 0.85);
  endfunction

  function automatic real output_frequency();
    logic [3:0] band;
    real        vpre;
    band = {b3, b2, b1, b0};
    case ({psel1, psel0})
      2'b01:   vpre = 0.45;
      2'b10:   vpre = 1.25;
      default: vpre = 0.85;
    endcase
    if (preset || hold)                       return band_frequency(band, vpre);
    else if (band_frequency(band, 0.4) > 5.0e9) return band_frequency(band, 0.4);
    else if (band_frequency(band, 1.3) < 5.0e9) return band_frequency(band, 1.3);
    else                                      return 5.0e9;
  endfunction

  always begin
    if (fb4_running && en === 1'b1) begin
      #(64.0e12 / (output_frequency() + slip));
      fb4 = ~fb4;
    end else begin
      #3300;
    end
  end

  // Output check every 3.1 ns, whatever the clocks do
  int  unknown = 0;
  int  checks = 0;
  bit  checking = 1'b0;
  logic [7:0] states_seen = '0;

  task automatic check_outputs();
    logic [25:0] outputs;
    outputs = {rdata, en, hold, preset, presetb, psel0, psel1, b0, b1, b2, b3};
    checks++;
    if ($isunknown(outputs))
      for (int i = 0; i < 26; i++)
        if ($isunknown(outputs[i])) begin
          if (unknown < 10)
            $display("unknown output bit %0d at %0.3f us (rst_n %b, sel %b, addr %h)", i, $realtime / 1e6,
                     rst_n, sel, addr);
          unknown++;
        end
    if (!presetb !== preset) begin
      if (unknown < 10)
        $display("presetb is not the complement of preset at %0.3f us", $realtime / 1e6);
      unknown++;
    end
  endtask

  always #3100 if (checking) check_outputs();

  always @(posedge clk) if (checking && !$isunknown(dut.state)) states_seen[dut.state] = 1'b1;

  // Bus transactions
  task automatic write_register(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk);
    sel = 1'b1;
    we = 1'b1;
    addr = a;
    wdata = d;
    @(negedge clk);
    sel = 1'b0;
    we = 1'b0;
    wdata = 16'h0000;
  endtask

  task automatic read_all();
    for (int a = 0; a < 16; a++) begin
      @(negedge clk);
      sel = 1'b1;
      we = 1'b0;
      addr = 4'(a);
    end
    @(negedge clk);
    sel = 1'b0;
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_state(input logic [2:0] s, input int limit);
    for (int i = 0; i < limit && dut.state !== s; i++)
      @(posedge clk);
  endtask

  // Reset asserted at an arbitrary time: asynchronous, then held across some clk edges
  task automatic apply_reset(input real delay_ps);
    #(delay_ps);
    rst_n = 1'b0;
    #500;
    checking = 1'b1;
    wait_cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // Bus inputs without a write
  task automatic walk_bus();
    for (int i = 0; i < 3 * 16 * 2; i++) begin
      @(negedge clk);
      {sel, we} = (i / 32 == 0) ? 2'b00 : (i / 32 == 1) ? 2'b01 : 2'b10;
      addr = 4'(i / 2);
      wdata = i[0] ? 16'hffff : 16'h0000;
    end
    @(negedge clk);
    {sel, we} = 2'b00;
    wdata = 16'h0000;
  endtask

  // Register walk: every CTRL setting, band codes, write-1-to-clear, unused addresses
  task automatic walk_registers();
    walk_bus();
    read_all();
    for (int c = 0; c < 16; c++) begin
      write_register(4'h0, 16'(c));
      read_all();
    end
    for (int b = 0; b < 16; b++)
      write_register(4'h1, {12'hfff, 4'(b)});
    write_register(4'h2, 16'hffff);
    for (int a = 3; a < 16; a++) begin
      write_register(4'(a), 16'hffff);
      write_register(4'(a), 16'h0000);
    end
    write_register(4'h1, 16'h0008);
    write_register(4'h0, 16'h0000);
    read_all();
  endtask

  // Sequence walk: cold start, lock, loss of lock, reference stop, manual band
  task automatic walk_sequence();
    write_register(4'h0, 16'h0001);
    wait_state(3'd6, 30000);
    read_all();
    write_register(4'h0, 16'h0009);
    slip = 20.0e6;
    wait_state(3'd3, 10000);
    read_all();
    slip = 0.0;
    wait_state(3'd6, 30000);
    write_register(4'h0, 16'h0001);
    slip = 20.0e6;
    wait_state(3'd5, 10000);
    slip = 0.0;
    wait_state(3'd6, 30000);

    @(negedge clk);
    sel = 1'b1;
    addr = 4'h2;
    clk_running = 1'b0;
    #2.0e6;
    clk_running = 1'b1;
    sel = 1'b0;
    read_all();
    write_register(4'h2, 16'h0012);

    write_register(4'h1, 16'h0005);
    write_register(4'h0, 16'h0005);
    wait_state(3'd5, 1000);
    read_all();
    write_register(4'h0, 16'h0007);
    wait_cycles(400);
    read_all();
    write_register(4'h0, 16'h0000);
    read_all();
  endtask

  initial begin
    // fb4 stopped: reset, registers, and a sequence that counts nothing
    apply_reset(1000.0);
    walk_registers();
    write_register(4'h0, 16'h0001);
    wait_state(3'd7, 20000);
    read_all();
    write_register(4'h0, 16'h0005);
    wait_cycles(600);
    read_all();
    write_register(4'h0, 16'h0000);

    // fb4 running: reset mid-run, registers, the whole sequence
    fb4_running = 1'b1;
    write_register(4'h0, 16'h0001);
    wait_cycles(300);
    apply_reset(3717.0);
    walk_registers();
    walk_sequence();

    // no band reaches 5.0 GHz: search fails
    offset = 2.0e9;
    write_register(4'h0, 16'h0001);
    wait_state(3'd7, 20000);
    read_all();
    offset = 0.0;

    // fb4 stops while running, then reset with clk stopped and fb4 running
    write_register(4'h0, 16'h0001);
    wait_state(3'd6, 30000);
    fb4_running = 1'b0;
    wait_cycles(2000);
    read_all();
    fb4_running = 1'b1;
    @(negedge clk);
    clk_running = 1'b0;
    #1.0e6;
    rst_n = 1'b0;
    #1.0e6;
    clk_running = 1'b1;
    wait_cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    walk_registers();

    // fb4 stopped during reset and after it
    fb4_running = 1'b0;
    apply_reset(2222.0);
    walk_registers();
    write_register(4'h0, 16'h0005);
    wait_cycles(1000);
    read_all();

    $display("checks = %0d", checks);
    $display("states_seen = %0d", $countones(states_seen));
    $display("unknown = %0d", unknown);
    if (checks < 1000 || states_seen !== 8'hff)
      $fatal(1, "reset test incomplete: %0d checks, states seen %b", checks, states_seen);
    if (unknown != 0)
      $fatal(1, "%0d unknown output samples", unknown);
    $finish;
  end

endmodule
