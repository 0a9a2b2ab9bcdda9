// Channel scan that steps the comparator through its recording channels and reports crossings.
module empac_scan (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       done,
  input  logic       spike,
  input  logic       cfg_we,
  input  logic [5:0] cfg_addr,
  input  logic [4:0] cfg_data,
  output logic [3:0] code,
  output logic [7:0] sel,
  output logic [3:0] group,
  output logic       event_valid,
  output logic [4:0] event_channel,
  output logic       decision,
  output logic [4:0] cfg_rdata
);

  localparam logic [5:0] LastChannelAddress = 6'd32;
  localparam logic [3:0] ResetCode = 4'd8;

  logic [4:0]       channel;       // selected now
  logic [31:0][3:0] code_file;
  logic [4:0]       last_channel;
  logic [31:0]      previous;      // each channel's previous decision, 1 for a spike
  logic [4:0]       following;
  logic [4:0]       selected_next;
  logic [4:0]       read_value;

  // NEXT CHANNEL
  // A count lowered below the channel in use wraps the scan at once, not after the 5-bit rollover.
  assign following     = channel >= last_channel ? 5'd0 : channel + 5'd1;
  assign selected_next = done ? following : 5'd0;

  // READ PORT
  assign read_value = !cfg_addr[5]                   ? {1'b0, code_file[cfg_addr[4:0]]} :
                      cfg_addr == LastChannelAddress ? last_channel : 5'd0;

  // The decision of the rising edge before each falling edge belongs to the channel selected
  // then. cfg_rdata is registered from cfg_addr, so it is valid one falling edge after the address
  // is set and shows the contents as they stood before a write at that same edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel       <= '0;
      code_file     <= {32{ResetCode}};
      last_channel  <= '0;
      previous      <= '1;  // spike, so the first frame after calibration raises no event
      event_valid   <= 1'b0;
      event_channel <= '0;
      decision      <= 1'b0;
      cfg_rdata     <= '0;
      code          <= ResetCode;
      sel           <= 8'b1;
      group         <= 4'b1;
    end else begin
      // HOST WRITES
      if (cfg_we) begin
        if (!cfg_addr[5])
          code_file[cfg_addr[4:0]] <= cfg_data[3:0];
        else if (cfg_addr == LastChannelAddress)
          last_channel <= cfg_data;
      end
      cfg_rdata <= read_value;

      // DECISION OF THE CHANNEL SELECTED NOW
      event_valid <= done && spike && !previous[channel];
      if (done) begin
        event_channel     <= channel;
        decision          <= spike;
        previous[channel] <= spike;
      end

      // NEXT SELECTION
      channel <= selected_next;
      code    <= code_file[selected_next];
      sel     <= 8'b1 << selected_next[2:0];
      group   <= 4'b1 << selected_next[4:3];
    end
  end

endmodule
