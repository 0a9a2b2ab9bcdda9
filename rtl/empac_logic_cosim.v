// Bench wrapper that packs empac_logic into one input and one output vector for d_cosim.
// ngspice's Verilator shim tests each output bit with a mask on a 32-bit int, so bits above 30
// of a vector read wrong. The output vector therefore carries the 30 bits that the analog
// blocks and the benches use; decision and cfg_rdata stay out of the transistor runs, and the
// logic bench checks the read-back.
module empac_logic_cosim (
  input  wire [14:0] din,   // {cfg_data[4:0], cfg_addr[5:0], cfg_we, spike, rst_n, clk}
  output wire [29:0] dout   // {event_channel[4:0], event_valid, group[3:0], sel[7:0], code[3:0],
                            //  done, cal, trim[5:0]}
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
    .decision      (),
    .cfg_rdata     ()
  );

endmodule
