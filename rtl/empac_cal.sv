// Successive-approximation search that nulls the comparator offset at start-up.
module empac_cal #(
  parameter int VOTES = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       spike,
  output logic       cal,
  output logic [5:0] trim,
  output logic       done
);

  localparam int CountWidth = $clog2(VOTES + 1);
  localparam logic [CountWidth-1:0] LastVote = CountWidth'(VOTES - 1);
  localparam logic [CountWidth-1:0] Majority = CountWidth'(VOTES / 2);

  logic                  armed;
  logic [5:0]            test_bit;  // one-hot, bit under test
  logic [CountWidth-1:0] votes;
  logic [CountWidth-1:0] spikes;
  logic [CountWidth-1:0] spikes_next;
  logic                  too_high;

  assign spikes_next = spikes + CountWidth'(spike);
  assign too_high    = spikes_next > Majority;

  // The first falling edge after release only arms the search, so a release
  // close to that edge can at worst delay the search by one cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed    <= 1'b0;
      test_bit <= 6'b100000;
      trim     <= 6'b100000;
      votes    <= '0;
      spikes   <= '0;
      cal      <= 1'b1;
      done     <= 1'b0;
    end else if (!armed) begin
      armed <= 1'b1;
    end else if (!done) begin
      if (votes != LastVote) begin
        votes  <= votes + 1'b1;
        spikes <= spikes_next;
      end else begin
        votes    <= '0;
        spikes   <= '0;
        test_bit <= test_bit >> 1;
        trim     <= (too_high ? trim & ~test_bit : trim) | (test_bit >> 1);
        if (test_bit[0]) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
