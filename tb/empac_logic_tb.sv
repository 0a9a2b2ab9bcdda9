// Self-checking testbench of the calibration logic, run against the real-number model.
`timescale 1ns / 1ps

module empac_logic_tb;

  localparam int  Votes      = 7;
  localparam int  CycleLimit = 120;  // the specification's limit on calibration
  localparam int  WaitLimit  = 200;  // bound of every wait, in clock cycles
  localparam real Period     = 1000.0;

  // TRIM STEPS AT TT
  // Trip points of the trim bench at tt on the extracted core (trim codes 0, 31, 32 and 63, before
  // calibration). Bits 0 to 4 are taken as binary multiples of one unit step, and the unit and
  // bit 5 follow from the mean step and the 31 to 32 step. The half unit is half a unit.
  localparam real Trip0  = 29.275e-3;
  localparam real Trip31 = 0.1831e-3;
  localparam real Trip32 = -0.71045e-3;
  localparam real Trip63 = -29.861e-3;
  localparam real Span   = Trip0 - Trip63;
  localparam real Carry  = Trip31 - Trip32;
  localparam real Unit   = (Span - Carry) / 62.0;
  localparam real Msb    = (Span + Carry) / 2.0;

  real step [6];
  real step_half;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic [3:0] code = 4'd8;
  real        v_sig = 0.9;
  logic       spike;
  logic       cal;
  logic [5:0] trim;
  logic       done;

  int failures = 0;
  int falling_edges = 0;

  empac_model #(.VOTES(Votes)) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .v_sig (v_sig),
    .spike (spike),
    .cal   (cal),
    .trim  (trim),
    .done  (done)
  );

  // CLOCK
  // The clock holds its level while clock_on is low.
  always begin
    #(Period / 2.0);
    if (clock_on) clk = ~clk;
  end

  always @(negedge clk) falling_edges++;

  // EXPECTED CODE
  // Residual after calibration at code c, with the half unit on the spike side.
  function automatic real residual(input real offset, input int c);
    real sum = offset + step_half / 2.0;
    for (int j = 0; j < 6; j++) sum += step[j] * (((c >> j) & 1) - 0.5);
    return sum;
  endfunction

  // The search keeps a bit while the comparator, with the half unit on the no-spike side,
  // does not decide a spike. With steps that rise with the code this ends at the highest
  // code whose residual during calibration is not above zero, or at code 0.
  function automatic int expected_code(input real offset);
    int best = 0;
    for (int c = 0; c < 64; c++)
      if (residual(offset, c) - step_half <= 0.0) best = c;
    return best;
  endfunction

  // SET-UP
  task automatic set_channel(input real offset);
    dut.v_os      = offset;
    dut.step      = step;
    dut.step_half = step_half;
    dut.noise_rms = 0.0;
    for (int k = 0; k < 16; k++) begin
      dut.tap_error[k] = 0.0;
      dut.cm_shift[k]  = 0.0;
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  failed: %s", what);
    end
  endtask

  task automatic check_reset_state(input string when);
    check(cal === 1'b1 && trim === 6'd32 && done === 1'b0,
          $sformatf("reset state %s (cal %b, trim %0d, done %b)", when, cal, trim, done));
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    check_reset_state("at once after rst_n fell");
  endtask

  // Releases reset a given time after a falling edge.
  task automatic release_reset(input real after_fall);
    @(negedge clk);
    #(after_fall);
    rst_n = 1'b1;
    falling_edges = 0;
  endtask

  // Waits for done, at most WaitLimit cycles, and returns the falling edges since release.
  task automatic wait_done(output int cycles);
    int waited = 0;
    while (!done && waited < WaitLimit) begin
      @(negedge clk);
      #1;
      waited++;
    end
    cycles = done ? falling_edges : -1;
  endtask

  // FINAL CHECKS
  task automatic finish_case(input string name, input real offset, input int cycles,
                             input int failures_at_start);
    int  expected = expected_code(offset);
    real error = residual(offset, expected);
    bit  in_range = error <= step_half && error > -step_half;

    check(cycles >= 0, $sformatf("done not raised within %0d cycles", WaitLimit));
    if (cycles >= 0) begin
      check(cycles <= CycleLimit, $sformatf("%0d cycles, limit %0d", cycles, CycleLimit));
      check(cal === 1'b0, "cal still high after done");
      check(trim === 6'(expected), $sformatf("final code %0d, expected %0d", trim, expected));
      if (in_range)
        check(dut.trip_error(code) > error - 1e-9 && dut.trip_error(code) < error + 1e-9,
              $sformatf("model trip error %.4f mV, expected %.4f mV",
                        1e3 * dut.trip_error(code), 1e3 * error));
      else
        check(expected == 0 || expected == 63,
              "residual beyond half a step away from a rail: steps do not rise with the code");

      // held after done
      repeat (8) begin
        @(negedge clk);
        #1;
        check(done === 1'b1 && cal === 1'b0 && trim === 6'(expected), "state moved after done");
      end

      // decisions 3 mV either side of the tap
      if (in_range) begin
        v_sig = dut.ideal_tap(code) - 3e-3;
        @(posedge clk);
        #1;
        check(spike === 1'b1, "no spike 3 mV below the threshold");
        v_sig = dut.ideal_tap(code) + 3e-3;
        @(posedge clk);
        #1;
        check(spike === 1'b0, "spike 3 mV above the threshold");
        v_sig = 0.9;
      end
    end
    $display("case %-22s %s  final code %0d (expected %0d), %0d cycles",
             name, failures == failures_at_start ? "pass" : "FAIL", trim, expected, cycles);
  endtask

  // CASES
  task automatic run_offset(input string name, input real offset);
    int cycles;
    int failures_at_start = failures;
    assert_reset();
    set_channel(offset);
    repeat (2) @(negedge clk);
    release_reset(200.0);
    wait_done(cycles);
    finish_case(name, offset, cycles, failures_at_start);
  endtask

  // Reset pulse between two falling edges, part way through the search.
  task automatic run_reset_mid_calibration();
    int cycles;
    int failures_at_start = failures;
    assert_reset();
    set_channel(10e-3);
    repeat (2) @(negedge clk);
    release_reset(200.0);
    repeat (20) @(negedge clk);
    #300;
    check(!done, "done before the reset pulse");
    assert_reset();
    #100;
    check_reset_state("during a short pulse");
    set_channel(-10e-3);
    rst_n = 1'b1;
    falling_edges = 0;
    wait_done(cycles);
    finish_case("reset_mid_calibration", -10e-3, cycles, failures_at_start);
  endtask

  // Reset held low through several clock edges, both edges checked.
  task automatic run_reset_held();
    int cycles;
    int failures_at_start = failures;
    assert_reset();
    set_channel(-30e-3);
    repeat (2) @(negedge clk);
    release_reset(200.0);
    repeat (25) @(negedge clk);
    #200;
    assert_reset();
    set_channel(4e-3);
    repeat (5) begin
      @(posedge clk);
      #1;
      check_reset_state("at a rising edge");
      @(negedge clk);
      #1;
      check_reset_state("at a falling edge");
    end
    release_reset(400.0);
    wait_done(cycles);
    finish_case("reset_held", 4e-3, cycles, failures_at_start);
  endtask

  // The clock stops low, then high, during the search; the state must hold while it is stopped.
  task automatic run_clock_stop();
    int cycles;
    int failures_at_start = failures;
    logic [5:0] held;
    assert_reset();
    set_channel(-7.3e-3);
    repeat (2) @(negedge clk);
    release_reset(200.0);

    repeat (12) @(negedge clk);
    #100;
    clock_on = 1'b0;
    held = trim;
    #(30 * Period);
    check(clk === 1'b0 && trim === held && !done, "state moved while the clock was stopped low");
    clock_on = 1'b1;

    repeat (15) @(posedge clk);
    #100;
    clock_on = 1'b0;
    held = trim;
    #(30 * Period);
    check(clk === 1'b1 && trim === held && !done, "state moved while the clock was stopped high");
    clock_on = 1'b1;

    wait_done(cycles);
    finish_case("clock_stop_restart", -7.3e-3, cycles, failures_at_start);
  endtask

  // Release 1 ns ahead of a falling edge: that edge arms the search.
  task automatic run_release_before_fall();
    int cycles;
    int failures_at_start = failures;
    assert_reset();
    set_channel(2.5e-3);
    repeat (2) @(negedge clk);
    release_reset(Period - 1.0);
    wait_done(cycles);
    finish_case("release_1ns_before_fall", 2.5e-3, cycles, failures_at_start);
  endtask

  // Split decisions: the offset is moved before each decision so that every bit sees
  // spikes_per_bit[j] spikes in its 7 votes, spread over the votes. Four spikes must clear the
  // bit and three must keep it.
  task automatic run_split_votes(input string name, input int spikes_per_bit [6]);
    int cycles;
    int failures_at_start = failures;
    int expected = 0;
    int bit_index;
    int vote;
    assert_reset();
    set_channel(0.0);
    repeat (2) @(negedge clk);
    release_reset(200.0);
    for (int j = 0; j < 6; j++) if (spikes_per_bit[j] <= Votes / 2) expected |= 1 << j;

    // Falling edge k after release samples the decision of the rising edge before it; edge 1
    // only arms the search, so edge k + 1 carries vote (k - 1) % 7 of bit 5 - (k - 1) / 7.
    for (int k = 1; k <= 6 * Votes; k++) begin
      @(negedge clk);
      #1;
      bit_index = 5 - (k - 1) / Votes;
      vote = (k - 1) % Votes;
      dut.v_os = ((vote * 5 + bit_index) % Votes) < spikes_per_bit[bit_index] ? 50e-3 : -50e-3;
    end
    wait_done(cycles);
    check(cycles >= 0, $sformatf("done not raised within %0d cycles", WaitLimit));
    check(cycles <= CycleLimit, $sformatf("%0d cycles, limit %0d", cycles, CycleLimit));
    check(trim === 6'(expected), $sformatf("final code %0d, expected %0d", trim, expected));
    $display("case %-22s %s  final code %0d (expected %0d), %0d cycles", name,
             failures == failures_at_start ? "pass" : "FAIL", trim, expected, cycles);
  endtask

  initial begin
    for (int j = 0; j < 5; j++) step[j] = Unit * real'(1 << j);
    step[5]   = Msb;
    step_half = Unit / 2.0;
    $display("steps (mV): %.4f %.4f %.4f %.4f %.4f %.4f, half unit %.4f",
             1e3 * step[0], 1e3 * step[1], 1e3 * step[2], 1e3 * step[3], 1e3 * step[4],
             1e3 * step[5], 1e3 * step_half);

    run_offset("offset_plus_10mV", 10e-3);
    run_offset("offset_minus_10mV", -10e-3);
    run_offset("offset_plus_30mV", 30e-3);
    run_offset("offset_minus_30mV", -30e-3);
    run_offset("offset_plus_0.05mV", 0.05e-3);
    run_offset("offset_minus_0.3mV", -0.3e-3);
    run_offset("offset_zero", 0.0);
    run_offset("beyond_range_plus_45mV", 45e-3);
    run_offset("beyond_range_minus_45mV", -45e-3);
    run_reset_mid_calibration();
    run_reset_held();
    run_clock_stop();
    run_release_before_fall();
    run_split_votes("split_votes_4_3", '{3, 4, 3, 4, 3, 4});
    run_split_votes("split_votes_3_4", '{4, 3, 4, 3, 4, 3});

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
