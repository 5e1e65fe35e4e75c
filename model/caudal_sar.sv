// Real-number model of the caudal-sar ADC around its RTL controller, parameters from block simulations.
`timescale 1ns / 1ps

module caudal_sar_model (
  input  real        vin,      // V at the source, before rsrc
  input  logic       clk,
  input  logic       start,
  input  logic       pd,
  input  logic [4:0] trim,
  output logic [8:0] code,
  output logic       done,
  output logic       cmp_out
);

  // PARAMETER FILE
  // Lines "name = value" in SI units; tools/model_params.py lists the keys and writes the file.
  string params_file;

  function automatic real param(input string key);
    integer handle, fields;
    string line, name;
    real value;
    logic found;
    handle = $fopen(params_file, "r");
    if (handle == 0) $fatal(1, "model: cannot open parameter file '%s'", params_file);
    found = 1'b0;
    // A last line without its newline leaves $feof false in Icarus, so the loop ends on the
    // first read that returns nothing.
    while (!found && $fgets(line, handle) > 0) begin
      fields = $sscanf(line, "%s = %f", name, value);
      if (fields == 2 && name == key) found = 1'b1;
    end
    $fclose(handle);
    if (!found) $fatal(1, "model: no value for '%s' in %s", key, params_file);
    return value;
  endfunction

  real vdd, vref, rsrc, c_top;
  real weight [0:8];
  real e_rise [0:8];
  real e_fall [0:8];
  integer ron_points;
  real ron_vin [0:63];
  real ron_ohm [0:63];
  real inject_v [0:63];
  integer charge_points;
  real charge_x [0:63];
  real charge_bend [0:63];
  real trim_word, offset_v, offset_step_v, noise_v, kick_near, kick_one, kick_zero, kick_overdrive;
  real t_pre, t_eval, t_dec_a, t_dec_b;        // ns
  real e_decision, p_static;
  real x;                                      // top plate X
  integer seed;
  logic ready = 1'b0;

  initial begin
    if (!$value$plusargs("model_params=%s", params_file))
      $fatal(1, "model: +model_params=FILE is required");
    vdd = param("vdd");
    vref = param("vref");
    rsrc = param("rsrc");
    c_top = param("c_top");
    for (int i = 0; i < 9; i++) begin
      weight[i] = param($sformatf("weight_%0d", i));
      e_rise[i] = param($sformatf("e_dac_rise_%0d", i));
      e_fall[i] = param($sformatf("e_dac_fall_%0d", i));
    end
    ron_points = $rtoi(param("ron_points"));
    if (ron_points < 2 || ron_points > 64) $fatal(1, "model: ron_points must be 2 to 64");
    for (int k = 0; k < ron_points; k++) begin
      ron_vin[k] = param($sformatf("ron_vin_%0d", k));
      ron_ohm[k] = param($sformatf("ron_ohm_%0d", k));
      inject_v[k] = param($sformatf("inject_v_%0d", k));
    end
    charge_points = $rtoi(param("charge_points"));
    if (charge_points < 2 || charge_points > 64) $fatal(1, "model: charge_points must be 2 to 64");
    for (int j = 0; j < charge_points; j++) begin
      charge_x[j] = param($sformatf("charge_x_%0d", j));
      charge_bend[j] = param($sformatf("charge_bend_%0d", j));
    end
    trim_word = param("trim_word");
    offset_v = param("offset_v");
    offset_step_v = param("offset_step_v");
    noise_v = param("noise_v");
    kick_near = param("kick_near_v");
    kick_one = param("kick_one_v");
    kick_zero = param("kick_zero_v");
    kick_overdrive = param("kick_overdrive_v");
    t_pre = param("t_pre_s") * 1e9;
    t_eval = param("t_eval_s") * 1e9;
    t_dec_a = param("t_dec_a_s") * 1e9;
    t_dec_b = param("t_dec_b_s") * 1e9;
    e_decision = param("e_decision_j");
    p_static = param("p_static_w");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("x_start=%f", x)) x = 0.0;
    ready = 1'b1;
  end

  // CONTROLLER
  logic [8:0] d;
  logic smp, en, gclk, dec;

  sar_ctrl control (
    .clk(clk), .start(start), .pd(pd), .dec(dec), .d(d), .smp(smp), .en(en), .gclk(gclk),
    .code(code), .done(done)
  );

  // The output latch holds its state at power-up; the transistor benches set it to 0.
  initial dec = 1'b0;
  assign cmp_out = dec;

  // SWITCH TABLES
  // Resistance and injection against the input level, linear between the measured points and
  // held at the ends.
  function automatic real switch_table(input real v, input logic of_injection);
    real lower, upper;
    if (v <= ron_vin[0]) return of_injection ? inject_v[0] : ron_ohm[0];
    for (int k = 1; k < ron_points; k++)
      if (v <= ron_vin[k]) begin
        lower = of_injection ? inject_v[k - 1] : ron_ohm[k - 1];
        upper = of_injection ? inject_v[k] : ron_ohm[k];
        return lower + (upper - lower) * (v - ron_vin[k - 1]) / (ron_vin[k] - ron_vin[k - 1]);
      end
    return of_injection ? inject_v[ron_points - 1] : ron_ohm[ron_points - 1];
  endfunction

  function automatic real ron(input real v);
    return switch_table(v, 1'b0);
  endfunction

  // SAMPLING
  // While smp is high, X follows vin through tau = (rsrc + Ron)·C_top; Ron is taken halfway
  // between vin and X, so a far-end start settles at the rate the switch really has.
  localparam real TRACK_NS = 100.0;
  real t_track;

  task automatic track;
    real dt, tau;
    dt = $realtime - t_track;
    if (dt > 0.0) begin
      tau = (rsrc + ron(0.5 * (vin + x))) * c_top * 1e9;
      x = vin + (x - vin) * $exp(-dt / tau);
    end
    t_track = $realtime;
  endtask

  always @(posedge smp) begin
    t_track = $realtime;
    while (smp === 1'b1) begin
      #(TRACK_NS);
      if (smp === 1'b1) track();
    end
  end

  // The switch's channel charge steps X as it opens, by the amount measured at this level.
  always @(negedge smp) begin
    track();
    x = x + switch_table(x, 1'b1);
  end

  // COMPARATOR INPUT CHARGE
  // The idle input pair takes a charge from X that is not linear in X. Its part linear about
  // vref is in c_top and the weights; the rest, bend(X), is tabled against X, linear between
  // the measured points and held at the ends.
  function automatic real bend(input real v);
    if (v <= charge_x[0]) return charge_bend[0];
    for (int j = 1; j < charge_points; j++)
      if (v <= charge_x[j])
        return charge_bend[j - 1] + (charge_bend[j] - charge_bend[j - 1]) * (v - charge_x[j - 1])
               / (charge_x[j] - charge_x[j - 1]);
    return charge_bend[charge_points - 1];
  endfunction

  // CHARGE REDISTRIBUTION
  // plate = NOT d. A plate that moves by its weight w keeps the charge on X:
  //   c_top·x_new + bend(x_new) = c_top·(x + w) + bend(x)
  // so the charge sampled with vin comes back as X moves towards the trip point,
  //   X = v_held + sum of weight_i·(plate_i - plate_i at sampling) + (bend(v_held) - bend(X))/c_top.
  // bend/c_top changes by far less than 1 V/V, so a few substitutions solve it.
  function automatic real redistribute(input real x_from, input real w);
    real x_to;
    x_to = x_from + w;
    repeat (4) x_to = x_from + w + (bend(x_from) - bend(x_to)) / c_top;
    return x_to;
  endfunction

  real energy_dynamic = 0.0;
  logic [8:0] d_last = 'x;

  always @(d) begin
    for (int i = 0; i < 9; i++)
      if (!$isunknown(d[i]) && !$isunknown(d_last[i]) && d[i] != d_last[i]) begin
        if (smp === 1'b1) track();
        if (d[i] == 1'b0) begin
          x = redistribute(x, weight[i]);
          energy_dynamic = energy_dynamic + e_rise[i];
        end else begin
          x = redistribute(x, -weight[i]);
          energy_dynamic = energy_dynamic + e_fall[i];
        end
      end
    for (int i = 0; i < 9; i++)
      if (!$isunknown(d[i])) d_last[i] = d[i];
  end

  // COMPARATOR
  // The window opens on gclk's fall while en is high: precharge t_pre, then t_eval to le's
  // fall. noise_v is a .noise estimate (the spectrum at the precharge bias point over the
  // integration bandwidth), drawn afresh each decision from a seeded Gaussian. The decision
  // time follows t = a - b·ln|overdrive|; a decision later than the window never reaches
  // the output latch, which then keeps the last window's decision. The window leaves a
  // lasting step on X (kickback), from kick_near at the trip linearly to kick_one or kick_zero
  // at kick_overdrive either side, and held beyond.
  real overdrive, t_decide;
  integer decisions = 0, late_decisions = 0;

  function automatic real kickback(input real od);
    real share;
    share = $abs(od) / kick_overdrive;
    if (share > 1.0) share = 1.0;
    return kick_near + ((od > 0.0 ? kick_one : kick_zero) - kick_near) * share;
  endfunction

  function automatic real trim_offset(input logic [4:0] word);
    return offset_v + (real'($signed(word)) - trim_word) * offset_step_v;
  endfunction

  always @(negedge gclk)
    if (ready && en === 1'b1 && pd === 1'b0) begin
      overdrive = x - vref - trim_offset(trim) + noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
      t_decide = t_dec_a - t_dec_b * $ln($abs(overdrive) + 1.0e-15);
      if (t_decide < 0.0) t_decide = 0.0;
      decisions = decisions + 1;
      energy_dynamic = energy_dynamic + e_decision;
      if (t_decide <= t_eval)
        dec <= #(t_pre + t_decide) overdrive > 0.0;
      else
        late_decisions = late_decisions + 1;
      #(t_pre + t_eval) x = x + kickback(overdrive);
    end

  // ENERGY
  // Static power (bias pin, mirror, idle comparator and delay line) while pd is low, plus the
  // decisions and the DAC drivers' switching; the controller's own energy is not modelled.
  // Each plate's energy was measured with the other plates still, so two plates moving at one
  // edge count as two single moves.
  real t_on = 0.0, t_release;
  integer conversions = 0;

  always @(negedge pd) t_release = $realtime;
  always @(posedge pd) t_on = t_on + ($realtime - t_release);
  always @(posedge done) conversions = conversions + 1;

  function automatic real energy_per_conversion();
    real active_ns;
    active_ns = t_on + (pd === 1'b0 ? $realtime - t_release : 0.0);
    return conversions > 0 ? (energy_dynamic + p_static * active_ns * 1e-9) / conversions : 0.0;
  endfunction

  final
    $display("model: conversions = %0d, decisions = %0d, late_decisions = %0d, energy_per_conversion_pj = %.4f",
             conversions, decisions, late_decisions, energy_per_conversion() * 1e12);

endmodule
