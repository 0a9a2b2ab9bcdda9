// Bench wrapper that packs empac_logic into one input and one output vector for d_cosim.
module empac_logic_cosim (
  input  wire [14:0] din,   // {cfg_data[4:0], cfg_addr[5:0], cfg_we, spike, rst_n, clk}
  output wire [35:0] dout   // {cfg_rdata[4:0], decision, event_channel[4:0], event_valid,
                            //  group[3:0], sel[7:0], code[3:0], done, cal, trim[5:0]}
);

  empac_logic logic_top (
    .clk           (din[0]),
    .rst_n         (din[1]),
    .spike         (din[2]),
    .cfg_we        (din[3]),
    .cfg_addr      (din[9:4]),
    .cfg_data      (din[14:10]),
    .trim          (dout[5:0]),
    .cal           (dout[6]),
    .done          (dout[7]),
    .code          (dout[11:8]),
    .sel           (dout[19:12]),
    .group         (dout[23:20]),
    .event_valid   (dout[24]),
    .event_channel (dout[29:25]),
    .decision      (dout[30]),
    .cfg_rdata     (dout[35:31])
  );

endmodule
