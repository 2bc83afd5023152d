`timescale 1ns / 1ps

module jewlna_model_tb;

  localparam real GAIN_DB = 23.7;
  localparam real PHASE_DEG = -61.3;
  localparam real NF_DB = 1.2;
  localparam real IP1DB_DBM = -17.5;
  localparam real BYPASS_GAIN_DB = -6.4;
  localparam real BYPASS_PHASE_DEG = 112.5;
  localparam real BYPASS_NF_DB = 17.6;
  localparam real BYPASS_IP1DB_DBM = 2.5;
  localparam real SETTLE_NS = 80.0;
  localparam real SAMPLE_NS = 0.5;
  localparam int  SEED = 20;

  localparam real PI = 3.141592653589793;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R0 = 50.0;

  localparam int NOISE_SAMPLES = 20000;
  localparam int SETTLE_SAMPLES = $rtoi(SETTLE_NS / SAMPLE_NS + 0.5);
  localparam int EARLY_SAMPLES = $rtoi(0.9 * SETTLE_NS / SAMPLE_NS + 0.5);
  localparam int RAMP_SAMPLES = 3 * SETTLE_SAMPLES;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic byp = 1'b0;
  real in_i = 0.0, in_q = 0.0;
  real out_i, out_q;
  real amplitude;
  int finite_samples = 0;

  jewlna_model #(
    .GAIN_DB(GAIN_DB), .PHASE_DEG(PHASE_DEG), .NF_DB(NF_DB), .IP1DB_DBM(IP1DB_DBM),
    .BYPASS_GAIN_DB(BYPASS_GAIN_DB), .BYPASS_PHASE_DEG(BYPASS_PHASE_DEG),
    .BYPASS_NF_DB(BYPASS_NF_DB), .BYPASS_IP1DB_DBM(BYPASS_IP1DB_DBM),
    .SETTLE_NS(SETTLE_NS), .SAMPLE_NS(SAMPLE_NS), .SEED(SEED)
  ) amp (
    .clk, .en, .byp, .in_i, .in_q, .out_i, .out_q
  );

  always #(SAMPLE_NS / 2.0) clk = ~clk;

  task automatic fail(input string message);
    $display("FAIL %s", message);
    $fatal(1, "jewlna_model_tb failed");
  endtask

  // pass when |measured - expected| <= tolerance, never on nan
  task automatic check(input string name, input real measured, input real expected,
                       input real tolerance, input string unit);
    $display("%s: %.4f%s (expected %.4f, tolerance %.4f)", name, measured, unit, expected,
             tolerance);
    if (!(measured - expected <= tolerance && expected - measured <= tolerance))
      fail(name);
  endtask

  // inputs change on the falling edge, outputs are read there
  task automatic drive(input real power_dbm, input real phase_deg);
    @(negedge clk);
    amplitude = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
    in_i = amplitude * $cos(phase_deg * PI / 180.0);
    in_q = amplitude * $sin(phase_deg * PI / 180.0);
  endtask

  task automatic average(input int count, output real mean_i, output real mean_q);
    mean_i = 0.0;
    mean_q = 0.0;
    repeat (count) begin
      @(negedge clk);
      mean_i += out_i / count;
      mean_q += out_q / count;
    end
  endtask

  function automatic real magnitude_db(input real value_i, input real value_q);
    return 10.0 * $log10(value_i * value_i + value_q * value_q);
  endfunction

  function automatic real angle_deg(input real value_i, input real value_q);
    return $atan2(value_q, value_i) * 180.0 / PI;
  endfunction

  // gain and phase of the averaged output against the driven input
  task automatic measure(input real power_dbm, input real phase_deg, input int count,
                         output real gain_db, output real phase);
    real mean_i, mean_q;
    drive(power_dbm, phase_deg);
    average(count, mean_i, mean_q);
    gain_db = magnitude_db(mean_i, mean_q) - 20.0 * $log10(amplitude);
    phase = angle_deg(mean_i, mean_q) - phase_deg;
    if (phase > 180.0) phase -= 360.0;
    if (phase < -180.0) phase += 360.0;
  endtask

  // expected figures of a mode
  function automatic real coefficient(input real p1db_dbm);
    return (1.0 - 10.0 ** (-1.0 / 20.0)) / (2.0 * R0 * 1.0e-3 * 10.0 ** (p1db_dbm / 10.0));
  endfunction

  function automatic real cubic_db(input real power_dbm, input real p1db_dbm);
    return 20.0 * $log10(1.0 - coefficient(p1db_dbm) * 2.0 * R0 * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  function automatic real noise_variance(input real gain_db, input real nf_db);
    return (10.0 ** (nf_db / 10.0) - 1.0) * K_BOLTZMANN * T0 * R0 * 1.0e9 / SAMPLE_NS
           * 10.0 ** (gain_db / 10.0);
  endfunction

  // input where the cubic peaks, and the output level held beyond it
  function automatic real peak_dbm(input real p1db_dbm);
    return 10.0 * $log10(1.0 / (3.0 * coefficient(p1db_dbm)) / (2.0 * R0) / 1.0e-3);
  endfunction

  function automatic real held_db(input real gain_db, input real p1db_dbm);
    return gain_db + 20.0 * $log10((2.0 / 3.0) * $sqrt(1.0 / (3.0 * coefficient(p1db_dbm))));
  endfunction

  // no x, nan or infinity on any sample, read before the model updates it
  always @(posedge clk) begin
    if ($isunknown($realtobits(out_i)) || $isunknown($realtobits(out_q))
        || !(out_i - out_i == 0.0 && out_q - out_q == 0.0)) begin
      $display("out_i %f, out_q %f after %0d samples", out_i, out_q, finite_samples);
      fail("finite output");
    end
    finite_samples++;
  end

  real ramp_i [0:RAMP_SAMPLES];
  real ramp_q [0:RAMP_SAMPLES];

  // every output zero for count samples
  task automatic silent(input string name, input int count, input string message);
    int nonzero = 0;
    repeat (count) begin
      @(negedge clk);
      if (out_i != 0.0 || out_q != 0.0)
        nonzero++;
    end
    $display("%s: %0d nonzero outputs of %0d", name, nonzero, count);
    if (nonzero != 0)
      fail(message);
  endtask

  // the output from the next edge on against where it settles, after en or byp changes
  task automatic settle(input string name, input string first_edge);
    real final_i, final_q, error, early_error, settle_error, late_error;
    for (int n = 0; n <= RAMP_SAMPLES; n++) begin
      @(negedge clk);
      ramp_i[n] = out_i;
      ramp_q[n] = out_q;
    end
    repeat (15 * SETTLE_SAMPLES) @(negedge clk);
    average(2000, final_i, final_q);
    early_error = 1.0;
    late_error = 0.0;
    for (int n = 0; n <= RAMP_SAMPLES; n++) begin
      error = $sqrt(((ramp_i[n] - final_i) ** 2 + (ramp_q[n] - final_q) ** 2)
                    / (final_i ** 2 + final_q ** 2));
      if (n <= EARLY_SAMPLES && error < early_error) early_error = error;
      if (n == SETTLE_SAMPLES) settle_error = error;
      if (n >= SETTLE_SAMPLES && error > late_error) late_error = error;
    end
    $display("%s: error at least %.2f%% up to %.1f ns, %.2f%% at %.1f ns, at most %.2f%% after",
             name, 100.0 * early_error, EARLY_SAMPLES * SAMPLE_NS, 100.0 * settle_error,
             SETTLE_SAMPLES * SAMPLE_NS, 100.0 * late_error);
    if (!(early_error > 0.1))
      fail({name, " too early"});
    // the error crosses 10% exactly at SETTLE_NS, so 0.2 points are allowed for the noise
    if (!(settle_error <= 0.102 && late_error <= 0.102))
      fail({name, " too late"});
    if (!(ramp_i[0] == 0.0 && ramp_q[0] == 0.0))
      fail(first_edge);
  endtask

  // gain, phase, noise and compression of the enabled mode
  task automatic mode(input string prefix, input real small_dbm, input real gain_db,
                      input real phase_deg, input real nf_db, input real p1db_dbm);
    real measured, phase, variance_i, variance_q, covariance, expected;

    // small-signal gain and phase
    measure(small_dbm, 35.0, 4000, measured, phase);
    check($sformatf("%sgain at %.0f dBm", prefix, small_dbm), measured,
          gain_db + cubic_db(small_dbm, p1db_dbm), 0.01, " dB");
    check($sformatf("%sphase at %.0f dBm", prefix, small_dbm), phase, phase_deg, 0.1, " deg");

    // output noise with no input
    @(negedge clk);
    in_i = 0.0;
    in_q = 0.0;
    variance_i = 0.0;
    variance_q = 0.0;
    covariance = 0.0;
    repeat (NOISE_SAMPLES) begin
      @(negedge clk);
      variance_i += out_i * out_i / NOISE_SAMPLES;
      variance_q += out_q * out_q / NOISE_SAMPLES;
      covariance += out_i * out_q / NOISE_SAMPLES;
    end
    expected = noise_variance(gain_db, nf_db);
    // a variance from 20000 samples scatters by sqrt(2/20000) = 1%, so 3% is three of those
    check({prefix, "noise variance i / expected"}, variance_i / expected, 1.0, 0.03, "");
    check({prefix, "noise variance q / expected"}, variance_q / expected, 1.0, 0.03, "");
    check({prefix, "noise correlation i q"}, covariance / expected, 0.0, 0.03, "");

    // compression against the cubic
    measure(p1db_dbm, 35.0, 1000, measured, phase);
    check({prefix, "gain drop at the 1 dB point"}, gain_db - measured, 1.0, 0.01, " dB");
    measure(p1db_dbm - 6.0, 35.0, 1000, measured, phase);
    check({prefix, "gain drop 6 dB below"}, gain_db - measured, -cubic_db(p1db_dbm - 6.0, p1db_dbm),
          0.01, " dB");
    measure(p1db_dbm + 3.0, 35.0, 1000, measured, phase);
    check({prefix, "gain drop 3 dB above"}, gain_db - measured, -cubic_db(p1db_dbm + 3.0, p1db_dbm),
          0.01, " dB");
    check({prefix, "phase 3 dB above"}, phase, phase_deg, 0.1, " deg");
    measure(peak_dbm(p1db_dbm) + 2.0, 35.0, 1000, measured, phase);
    check({prefix, "held output 2 dB past the peak"}, measured + 20.0 * $log10(amplitude),
          held_db(gain_db, p1db_dbm), 0.01, " dBV");
    check({prefix, "held phase 2 dB past the peak"}, phase, phase_deg, 0.1, " deg");
    measure(peak_dbm(p1db_dbm) + 12.0, -120.0, 1000, measured, phase);
    check({prefix, "held output 12 dB past the peak"}, measured + 20.0 * $log10(amplitude),
          held_db(gain_db, p1db_dbm), 0.01, " dBV");
    check({prefix, "held phase 12 dB past the peak"}, phase, phase_deg, 0.1, " deg");
  endtask

  real gain_db, phase;

  initial begin
    // disabled in both modes
    if (out_i != 0.0 || out_q != 0.0)
      fail("output at time zero");
    drive(-20.0, 35.0);
    silent("disabled", 20, "disabled output");
    byp = 1'b1;
    silent("disabled in bypass", 20, "disabled output in bypass");
    byp = 1'b0;

    // settling after enable
    @(negedge clk);
    en = 1'b1;
    settle("settling", "output on the first enabled edge");

    mode("", -50.0, GAIN_DB, PHASE_DEG, NF_DB, IP1DB_DBM);

    // disabled again
    drive(-20.0, 35.0);
    en = 1'b0;
    silent("disabled again", 50, "output after enable falls");

    // enabled in bypass, driven hard so that the noise stays far below the 10% settling mark
    drive(0.0, 35.0);
    byp = 1'b1;
    en = 1'b1;
    settle("settling in bypass", "output on the first enabled edge in bypass");
    mode("bypass ", -30.0, BYPASS_GAIN_DB, BYPASS_PHASE_DEG, BYPASS_NF_DB, BYPASS_IP1DB_DBM);

    // out of bypass and back
    drive(0.0, 35.0);
    byp = 1'b0;
    settle("settling after byp falls", "output on the first edge after byp falls");
    measure(-50.0, 35.0, 4000, gain_db, phase);
    check("gain after byp falls", gain_db, GAIN_DB + cubic_db(-50.0, IP1DB_DBM), 0.01, " dB");
    check("phase after byp falls", phase, PHASE_DEG, 0.1, " deg");

    drive(0.0, 35.0);
    byp = 1'b1;
    settle("settling after byp rises", "output on the first edge after byp rises");
    measure(-30.0, 35.0, 4000, gain_db, phase);
    check("bypass gain after byp rises", gain_db,
          BYPASS_GAIN_DB + cubic_db(-30.0, BYPASS_IP1DB_DBM), 0.01, " dB");
    check("bypass phase after byp rises", phase, BYPASS_PHASE_DEG, 0.1, " deg");

    // disabled from bypass
    drive(-20.0, 35.0);
    en = 1'b0;
    silent("disabled again in bypass", 50, "output after enable falls in bypass");

    $display("finite: %0d samples without x, nan or infinity", finite_samples);
    $display("jewlna_model_tb: PASS");
    $finish;
  end

endmodule
