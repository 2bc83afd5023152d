`timescale 1ns / 1ps

module jewlna_model_meas #(
  parameter real GAIN_DB = 26.0,
  parameter real PHASE_DEG = 0.0,
  parameter real NF_DB = 3.0,
  parameter real IP1DB_DBM = -20.0,
  parameter real SETTLE_NS = 100.0,
  parameter real SAMPLE_NS = 1.0,
  parameter int  SEED = 1
);

  localparam real PI = 3.141592653589793;
  localparam real R0 = 50.0;
  localparam real SMALL_DBM = -40.0;
  localparam real STEP_DB = 0.1;
  localparam int  STEPS = 700;
  localparam int  SMALL_SAMPLES = 4096;
  localparam int  STEP_SAMPLES = 256;
  localparam int  SETTLE_SAMPLES = $rtoi(15.0 * SETTLE_NS / SAMPLE_NS) + 1;

  logic clk = 1'b0;
  logic en = 1'b0;
  real in_i = 0.0, in_q = 0.0;
  real out_i, out_q;

  jewlna_model #(
    .GAIN_DB(GAIN_DB), .PHASE_DEG(PHASE_DEG), .NF_DB(NF_DB), .IP1DB_DBM(IP1DB_DBM),
    .SETTLE_NS(SETTLE_NS), .SAMPLE_NS(SAMPLE_NS), .SEED(SEED)
  ) amp (
    .clk, .en, .in_i, .in_q, .out_i, .out_q
  );

  always #(SAMPLE_NS / 2.0) clk = ~clk;

  // averaged complex ratio out / in for a constant input
  task automatic measure(input real power_dbm, input int count,
                         output real gain_db, output real phase_deg);
    real amplitude, sum_i, sum_q;
    @(negedge clk);
    amplitude = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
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

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  real small_gain, small_phase, gain, phase, level, drop, previous_drop, p1db;
  bit found = 1'b0;

  initial begin
    en = 1'b1;
    repeat (SETTLE_SAMPLES) @(negedge clk);

    // small-signal gain
    measure(SMALL_DBM, SMALL_SAMPLES, small_gain, small_phase);
    if (!(finite(small_gain) && finite(small_phase)))
      $fatal(1, "small-signal gain is not a finite number");
    $display("gain_db = %.4f", small_gain);
    $display("phase_deg = %.3f", small_phase);

    // compression sweep, p1db interpolated between the two steps around a 1 dB drop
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
    $display("p1db_dbm = %.3f", p1db);
    $finish;
  end

endmodule
