// Calibration and channel scan of the multiplexed Empac channel, on one clock.
module empac_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       spike,
  input  logic       cfg_we,
  input  logic [5:0] cfg_addr,
  input  logic [4:0] cfg_data,
  output logic       cal,
  output logic [5:0] trim,
  output logic       done,
  output logic [3:0] code,
  output logic [7:0] sel,
  output logic [3:0] group,
  output logic       event_valid,
  output logic [4:0] event_channel,
  output logic       decision,
  output logic [4:0] cfg_rdata
);

  empac_cal calibration (
    .clk   (clk),
    .rst_n (rst_n),
    .spike (spike),
    .cal   (cal),
    .trim  (trim),
    .done  (done)
  );

  empac_scan scan (
    .clk           (clk),
    .rst_n         (rst_n),
    .done          (done),
    .spike         (spike),
    .cfg_we        (cfg_we),
    .cfg_addr      (cfg_addr),
    .cfg_data      (cfg_data),
    .code          (code),
    .sel           (sel),
    .group         (group),
    .event_valid   (event_valid),
    .event_channel (event_channel),
    .decision      (decision),
    .cfg_rdata     (cfg_rdata)
  );

endmodule
