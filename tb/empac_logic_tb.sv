// Self-checking testbench of the calibration and scan logic, run against the real-number model.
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

  // SCAN
  localparam int  Channels           = 32;
  localparam int  LastChannelAddress = 32;
  localparam real Vcm                = 0.9;
  localparam real Margin             = 3e-3;   // decision level beyond the threshold
  localparam real Far                = 0.45;   // a channel's level once it has been decided

  real step [6];
  real step_half;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic       cfg_we = 1'b0;
  logic [5:0] cfg_addr = '0;
  logic [4:0] cfg_data = '0;
  real        v_sig [Channels] = '{default: Vcm};
  real        v_selected;
  logic       spike;
  logic       cal;
  logic [5:0] trim;
  logic       done;
  logic [3:0] code;
  logic [7:0] sel;
  logic [3:0] group;
  logic       event_valid;
  logic [4:0] event_channel;
  logic       decision;
  logic [4:0] cfg_rdata;

  int failures = 0;
  int falling_edges = 0;

  empac_logic dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .spike         (spike),
    .cfg_we        (cfg_we),
    .cfg_addr      (cfg_addr),
    .cfg_data      (cfg_data),
    .cal           (cal),
    .trim          (trim),
    .done          (done),
    .code          (code),
    .sel           (sel),
    .group         (group),
    .event_valid   (event_valid),
    .event_channel (event_channel),
    .decision      (decision),
    .cfg_rdata     (cfg_rdata)
  );

  empac_comparator_model comparator (
    .clk   (clk),
    .code  (code),
    .v_sig (v_selected),
    .trim  (trim),
    .cal   (cal),
    .spike (spike)
  );

  // INPUT MULTIPLEXER
  // Lines that are not one-hot select no channel, and the comparator then sees vcm + 0.45 V.
  always_comb begin
    v_selected = Vcm + Far;
    for (int c = 0; c < Channels; c++)
      if (sel == 8'(1 << (c % 8)) && group == 4'(1 << (c / 8))) v_selected = v_sig[c];
  end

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
    comparator.v_os      = offset;
    comparator.step      = step;
    comparator.step_half = step_half;
    comparator.noise_rms = 0.0;
    for (int k = 0; k < 16; k++) begin
      comparator.tap_error[k] = 0.0;
      comparator.cm_shift[k]  = 0.0;
    end
    for (int c = 0; c < Channels; c++) v_sig[c] = Vcm;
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
    check(code === 4'd8 && sel === 8'b1 && group === 4'b1 && event_valid === 1'b0 &&
          event_channel === 5'd0 && decision === 1'b0 && cfg_rdata === 5'd0,
          $sformatf("scan reset %s (code %0d, sel %b, group %b, event %b %0d, decision %b, rdata %0d)",
                    when, code, sel, group, event_valid, event_channel, decision, cfg_rdata));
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
      check(code === 4'd8 && sel === 8'b1 && group === 4'b1, "scan not on channel 0 at code 8");
      if (in_range)
        check(comparator.trip_error(code, trim) > error - 1e-9 &&
              comparator.trip_error(code, trim) < error + 1e-9,
              $sformatf("model trip error %.4f mV, expected %.4f mV",
                        1e3 * comparator.trip_error(code, trim), 1e3 * error));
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
        v_sig[0] = comparator.ideal_tap(code) - Margin;
        @(posedge clk);
        #1;
        check(spike === 1'b1, "no spike 3 mV below the threshold");
        v_sig[0] = comparator.ideal_tap(code) + Margin;
        @(posedge clk);
        #1;
        check(spike === 1'b0, "spike 3 mV above the threshold");
        v_sig[0] = Vcm;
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
      comparator.v_os = ((vote * 5 + bit_index) % Votes) < spikes_per_bit[bit_index] ? 50e-3 : -50e-3;
    end
    wait_done(cycles);
    check(cycles >= 0, $sformatf("done not raised within %0d cycles", WaitLimit));
    check(cycles <= CycleLimit, $sformatf("%0d cycles, limit %0d", cycles, CycleLimit));
    check(trim === 6'(expected), $sformatf("final code %0d, expected %0d", trim, expected));
    $display("case %-22s %s  final code %0d (expected %0d), %0d cycles", name,
             failures == failures_at_start ? "pass" : "FAIL", trim, expected, cycles);
  endtask

  // SCAN BOOKKEEPING
  // The bench's own copy of the code file and of each channel's previous decision.
  int shadow_code [Channels];
  bit shadow_previous [Channels];
  int events_seen;
  int events_expected;
  int spikes_held;

  // A write staged during one decision lands at the falling edge that ends it, and that edge has
  // already selected the next channel from the file as it stood before.
  bit write_staged = 1'b0;
  bit write_landed = 1'b0;
  int staged_address, staged_data;

  function automatic int pattern_code(input int c, input bit inverted);
    int value = (5 * c + 3) % 16;
    return inverted ? 15 - value : value;
  endfunction

  task automatic clear_shadow();
    for (int c = 0; c < Channels; c++) begin
      shadow_code[c]     = 8;
      shadow_previous[c] = 1'b1;
    end
    events_seen     = 0;
    events_expected = 0;
    spikes_held     = 0;
    write_staged    = 1'b0;
    write_landed    = 1'b0;
  endtask

  task automatic apply_to_shadow(input int address, input int data);
    if (address < Channels) shadow_code[address] = data % 16;
  endtask

  // Channel picked by the select lines, or -1 when they are not one-hot.
  function automatic int selected_channel();
    for (int c = 0; c < Channels; c++)
      if (sel === 8'(1 << (c % 8)) && group === 4'(1 << (c / 8))) return c;
    return -1;
  endfunction

  // HOST PORT
  // The host sets the port 100 ns after a rising edge, and the falling edge after samples it.
  task automatic write_register(input int address, input int data);
    @(posedge clk);
    #100;
    cfg_we   = 1'b1;
    cfg_addr = 6'(address);
    cfg_data = 5'(data);
    @(negedge clk);
    #100;
    cfg_we = 1'b0;
    apply_to_shadow(address, data);
  endtask

  task automatic read_register(input int address, output int value);
    @(posedge clk);
    #100;
    cfg_addr = 6'(address);
    @(negedge clk);
    #1;
    value = int'(cfg_rdata);
  endtask

  task automatic expect_register(input int address, input int expected, input string when);
    int value;
    read_register(address, value);
    check(value === expected, $sformatf("address %0d read %0d, expected %0d %s", address, value,
                                        expected, when));
  endtask

  task automatic stage_write(input int address, input int data);
    write_staged   = 1'b1;
    staged_address = address;
    staged_data    = data;
  endtask

  // ONE DECISION OF THE SCAN
  // The channel's level is set a threshold margin on the wanted side while the scan selects it.
  // Once decided, it moves far to the other side, so a late or wrong selection flips the decision.
  task automatic decide(input int channel, input bit want);
    int visit_code = shadow_code[channel];
    bit expected_event;
    int seen;

    if (write_landed) begin
      apply_to_shadow(staged_address, staged_data);
      write_landed = 1'b0;
    end
    v_sig[channel] = comparator.ideal_tap(4'(visit_code)) + (want ? -Margin : Margin);

    @(posedge clk);
    seen = selected_channel();
    check(seen == channel && code === 4'(visit_code),
          $sformatf("decision on channel %0d at code %0d (sel %b, group %b), expected %0d at %0d",
                    seen, code, sel, group, channel, visit_code));
    if (write_staged) begin
      #100;
      cfg_we   = 1'b1;
      cfg_addr = 6'(staged_address);
      cfg_data = 5'(staged_data);
    end

    @(negedge clk);
    #1;
    if (write_staged) begin
      cfg_we       = 1'b0;
      write_staged = 1'b0;
      write_landed = 1'b1;
    end
    expected_event = want && !shadow_previous[channel];
    check(event_valid === expected_event && event_channel === 5'(channel) && decision === want,
          $sformatf("channel %0d: event %b on channel %0d, decision %b; expected event %b, decision %b",
                    channel, event_valid, event_channel, decision, expected_event, want));
    if (event_valid === 1'b1) events_seen++;
    if (expected_event) events_expected++;
    if (want && shadow_previous[channel]) spikes_held++;
    shadow_previous[channel] = want;
    v_sig[channel] = Vcm + (want ? Far : -Far);
  endtask

  // One frame over channels first to last, with seeded decisions.
  task automatic decide_frame(input int first, input int last, inout int seed);
    for (int c = first; c <= last; c++) decide(c, 1'($random(seed)));
  endtask

  // SCAN CASE SET-UP
  // Calibration from reset with the given offset. The registers are written during the search,
  // which takes 43 cycles, so that the scan starts with them.
  task automatic start_calibration(input real offset);
    assert_reset();
    set_channel(offset);
    clear_shadow();
    repeat (2) @(negedge clk);
    release_reset(200.0);
  endtask

  task automatic finish_calibration(input real offset);
    int cycles;
    check(!done, "calibration ended before the registers were written");
    wait_done(cycles);
    check(cycles >= 0 && cycles <= CycleLimit, $sformatf("calibration took %0d cycles", cycles));
    check(trim === 6'(expected_code(offset)),
          $sformatf("final code %0d, expected %0d", trim, expected_code(offset)));
  endtask

  task automatic write_code_file(input bit inverted, input int last);
    for (int c = 0; c < Channels; c++) write_register(c, pattern_code(c, inverted));
    write_register(LastChannelAddress, last);
  endtask

  task automatic report_case(input string name, input int failures_at_start);
    $display("case %-22s %s  %0d events (expected %0d), %0d spikes held", name,
             failures == failures_at_start ? "pass" : "FAIL", events_seen, events_expected, spikes_held);
  endtask

  // SCAN CASES
  // Every code and last_channel written and read back with a pattern and its complement, with the
  // reset contents first. Writes to unused addresses must leave the file alone.
  task automatic run_register_readback();
    int failures_at_start = failures;
    int cycles;
    start_calibration(6e-3);
    for (int a = 0; a < Channels; a++) expect_register(a, 8, "after reset");
    expect_register(LastChannelAddress, 0, "after reset");
    for (int pass = 0; pass < 2; pass++) begin
      bit inverted = pass == 1;
      write_code_file(inverted, inverted ? 10 : 21);
      write_register(33, 31);
      write_register(63, 31);
      for (int a = 0; a < Channels; a++)
        expect_register(a, pattern_code(a, inverted), inverted ? "of the complement" : "of the pattern");
      expect_register(LastChannelAddress, inverted ? 10 : 21, "");
      expect_register(33, 0, "(unused)");
      expect_register(47, 0, "(unused)");
      expect_register(63, 0, "(unused)");
    end

    // A read at the edge of a write shows the old contents, and the next edge the new.
    @(posedge clk);
    #100;
    cfg_we   = 1'b1;
    cfg_addr = 6'd7;
    cfg_data = 5'd2;
    @(negedge clk);
    #1;
    check(cfg_rdata === 5'(pattern_code(7, 1'b1)), "read at the write's edge did not show the old code");
    cfg_we = 1'b0;
    @(negedge clk);
    #1;
    check(cfg_rdata === 5'd2, "read after the write's edge did not show the new code");

    wait_done(cycles);
    check(cycles >= 0, "calibration did not end");
    $display("case %-22s %s", "register_readback", failures == failures_at_start ? "pass" : "FAIL");
  endtask

  // Frames at a fixed count of active channels, with one code written while the scan runs.
  task automatic run_channel_count(input string name, input int count, input int frames, input int seed);
    int failures_at_start = failures;
    start_calibration(-8e-3);
    write_code_file(count % 2 == 1, count - 1);
    finish_calibration(-8e-3);

    decide_frame(0, count - 1, seed);
    check(events_seen == 0, "event in the first frame after calibration");
    for (int f = 1; f < frames; f++) begin
      if (f == 1) stage_write(count / 2, 15 - shadow_code[count / 2]);
      decide_frame(0, count - 1, seed);
    end
    report_case(name, failures_at_start);
  endtask

  // last_channel lowered to 9 while channel 20 is decided: channel 21 is already selected, and the
  // scan wraps after it.
  task automatic run_count_lowered();
    int failures_at_start = failures;
    int seed = 23;
    start_calibration(12e-3);
    write_code_file(1'b0, 31);
    finish_calibration(12e-3);

    decide_frame(0, 31, seed);
    decide_frame(0, 19, seed);
    stage_write(LastChannelAddress, 9);
    decide(20, 1'b0);
    decide(21, 1'b1);
    repeat (2) decide_frame(0, 9, seed);
    report_case("count_lowered", failures_at_start);
  endtask

  // last_channel raised from 3 to 20 while channel 1 is decided: the frame goes on to channel 20.
  task automatic run_count_raised();
    int failures_at_start = failures;
    int seed = 29;
    start_calibration(-2e-3);
    write_code_file(1'b1, 3);
    finish_calibration(-2e-3);

    repeat (2) decide_frame(0, 3, seed);
    decide(0, 1'b0);
    stage_write(LastChannelAddress, 20);
    decide(1, 1'b0);
    decide_frame(2, 20, seed);
    decide_frame(0, 20, seed);
    report_case("count_raised", failures_at_start);
  endtask

  // Reset between two edges in the second frame. The scan must then hold channel 0, with the
  // code file's entry for it, until done rises again, and the first frame after that has no event.
  task automatic run_reset_mid_frame();
    int failures_at_start = failures;
    int seed = 31;
    int edges = 0;
    start_calibration(3e-3);
    write_code_file(1'b0, 31);
    finish_calibration(3e-3);
    decide_frame(0, 31, seed);
    decide_frame(0, 13, seed);

    #300;
    assert_reset();
    set_channel(-5e-3);
    clear_shadow();
    repeat (2) begin
      @(posedge clk);
      #1;
      check_reset_state("at a rising edge in a frame");
      @(negedge clk);
      #1;
      check_reset_state("at a falling edge in a frame");
    end
    release_reset(200.0);

    // Channel 0's code is written at the 11th falling edge after release, and it reaches the
    // lines at the 12th. last_channel is written at the 13th.
    while (!done && edges < WaitLimit) begin
      if (edges == 10 || edges == 12) begin
        @(posedge clk);
        #100;
        cfg_we   = 1'b1;
        cfg_addr = edges == 10 ? 6'd0 : 6'(LastChannelAddress);
        cfg_data = edges == 10 ? 5'd3 : 5'd31;
      end
      @(negedge clk);
      #1;
      cfg_we = 1'b0;
      edges++;
      check(sel === 8'b1 && group === 4'b1 && code === (edges > 11 ? 4'd3 : 4'd8) &&
            event_valid === 1'b0,
            $sformatf("edge %0d of calibration: sel %b, group %b, code %0d, event %b", edges, sel,
                      group, code, event_valid));
    end
    check(done === 1'b1, "calibration did not end after the reset");
    check(trim === 6'(expected_code(-5e-3)), "final code after the reset");
    shadow_code[0] = 3;

    for (int c = 0; c < Channels; c++) decide(c, 1'b1);
    check(events_seen == 0, "event in the first frame after the reset");
    repeat (2) decide_frame(0, 31, seed);
    report_case("reset_mid_frame", failures_at_start);
  endtask

  // Events on crossings alone: one channel through a set sequence, each event one cycle long.
  task automatic run_events_one_channel();
    int failures_at_start = failures;
    bit wanted [16] = '{1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1};
    start_calibration(-0.4e-3);
    finish_calibration(-0.4e-3);
    foreach (wanted[i]) decide(0, wanted[i]);
    check(events_seen == 4, $sformatf("%0d events, expected 4", events_seen));
    report_case("events_one_channel", failures_at_start);
  endtask

  // All 32 channels: a spike throughout the first frame raises no event, no spike then spike
  // raises one on every channel, and a spike held raises none.
  task automatic run_events_all_channels();
    int failures_at_start = failures;
    int seed = 37;
    start_calibration(20e-3);
    write_code_file(1'b1, 31);
    finish_calibration(20e-3);
    for (int c = 0; c < Channels; c++) decide(c, 1'b1);
    check(events_seen == 0, "event in the first frame after calibration");
    for (int c = 0; c < Channels; c++) decide(c, 1'b0);
    for (int c = 0; c < Channels; c++) decide(c, 1'b1);
    check(events_seen == Channels, $sformatf("%0d events after a frame of crossings", events_seen));
    for (int c = 0; c < Channels; c++) decide(c, 1'b1);
    check(events_seen == Channels, "event on a spike held");
    decide_frame(0, 31, seed);
    report_case("events_all_channels", failures_at_start);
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
    run_register_readback();
    run_channel_count("channels_1", 1, 12, 11);
    run_channel_count("channels_2", 2, 10, 13);
    run_channel_count("channels_32", 32, 4, 17);
    run_count_lowered();
    run_count_raised();
    run_reset_mid_frame();
    run_events_one_channel();
    run_events_all_channels();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
