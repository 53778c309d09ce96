// LNA real-number model

// rfin carries the incident wave of the 50 ohm antenna source, the voltage that the source
// puts across a matched 50 ohm load (half its open-circuit voltage). Driven that way, rfout /
// rfin is S21 and the available power is rfin^2 / (2 * 50 ohm). rfout is the voltage across the
// mixer input (50 ohm in parallel with 0.3 pF), and another load is not modelled. iref is the
// current into the pin in amperes. The band of the tuned load acts ahead of the non-linearity,
// so a blocker out of band is attenuated before it compresses the model, and the harmonics of
// the follower's clip reach rfout unfiltered. The load code on ltrim0 to ltrim4 counts the
// switched units across the load coil, and each unit adds LOAD_STEP of the code-0 load's
// conductance. The code scales the gain only, and the band keeps BAND_Q at every code. Noise, the
// input match and the reverse path are left out.
module lna #(
  // Bias
  parameter real K_UNTRIMMED = 1.007,
  parameter real CURRENT_REF = 3.98e-3,

  // Gain law and non-linearity, referred to rfin
  parameter real GAIN_REF = 5.70,
  parameter real GAIN_EXPONENT = 0.37,
  parameter real A3 = -177.0,
  parameter real CLIP_V = 0.365,

  // Tuned load
  parameter real BAND_HZ = 2.44e9,
  parameter real BAND_Q = 2.0,

  // Load trim, conductance of one unit over that of the code-0 load
  parameter real LOAD_STEP = 0.0157,

  // Enable
  parameter real ENABLE_DELAY = 400e-9,
  parameter real ENABLE_TAU = 33e-9,

  // Sample step of rfin
  parameter real STEP = 10e-12
) (
  input real rfin,
  output real rfout,
  input real iref,
  input logic trim0,
  input logic trim1,
  input logic trim2,
  input logic trim3,
  input logic pd,
  input real vdd_core,
  input real vdd,
  input real vss,

  // Input stage's ground, taken to be at vss
  input real vss_in,

  input logic ltrim0,
  input logic ltrim1,
  input logic ltrim2,
  input logic ltrim3,
  input logic ltrim4
);

  timeunit 1s;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real TARGET_CURRENT = 4e-3;
  localparam real NOMINAL_REFERENCE = 50e-6;
  localparam real RATIO_BASE = 0.80;
  localparam real RATIO_STEP = 0.032;
  localparam real REFERENCE_HZ = 2.44e9;
  localparam real SUPPLY_LEAST = 1.6;

  // GAIN_REF holds at the load code of the current-trim mode
  localparam real DEFAULT_LOAD_CODE = 15.0;

  real core_current = 0.0;
  real target_current = 0.0;
  real load_scale = 0.0;
  real gain = 0.0;
  real core_a3 = 0.0;
  real enable_time = 0.0;
  real rise;
  bit enabled = 1'b0;
  bit rising = 1'b0;
  bit warned_unknown = 1'b0;
  bit warned_supply = 1'b0;

  // Tuned load as a bilinear biquad, prewarped to BAND_HZ
  real b0, b2, a1, a2, band_scale;
  real in_1 = 0.0, in_2 = 0.0, out_1 = 0.0, out_2 = 0.0;

  function automatic real biquad_magnitude(real hertz);
    real theta, real_num, imag_num, real_den, imag_den;
    theta = 2.0 * PI * hertz * STEP;
    real_num = b0 + b2 * $cos(2.0 * theta);
    imag_num = -b2 * $sin(2.0 * theta);
    real_den = 1.0 + a1 * $cos(theta) + a2 * $cos(2.0 * theta);
    imag_den = -a1 * $sin(theta) - a2 * $sin(2.0 * theta);
    return $sqrt((real_num ** 2 + imag_num ** 2) / (real_den ** 2 + imag_den ** 2));
  endfunction

  initial begin
    real bilinear, centre, bandwidth, a0;
    bilinear = 2.0 / STEP;
    centre = bilinear * $tan(PI * BAND_HZ * STEP);
    bandwidth = centre / BAND_Q;
    a0 = bilinear ** 2 + bandwidth * bilinear + centre ** 2;
    b0 = bandwidth * bilinear / a0;
    b2 = -b0;
    a1 = (2.0 * centre ** 2 - 2.0 * bilinear ** 2) / a0;
    a2 = (bilinear ** 2 - bandwidth * bilinear + centre ** 2) / a0;
    band_scale = 1.0 / biquad_magnitude(REFERENCE_HZ);
    rise = 1.0 - $exp(-STEP / ENABLE_TAU);
  end

  // Enable and bias from the pins
  task automatic read_pins();
    bit unknown, powered, next;
    real code, load_code;

    // The reduction form, because Icarus 13 reads $isunknown of a concatenation as unknown
    unknown = (^{pd, trim3, trim2, trim1, trim0, ltrim4, ltrim3, ltrim2, ltrim1, ltrim0}) === 1'bx;
    powered = vdd - vss >= SUPPLY_LEAST && vdd_core - vss >= SUPPLY_LEAST;
    if (unknown && !warned_unknown) begin
      $warning("lna: pd, a trim bit or a load trim bit is unknown, the model holds rfout at 0");
      warned_unknown = 1'b1;
    end
    if (powered && (vdd - vss < 1.7 || vdd - vss > 1.9) && !warned_supply) begin
      $warning("lna: vdd - vss is %.3f V, outside 1.7 to 1.9 V", vdd - vss);
      warned_supply = 1'b1;
    end

    // Core current from iref, the DAC ratio and the corner's untrimmed k
    code = 8.0 * trim3 + 4.0 * trim2 + 2.0 * trim1 + 1.0 * trim0;
    target_current = iref > 0.0 && !unknown ?
        K_UNTRIMMED * TARGET_CURRENT * (iref / NOMINAL_REFERENCE) * (RATIO_BASE + RATIO_STEP * code) : 0.0;

    // Scale the gain by the load's conductance at the default code over that at the pins' code
    load_code = 16.0 * ltrim4 + 8.0 * ltrim3 + 4.0 * ltrim2 + 2.0 * ltrim1 + 1.0 * ltrim0;
    load_scale = (1.0 + LOAD_STEP * DEFAULT_LOAD_CODE) / (1.0 + LOAD_STEP * load_code);

    next = powered && !unknown && !pd;
    if (next && !enabled)
      enable_time = $realtime;
    enabled = next;
    rising = next;
    if (!next) begin
      core_current = 0.0;
      gain = 0.0;
      core_a3 = 0.0;
    end
  endtask

  initial read_pins();

  always @(pd, trim0, trim1, trim2, trim3, ltrim0, ltrim1, ltrim2, ltrim3, ltrim4, iref, vdd_core, vdd, vss)
    read_pins();

  always #(STEP) begin
    real core, band;

    // Hold the core current at zero for the enable delay, then let it rise with one pole
    if (rising && $realtime - enable_time >= ENABLE_DELAY) begin
      core_current += (target_current - core_current) * rise;
      if (core_current - target_current <= 1e-12 * target_current &&
          target_current - core_current <= 1e-12 * target_current) begin
        core_current = target_current;
        rising = 1'b0;
      end

      // Follow the core current with the fitted gain law and the load, and scale a3 with the gain
      // The follower's tanh adds -gain^3 / (3 CLIP_V^2) to the cubic term, so the core's own
      // term is the fitted A3 less that, and the sum stays the fitted A3.
      gain = core_current > 0.0 ?
          GAIN_REF * load_scale * (core_current / CURRENT_REF) ** GAIN_EXPONENT : 0.0;
      core_a3 = A3 * gain / GAIN_REF + gain * gain * gain / (3.0 * CLIP_V * CLIP_V);
    end

    // Tuned band, core and follower
    if (!enabled) begin
      in_1 = 0.0;
      in_2 = 0.0;
      out_1 = 0.0;
      out_2 = 0.0;
      rfout = 0.0;
    end else begin
      band = b0 * rfin + b2 * in_2 - a1 * out_1 - a2 * out_2;
      in_2 = in_1;
      in_1 = rfin;
      out_2 = out_1;
      out_1 = band;
      band = band_scale * band;
      core = (gain + core_a3 * band * band) * band;
      rfout = CLIP_V * $tanh(core / CLIP_V);
    end
  end

endmodule
