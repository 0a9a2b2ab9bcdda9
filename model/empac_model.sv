// Real-number model of the Empac channel, driving the unchanged calibration logic.
module empac_model #(
  parameter int VOTES = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] code,
  input  real        v_sig,   // V
  output logic       spike,
  output logic       cal,
  output logic [5:0] trim,
  output logic       done
);

  // COMPARATOR
  empac_comparator_model comparator (
    .clk   (clk),
    .code  (code),
    .v_sig (v_sig),
    .trim  (trim),
    .cal   (cal),
    .spike (spike)
  );

  function automatic real ideal_tap(input logic [3:0] k);
    return comparator.ideal_tap(k);
  endfunction

  function automatic real trip_point(input logic [3:0] k);
    return comparator.trip_point(k, trim);
  endfunction

  function automatic real trip_error(input logic [3:0] k);
    return comparator.trip_error(k, trim);
  endfunction

  // CALIBRATION LOGIC
  empac_cal #(.VOTES(VOTES)) calibration (
    .clk   (clk),
    .rst_n (rst_n),
    .spike (spike),
    .cal   (cal),
    .trim  (trim),
    .done  (done)
  );

endmodule

// Real-number decision of the Empac comparator, taken at each rising clock edge.
module empac_comparator_model (
  input  logic       clk,
  input  logic [3:0] code,
  input  real        v_sig,   // V
  input  logic [5:0] trim,
  input  logic       cal,
  output logic       spike
);

  // PARAMETERS OF ONE CHANNEL
  // Volts throughout. The bench sets them before reset release, from block runs and draws.
  real v_cm_ref  = 0.9;         // common mode, top of the ladder
  real tap_pitch = 4.0e-3;      // ideal ladder step
  real v_os      = 0.0;         // input offset before calibration, positive towards a spike
  real step [6]  = '{6{0.0}};   // s_j, shift towards a spike as bit j is set
  real step_half = 0.0;         // s_h, shift as the half unit moves to the spike side
  real tap_error [16] = '{16{0.0}};  // drawn segments and source drop
  real cm_shift [16]  = '{16{0.0}};  // offset change from calibration to the common mode of code k
  real noise_rms = 0.0;         // v_n, in calibration votes only
  int  seed      = 1;

  // EQUATION
  function automatic real ideal_tap(input logic [3:0] k);
    return v_cm_ref - tap_pitch * real'(k);
  endfunction

  function automatic real trim_term(input logic [5:0] t, input logic c);
    real sum;
    sum = step_half * ((c ? 0.0 : 1.0) - 0.5);
    for (int j = 0; j < 6; j++) sum += step[j] * ((t[j] ? 1.0 : 0.0) - 0.5);
    return sum;
  endfunction

  // The cal switch puts both inputs on vcm, so the input and common-mode terms vanish.
  function automatic real input_term(input logic [3:0] k, input real v, input logic c);
    if (c) return 0.0;
    return (ideal_tap(k) + tap_error[k] - v) + cm_shift[k];
  endfunction

  function automatic real decision_level(input logic [3:0] k, input real v, input logic [5:0] t,
                                         input logic c);
    return input_term(k, v, c) + v_os + trim_term(t, c);
  endfunction

  // Noise-free 50% point of v_sig at code k with trim t, after calibration.
  function automatic real trip_point(input logic [3:0] k, input logic [5:0] t);
    return ideal_tap(k) + tap_error[k] + cm_shift[k] + v_os + trim_term(t, 1'b0);
  endfunction

  function automatic real trip_error(input logic [3:0] k, input logic [5:0] t);
    return trip_point(k, t) - ideal_tap(k);
  endfunction

  // DECISION
  // Noise acts in the calibration votes alone, because the trip point is the noise-free 50% point.
  // It is drawn in nanovolts because $dist_normal returns an integer.
  function automatic real noise_draw();
    if (noise_rms <= 0.0) return 0.0;
    return 1.0e-9 * real'($dist_normal(seed, 0, int'(noise_rms * 1.0e9)));
  endfunction

  always_ff @(posedge clk)
    spike <= decision_level(code, v_sig, trim, cal) + (cal ? noise_draw() : 0.0) > 0.0;

endmodule
