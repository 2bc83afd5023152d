`timescale 1ns / 1ps

module jewlna_model_meas #(
  parameter real GAIN_DB = 26.0,
  parameter real PHASE_DEG = 0.0,
  parameter real NF_DB = 3.0,
  parameter real IP1DB_DBM = -20.0,
  parameter real BYPASS_GAIN_DB = -6.0,
  parameter real BYPASS_PHASE_DEG = 0.0,
  parameter real BYPASS_NF_DB = 18.0,
  parameter real BYPASS_IP1DB_DBM = 5.0,
  parameter real SETTLE_NS = 100.0,
  parameter real SAMPLE_NS = 1.0,
  parameter int  SEED = 1
);

  localparam real PI = 3.141592653589793;
  localparam real R0 = 50.0;
  localparam real SMALL_DBM = -40.0;
  localparam real STEP_DB = 0.1;
  localparam int  STEPS = 700;
  localparam int  SMALL_SAMPLES = 32768;
  localparam int  STEP_SAMPLES = 256;
  localparam int  SETTLE_SAMPLES = $rtoi(15.0 * SETTLE_NS / SAMPLE_NS) + 1;

  // two tones at +-1/200 of the sample rate (5 MHz at 1 ns), their im3 at three times that
  localparam int  TONE_PERIOD = 200;
  localparam int  TONE_SAMPLES = 100 * TONE_PERIOD;

  // the cubic's im3 is exact at any level, so iip3 is read 15 dB below the 1 dB point, where
  // it stands far above the noise and the fundamental is down only 0.09 dB
  localparam real TONE_BACKOFF_DB = 15.0;
  localparam real TONE_STEP_DB = 5.0;
  localparam real IM3_SLOPE_LOW = 2.5;
  localparam real IM3_SLOPE_HIGH = 3.5;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic byp = 1'b0;
  real in_i = 0.0, in_q = 0.0;
  real out_i, out_q;

  jewlna_model #(
    .GAIN_DB(GAIN_DB), .PHASE_DEG(PHASE_DEG), .NF_DB(NF_DB), .IP1DB_DBM(IP1DB_DBM),
    .BYPASS_GAIN_DB(BYPASS_GAIN_DB), .BYPASS_PHASE_DEG(BYPASS_PHASE_DEG),
    .BYPASS_NF_DB(BYPASS_NF_DB), .BYPASS_IP1DB_DBM(BYPASS_IP1DB_DBM),
    .SETTLE_NS(SETTLE_NS), .SAMPLE_NS(SAMPLE_NS), .SEED(SEED)
  ) amp (
    .clk, .en, .byp, .in_i, .in_q, .out_i, .out_q
  );

  always #(SAMPLE_NS / 2.0) clk = ~clk;

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic real amplitude_at(input real power_dbm);
    return $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  // averaged complex ratio out / in for a constant input
  task automatic measure(input real power_dbm, input int count,
                         output real gain_db, output real phase_deg);
    real amplitude, sum_i, sum_q;
    @(negedge clk);
    amplitude = amplitude_at(power_dbm);
    in_i = amplitude;
    in_q = 0.0;
    sum_i = 0.0;
    sum_q = 0.0;
    repeat (count) begin
      @(negedge clk);
      sum_i += out_i;
      sum_q += out_q;
    end
    gain_db = 20.0 * $log10($sqrt(sum_i * sum_i + sum_q * sum_q) / count / amplitude);
    phase_deg = $atan2(sum_q, sum_i) * 180.0 / PI;
  endtask

  // compression sweep, p1db interpolated between the two steps around a 1 dB drop
  task automatic compression(input real small_gain, output real p1db);
    real level, gain, phase, drop, previous_drop;
    bit found = 1'b0;
    previous_drop = 0.0;
    for (int step = 0; step <= STEPS && !found; step++) begin
      level = SMALL_DBM + step * STEP_DB;
      measure(level, STEP_SAMPLES, gain, phase);
      drop = small_gain - gain;
      if (step > 0 && drop >= 1.0) begin
        p1db = level - STEP_DB * (drop - 1.0) / (drop - previous_drop);
        found = 1'b1;
      end
      previous_drop = drop;
    end
    if (!found || !finite(p1db))
      $fatal(1, "no 1 dB compression point from %.1f to %.1f dBm", SMALL_DBM,
             SMALL_DBM + STEPS * STEP_DB);
  endtask

  // im3 below and above the two tones come at -3 and +3 times the offset
  function automatic int order(input int tone);
    return (tone < 2 ? 1 : 3) * (tone % 2 == 0 ? 1 : -1);
  endfunction

  function automatic real tone_db(input real sum_i, input real sum_q);
    return 20.0 * $log10($sqrt(sum_i * sum_i + sum_q * sum_q) / TONE_SAMPLES);
  endfunction

  // two tones of equal available power: fundamentals averaged, the worse im3, as rfmeas does
  task automatic two_tone(input real power_dbm, output real fundamental_db, output real im3_db);
    real amplitude, angle, sum_i [4], sum_q [4];
    amplitude = amplitude_at(power_dbm);
    for (int tone = 0; tone < 4; tone++) begin
      sum_i[tone] = 0.0;
      sum_q[tone] = 0.0;
    end

    // one tone period to settle, then whole periods of every tone
    for (int n = -TONE_PERIOD; n < TONE_SAMPLES; n++) begin
      @(negedge clk);
      if (n >= 0)
        for (int tone = 0; tone < 4; tone++) begin
          angle = 2.0 * PI * order(tone) * n / TONE_PERIOD;
          sum_i[tone] += out_i * $cos(angle) + out_q * $sin(angle);
          sum_q[tone] += out_q * $cos(angle) - out_i * $sin(angle);
        end
      in_i = 2.0 * amplitude * $cos(2.0 * PI * (n + 1) / TONE_PERIOD);
      in_q = 0.0;
    end
    fundamental_db = (tone_db(sum_i[0], sum_q[0]) + tone_db(sum_i[1], sum_q[1])) / 2.0;
    im3_db = tone_db(sum_i[2], sum_q[2]);
    if (tone_db(sum_i[3], sum_q[3]) > im3_db)
      im3_db = tone_db(sum_i[3], sum_q[3]);
  endtask

  // iip3 at the lower level, and the im3 slope to the upper one
  task automatic intercept(input real p1db, output real iip3);
    real level, fundamental, im3, upper_fundamental, upper_im3, slope;
    level = p1db - TONE_BACKOFF_DB;
    two_tone(level, fundamental, im3);
    two_tone(level + TONE_STEP_DB, upper_fundamental, upper_im3);
    iip3 = level + (fundamental - im3) / 2.0;
    slope = (upper_im3 - im3) / TONE_STEP_DB;
    if (!(finite(iip3) && slope >= IM3_SLOPE_LOW && slope <= IM3_SLOPE_HIGH))
      $fatal(1, "im3 slope is %.3f dB/dB from %.1f dBm, iip3 %.3f dBm", slope, level, iip3);
  endtask

  // every figure of the enabled mode, printed under its prefix
  task automatic characterise(input string prefix);
    real gain, phase, p1db, iip3;
    repeat (SETTLE_SAMPLES) @(negedge clk);

    measure(SMALL_DBM, SMALL_SAMPLES, gain, phase);
    if (!(finite(gain) && finite(phase)))
      $fatal(1, "%ssmall-signal gain is not a finite number", prefix);
    $display("%sgain_db = %.4f", prefix, gain);
    $display("%sphase_deg = %.3f", prefix, phase);

    compression(gain, p1db);
    $display("%sp1db_dbm = %.3f", prefix, p1db);

    intercept(p1db, iip3);
    $display("%siip3_dbm = %.3f", prefix, iip3);
  endtask

  initial begin
    en = 1'b1;
    characterise("");
    @(negedge clk);
    byp = 1'b1;
    characterise("bypass_");
    $finish;
  end

endmodule
