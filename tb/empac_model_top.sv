// One noise-free calibration of the model, set up by plusargs, for the model's tests.
`timescale 1ns / 1ps

module empac_model_top;

  localparam int WaitLimit = 200;  // clock cycles

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] code = 4'd8;
  real        v_sig = 0.9;
  logic       spike;
  logic       cal;
  logic [5:0] trim;
  logic       done;

  empac_model #(.VOTES(7)) dut (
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

  // Plusargs in millivolts; a missing step stops the run.
  function automatic real millivolts(input string name, input bit required);
    real value = 0.0;
    if (!$value$plusargs({name, "=%f"}, value) && required) begin
      $display("Error: +%s is missing", name);
      $fatal(1);
    end
    return 1e-3 * value;
  endfunction

  initial begin
    int tap_code;
    int cycles = 0;

    dut.comparator.v_os = millivolts("v_os_mv", 1'b1);
    for (int j = 0; j < 6; j++) dut.comparator.step[j] = millivolts($sformatf("step%0d_mv", j), 1'b1);
    dut.comparator.step_half = millivolts("step_half_mv", 1'b1);
    dut.comparator.noise_rms = 0.0;
    if ($value$plusargs("tap_error_code=%d", tap_code))
      dut.comparator.tap_error[tap_code] = millivolts("tap_error_mv", 1'b1);

    #10 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    while (!done && cycles < WaitLimit) begin
      @(negedge clk);
      #1;
      cycles++;
    end
    if (!done) begin
      $display("Error: calibration did not end within %0d cycles", WaitLimit);
      $fatal(1);
    end

    $display("final_code = %0d", trim);
    $display("cycles = %0d", cycles);
    for (int k = 0; k < 16; k++) $display("trip_error_mv_%0d = %.9f", k, 1e3 * dut.trip_error(4'(k)));
    $finish;
  end

endmodule
