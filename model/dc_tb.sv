// DC conversion of the ADC model: one conversion of the level +vin=V, code printed at done.
`timescale 1ns / 1ps

module dc_tb;
  real vin, fclk;
  logic clk = 1'b0, start = 1'b1, pd = 1'b1;
  logic [4:0] trim = 5'd0;
  logic [8:0] code;
  logic done, cmp_out;
  integer word;

  caudal_sar_model adc (.vin(vin), .clk(clk), .start(start), .pd(pd), .trim(trim), .code(code),
                        .done(done), .cmp_out(cmp_out));

  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "+vin=V is required");
    if (!$value$plusargs("fclk=%f", fclk)) fclk = 200.0e3;
    if ($value$plusargs("trim=%d", word)) trim = word[4:0];
    #(40.0e9 / fclk) $fatal(1, "no conversion within 40 clock cycles");
  end

  // Started once the settings are read: a clock period from an unset fclk would be zero.
  initial begin
    wait (fclk > 0.0);
    forever #(0.5e9 / fclk) clk = !clk;
  end

  initial begin
    wait (fclk > 0.0);
    #(1.4e9 / fclk) pd = 1'b0;
    @(posedge done);
    #(0.2e9 / fclk) $display("model_code = %0d", code);
    $finish;
  end
endmodule
