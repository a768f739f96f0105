// Analog half of the power-good flag: VOUT and the pgcomp comparator
`timescale 1ns / 1ps

module pgood_analog #(
    parameter real RISE_V   = 1.102,
    parameter real FALL_V   = 1.080,
    parameter real DELAY_NS = 2000.0,
    parameter real STEP_NS  = 10.0
) (
    output real  vout,
    output logic pgok
);

  logic good;

  // VOUT waveforms
  task automatic power_off();
    vout = 0.0;
    good = 1'b0;
    pgok = 1'b0;
  endtask

  task automatic ramp(input real target, input real duration_ns);
    real start;
    int  steps;
    start = vout;
    steps = $rtoi(duration_ns / STEP_NS + 0.5);
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) begin
      #(STEP_NS);
      vout = start + (target - start) * i / steps;
    end
  endtask

  task automatic hold(input real duration_ns);
    #(duration_ns);
  endtask

  // comparator with hysteresis
  // The delay is a transport delay: every decision reaches pgok, however short, so
  // the logic sees each glitch that crosses a threshold.
  always @(vout) begin
    if (!good && vout > RISE_V) begin
      good = 1'b1;
      pgok <= #(DELAY_NS) 1'b1;
    end else if (good && vout < FALL_V) begin
      good = 1'b0;
      pgok <= #(DELAY_NS) 1'b0;
    end
  end

endmodule
