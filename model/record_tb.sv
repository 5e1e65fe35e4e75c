// Coherent-tone record of the ADC model: start held high, one code a conversion to a file.
`timescale 1ns / 1ps

module record_tb;
  real vin, fclk, centre, amplitude, cycles, points_real, fs;
  integer points, word, handle, taken;
  string codes_file;
  logic clk = 1'b0, start = 1'b1, pd = 1'b1;
  logic [4:0] trim = 5'd0;
  logic [8:0] code;
  logic done, cmp_out;

  caudal_sar_model adc (.vin(vin), .clk(clk), .start(start), .pd(pd), .trim(trim), .code(code),
                        .done(done), .cmp_out(cmp_out));

  // SETTINGS
  initial begin
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "+fclk=HZ is required");
    if (!$value$plusargs("centre=%f", centre)) $fatal(1, "+centre=V is required");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "+amplitude=V is required");
    if (!$value$plusargs("cycles=%f", cycles)) $fatal(1, "+cycles=N is required");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "+points=N is required");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "+codes=FILE is required");
    if ($value$plusargs("trim=%d", word)) trim = word[4:0];
    fs = fclk / 16.0;
    vin = centre;
  end

  // CLOCK
  // Started once the settings are read: a clock period from an unset fclk would be zero.
  initial begin
    wait (fclk > 0.0);
    forever #(0.5e9 / fclk) clk = !clk;
  end

  // TONE
  // Updated every 100 ns; the steps act as a fixed delay, which only shifts the tone's phase.
  always #100 vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * cycles / points * fs * $realtime * 1e-9);

  // RECORD
  // The first conversion settles the top plate from power-up and is not recorded.
  initial begin
    wait (fclk > 0.0);
    #(3.3e9 / fclk) pd = 1'b0;
    handle = $fopen(codes_file, "w");
    if (handle == 0) $fatal(1, "cannot write %s", codes_file);
    @(posedge done);
    for (taken = 0; taken < points; taken++) begin
      @(posedge done);
      #1 $fdisplay(handle, "%0d", code);
    end
    $fclose(handle);
    $finish;
  end
endmodule
