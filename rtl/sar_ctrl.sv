// Conversion control of the SAR ADC, sixteen clock cycles a conversion.
module sar_ctrl (
  input  logic       clk,
  input  logic       start,
  input  logic       pd,
  input  logic       dec,
  output logic [8:0] d,
  output logic       smp,
  output logic       en,
  output logic       gclk,
  output logic [8:0] code,
  output logic       done
);

  // CLOCK GATE
  logic [1:0] wake;

  always_ff @(posedge clk or posedge pd)
    if (pd) wake <= 2'b00;
    else    wake <= {wake[0], !pd};

  sky130_fd_sc_hd__dlclkp_1 root (.CLK(clk), .GATE(wake[1]), .GCLK(gclk));

  // START SYNCHRONISER
  // start comes from the host's clock, asynchronous to this one. Two flip-flops on the gated
  // clock give the counter, smp, done and the register one decision; in power-down they are
  // cleared and stopped with the clock.
  logic [1:0] start_sync;
  logic       start_s;

  always_ff @(posedge gclk or posedge pd)
    if (pd) start_sync <= 2'b00;
    else    start_sync <= {start_sync[0], start};

  assign start_s = start_sync[1];

  // SEQUENCE
  // The counter idles at 15, so the synchronised start is examined only at the wrap and at
  // every idle edge.
  logic [3:0] cycle;
  logic       go;

  assign go = cycle == 4'd15 && start_s;

  always_ff @(posedge gclk or posedge pd)
    if (pd) begin
      cycle <= 4'd15;
      smp   <= 1'b0;
      en    <= 1'b0;
      done  <= 1'b0;
    end else begin
      if (cycle != 4'd15 || start_s) cycle <= cycle + 4'd1;
      smp  <= go || cycle < 4'd3;
      en   <= cycle >= 4'd3 && cycle <= 4'd11;
      done <= cycle == 4'd12 || (done && !go);
    end

  // REGISTER
  // The trial of bit i is on the DAC in cycle 12 - i and decided at the edge that ends it.
  always_ff @(posedge gclk or posedge pd)
    if (pd)
      d <= 9'b1_0000_0000;
    else if (go)
      d <= 9'b1_0000_0000;
    else
      for (int i = 0; i < 9; i++) begin
        if (cycle == 4'(12 - i)) d[i] <= dec;
        if (i < 8 && cycle == 4'(11 - i)) d[i] <= 1'b1;
      end

  // RESULT
  // The register holds the result for exactly as long as done is high, so the code is gated
  // from it instead of kept in a second register.
  assign code = done ? d : 9'd0;

endmodule
