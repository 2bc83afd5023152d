`timescale 1ns / 1ps

module jewlna_model_path #(
  parameter real GAIN_DB = 26.0,
  parameter real PHASE_DEG = 0.0,
  parameter real NF_DB = 3.0,
  parameter real IP1DB_DBM = -20.0,
  parameter real SETTLE_NS = 100.0,
  parameter real SAMPLE_NS = 1.0,
  parameter int  SEED = 1
) (
  input  logic clk,
  input  logic en,
  input  real  in_i, in_q,
  output real  out_i, out_q
);

  localparam real PI = 3.141592653589793;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R0 = 50.0;

  // gain
  localparam real A_I = 10.0 ** (GAIN_DB / 20.0) * $cos(PHASE_DEG * PI / 180.0);
  localparam real A_Q = 10.0 ** (GAIN_DB / 20.0) * $sin(PHASE_DEG * PI / 180.0);

  // noise per component and sample
  localparam real F = 10.0 ** (NF_DB / 10.0);
  localparam real FS = 1.0e9 / SAMPLE_NS;
  localparam real SIGMA = $sqrt((F - 1.0) * K_BOLTZMANN * T0 * R0 * FS);

  // compression
  localparam real P1 = 1.0e-3 * 10.0 ** (IP1DB_DBM / 10.0);
  localparam real C = (1.0 - 10.0 ** (-1.0 / 20.0)) / (2.0 * R0 * P1);
  localparam real U2_PEAK = 1.0 / (3.0 * C);
  localparam real U_HELD = (2.0 / 3.0) * $sqrt(U2_PEAK);

  // settling
  localparam real TAU_NS = SETTLE_NS / $ln(10.0);

  logic [63:0] state;
  longint edges;

  function automatic logic [63:0] lcg(input logic [63:0] value);
    return value * 64'd6364136223846793005 + 64'd1442695040888963407;
  endfunction

  function automatic real uniform(input logic [52:0] bits);
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  initial begin
    state = 64'(SEED);
    edges = 0;
    out_i = 0.0;
    out_q = 0.0;
  end

  always @(posedge clk) begin : sample
    logic [63:0] first, second;
    real radius, angle, u_i, u_q, u2, k, scale;

    // box-muller on two uniforms from a 64-bit lcg
    first = lcg(state);
    second = lcg(first);
    radius = SIGMA * $sqrt(-2.0 * $ln(uniform(first[63:11])));
    angle = 2.0 * PI * uniform(second[63:11]);
    u_i = in_i + radius * $cos(angle);
    u_q = in_q + radius * $sin(angle);
    state <= second;

    // cubic, held at its peak beyond |u|^2 = 1/(3c)
    u2 = u_i * u_i + u_q * u_q;
    if (u2 <= U2_PEAK)
      k = 1.0 - C * u2;
    else
      k = U_HELD / $sqrt(u2);

    // gain and enable ramp
    if (en) begin
      scale = 1.0 - $exp(-real'(edges) * SAMPLE_NS / TAU_NS);
      out_i <= scale * k * (A_I * u_i - A_Q * u_q);
      out_q <= scale * k * (A_I * u_q + A_Q * u_i);
      edges <= edges + 1;
    end else begin
      out_i <= 0.0;
      out_q <= 0.0;
      edges <= 0;
    end
  end

endmodule

module jewlna_model #(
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
) (
  input  logic clk,
  input  logic en,
  input  logic byp,
  input  real  in_i, in_q,
  output real  out_i, out_q
);

  real amplifier_i, amplifier_q, bypass_i, bypass_q;

  // one path is enabled at a time, so a change of byp stops the old path's output on the next
  // edge and ramps the new one from zero with the enable's time constant
  jewlna_model_path #(
    .GAIN_DB(GAIN_DB), .PHASE_DEG(PHASE_DEG), .NF_DB(NF_DB), .IP1DB_DBM(IP1DB_DBM),
    .SETTLE_NS(SETTLE_NS), .SAMPLE_NS(SAMPLE_NS), .SEED(SEED)
  ) amplifier (
    .clk, .en(en && !byp), .in_i, .in_q, .out_i(amplifier_i), .out_q(amplifier_q)
  );

  jewlna_model_path #(
    .GAIN_DB(BYPASS_GAIN_DB), .PHASE_DEG(BYPASS_PHASE_DEG), .NF_DB(BYPASS_NF_DB),
    .IP1DB_DBM(BYPASS_IP1DB_DBM), .SETTLE_NS(SETTLE_NS), .SAMPLE_NS(SAMPLE_NS), .SEED(SEED)
  ) bypass (
    .clk, .en(en && byp), .in_i, .in_q, .out_i(bypass_i), .out_q(bypass_q)
  );

  assign out_i = amplifier_i + bypass_i;
  assign out_q = amplifier_q + bypass_q;

endmodule
