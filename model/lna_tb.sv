// LNA model testbench

module lna_tb;

  timeunit 1ps;
  timeprecision 1fs;

  parameter real A1 = 2.8;
  parameter real A3 = -10.0;
  parameter real TWO_TONE_DBM = -40.0;

  // Sample 1 us at 20 GHz, so every tone sits on a 1 MHz bin and the third harmonics near 7.3 GHz
  // stay below Nyquist
  localparam int SAMPLES = 20000;
  localparam real STEP_PS = 50.0;
  localparam real PI = 3.14159265358979323846;

  // Tones and products, in 1 MHz bins
  localparam int F1_BIN = 2440;
  localparam int F2_BIN = 2441;
  localparam int LOW_IM3_BIN = 2439;
  localparam int HIGH_IM3_BIN = 2442;
  localparam int EMPTY_BIN = 2443;

  localparam real SOURCE_OHMS = 50.0;
  localparam real SINGLE_TONE_DBM = -40.0;
  localparam real STRONG_TONE_BACKOFF_DB = 12.0;
  localparam real IIP3_TOLERANCE_DB = 0.05;
  localparam real AMPLITUDE_TOLERANCE = 1e-6;
  localparam real LEAKAGE_LIMIT = 1e-9;

  real x;
  logic pd;
  real rfout;
  real samples [SAMPLES];
  real cosine [SAMPLES];

  lna #(.A1(A1), .A3(A3)) dut (.x(x), .pd(pd), .rfout(rfout));

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic bit close(real measured, real expected, real tolerance);
    return magnitude(measured - expected) <= tolerance * magnitude(expected);
  endfunction

  // Peak x of a tone at its available power
  function automatic real tone_amplitude(real dbm);
    return $sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real available_dbm(real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (8.0 * SOURCE_OHMS) / 1e-3);
  endfunction

  // Reduce the phase in integers, to keep it exact over 2,400 cycles
  function automatic real bin_amplitude(int bin);
    real in_phase, quadrature;
    int index;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < SAMPLES; n++) begin
      index = bin * n % SAMPLES;
      in_phase += samples[n] * cosine[index];
      quadrature += samples[n] * cosine[(index + 3 * SAMPLES / 4) % SAMPLES];
    end
    return 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / SAMPLES;
  endfunction

  function automatic real gain_db(real output_amplitude, real input_amplitude);
    return 20.0 * $log10(2.0 * output_amplitude / input_amplitude);
  endfunction

  task automatic fail(string message);
    $display("model check failed: %s", message);
    $fatal(1, "model check failed");
  endtask

  task automatic drive(real first, int first_bin, real second, int second_bin);
    for (int n = 0; n < SAMPLES; n++) begin
      x = first * cosine[first_bin * n % SAMPLES] + second * cosine[second_bin * n % SAMPLES];
      #(STEP_PS);
      samples[n] = rfout;
    end
  endtask

  real ip3_amplitude, iip3_formula, iip3, low_side, high_side;
  real tone, fundamental, expected, second_fundamental, low_im3, high_im3, empty;
  real peak;
  int nonzero;

  initial begin
    // Build the cosine table
    pd = 1'b0;
    x = 0.0;
    for (int n = 0; n < SAMPLES; n++)
      cosine[n] = $cos(2.0 * PI * n / SAMPLES);

    // Reject unusable coefficients
    if (!(finite(A1) && finite(A3) && A1 > 0.0 && A3 != 0.0))
      fail($sformatf("a1 = %g and a3 = %g, a1 must be positive and a3 non-zero", A1, A3));
    if (!finite(TWO_TONE_DBM))
      fail($sformatf("two-tone power %g dBm", TWO_TONE_DBM));
    ip3_amplitude = $sqrt(4.0 / 3.0 * magnitude(A1 / A3));
    iip3_formula = available_dbm(ip3_amplitude);

    // Drive two tones
    tone = tone_amplitude(TWO_TONE_DBM);
    drive(tone, F1_BIN, tone, F2_BIN);
    fundamental = bin_amplitude(F1_BIN);
    second_fundamental = bin_amplitude(F2_BIN);
    low_im3 = bin_amplitude(LOW_IM3_BIN);
    high_im3 = bin_amplitude(HIGH_IM3_BIN);
    empty = bin_amplitude(EMPTY_BIN);
    low_side = TWO_TONE_DBM + 10.0 * $log10(fundamental / low_im3);
    high_side = TWO_TONE_DBM + 10.0 * $log10(second_fundamental / high_im3);
    iip3 = low_side < high_side ? low_side : high_side;
    $display("iip3_dbm = %.6f", iip3);

    // Check the two-tone bins
    expected = magnitude(A1 * tone + 9.0 / 4.0 * A3 * tone ** 3);
    if (!close(fundamental, expected, AMPLITUDE_TOLERANCE) ||
        !close(second_fundamental, expected, AMPLITUDE_TOLERANCE))
      fail($sformatf("two-tone fundamentals %.9g and %.9g V, expected %.9g V",
                     fundamental, second_fundamental, expected));
    expected = magnitude(3.0 / 4.0 * A3 * tone ** 3);
    if (!close(low_im3, expected, AMPLITUDE_TOLERANCE) || !close(high_im3, expected, AMPLITUDE_TOLERANCE))
      fail($sformatf("third-order products %.9g and %.9g V, expected %.9g V", low_im3, high_im3, expected));
    if (!(empty <= LEAKAGE_LIMIT * fundamental))
      fail($sformatf("%.3g V at 2.443 GHz, where no product falls", empty));
    if (!(magnitude(iip3 - iip3_formula) <= IIP3_TOLERANCE_DB))
      fail($sformatf("IIP3 %.6f dBm from two tones at %.2f dBm, %.6f dBm from a1 and a3",
                     iip3, TWO_TONE_DBM, iip3_formula));

    // Drive a small single tone
    tone = tone_amplitude(SINGLE_TONE_DBM);
    drive(tone, F1_BIN, 0.0, F2_BIN);
    fundamental = bin_amplitude(F1_BIN);
    $display("s21_db = %.6f", gain_db(fundamental, tone));
    expected = magnitude(A1 * tone + 3.0 / 4.0 * A3 * tone ** 3);
    if (!close(fundamental, expected, AMPLITUDE_TOLERANCE))
      fail($sformatf("fundamental %.9g V at %.2f dBm, expected %.9g V", fundamental, SINGLE_TONE_DBM, expected));

    // Drive a strong single tone, where the sign of a3 shows
    tone = ip3_amplitude * 10.0 ** (-STRONG_TONE_BACKOFF_DB / 20.0);
    drive(tone, F1_BIN, 0.0, F2_BIN);
    fundamental = bin_amplitude(F1_BIN);
    $display("strong_tone_gain_db = %.6f", gain_db(fundamental, tone));
    expected = magnitude(A1 * tone + 3.0 / 4.0 * A3 * tone ** 3);
    if (!close(fundamental, expected, AMPLITUDE_TOLERANCE))
      fail($sformatf("fundamental %.9g V at %.2f dBm, expected %.9g V",
                     fundamental, available_dbm(tone), expected));

    // Power down with a tone applied
    pd = 1'b1;
    tone = tone_amplitude(SINGLE_TONE_DBM);
    drive(tone, F1_BIN, 0.0, F2_BIN);
    peak = 0.0;
    nonzero = 0;
    for (int n = 0; n < SAMPLES; n++) begin
      if (samples[n] != 0.0)
        nonzero++;
      if (magnitude(samples[n]) > peak)
        peak = magnitude(samples[n]);
    end
    $display("pd_peak_v = %g", peak);
    if (nonzero != 0)
      fail($sformatf("rfout is not 0 at %0d of %0d samples in power-down, peak %g V", nonzero, SAMPLES, peak));

    // Report the coefficients
    $display("a1 = %.12g", A1);
    $display("a3 = %.12g", A3);
    $display("model check passed");
    $finish;
  end

endmodule
