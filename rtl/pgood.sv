// Kaudro power-good deglitch
// 100 ns precision: in ngspice the logic can run up to one analog step ahead of a
// step that is then rejected, and the benches cap the step at 100 ns, so a finer
// precision would report a time reversal
`timescale 1us / 100ns

// The flag rises once the comparator's pgok has been high for 16 consecutive
// samples of the always-on clock, and falls as soon as pgok or rst_n goes low,
// with or without a clock. Both lows clear every register asynchronously; their
// release passes through a two-flop synchroniser before the count may start, so a
// release close to a clock edge can only delay the count by one cycle.
module pgood (
    input  logic clk,
    input  logic rst_n,
    input  logic pgok,
    output logic pg
);

  logic       clear_n;
  logic [1:0] sync;
  logic [3:0] count;

  assign clear_n = rst_n & pgok;

  // release synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  // good samples
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= 4'd0;
      pg    <= 1'b0;
    end else if (sync[1] && !pg) begin
      if (count == 4'd15) pg    <= 1'b1;
      else                count <= count + 4'd1;
    end
  end

endmodule
