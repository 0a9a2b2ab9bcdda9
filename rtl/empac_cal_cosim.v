// Bench wrapper that packs empac_cal into one input and one output vector for d_cosim.
module empac_cal_cosim (
  input  wire [2:0] din,   // {spike, rst_n, clk}
  output wire [7:0] dout   // {done, cal, trim[5:0]}
);

  empac_cal calibration (
    .clk   (din[0]),
    .rst_n (din[1]),
    .spike (din[2]),
    .cal   (dout[6]),
    .trim  (dout[5:0]),
    .done  (dout[7])
  );

endmodule
