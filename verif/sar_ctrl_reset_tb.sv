`timescale 1ns / 1ps
// Reset test of the synthesised controller: no output may be x or z after pd.
module sar_ctrl_reset_tb;

  localparam real PERIOD = 5000.0;  // 200 kHz

  logic       clk = 1'b0, start = 1'b0, pd = 1'bx, dec = 1'b0;
  logic [8:0] d, code;
  logic       smp, en, gclk, done;
  int         unknowns = 0, checks = 0;

  sar_ctrl dut (
    .clk(clk), .start(start), .pd(pd), .dec(dec),
    .\d[8] (d[8]), .\d[7] (d[7]), .\d[6] (d[6]), .\d[5] (d[5]), .\d[4] (d[4]),
    .\d[3] (d[3]), .\d[2] (d[2]), .\d[1] (d[1]), .\d[0] (d[0]),
    .smp(smp), .en(en), .gclk(gclk),
    .\code[8] (code[8]), .\code[7] (code[7]), .\code[6] (code[6]), .\code[5] (code[5]),
    .\code[4] (code[4]), .\code[3] (code[3]), .\code[2] (code[2]), .\code[1] (code[1]),
    .\code[0] (code[0]),
    .done(done)
  );

  always #(PERIOD / 2) clk = !clk;

  // COMPARATOR STAND-IN
  // dec changes on the falling edge, as the comparator's latch does, from a fixed LFSR.
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec  = lfsr[0];
  end

  // CHECK
  task automatic check(input string when);
    logic [21:0] outputs;
    outputs = {d, smp, en, gclk, code, done};
    checks++;
    for (int i = 0; i < 22; i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("unknown: %s at %0.1f us: %s = %b", when, $realtime / 1000.0, name(i), outputs[i]);
      end
  endtask

  function automatic string name(input int i);
    if (i >= 13) return $sformatf("d[%0d]", i - 13);
    if (i == 12) return "smp";
    if (i == 11) return "en";
    if (i == 10) return "gclk";
    if (i >= 1)  return $sformatf("code[%0d]", i - 1);
    return "done";
  endfunction

  // Checks at both clock phases, a quarter period from each edge.
  task automatic check_cycles(input string when, input int cycles);
    repeat (cycles) begin
      @(posedge clk); #(PERIOD / 4); check(when);
      @(negedge clk); #(PERIOD / 4); check(when);
    end
  endtask

  // SEQUENCE
  // Every register starts unknown, and pd stays unknown for the first four clock cycles while
  // start rises and falls. pd is then asserted while clk is high, so the clock gate's latch is
  // still unknown until clk falls; checks start one period after the edge.
  initial begin
    #(3.3 * PERIOD) start = 1'b1;
    #(1.1 * PERIOD) start = 1'b0;
    @(posedge clk); #(PERIOD / 5) pd = 1'b1;
    #(PERIOD);
    check_cycles("pd high", 3);

    @(negedge clk); #(PERIOD / 3) pd = 1'b0;
    check_cycles("after release, idle", 4);

    start = 1'b1;
    check_cycles("converting", 20);
    start = 1'b0;

    // Second power-down mid-conversion, asserted while clk is low.
    @(posedge clk); #(PERIOD / 4) start = 1'b1;
    repeat (6) @(posedge clk);
    #(PERIOD / 4) start = 1'b0;
    @(negedge clk); #(PERIOD / 8) pd = 1'b1;
    #(PERIOD);
    check_cycles("pd high mid-conversion", 2);
    @(posedge clk); #(PERIOD / 7) pd = 1'b0;
    check_cycles("after second release", 4);
    start = 1'b1;
    check_cycles("converting again", 18);

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
