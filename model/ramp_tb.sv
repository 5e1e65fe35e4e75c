// Slow-ramp record of the ADC model for the code histogram: one "vin code" line a conversion.
`timescale 1ns / 1ps

module ramp_tb;
  real vin, fclk, vstart, vstop, t_begin, t_span;
  integer conversions, word, handle, taken;
  string codes_file;
  logic clk = 1'b0, start = 1'b1, pd = 1'b1;
  logic [4:0] trim = 5'd0;
  logic [8:0] code;
  logic done, cmp_out;
  real held [0:3];

  caudal_sar_model adc (.vin(vin), .clk(clk), .start(start), .pd(pd), .trim(trim), .code(code),
                        .done(done), .cmp_out(cmp_out));

  // SETTINGS
  initial begin
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "+fclk=HZ is required");
    if (!$value$plusargs("vstart=%f", vstart)) $fatal(1, "+vstart=V is required");
    if (!$value$plusargs("vstop=%f", vstop)) $fatal(1, "+vstop=V is required");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "+conversions=N is required");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "+codes=FILE is required");
    if ($value$plusargs("trim=%d", word)) trim = word[4:0];
    vin = vstart;
    // one settling conversion, then the ramp over the recorded ones; the first conversion
    // starts two periods after the clock gate opens, once start has passed its flip-flops
    t_begin = 3.3e9 / fclk + 2.0e9 / fclk + 16.0e9 / fclk;
    t_span = conversions * 16.0e9 / fclk;
  end

  // CLOCK
  // Started once the settings are read: a clock period from an unset fclk would be zero.
  initial begin
    wait (fclk > 0.0);
    forever #(0.5e9 / fclk) clk = !clk;
  end

  // RAMP
  always #100
    if ($realtime > t_begin) vin = vstart + (vstop - vstart) * ($realtime - t_begin) / t_span;

  // RECORD
  // The input is noted at the end of sampling, when the DAC takes it.
  real v_sampled;
  always @(negedge adc.smp) v_sampled = vin;

  initial begin
    wait (fclk > 0.0);
    #(3.3e9 / fclk) pd = 1'b0;
    handle = $fopen(codes_file, "w");
    if (handle == 0) $fatal(1, "cannot write %s", codes_file);
    @(posedge done);
    for (taken = 0; taken < conversions; taken++) begin
      @(posedge done);
      #1 $fdisplay(handle, "%.7f %0d", v_sampled, code);
    end
    $fclose(handle);
    $finish;
  end
endmodule
