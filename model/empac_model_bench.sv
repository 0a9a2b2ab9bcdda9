// Calibration of mismatched model channels, one draw after another, with each code's trip error.
`timescale 1ns / 1ps

module empac_model_bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code = 4'd0;
  real        v_sig = 0.0;
  logic       spike;
  logic       cal;
  logic [5:0] trim;
  logic       done;

  empac_model dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .v_sig (v_sig),
    .spike (spike),
    .cal   (cal),
    .trim  (trim),
    .done  (done)
  );

  always #500 clk = ~clk;

  // BENCH PARAMETERS
  // Volts and ohms; sigma_unit, sigma_half and sigma_segment are relative.
  real v_os_nominal, sigma_os, step_nominal [6], step_half_nominal, sigma_unit, sigma_half;
  real segment_ohms, sigma_segment, source_ohms, v_top, v_bottom, pitch, noise_rms;
  real cm_shift_nominal [16];
  int  draws, base_seed;

  function automatic real need(input string name, input real value, input bit found);
    if (!found) $fatal(1, "parameter %s is missing", name);
    return value;
  endfunction

  task automatic read_parameters(input string path);
    int    file, count;
    string name;
    real   value;
    real   found [string];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) found[name] = value;
      else if (count > 0) $fatal(1, "%s: unreadable line after %s", path, name);
    end
    $fclose(file);
    v_os_nominal      = need("v_os", found["v_os"], found.exists("v_os"));
    sigma_os          = need("sigma_os", found["sigma_os"], found.exists("sigma_os"));
    step_half_nominal = need("step_half", found["step_half"], found.exists("step_half"));
    sigma_unit        = need("sigma_unit", found["sigma_unit"], found.exists("sigma_unit"));
    sigma_half        = need("sigma_half", found["sigma_half"], found.exists("sigma_half"));
    segment_ohms      = need("segment_ohms", found["segment_ohms"], found.exists("segment_ohms"));
    sigma_segment     = need("sigma_segment", found["sigma_segment"], found.exists("sigma_segment"));
    source_ohms       = need("source_ohms", found["source_ohms"], found.exists("source_ohms"));
    v_top             = need("v_top", found["v_top"], found.exists("v_top"));
    v_bottom          = need("v_bottom", found["v_bottom"], found.exists("v_bottom"));
    pitch             = need("tap_pitch", found["tap_pitch"], found.exists("tap_pitch"));
    noise_rms         = need("noise_rms", found["noise_rms"], found.exists("noise_rms"));
    draws             = int'(need("draws", found["draws"], found.exists("draws")));
    base_seed         = int'(need("seed", found["seed"], found.exists("seed")));
    for (int j = 0; j < 6; j++)
      step_nominal[j] = need($sformatf("step%0d", j), found[$sformatf("step%0d", j)], found.exists($sformatf("step%0d", j)));
    for (int k = 0; k < 16; k++)
      cm_shift_nominal[k] = need($sformatf("cm_shift%0d", k), found[$sformatf("cm_shift%0d", k)],
                                 found.exists($sformatf("cm_shift%0d", k)));
  endtask

  // DRAWS
  // $dist_normal returns an integer, so each draw is made in parts per million or nanovolts.
  function automatic real relative_draw(inout int seed, input real sigma);
    return 1.0e-6 * real'($dist_normal(seed, 0, int'(sigma * 1.0e6)));
  endfunction

  task automatic draw_channel(input int draw, inout int seed);
    real segment [16];
    real total, current, below;

    dut.comparator.v_os = v_os_nominal;
    if (draw > 0) dut.comparator.v_os += 1.0e-9 * real'($dist_normal(seed, 0, int'(sigma_os * 1.0e9)));

    // Bit j is 2^j unit sources, each with its own draw; the half unit is its own stack.
    for (int j = 0; j < 6; j++) begin
      real sum = 0.0;
      for (int unit = 0; unit < (1 << j); unit++)
        sum += 1.0 + (draw > 0 ? relative_draw(seed, sigma_unit) : 0.0);
      dut.comparator.step[j] = step_nominal[j] * sum / real'(1 << j);
    end
    dut.comparator.step_half = step_half_nominal *
                               (1.0 + (draw > 0 ? relative_draw(seed, sigma_half) : 0.0));

    // Ladder from the drawn segments, with the drop of its current in both reference sources
    total = 2.0 * source_ohms;
    for (int i = 0; i < 16; i++) begin
      segment[i] = segment_ohms * (1.0 + (draw > 0 ? relative_draw(seed, sigma_segment) : 0.0));
      total += segment[i];
    end
    current = (v_top - v_bottom) / total;
    below = source_ohms;
    for (int k = 0; k < 16; k++) begin
      dut.comparator.tap_error[k] = (v_top - current * below) - (v_top - pitch * real'(k));
      below += segment[k];
    end

    for (int k = 0; k < 16; k++) dut.comparator.cm_shift[k] = cm_shift_nominal[k];
    dut.comparator.v_cm_ref  = v_top;
    dut.comparator.tap_pitch = pitch;
    dut.comparator.noise_rms = draw > 0 ? noise_rms : 0.0;
    dut.comparator.seed      = seed ^ 32'h5a5a_0000;
  endtask

  // RUNS
  int    errors_file, draws_file, seed, limit;
  string errors_path, draws_path;

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "+parameters=FILE is missing");
    if (!$value$plusargs("errors=%s", errors_path)) $fatal(1, "+errors=FILE is missing");
    if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "+draws=FILE is missing");
    read_parameters(path);
    errors_file = $fopen(errors_path, "w");
    draws_file  = $fopen(draws_path, "w");
    if (errors_file == 0 || draws_file == 0) $fatal(1, "cannot write the result files");
    $fwrite(errors_file, "draw,code,final_trim,trip_error_mv\n");
    $fwrite(draws_file, "draw,v_os_mv,step0_mv,step1_mv,step2_mv,step3_mv,step4_mv,step5_mv,step_half_mv,tap_error8_mv\n");

    // Draw 0 is the nominal channel without noise; draws 1 to N are mismatched and noisy.
    seed  = base_seed;
    limit = 120;
    for (int draw = 0; draw <= draws; draw++) begin
      int cycles;
      draw_channel(draw, seed);
      $fwrite(draws_file, "%0d,%.6f,%.6f,%.6f,%.6f,%.6f,%.6f,%.6f,%.6f,%.6f\n", draw,
              1.0e3 * dut.comparator.v_os, 1.0e3 * dut.comparator.step[0],
              1.0e3 * dut.comparator.step[1], 1.0e3 * dut.comparator.step[2],
              1.0e3 * dut.comparator.step[3], 1.0e3 * dut.comparator.step[4],
              1.0e3 * dut.comparator.step[5], 1.0e3 * dut.comparator.step_half,
              1.0e3 * dut.comparator.tap_error[8]);

      // Reset is released between falling edges, as in the channel benches.
      @(posedge clk);
      rst_n = 1'b0;
      @(posedge clk);
      @(posedge clk);
      #250 rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < limit) begin
        @(posedge clk);
        cycles++;
      end
      if (!done) $fatal(1, "draw %0d: calibration did not finish within %0d cycles", draw, limit);
      @(negedge clk);

      for (int k = 0; k < 16; k++)
        $fwrite(errors_file, "%0d,%0d,%0d,%.6f\n", draw, k, trim, 1.0e3 * dut.trip_error(4'(k)));
    end

    $fclose(errors_file);
    $fclose(draws_file);
    $finish;
  end

endmodule
