// LNA model testbench

module lna_tb;

  timeunit 1ps;
  timeprecision 1fs;

  // Model parameters of one corner
  parameter real K_UNTRIMMED = 1.007;
  parameter real CURRENT_REF = 3.98e-3;
  parameter real GAIN_REF = 5.70;
  parameter real GAIN_EXPONENT = 0.37;
  parameter real A3 = -177.0;
  parameter real CLIP_V = 0.365;
  parameter real BAND_HZ = 2.44e9;
  parameter real BAND_Q = 2.0;
  parameter real LOAD_STEP = 0.0157;
  parameter real ENABLE_DELAY = 400e-9;
  parameter real ENABLE_TAU = 33e-9;
  parameter real STEP = 10e-12;

  // Conditions
  parameter int CODE = 6;
  parameter int HELD_CODE = CODE;
  parameter int LOAD_CODE = 15;
  parameter real IREF_SCALE = 1.0;
  parameter real VDD = 1.8;
  parameter real TWO_TONE_DBM = -60.0;
  parameter real COMPRESSION_FIRST_DBM = -30.0;
  parameter real COMPRESSION_LAST_DBM = -2.0;

  localparam real PI = 3.14159265358979323846;
  localparam real SOURCE_OHMS = 50.0;
  localparam real TONE_HZ = 2.44e9;
  localparam real SECOND_TONE_HZ = 2.441e9;
  localparam real LOW_IM3_HZ = 2.439e9;
  localparam real HIGH_IM3_HZ = 2.442e9;
  localparam real EMPTY_HZ = 2.443e9;
  localparam real BAND_LOW_HZ = 2.0e9;
  localparam real BAND_HIGH_HZ = 3.0e9;
  localparam real SMALL_TONE_DBM = -60.0;
  localparam real SETTLE_BAND = 0.02;
  localparam int DEFAULT_LOAD_CODE = 15;

  // Windows: 1 us puts every two-tone product on a 1 MHz bin, 50 ns puts the single tones on
  // 20 MHz bins, and the record keeps a sample every 50 ps, above every product's Nyquist
  localparam real TWO_TONE_WINDOW = 1e-6;
  localparam real SINGLE_TONE_WINDOW = 50e-9;
  localparam real RING_IN = 10e-9;
  localparam real RECORD_STEP = 50e-12;
  localparam int DECIMATION = int'(RECORD_STEP / STEP);

  localparam real GAIN_TOLERANCE_DB = 0.01;
  localparam real BAND_TOLERANCE_DB = 0.05;
  localparam real IIP3_TOLERANCE_DB = 0.05;
  localparam real FUNDAMENTAL_TOLERANCE = 1e-4;
  localparam real PRODUCT_TOLERANCE = 1e-2;
  localparam real LEAKAGE_LIMIT = 1e-6;
  localparam real CURRENT_SETTLED = 1e-5;

  real rfin = 0.0;
  real rfout;
  real iref = 0.0;
  real vdd_core = 0.0;
  real vdd = 0.0;
  real vss = 0.0;
  logic [3:0] trim = 4'd0;
  logic [4:0] load = 5'd0;
  logic pd = 1'b1;

  real samples [$];
  real peak;
  int nonzero;

  lna #(.K_UNTRIMMED(K_UNTRIMMED), .CURRENT_REF(CURRENT_REF), .GAIN_REF(GAIN_REF),
        .GAIN_EXPONENT(GAIN_EXPONENT), .A3(A3), .CLIP_V(CLIP_V), .BAND_HZ(BAND_HZ),
        .BAND_Q(BAND_Q), .LOAD_STEP(LOAD_STEP), .ENABLE_DELAY(ENABLE_DELAY), .ENABLE_TAU(ENABLE_TAU),
        .STEP(STEP))
    dut (.rfin(rfin), .rfout(rfout), .iref(iref), .trim0(trim[0]), .trim1(trim[1]),
         .trim2(trim[2]), .trim3(trim[3]), .pd(pd), .vdd_core(vdd_core), .vdd(vdd), .vss(vss), .vss_in(vss),
         .ltrim0(load[0]), .ltrim1(load[1]), .ltrim2(load[2]), .ltrim3(load[3]), .ltrim4(load[4]));

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic bit close(real measured, real expected, real tolerance);
    return magnitude(measured - expected) <= tolerance * magnitude(expected);
  endfunction

  // Peak rfin of a tone at its available power
  function automatic real tone_amplitude(real dbm);
    return $sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real available_dbm(real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (2.0 * SOURCE_OHMS) / 1e-3);
  endfunction

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Bias equations and gain law, written apart from the model
  function automatic real expected_current(int code, real scale);
    return K_UNTRIMMED * 4e-3 * scale * (0.80 + 0.032 * code);
  endfunction

  // Each load unit adds LOAD_STEP of the code-0 conductance, and GAIN_REF holds at the default code
  function automatic real expected_gain(int code, real scale, int load_code = LOAD_CODE);
    real load_gain;
    load_gain = (1.0 + LOAD_STEP * DEFAULT_LOAD_CODE) / (1.0 + LOAD_STEP * load_code);
    return GAIN_REF * load_gain * (expected_current(code, scale) / CURRENT_REF) ** GAIN_EXPONENT;
  endfunction

  // Resonator magnitude against its value at the tone
  function automatic real expected_band(real hertz);
    real offset, reference;
    offset = hertz / BAND_HZ - BAND_HZ / hertz;
    reference = TONE_HZ / BAND_HZ - BAND_HZ / TONE_HZ;
    return $sqrt((1.0 + (BAND_Q * reference) ** 2) / (1.0 + (BAND_Q * offset) ** 2));
  endfunction

  task automatic fail(string message);
    $display("model check failed: %s", message);
    $fatal(1, "model check failed");
  endtask

  task automatic tick();
    #(STEP * 1e12);
  endtask

  task automatic set_conditions(int code, real scale, int load_code = LOAD_CODE);
    trim = code[3:0];
    load = load_code[4:0];
    iref = 50e-6 * scale;
  endtask

  // Step until the model's core current sits on its bias equations, checking every 100 steps
  task automatic wait_current(int code, real scale, real tolerance = CURRENT_SETTLED);
    real target;
    int steps;
    target = expected_current(code, scale);
    steps = 0;
    while (!close(dut.core_current, target, tolerance)) begin
      #(100.0 * STEP * 1e12);
      steps += 100;
      if (steps > int'(60.0 * ENABLE_TAU / STEP))
        fail($sformatf("the core current is %.6g A after %0d steps, the bias equations give %.6g A",
                       dut.core_current, steps, target));
    end
  endtask

  // Drive one or two tones, ring in, then keep every DECIMATION-th sample of the window
  task automatic drive(real first, real first_hz, real second, real second_hz, real window);
    int total, ring;
    real time_s;
    ring = int'(RING_IN / STEP);
    total = ring + int'(window / STEP);
    samples.delete();
    for (int n = 0; n < total; n++) begin
      time_s = n * STEP;
      rfin = first * $cos(2.0 * PI * first_hz * time_s) + second * $cos(2.0 * PI * second_hz * time_s);
      tick();
      if (n >= ring && (n - ring) % DECIMATION == 0)
        samples.push_back(rfout);
    end
    rfin = 0.0;
  endtask

  // Phasor of the record at one frequency, so that a sample is Re(phasor exp(j w t))
  real phasor_re, phasor_im;
  function automatic void bin_phasor(real hertz);
    real phase;
    phasor_re = 0.0;
    phasor_im = 0.0;
    for (int n = 0; n < samples.size(); n++) begin
      phase = 2.0 * PI * hertz * n * DECIMATION * STEP;
      phasor_re += samples[n] * $cos(phase);
      phasor_im -= samples[n] * $sin(phase);
    end
    phasor_re = 2.0 * phasor_re / samples.size();
    phasor_im = 2.0 * phasor_im / samples.size();
  endfunction

  function automatic real bin_amplitude(real hertz);
    bin_phasor(hertz);
    return $sqrt(phasor_re ** 2 + phasor_im ** 2);
  endfunction

  // Sign of the lower product against first^2 conj(second), which a cubic term gives it
  function automatic int im3_sign();
    real first_re, first_im, second_re, second_im, cube_re, cube_im;
    bin_phasor(TONE_HZ);
    first_re = phasor_re;
    first_im = phasor_im;
    bin_phasor(SECOND_TONE_HZ);
    second_re = phasor_re;
    second_im = phasor_im;
    cube_re = (first_re ** 2 - first_im ** 2) * second_re + 2.0 * first_re * first_im * second_im;
    cube_im = 2.0 * first_re * first_im * second_re - (first_re ** 2 - first_im ** 2) * second_im;
    bin_phasor(LOW_IM3_HZ);
    return phasor_re * cube_re + phasor_im * cube_im >= 0.0 ? 1 : -1;
  endfunction

  function automatic real record_peak();
    real largest;
    largest = 0.0;
    nonzero = 0;
    foreach (samples[n]) begin
      if (samples[n] != 0.0)
        nonzero++;
      if (magnitude(samples[n]) > largest)
        largest = magnitude(samples[n]);
    end
    return largest;
  endfunction

  task automatic single_tone_gain(real dbm, real hertz, output real gain_db);
    real tone;
    tone = tone_amplitude(dbm);
    drive(tone, hertz, 0.0, hertz, SINGLE_TONE_WINDOW);
    gain_db = db(bin_amplitude(hertz) / tone);
  endtask

  task automatic check_case(string name, int code, real scale, int load_code = LOAD_CODE);
    real gain_db;
    set_conditions(code, scale, load_code);
    wait_current(code, scale);
    single_tone_gain(SMALL_TONE_DBM, TONE_HZ, gain_db);
    $display("%s = %.6f", name, gain_db);
    if (magnitude(gain_db - db(expected_gain(code, scale, load_code))) > GAIN_TOLERANCE_DB)
      fail($sformatf("%s is %.4f dB at code %0d, iref %.2f and load code %0d, the gain law gives %.4f dB",
                     name, gain_db, code, scale, load_code, db(expected_gain(code, scale, load_code))));
  endtask

  // Put an unknown on one pin of the running model, which must hold rfout at 0
  task automatic check_unknown(string pin, logic [3:0] trim_value, logic [4:0] load_value);
    set_conditions(CODE, IREF_SCALE);
    wait_current(CODE, IREF_SCALE);
    trim = trim_value;
    load = load_value;
    drive(tone_amplitude(SMALL_TONE_DBM), TONE_HZ, 0.0, TONE_HZ, SINGLE_TONE_WINDOW);
    peak = record_peak();
    if (nonzero != 0 || dut.core_current != 0.0)
      fail($sformatf("rfout is not 0 at %0d samples with %s unknown, peak %g V", nonzero, pin, peak));
    set_conditions(CODE, IREF_SCALE);
  endtask

  real fall_time, last_outside, settle, expected_settle, final_current, tone;
  real small_db, fundamental, second_fundamental, low_im3, high_im3, empty;
  real ip3_amplitude, iip3_formula, iip3, low_side, high_side, expected, gain_db, level;
  real band_low_db, band_high_db, top_gain_db, gain, second_band, second_expected;
  int sign;

  initial begin
    // Reject unusable parameters
    if (!(finite(K_UNTRIMMED) && K_UNTRIMMED > 0.0 && finite(CURRENT_REF) && CURRENT_REF > 0.0 &&
          finite(GAIN_REF) && GAIN_REF > 0.0 && finite(GAIN_EXPONENT) && finite(A3) && A3 != 0.0 &&
          finite(CLIP_V) && CLIP_V > 0.0 && finite(BAND_HZ) && BAND_HZ > 0.0 && finite(BAND_Q) &&
          BAND_Q > 0.0 && finite(LOAD_STEP) && LOAD_STEP > 0.0 && finite(ENABLE_DELAY) &&
          ENABLE_DELAY >= 0.0 && finite(ENABLE_TAU) && ENABLE_TAU > 0.0 && finite(STEP) && STEP > 0.0))
      fail($sformatf("parameters k %g, current %g, gain %g, exponent %g, a3 %g, clip %g, band %g Hz Q %g, load step %g, delay %g, tau %g, step %g",
                     K_UNTRIMMED, CURRENT_REF, GAIN_REF, GAIN_EXPONENT, A3, CLIP_V, BAND_HZ, BAND_Q,
                     LOAD_STEP, ENABLE_DELAY, ENABLE_TAU, STEP));
    if (!(DECIMATION >= 1 && magnitude(DECIMATION * STEP - RECORD_STEP) <= 1e-6 * RECORD_STEP))
      fail($sformatf("the step %g s does not divide the record step of 50 ps", STEP));
    if (!(CODE >= 0 && CODE <= 15 && HELD_CODE >= 0 && HELD_CODE <= 15 && LOAD_CODE >= 0 && LOAD_CODE <= 31 &&
          finite(IREF_SCALE) && IREF_SCALE > 0.0 && finite(TWO_TONE_DBM) &&
          COMPRESSION_LAST_DBM > COMPRESSION_FIRST_DBM))
      fail($sformatf("conditions code %0d, held code %0d, load code %0d, iref %g, two-tone %g dBm, compression %g to %g dBm",
                     CODE, HELD_CODE, LOAD_CODE, IREF_SCALE, TWO_TONE_DBM, COMPRESSION_FIRST_DBM,
                     COMPRESSION_LAST_DBM));

    // Sample half a step away from the model's updates
    #(STEP * 0.5e12);

    // Power down with a tone applied
    set_conditions(CODE, IREF_SCALE);
    vdd = VDD;
    vdd_core = VDD;
    drive(tone_amplitude(SMALL_TONE_DBM), TONE_HZ, 0.0, TONE_HZ, SINGLE_TONE_WINDOW);
    peak = record_peak();
    if (nonzero != 0)
      fail($sformatf("rfout is not 0 at %0d samples in power-down, peak %g V", nonzero, peak));

    // Release pd and time the core current into its 2% band
    pd = 1'b0;
    fall_time = $realtime * 1e-12;
    final_current = expected_current(CODE, IREF_SCALE);
    last_outside = fall_time;
    for (int n = 0; n < int'((ENABLE_DELAY + 8.0 * ENABLE_TAU) / STEP); n++) begin
      tick();
      if (magnitude(dut.core_current - final_current) > SETTLE_BAND * final_current)
        last_outside = $realtime * 1e-12;
    end
    settle = last_outside + STEP - fall_time;
    expected_settle = ENABLE_DELAY + ENABLE_TAU * $ln(1.0 / SETTLE_BAND);
    $display("settle_ns = %.6f", settle * 1e9);
    if (magnitude(settle - expected_settle) > 3.0 * STEP)
      fail($sformatf("the core current settles in %.3f ns, delay and tau give %.3f ns",
                     settle * 1e9, expected_settle * 1e9));

    // Small tone at the trim code
    wait_current(CODE, IREF_SCALE);
    single_tone_gain(SMALL_TONE_DBM, TONE_HZ, small_db);
    $display("s21_db = %.6f", small_db);
    if (magnitude(small_db - db(expected_gain(CODE, IREF_SCALE))) > GAIN_TOLERANCE_DB)
      fail($sformatf("S21 %.4f dB, the gain law gives %.4f dB", small_db, db(expected_gain(CODE, IREF_SCALE))));

    // Intercept from the gain and a3
    ip3_amplitude = $sqrt(4.0 / 3.0 * magnitude(GAIN_REF / A3));
    iip3_formula = available_dbm(ip3_amplitude);

    // Two tones
    // The current must be still to 1e-11 first, because a gain that drifts by 1e-5 over the
    // window leaks into the product bins at a level near the products themselves.
    wait_current(CODE, IREF_SCALE, 1e-11);
    tone = tone_amplitude(TWO_TONE_DBM);
    drive(tone, TONE_HZ, tone, SECOND_TONE_HZ, TWO_TONE_WINDOW);
    fundamental = bin_amplitude(TONE_HZ);
    second_fundamental = bin_amplitude(SECOND_TONE_HZ);
    low_im3 = bin_amplitude(LOW_IM3_HZ);
    high_im3 = bin_amplitude(HIGH_IM3_HZ);
    empty = bin_amplitude(EMPTY_HZ);
    low_side = TWO_TONE_DBM + 10.0 * $log10(fundamental / low_im3);
    high_side = TWO_TONE_DBM + 10.0 * $log10(second_fundamental / high_im3);
    iip3 = low_side < high_side ? low_side : high_side;
    $display("iip3_dbm = %.6f", iip3);
    sign = im3_sign();
    $display("im3_sign = %0d", sign);
    if (sign != (A3 < 0.0 ? -1 : 1))
      fail($sformatf("the third-order product has the sign %0d, a3 = %g", sign, A3));
    // The band passes the second tone at its own gain, and the cubic term of each tone takes
    // 3/4 of its own cube and 3/2 of the other's square
    gain = expected_gain(CODE, IREF_SCALE);
    second_band = expected_band(SECOND_TONE_HZ);
    expected = gain * tone + A3 * gain / GAIN_REF * (0.75 + 1.5 * second_band ** 2) * tone ** 3;
    second_expected = gain * second_band * tone +
        A3 * gain / GAIN_REF * (0.75 * second_band ** 3 + 1.5 * second_band) * tone ** 3;
    if (!close(fundamental, magnitude(expected), FUNDAMENTAL_TOLERANCE) ||
        !close(second_fundamental, magnitude(second_expected), FUNDAMENTAL_TOLERANCE))
      fail($sformatf("two-tone fundamentals %.9g and %.9g V, expected %.9g and %.9g V",
                     fundamental, second_fundamental, magnitude(expected), magnitude(second_expected)));
    expected = magnitude(3.0 / 4.0 * A3 * gain / GAIN_REF * tone ** 3);
    if (!close(low_im3, expected, PRODUCT_TOLERANCE) || !close(high_im3, expected, PRODUCT_TOLERANCE))
      fail($sformatf("third-order products %.9g and %.9g V, expected %.9g V", low_im3, high_im3, expected));
    if (!(empty <= LEAKAGE_LIMIT * fundamental))
      fail($sformatf("%.3g V at 2.443 GHz, where no product falls", empty));
    if (!(magnitude(iip3 - iip3_formula) <= IIP3_TOLERANCE_DB))
      fail($sformatf("IIP3 %.6f dBm from two tones at %.2f dBm, %.6f dBm from the gain and a3",
                     iip3, TWO_TONE_DBM, iip3_formula));

    // Band edges
    single_tone_gain(SMALL_TONE_DBM, BAND_LOW_HZ, band_low_db);
    single_tone_gain(SMALL_TONE_DBM, BAND_HIGH_HZ, band_high_db);
    $display("band_low_s21_db = %.6f", band_low_db);
    $display("band_high_s21_db = %.6f", band_high_db);
    if (magnitude(band_low_db - small_db - db(expected_band(BAND_LOW_HZ))) > BAND_TOLERANCE_DB ||
        magnitude(band_high_db - small_db - db(expected_band(BAND_HIGH_HZ))) > BAND_TOLERANCE_DB)
      fail($sformatf("S21 at 2.0 and 3.0 GHz is %.4f and %.4f dB under the tone, the resonator gives %.4f and %.4f dB",
                     small_db - band_low_db, small_db - band_high_db,
                     -db(expected_band(BAND_LOW_HZ)), -db(expected_band(BAND_HIGH_HZ))));

    // Codes and reference errors
    check_case("code_0_s21_db", 0, IREF_SCALE);
    check_case("code_7_s21_db", 7, IREF_SCALE);
    check_case("code_15_s21_db", 15, IREF_SCALE);
    check_case("iref_low_s21_db", HELD_CODE, 0.8 * IREF_SCALE);
    check_case("iref_high_s21_db", HELD_CODE, 1.2 * IREF_SCALE);

    // Compression sweep at the trim code
    set_conditions(CODE, IREF_SCALE);
    wait_current(CODE, IREF_SCALE);
    for (level = COMPRESSION_FIRST_DBM; level <= COMPRESSION_LAST_DBM + 1e-9; level += 2.0) begin
      single_tone_gain(level, TONE_HZ, gain_db);
      peak = record_peak();
      $display("compression %.3f %.6f", level, gain_db);
      if (peak > CLIP_V)
        fail($sformatf("rfout reaches %.4f V at %.2f dBm, above the clip at %.4f V", peak, level, CLIP_V));
      top_gain_db = gain_db;
    end
    if (!(top_gain_db < small_db - 1.0))
      fail($sformatf("the gain at %.2f dBm is %.4f dB, not 1 dB under %.4f dB", COMPRESSION_LAST_DBM,
                     top_gain_db, small_db));

    // Load codes at the held code
    check_case("load_0_s21_db", HELD_CODE, IREF_SCALE, 0);
    check_case("load_15_s21_db", HELD_CODE, IREF_SCALE, 15);
    check_case("load_31_s21_db", HELD_CODE, IREF_SCALE, 31);

    // Power down again, now from the running state
    pd = 1'b1;
    drive(tone_amplitude(SMALL_TONE_DBM), TONE_HZ, 0.0, TONE_HZ, SINGLE_TONE_WINDOW);
    peak = record_peak();
    $display("pd_peak_v = %g", peak);
    if (nonzero != 0 || dut.core_current != 0.0)
      fail($sformatf("rfout is not 0 at %0d samples in power-down after running, peak %g V", nonzero, peak));

    // Unknown trim and load trim bits
    pd = 1'b0;
    check_unknown("trim1", {CODE[3:2], 1'bx, CODE[0]}, LOAD_CODE[4:0]);
    check_unknown("ltrim2", CODE[3:0], {LOAD_CODE[4:3], 1'bx, LOAD_CODE[1:0]});
    check_unknown("ltrim4", CODE[3:0], {1'bz, LOAD_CODE[3:0]});

    // Remove vdd_core from the running state
    wait_current(CODE, IREF_SCALE);
    vdd_core = 0.0;
    drive(tone_amplitude(SMALL_TONE_DBM), TONE_HZ, 0.0, TONE_HZ, SINGLE_TONE_WINDOW);
    peak = record_peak();
    $display("unpowered_peak_v = %g", peak);
    if (nonzero != 0 || dut.core_current != 0.0)
      fail($sformatf("rfout is not 0 at %0d samples without vdd_core after running, peak %g V", nonzero, peak));

    // Report the parameters
    $display("k_untrimmed = %.12g", K_UNTRIMMED);
    $display("current_ref = %.12g", CURRENT_REF);
    $display("gain_ref = %.12g", GAIN_REF);
    $display("gain_exponent = %.12g", GAIN_EXPONENT);
    $display("a3 = %.12g", A3);
    $display("clip_v = %.12g", CLIP_V);
    $display("band_hz = %.12g", BAND_HZ);
    $display("band_q = %.12g", BAND_Q);
    $display("load_step = %.12g", LOAD_STEP);
    $display("enable_delay = %.12g", ENABLE_DELAY);
    $display("enable_tau = %.12g", ENABLE_TAU);
    $display("model check passed");
    $finish;
  end

endmodule
