// Reset test of pgood: unknown and toggling inputs from power-up
`timescale 1ns / 1ps

// Inputs change on a 10 ns grid (clk at 3 ns past it, pgok at 7 ns, rst_n at 5 ns)
// and pg is sampled 1 ns after every change and every 100 ns, from the moment
// rst_n is first driven low. Every sample is a check; an X or Z at pg is an unknown,
// and pg high while rst_n is low is a failure.
module pgood_reset_tb;

  localparam real US           = 1000.0;
  localparam int  REPORT_LIMIT = 20;

  logic clk;
  logic rst_n;
  logic pgok;
  logic pg;
  logic reset_applied = 1'b0;
  logic clock_run = 1'b0;
  int   seed = 20261;
  int   checks = 0;
  int   failures = 0;
  int   unknowns = 0;

  pgood dut (
      .clk  (clk),
      .rst_n(rst_n),
      .pgok (pgok),
      .pg   (pg)
  );

  // 0, 1 or X; without low, 1 or X
  function automatic logic pick(input bit with_unknown, input bit with_low = 1'b1);
    int draw;
    draw = $unsigned($random(seed)) % 3;
    if (!with_low) return draw == 0 ? 1'b1 : 1'bx;
    if (!with_unknown) draw = draw % 2;
    return draw == 2 ? 1'bx : draw[0];
  endfunction

  // samples of pg
  task automatic sample(input string cause);
    #1;
    checks++;
    if (pg !== 1'b0 && pg !== 1'b1) begin
      unknowns++;
      if (unknowns <= REPORT_LIMIT)
        $display("UNKNOWN %0.3f us after %s: pg %b (clk %b, rst_n %b, pgok %b)", $realtime / US, cause, pg, clk,
                 rst_n, pgok);
    end else if (rst_n === 1'b0 && pg === 1'b1) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL %0.3f us after %s: pg high in reset (clk %b, pgok %b)", $realtime / US, cause, clk, pgok);
    end
  endtask

  always @(clk) if (reset_applied) fork sample("a clk change"); join_none
  always @(rst_n) if (reset_applied) fork sample("an rst_n change"); join_none
  always @(pgok) if (reset_applied) fork sample("a pgok change"); join_none

  initial begin
    #5;
    forever begin
      if (reset_applied) fork sample("the 100 ns tick"); join_none
      #100;
    end
  end

  // the regular 1 MHz clock, when it runs
  initial begin
    #3;
    forever begin
      #500;
      if (clock_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end
  end

  // clk random at each of count grid steps, unknowns included; rst_n too when asked,
  // and pgok either 0, 1 or X, or kept off low so that nothing clears the flops
  task automatic scramble(input int count, input bit reset, input bit low_pgok);
    repeat (count) begin
      #3 clk = pick(1'b1);
      #2 if (reset) rst_n = pick(1'b1, 1'b0);
      #2 pgok = pick(1'b1, low_pgok);
      #3;
    end
  endtask

  // pgok random, known and held for 0 to 30 us at a time, under the running clock
  task automatic wander(input int count);
    repeat (count) begin
      #7 pgok = pick(1'b0);
      #3;
      #(($unsigned($random(seed)) % 3000) * 10);
    end
  endtask

  task automatic set_reset(input logic level);
    #5 rst_n = level;
    #5;
  endtask

  initial begin
    clk   = 1'bx;
    rst_n = 1'bx;
    pgok  = 1'bx;

    // power-up: clk toggling or unknown, rst_n and pgok high or unknown
    #(1 * US);
    scramble(200, 1'b1, 1'b0);

    // reset applied while clk and pgok keep toggling, unknowns included
    reset_applied = 1'b1;
    set_reset(1'b0);
    scramble(300, 1'b0, 1'b1);

    // pgok known and high before the release, then the clock starts
    #7 pgok = 1'b1;
    #3 clk = 1'b0;
    #90;
    clock_run = 1'b1;
    #(2 * US);
    set_reset(1'b1);
    #(30 * US);
    wander(40);

    // a second reset with the clock unknown
    #7 pgok = 1'b1;
    #3;
    #(30 * US);
    clock_run = 1'b0;
    set_reset(1'b0);
    scramble(100, 1'b0, 1'b1);
    #7 pgok = 1'b1;
    #3 clk = 1'b0;
    #90;
    clock_run = 1'b1;
    #(2 * US);
    set_reset(1'b1);
    #(30 * US);
    wander(20);

    $display("SUMMARY reset failures=%0d reset_unknowns=%0d checks=%0d", failures, unknowns, checks);
    $finish;
  end

  initial begin
    #(20000 * US);
    $fatal(1, "pgood_reset_tb: the test did not finish within 20 ms");
  end

endmodule
