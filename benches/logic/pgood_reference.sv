// Reference model of the power-good flag's rules
`timescale 1ns / 1ps

// We count the clock edges seen since the latest release of pgok and rst_n. Either
// one low clears the count at once; the first SYNC_STAGES edges fill the
// synchroniser, and the flag is due on the GOOD_SAMPLES-th edge after them.
module pgood_reference #(
    parameter int SYNC_STAGES  = 2,
    parameter int GOOD_SAMPLES = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pgok,
    output logic pg_expected
);

  int edges = 0;

  // an unknown pgok or rst_n counts as low
  function automatic logic released();
    return rst_n === 1'b1 && pgok === 1'b1;
  endfunction

  always @(rst_n or pgok)
    if (!released()) edges = 0;

  always @(posedge clk)
    if (released()) edges = edges + 1;

  assign pg_expected = (edges >= SYNC_STAGES + GOOD_SAMPLES) ? 1'b1 : 1'b0;

endmodule
