// Reset test of the calibration and scan logic in four-state simulation.
`timescale 1ns / 1ps

module empac_reset_tb;

  // Odd vote counts from 1 to 19. An even count lets a tie keep the bit, and 21 votes would take
  // 6 * 21 + 1 = 127 cycles against the specification's 120.
  localparam int Designs   = 10;
  localparam int WaitLimit = 200;  // clock cycles
  localparam real Period   = 1000.0;

  // Output bits of the scan: code, sel, group, event_valid, event_channel, decision, cfg_rdata.
  localparam int ScanBits = 4 + 8 + 4 + 1 + 5 + 1 + 5;
  localparam logic [ScanBits-1:0] ScanReset = {4'd8, 8'b1, 4'b1, 1'b0, 5'd0, 1'b0, 5'd0};

  logic       clk;
  logic       rst_n;
  logic       spike;
  logic       cal  [Designs];
  logic [5:0] trim [Designs];
  logic       done [Designs];

  // SCAN ALONE AND WHOLE LOGIC
  // The scan alone takes done from the design with 7 votes, or an unknown level while
  // done_unknown is set.
  logic                done_unknown = 1'b0;
  logic                scan_done;
  logic                cfg_we;
  logic [5:0]          cfg_addr;
  logic [4:0]          cfg_data;
  logic [ScanBits-1:0] scan_out;
  logic [ScanBits-1:0] logic_scan_out;
  logic                logic_cal;
  logic [5:0]          logic_trim;
  logic                logic_done;

  int unknown = 0;
  int wrong = 0;
  int samples = 0;

  genvar i;
  generate for (i = 0; i < Designs; i++) begin : channel
    empac_cal #(.VOTES(2 * i + 1)) dut (
      .clk   (clk),
      .rst_n (rst_n),
      .spike (spike),
      .cal   (cal[i]),
      .trim  (trim[i]),
      .done  (done[i])
    );
  end endgenerate

  assign scan_done = done_unknown ? 1'bx : done[3];

  empac_scan scan (
    .clk           (clk),
    .rst_n         (rst_n),
    .done          (scan_done),
    .spike         (spike),
    .cfg_we        (cfg_we),
    .cfg_addr      (cfg_addr),
    .cfg_data      (cfg_data),
    .code          (scan_out[27:24]),
    .sel           (scan_out[23:16]),
    .group         (scan_out[15:12]),
    .event_valid   (scan_out[11]),
    .event_channel (scan_out[10:6]),
    .decision      (scan_out[5]),
    .cfg_rdata     (scan_out[4:0])
  );

  empac_logic whole (
    .clk           (clk),
    .rst_n         (rst_n),
    .spike         (spike),
    .cfg_we        (cfg_we),
    .cfg_addr      (cfg_addr),
    .cfg_data      (cfg_data),
    .cal           (logic_cal),
    .trim          (logic_trim),
    .done          (logic_done),
    .code          (logic_scan_out[27:24]),
    .sel           (logic_scan_out[23:16]),
    .group         (logic_scan_out[15:12]),
    .event_valid   (logic_scan_out[11]),
    .event_channel (logic_scan_out[10:6]),
    .decision      (logic_scan_out[5]),
    .cfg_rdata     (logic_scan_out[4:0])
  );

  // CHECKS
  function automatic int unknown_bits(input logic [ScanBits-1:0] bits);
    int count = 0;
    for (int b = 0; b < ScanBits; b++) if ($isunknown(bits[b])) count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int unknown_at_start = unknown;
    for (int i = 0; i < Designs; i++) begin
      if ($isunknown(cal[i])) unknown++;
      if ($isunknown(done[i])) unknown++;
      for (int b = 0; b < 6; b++) if ($isunknown(trim[i][b])) unknown++;
    end
    unknown += unknown_bits(scan_out);
    if ($isunknown(logic_cal)) unknown++;
    if ($isunknown(logic_done)) unknown++;
    for (int b = 0; b < 6; b++) if ($isunknown(logic_trim[b])) unknown++;
    unknown += unknown_bits(logic_scan_out);
    samples++;
    if (unknown != unknown_at_start) $display("unknown output bits %s: %0d", when, unknown - unknown_at_start);
  endtask

  task automatic sample_reset_values(input string when);
    sample(when);
    for (int i = 0; i < Designs; i++)
      if (cal[i] !== 1'b1 || trim[i] !== 6'd32 || done[i] !== 1'b0) begin
        wrong++;
        $display("VOTES %0d not at its reset values %s", 2 * i + 1, when);
      end
    if (scan_out !== ScanReset) begin
      wrong++;
      $display("scan not at its reset values %s", when);
    end
    if (logic_cal !== 1'b1 || logic_trim !== 6'd32 || logic_done !== 1'b0 ||
        logic_scan_out !== ScanReset) begin
      wrong++;
      $display("whole logic not at its reset values %s", when);
    end
  endtask

  // CLOCK, DECISIONS AND HOST
  // A seeded pattern of decisions, changed 5 ns after each rising edge as the latch would, and
  // seeded host accesses at any address 100 ns after each rising edge once the host is on.
  bit clock_on = 1'b0;
  bit host_on = 1'b0;
  int seed = 11;
  int host_seed = 13;

  always begin
    #(Period / 2.0);
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) if (rst_n === 1'b1) #5 spike = $random(seed) & 1;

  always @(posedge clk)
    if (host_on) begin
      #100;
      cfg_we   = ($random(host_seed) & 3) == 0;
      cfg_addr = 6'($random(host_seed));
      cfg_data = 5'($random(host_seed));
    end

  // Samples after every edge until each design has raised done, at most WaitLimit cycles.
  task automatic run_to_done(input string name);
    int cycles = 0;
    bit all_done = 1'b0;
    while (!all_done && cycles < WaitLimit) begin
      @(posedge clk);
      #10 sample({name, ", after a rising edge"});
      @(negedge clk);
      #10 sample({name, ", after a falling edge"});
      cycles++;
      all_done = logic_done === 1'b1;
      for (int i = 0; i < Designs; i++) if (done[i] !== 1'b1) all_done = 1'b0;
    end
    if (!all_done) begin
      $display("Error: %s, calibration did not end within %0d cycles", name, WaitLimit);
      $fatal(1);
    end
    repeat (4) begin
      @(negedge clk);
      #10 sample({name, ", after done"});
    end
    $display("%s: every design done within %0d cycles", name, cycles);
  endtask

  // Holds reset through three cycles, then releases it the given time before a falling edge.
  task automatic release_near_fall(input real ahead);
    rst_n = 1'b0;
    spike = 1'bx;
    #1 sample_reset_values("as reset is asserted");
    repeat (3) @(negedge clk);
    #(Period - ahead);
    rst_n = 1'b1;
  endtask

  initial begin
    // UNKNOWN CLOCK, DECISION, DONE AND HOST
    clk          = 1'bx;
    spike        = 1'bx;
    rst_n        = 1'bx;
    cfg_we       = 1'bx;
    cfg_addr     = 'x;
    cfg_data     = 'x;
    done_unknown = 1'b1;
    #20 rst_n = 1'b0;
    #20 sample_reset_values("in reset with clk, spike, done and the host port unknown");
    clk = 1'b1;
    #20 clk = 1'bx;
    #20 sample_reset_values("in reset after clk went from 1 to x");
    clk = 1'b0;
    #20 clk = 1'bz;
    #20 sample_reset_values("in reset after clk went from 0 to z");
    clk = 1'b0;
    done_unknown = 1'b0;
    cfg_we       = 1'b0;
    cfg_addr     = '0;
    cfg_data     = '0;
    #(Period / 2.0 - 100.0);

    // RELEASE NEAR A FALLING EDGE
    // spike stays unknown until the first rising edge after release, as the SR latch may
    // power up in either state.
    clock_on = 1'b1;
    host_on  = 1'b1;
    release_near_fall(0.1);
    run_to_done("release 0.1 ns before a falling edge");
    release_near_fall(0.0);
    run_to_done("release at a falling edge");
    release_near_fall(-0.1);
    run_to_done("release 0.1 ns after a falling edge");

    // RESET DURING THE SEARCH
    rst_n = 1'b0;
    #1 sample_reset_values("as reset is asserted");
    repeat (2) @(negedge clk);
    #300 rst_n = 1'b1;
    repeat (30) @(negedge clk);
    #250 rst_n = 1'b0;
    spike = 1'bx;
    #1 sample_reset_values("reset during the search, spike unknown");
    #400 rst_n = 1'b1;
    run_to_done("release after a reset during the search");

    $display("checked %0d samples of %0d output bits", samples, 8 * Designs + ScanBits + 8 + ScanBits);
    $display("unknown_outputs = %0d", unknown);
    if (wrong != 0) begin
      $display("Error: %0d reset values were wrong", wrong);
      $fatal(1);
    end
    $finish;
  end

endmodule
