`timescale 1ns / 1ps
// Self-checking bench of the conversion control inside the ADC model.
module caudal_sar_model_tb;

  localparam real PERIOD = 5000.0;              // 200 kHz
  localparam real CONVERSION = 16 * PERIOD;     // 80 us with start held high
  localparam real SAMPLING = 4 * PERIOD;        // cycles 0 to 3
  localparam real TRIALS = 9 * PERIOD;          // cycles 4 to 12
  localparam real MARGIN = 100.0;               // probe this far either side of an edge
  // start passes two flip-flops on the gated clock: the level that the edge opening cycle 14
  // takes decides at the wrap. It is read 1 ps before that edge, where no stimulus moves it.
  localparam real SEEN = 14 * PERIOD;
  localparam real BEFORE_EDGE = 0.001;
  localparam int  RANDOM_CONVERSIONS = 300;
  localparam int  PHASE_RISES = 48;
  localparam int  PHASE_FALLS = 32;
  // Ramp 516, random 300, power-down 16 after the cut and 3 finished before it, start 4, one
  // for each start rising at a random phase; the falls add theirs as they go.
  localparam int  CODES = 516 + RANDOM_CONVERSIONS + 19 + 4 + PHASE_RISES;
  // Every wrap with start high: 515 and 299 in the streams, one in the start cases; the falls
  // add theirs.
  localparam int  PERIODS = 515 + RANDOM_CONVERSIONS - 1 + 1;

  real        vin = 0.0;
  logic       clk = 1'b0, start = 1'b0, pd = 1'b1;
  logic [4:0] trim = 5'd0;
  logic [8:0] code;
  logic       done, cmp_out;

  caudal_sar_model adc (
    .vin(vin), .clk(clk), .start(start), .pd(pd), .trim(trim),
    .code(code), .done(done), .cmp_out(cmp_out)
  );

  always #(PERIOD / 2) clk = !clk;

  // IDEAL TRANSFER
  // code = floor((vin - vref + VDD/4) * 1024 / VDD), clipped to 0 and 511; vdd and vref are
  // read from the model's own parameter file.
  real vdd = 0.0, vref = 0.0, lsb = 0.0;
  int  failures = 0, codes_checked = 0, periods_checked = 0;

  function automatic real read_param(input string file, input string key);
    integer handle;
    string  line, name;
    real    value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "bench: cannot open parameter file '%s'", file);
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) > 0 && $sscanf(line, "%s = %f", name, value) == 2 && name == key) begin
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "bench: no '%s' in %s", key, file);
  endfunction

  function automatic int ideal_code(input real v);
    real position;
    position = (v - vref + vdd / 4.0) / lsb;
    if (position < 0.0) return 0;
    if (position >= 511.0) return 511;
    return $rtoi($floor(position));
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("failure: %s at %0.3f us", what, $realtime / 1000.0);
  endtask

  // CONVERSION MONITOR
  // Every conversion is checked against its sampled input and against the sequence of the
  // timing table. A power-down starts a new epoch, which drops the checks of the conversion
  // that it cut.
  int  epoch = 0;
  real sampled = 0.0, last_smp_rise = -1.0;
  bit  armed = 1'b0;

  always @(posedge pd) begin
    epoch++;
    armed = 1'b0;
    last_smp_rise = -1.0;
  end

  always @(negedge adc.smp)
    if (pd === 1'b0) begin
      sampled = vin;
      armed = 1'b1;
    end

  always @(posedge done) begin
    #1;
    if (!armed) fail("done rose without a sampled conversion");
    else begin
      codes_checked++;
      if (code !== 9'(ideal_code(sampled)))
        fail($sformatf("vin = %0.6f V gave code %0d, expected %0d", sampled, code, ideal_code(sampled)));
    end
    armed = 1'b0;
  end

  always @(posedge adc.smp) begin
    if (last_smp_rise >= 0.0 && $realtime - last_smp_rise < CONVERSION)
      fail($sformatf("conversion restarted %0.3f us after the last one", ($realtime - last_smp_rise) / 1000.0));
    last_smp_rise = $realtime;
    fork
      check_sequence($realtime, epoch);
    join_none
  end

  task automatic expect_state(input string when, input logic smp, en, done_now);
    if (adc.smp !== smp || adc.en !== en || done !== done_now)
      fail($sformatf("%s: smp en done = %b %b %b, expected %b %b %b",
                     when, adc.smp, adc.en, done, smp, en, done_now));
  endtask

  // Sampling for four cycles, trials for nine, result from cycle 13; start seen high at the
  // edge opening cycle 14 restarts exactly one conversion later, at the wrap, and start seen
  // low there leaves the counter idle.
  task automatic check_sequence(input real t0, input int started);
    logic start_seen;
    #(SAMPLING - MARGIN);
    if (epoch != started) return;
    expect_state("end of sampling", 1, 0, 0);
    #(2 * MARGIN);
    if (epoch != started) return;
    expect_state("first trial", 0, 1, 0);
    #(TRIALS - 2 * MARGIN);
    if (epoch != started) return;
    expect_state("last trial", 0, 1, 0);
    #(2 * MARGIN);
    if (epoch != started) return;
    expect_state("result", 0, 0, 1);
    #(SEEN - SAMPLING - TRIALS - MARGIN - BEFORE_EDGE);
    if (epoch != started) return;
    start_seen = start;
    #(CONVERSION - SEEN + BEFORE_EDGE + MARGIN);
    if (epoch != started || pd !== 1'b0) return;
    if (start_seen === 1'b1) begin
      periods_checked++;
      if (last_smp_rise != t0 + CONVERSION || adc.smp !== 1'b1)
        fail("start held high gave no conversion exactly 80 us after the last");
    end else if (start_seen === 1'b0) begin
      expect_state("idle after the wrap", 0, 0, 1);
      if (adc.control.cycle !== 4'd15) fail($sformatf("idle counter at %0d, not 15", adc.control.cycle));
    end else fail("start unknown at the edge opening cycle 14");
  endtask

  // STIMULUS
  // Inputs change a quarter period after clk rises, away from every edge.
  task automatic settle_to_quarter;
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Back-to-back conversions with start held high: each input is applied once the last
  // sample is taken, and start falls after the last conversion's sample. The inputs are the
  // module's queue, because Icarus 13 crashes on size() of a queue passed to a task.
  real values[$];

  task automatic stream;
    vin = values[0];
    settle_to_quarter();
    start = 1'b1;
    for (int i = 1; i < values.size(); i++) begin
      @(negedge adc.smp);
      #(PERIOD / 4) vin = values[i];
    end
    @(negedge adc.smp);
    #(PERIOD / 4) start = 1'b0;
    @(posedge done);
    repeat (4) @(posedge clk);
  endtask

  task automatic wait_done(input string what);
    fork : wait_or_time_out
      @(posedge done) disable wait_or_time_out;
      begin
        #(3 * CONVERSION);
        fail($sformatf("no conversion after %s", what));
        disable wait_or_time_out;
      end
    join
  endtask

  // Power-down asserted in cycle `cycle` of a conversion, with clk high in even cycles and
  // low in odd ones, held three periods, then released.
  task automatic power_down_in_cycle(input int cycle, input real v_cut, input real v_next);
    vin = v_cut;
    settle_to_quarter();
    start = 1'b1;
    @(posedge adc.smp);
    #((cycle + (cycle % 2 ? 0.8 : 0.4)) * PERIOD) pd = 1'b1;
    #(MARGIN);
    if (adc.smp !== 1'b0 || adc.en !== 1'b0 || done !== 1'b0 || code !== 9'd0 || adc.d !== 9'h100)
      fail($sformatf("pd in cycle %0d: smp en done d code = %b %b %b %b %0d, expected idle at mid-code",
                     cycle, adc.smp, adc.en, done, adc.d, code));
    repeat (3) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (adc.gclk !== 1'b0) fail($sformatf("pd in cycle %0d: gclk runs in power-down", cycle));
      if (adc.control.cycle !== 4'd15) fail($sformatf("pd in cycle %0d: counter at %0d", cycle, adc.control.cycle));
      if (adc.control.start_sync !== 2'b00)
        fail($sformatf("pd in cycle %0d: start synchroniser at %b", cycle, adc.control.start_sync));
    end
    vin = v_next;
    #(0.3 * PERIOD) pd = 1'b0;
    wait_done($sformatf("pd in cycle %0d", cycle));
    #(PERIOD / 4) start = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  // start toggled inside a conversion: the conversion runs on to its right code, and the
  // level of start at the wrap alone decides whether another follows.
  task automatic toggle_start(input real v, input logic level_at_wrap);
    vin = v;
    settle_to_quarter();
    start = 1'b1;
    @(posedge adc.smp);
    for (int cycle = 0; cycle < 12; cycle += 3) begin
      #(PERIOD / 3) start = 1'b0;
      #(PERIOD) start = 1'b1;
      #(2 * PERIOD - PERIOD / 3);
    end
    start = level_at_wrap;
    @(posedge done);
    repeat (5) @(posedge clk);
    #(PERIOD / 4);
    if (!level_at_wrap) begin
      expect_state("held result after start toggling", 0, 0, 1);
      if (code !== 9'(ideal_code(v))) fail($sformatf("held code %0d, expected %0d", code, ideal_code(v)));
      start = 1'b1;
      repeat (2) @(posedge clk);
      #1;
      if (adc.smp !== 1'b0) fail("start reached the counter before its second flip-flop");
      @(posedge clk);
      #1;
      if (adc.smp !== 1'b1) fail("idle counter ignored start");
      vin = v + 0.1;
      @(negedge adc.smp);
      #(PERIOD / 4) start = 1'b0;
    end else begin
      #(PERIOD / 4) start = 1'b0;
    end
    @(posedge done);
    repeat (4) @(posedge clk);
  endtask

  // START AT RANDOM PHASES
  // The host's start is asynchronous to clk. Rises come from idle with a result held, a third
  // of them within 1 ns after a rising edge of clk and a third within 1 ns before one; the
  // result must stay held with done high until the sampling edge, which comes more than two
  // and less than three periods after start rises. Falls come late in a conversion, some
  // within 1 ns of the edges opening cycles 13 to 15; check_sequence then expects another
  // conversion exactly when start was still high at the edge opening cycle 14.
  real latency_min = 1.0e9, latency_max = 0.0;  // periods
  int  phase_seed = 11;
  int  codes_added = 0, periods_added = 0;

  // ns, 2 to 999 ps, never on an edge or the instant check_sequence reads start
  function automatic real near_edge();
    return $dist_uniform(phase_seed, 2, 999) / 1000.0;
  endfunction

  function automatic real rise_phase(input int k);
    case (k % 3)
      0: return near_edge();
      1: return PERIOD - near_edge();
      default: return $dist_uniform(phase_seed, 1, 4998) + near_edge();
    endcase
  endfunction

  function automatic real fall_offset(input int k);
    real edge_at;
    edge_at = (13 + (k / 2) % 3) * PERIOD;
    case (k % 4)
      0: return edge_at - near_edge();
      1: return edge_at + near_edge();
      2: return SEEN + ((k % 8) < 4 ? -near_edge() : near_edge());
      default: return 12.25 * PERIOD + $dist_uniform(phase_seed, 0, 3499) / 1000.0 * PERIOD + near_edge();
    endcase
  endfunction

  task automatic start_rise_at(input real phase, input real v);
    real t_rise, latency;
    logic [8:0] held;
    vin = v;
    @(posedge clk);
    #(phase);
    if (done !== 1'b1 || adc.smp !== 1'b0) fail("start at a random phase: no result held before it");
    held = code;
    start = 1'b1;
    t_rise = $realtime;
    fork : until_sampling
      @(posedge adc.smp) disable until_sampling;
      forever @(negedge clk)
        if (done !== 1'b1 || code !== held)
          fail($sformatf("start %0.3f ns after an edge: result dropped before the sampling edge", phase));
    join
    latency = ($realtime - t_rise) / PERIOD;
    if (latency < latency_min) latency_min = latency;
    if (latency > latency_max) latency_max = latency;
    if (latency <= 2.0 || latency >= 3.0)
      fail($sformatf("start %0.3f ns after an edge: sampling began %0.4f periods later", phase, latency));
    @(negedge adc.smp);
    #(PERIOD / 4) start = 1'b0;
    @(posedge done);
    repeat (4) @(posedge clk);
  endtask

  task automatic start_fall_at(input real offset, input real v);
    real t0;
    logic another;
    vin = v;
    settle_to_quarter();
    start = 1'b1;
    @(posedge adc.smp);
    t0 = $realtime;
    #(offset) start = 1'b0;
    another = offset > SEEN;
    codes_added += 1 + another;
    periods_added += another;
    #(t0 + CONVERSION + MARGIN - $realtime);
    if (another) wait_done($sformatf("start falling %0.3f ns after the edge opening cycle 14", offset - SEEN));
    repeat (4) @(posedge clk);
  endtask

  // WATCHDOG
  // The whole sequence is about 79 ms of simulated time. A controller that never gets there
  // is one more failure, and the figures are printed as they stand.
  task automatic report;
    if (codes_checked != CODES + codes_added)
      fail($sformatf("%0d codes checked, %0d expected", codes_checked, CODES + codes_added));
    if (periods_checked != PERIODS + periods_added)
      fail($sformatf("%0d periods checked, %0d expected", periods_checked, PERIODS + periods_added));
    $display("codes_checked = %0d", codes_checked);
    $display("periods_checked = %0d", periods_checked);
    $display("start_latency_min_periods = %0.6f", latency_min);
    $display("start_latency_max_periods = %0.6f", latency_max);
    $display("failures = %0d", failures);
  endtask

  initial begin
    #200ms;
    fail("sequence not finished at 200 ms");
    report();
    $finish;
  end

  // SEQUENCE
  string params_file;
  int    seed = 7;
  real   v;

  initial begin
    if (!$value$plusargs("model_params=%s", params_file))
      $fatal(1, "bench: +model_params=FILE is required");
    vdd = read_param(params_file, "vdd");
    vref = read_param(params_file, "vref");
    lsb = vdd / 1024.0;
    if (vdd <= 0.0) $fatal(1, "bench: vdd = %f", vdd);

    #(3.3 * PERIOD) pd = 1'b0;
    repeat (3) @(posedge clk);

    // RAMP
    // Every code at its middle, then beyond each end of the range.
    values = {};
    for (int k = 0; k < 512; k++) values.push_back(vref - vdd / 4.0 + (k + 0.5) * lsb);
    values.push_back(vref - vdd / 4.0 - 10 * lsb);
    values.push_back(vref - vdd / 4.0 - 0.3 * lsb);
    values.push_back(vref + vdd / 4.0 + 0.3 * lsb);
    values.push_back(vref + vdd / 4.0 + 10 * lsb);
    stream();

    // RANDOM INPUTS
    // Uniform over the range and 2 % beyond; an input within 1e-4 LSB of a code edge is moved
    // by half an LSB, as the ideal code is not defined there.
    values = {};
    for (int k = 0; k < RANDOM_CONVERSIONS; k++) begin
      v = vref - 0.52 * vdd / 2.0 + 1.04 * vdd / 2.0 * $dist_uniform(seed, 0, 1000000) / 1.0e6;
      if ($abs((v - vref + vdd / 4.0) / lsb - $floor((v - vref + vdd / 4.0) / lsb + 0.5)) < 1e-4)
        v = v + 0.5 * lsb;
      values.push_back(v);
    end
    stream();

    // POWER-DOWN INSIDE A CONVERSION
    for (int cycle = 0; cycle < 16; cycle++)
      power_down_in_cycle(cycle, vref + (cycle - 8) * 17.3 * lsb, vref - (cycle - 7.5) * 23.1 * lsb);

    // START TOGGLED INSIDE A CONVERSION
    toggle_start(vref + 101.5 * lsb, 1'b0);
    toggle_start(vref - 77.5 * lsb, 1'b1);

    // START AT RANDOM PHASES
    for (int k = 0; k < PHASE_RISES; k++)
      start_rise_at(rise_phase(k), vref + (k - 23.5) * 9.7 * lsb);
    for (int k = 0; k < PHASE_FALLS; k++)
      start_fall_at(fall_offset(k), vref - (k - 15.5) * 13.3 * lsb);

    report();
    $finish;
  end

endmodule
