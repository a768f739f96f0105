// Self-checking bench of pgood around a model of the analog half
`timescale 1ns / 1ps

module pgood_tb;

  // comparator figures (pgcomp's bench gives the real ones)
  localparam real RISE_V   = 1.102;
  localparam real FALL_V   = 1.080;
  localparam real DELAY_NS = 2000.0;

  // the flag's timing at a 1 MHz clock
  localparam real HALF_PERIOD_NS = 500.0;
  localparam real HOLD_OFF_NS    = 15000.0;
  localparam real RISE_WITHIN_NS = 130000.0;
  localparam real FALL_WITHIN_NS = 5000.0;

  localparam real US           = 1000.0;
  localparam real CHECK_LAG_NS = 1.0;
  localparam int  REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic clock_run = 1'b1;
  logic rst_n;
  logic reset_applied = 1'b0;
  real  vout;
  logic pgok;
  logic pg;
  logic pg_expected;
  int   checks = 0;
  int   failures = 0;

  pgood dut (
      .clk  (clk),
      .rst_n(rst_n),
      .pgok (pgok),
      .pg   (pg)
  );

  pgood_analog #(
      .RISE_V  (RISE_V),
      .FALL_V  (FALL_V),
      .DELAY_NS(DELAY_NS)
  ) analog (
      .vout(vout),
      .pgok(pgok)
  );

  pgood_reference reference (
      .clk        (clk),
      .rst_n      (rst_n),
      .pgok       (pgok),
      .pg_expected(pg_expected)
  );

  pgood_timing #(
      .RISE_V        (RISE_V),
      .FALL_V        (FALL_V),
      .HOLD_OFF_NS   (HOLD_OFF_NS),
      .FALL_WITHIN_NS(FALL_WITHIN_NS),
      .REPORT_LIMIT  (REPORT_LIMIT)
  ) timing (
      .vout(vout),
      .pg  (pg)
  );

  // clock
  // Edges stay on a 500 ns grid through every stop, while VOUT steps 3 ns and
  // rst_n 7 ns past a 10 ns grid, so no input changes on a clock edge.
  always #(HALF_PERIOD_NS) if (clock_run) clk = ~clk;

  task automatic align();
    #((13 - $time % 10) % 10);
  endtask

  task automatic stop_clock(input logic level);
    if (clk !== level) @(clk);
    align();
    clock_run = 1'b0;
  endtask

  task automatic start_clock();
    align();
    clock_run = 1'b1;
  endtask

  task automatic set_reset(input logic level);
    #4 rst_n = level;
    #6;
  endtask

  // pg against the reference model
  task automatic compare(input string cause);
    #(CHECK_LAG_NS);
    checks++;
    if (pg !== pg_expected) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL %0.3f us after %s: pg %b, expected %b (pgok %b, rst_n %b, vout %0.4f V)",
                 $realtime / US, cause, pg, pg_expected, pgok, rst_n, vout);
    end
  endtask

  always @(clk)
    if (reset_applied) fork compare("a clock edge"); join_none

  always @(pgok)
    if (reset_applied) fork compare("a pgok change"); join_none

  always @(rst_n)
    if (reset_applied) fork compare("an rst_n change"); join_none

  // Kept static: Icarus 12 aborts on a fork/join_none inside an automatic task.
  task start_up(input real target, input real ramp_ns);
    fork
      timing.expect_high_within(RISE_WITHIN_NS);
    join_none
    analog.ramp(target, ramp_ns);
  endtask

  // a dip while pg is high, then the time pg needs to return
  task automatic dip(input real level, input real width_ns);
    analog.ramp(level, 0.1 * US);
    analog.hold(width_ns);
    analog.ramp(1.2, 0.1 * US);
    analog.hold(40 * US);
  endtask

  // a pulse up from 1.0 V while pg is low
  task automatic pulse(input real width_ns);
    analog.ramp(1.15, 0.1 * US);
    analog.hold(width_ns);
    analog.ramp(1.0, 0.1 * US);
    analog.hold(30 * US);
  endtask

  initial begin
    #3;
    reset_applied = 1'b1;
    analog.power_off();
    set_reset(1'b0);

    // dvdd up, rst_n released, then the slowest start-up that settles in 100 us
    analog.hold(5 * US);
    set_reset(1'b1);
    analog.hold(5 * US);
    start_up(1.2, 100 * US);
    analog.hold(60 * US);

    // slow ramps into the hysteresis band and through it
    analog.ramp(1.09, 1000 * US);
    analog.hold(50 * US);
    analog.ramp(1.0, 1000 * US);
    analog.hold(50 * US);
    analog.ramp(1.09, 1000 * US);
    analog.hold(50 * US);
    analog.ramp(1.2, 1000 * US);
    analog.hold(50 * US);

    // sags
    analog.ramp(1.0, 1 * US);
    analog.hold(50 * US);
    analog.ramp(1.2, 10 * US);
    analog.hold(50 * US);
    analog.ramp(0.9, 1 * US);
    analog.hold(5 * US);
    analog.ramp(1.2, 10 * US);
    analog.hold(50 * US);
    analog.ramp(1.075, 20 * US);
    analog.hold(20 * US);
    analog.ramp(1.2, 20 * US);
    analog.hold(50 * US);

    // glitches down, shorter and longer than the deglitch time
    dip(1.0, 0.01 * US);
    dip(1.0, 0.3 * US);
    dip(1.0, 1 * US);
    dip(1.0, 3 * US);
    dip(1.0, 10 * US);
    dip(1.0, 15 * US);
    dip(1.0, 16 * US);
    dip(1.0, 17 * US);
    dip(1.0, 18 * US);
    dip(1.0, 20 * US);
    dip(1.0, 40 * US);

    // glitches up from 1.0 V
    analog.ramp(1.0, 1 * US);
    analog.hold(30 * US);
    pulse(0.3 * US);
    pulse(2 * US);
    pulse(10 * US);
    pulse(14 * US);
    pulse(15 * US);
    pulse(16 * US);
    pulse(17 * US);
    pulse(18 * US);
    pulse(20 * US);
    pulse(40 * US);

    // reset in mid-count, while high, and a reset pulse shorter than a clock cycle
    analog.ramp(1.2, 1 * US);
    analog.hold(10 * US);
    set_reset(1'b0);
    analog.hold(3 * US);
    set_reset(1'b1);
    analog.hold(40 * US);
    set_reset(1'b0);
    analog.hold(5 * US);
    set_reset(1'b1);
    analog.hold(40 * US);
    set_reset(1'b0);
    analog.hold(0.2 * US);
    set_reset(1'b1);
    analog.hold(40 * US);

    // clock stopped high through a sag, restarted once VOUT is back
    stop_clock(1'b1);
    analog.hold(10 * US);
    analog.ramp(0.9, 1 * US);
    analog.hold(50 * US);
    analog.ramp(1.2, 10 * US);
    analog.hold(40 * US);
    start_clock();
    analog.hold(40 * US);

    // clock stopped low through a short glitch
    stop_clock(1'b0);
    analog.hold(10 * US);
    analog.ramp(1.0, 0.1 * US);
    analog.hold(0.5 * US);
    analog.ramp(1.2, 0.1 * US);
    analog.hold(30 * US);
    start_clock();
    analog.hold(40 * US);

    // clock stopped in mid-count
    analog.ramp(1.0, 1 * US);
    analog.hold(20 * US);
    analog.ramp(1.2, 1 * US);
    analog.hold(10 * US);
    stop_clock(1'b1);
    analog.hold(30 * US);
    start_clock();
    analog.hold(30 * US);

    // rst_n released while the clock is stopped
    stop_clock(1'b0);
    set_reset(1'b0);
    analog.hold(5 * US);
    set_reset(1'b1);
    analog.hold(20 * US);
    start_clock();
    analog.hold(30 * US);

    // a fast start-up from 0 V
    analog.ramp(0.0, 20 * US);
    analog.hold(50 * US);
    start_up(1.2, 20 * US);
    analog.hold(130 * US);

    // a start-up under reset, released once VOUT is up
    analog.ramp(0.0, 20 * US);
    set_reset(1'b0);
    analog.hold(20 * US);
    analog.ramp(1.2, 50 * US);
    analog.hold(20 * US);
    set_reset(1'b1);
    analog.hold(40 * US);

    // power-down
    analog.ramp(0.0, 50 * US);
    analog.hold(20 * US);

    $display("SUMMARY bench failures=%0d checks=%0d", failures + timing.failures, checks + timing.checks);
    $finish;
  end

  initial begin
    #(20000 * US);
    $fatal(1, "pgood_tb: the scenario did not finish within 20 ms");
  end

endmodule
