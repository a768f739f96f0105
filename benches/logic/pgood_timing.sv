// Timing of the whole flag, judged from VOUT and pg
`timescale 1ns / 1ps

module pgood_timing #(
    parameter real RISE_V         = 1.102,
    parameter real FALL_V         = 1.080,
    parameter real HOLD_OFF_NS    = 15000.0,
    parameter real FALL_WITHIN_NS = 5000.0,
    parameter int  REPORT_LIMIT   = 20
) (
    input real  vout,
    input logic pg
);

  int      checks = 0;
  int      failures = 0;
  logic    above = 1'b0;
  realtime above_from = -1.0;
  realtime above_until = -1.0;
  realtime last_fall = -1.0;

  task automatic judge(input logic pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL %0.3f us timing: %s (vout %0.4f V, pg %b)", $realtime / 1000.0, what, vout, pg);
    end
  endtask

  // VOUT against the thresholds, without the comparator's delay
  always @(vout) begin
    if (!above && vout > RISE_V) begin
      above       = 1'b1;
      above_from  = $realtime;
      above_until = -1.0;
    end else if (above && vout < FALL_V) begin
      above       = 1'b0;
      above_until = $realtime;
      fork
        check_fall();
      join_none
    end
  end

  // A rise may come after VOUT has dropped again, inside the falling window, so
  // the stretch above the threshold is measured to its end when it has one.
  always @(posedge pg) begin
    if (pg === 1'b1) begin
      realtime stretch;
      if (above_from < 0.0) stretch = -1.0;
      else if (above) stretch = $realtime - above_from;
      else stretch = above_until - above_from;
      judge(stretch >= HOLD_OFF_NS,
            $sformatf("pg rose after VOUT had been above %0.3f V for %0.2f us", RISE_V, stretch / 1000.0));
    end
  end

  always @(negedge pg)
    if (pg === 1'b0) last_fall = $realtime;

  task automatic check_fall();
    realtime start;
    logic    low_at_start;
    start        = $realtime;
    low_at_start = (pg === 1'b0);
    #(FALL_WITHIN_NS);
    judge(low_at_start || last_fall >= start,
          $sformatf("pg still high %0.1f us after VOUT passed %0.3f V", FALL_WITHIN_NS / 1000.0, FALL_V));
  endtask

  // called at a start-up ramp's start
  task automatic expect_high_within(input real within_ns);
    #(within_ns);
    judge(pg === 1'b1, $sformatf("pg not high %0.1f us after the ramp's start", within_ns / 1000.0));
  endtask

endmodule
