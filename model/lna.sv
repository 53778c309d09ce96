// LNA real-number model

// x is the open-circuit voltage of the 50 ohm source, not the voltage at rfin, so the small-signal
// S21 is 2 * A1 and A3 is in 1/V^2.
module lna #(
  parameter real A1 = 2.8,
  parameter real A3 = -10.0
) (
  input real x,
  input logic pd,
  output real rfout
);

  assign rfout = pd ? 0.0 : A1 * x + A3 * x ** 3;

endmodule
