// SCARF real-number channel model

`timescale 1ns / 1ps

// CSA and pole-zero network, detector current to summing-node current
//   Isum(s) = -N [ (1 - eps) / (1 + s a1 + s^2 a2) + eps / (1 + s tauf) ] Idet(s)
// Each section is discretised by the bilinear transform, s = (2 / dt) (1 - 1/z) / (1 + 1/z).
module scarf_csa_pz #(
  parameter real DT = 0.1e-9,
  parameter real GAIN = 8.0,
  parameter real A1 = 60e-9,
  parameter real A2 = 600e-18,
  parameter real EPS = 0.0,
  parameter real TAUF = 3e-6
) (
  input  logic clk,
  input  real  i_det,
  output real  i_sum
);
  localparam real K = 2.0 / DT;

  // quadratic: y[n] B0 = x[n] + 2 x[n-1] + x[n-2] - B1 y[n-1] - B2 y[n-2]
  localparam real B0 = 1.0 + A1 * K + A2 * K * K;
  localparam real B1 = 2.0 - 2.0 * A2 * K * K;
  localparam real B2 = 1.0 - A1 * K + A2 * K * K;

  // residual tail: y[n] (1 + K tauf) = x[n] + x[n-1] - (1 - K tauf) y[n-1]
  localparam real C0 = 1.0 + K * TAUF;
  localparam real C1 = 1.0 - K * TAUF;

  real x1 = 0.0, x2 = 0.0;
  real fast = 0.0, fast1 = 0.0, fast2 = 0.0;
  real tail = 0.0;

  always @(posedge clk) begin
    fast = (i_det + 2.0 * x1 + x2 - B1 * fast1 - B2 * fast2) / B0;
    tail = (i_det + x1 - C1 * tail) / C0;
    x2 = x1;
    x1 = i_det;
    fast2 = fast1;
    fast1 = fast;
    i_sum <= -GAIN * ((1.0 - EPS) * fast + EPS * tail);
  end
endmodule

// T-network shaper with its zero and the remaining closed-loop pole
//   Vout(s) = -RT (1 + s tauz) / ((1 + s taus)^2 (1 + s tauc)) Isum(s)
module scarf_shaper #(
  parameter real DT = 0.1e-9,
  parameter real RT = 140e3,
  parameter real TAUS = 20e-9,
  parameter real TAUZ = 10e-9,
  parameter real TAUC = 3e-9
) (
  input  logic clk,
  input  real  i_sum,
  output real  v_out
);
  localparam real K = 2.0 / DT;

  // lead-lag (1 + s tauz) / (1 + s taus)
  real x1 = 0.0, lead = 0.0;
  // two low-pass sections, 1 / (1 + s taus) and 1 / (1 + s tauc)
  real lead1 = 0.0, second = 0.0, second1 = 0.0, third = 0.0;

  always @(posedge clk) begin
    lead = ((1.0 + K * TAUZ) * i_sum + (1.0 - K * TAUZ) * x1 - (1.0 - K * TAUS) * lead) / (1.0 + K * TAUS);
    second = (lead + lead1 - (1.0 - K * TAUS) * second) / (1.0 + K * TAUS);
    third = (second + second1 - (1.0 - K * TAUC) * third) / (1.0 + K * TAUC);
    x1 = i_sum;
    lead1 = lead;
    second1 = second;
    v_out <= -RT * third;
  end
endmodule

// Equivalent input noise, white, one-sided density DENSITY in A/sqrt(Hz)
//   sigma = DENSITY / sqrt(2 dt) per sample, Gaussian by Box-Muller
module scarf_noise #(
  parameter real DT = 0.1e-9,
  parameter real DENSITY = 0.0,
  parameter integer SEED = 1
) (
  input  logic clk,
  output real  i_noise
);
  localparam real SIGMA = DENSITY / $sqrt(2.0 * DT);
  localparam real TWO_PI = 6.283185307179586;

  integer state = SEED;
  real u1, u2;

  // uniform draws in (0, 1], so the logarithm stays finite
  always @(posedge clk) begin
    u1 = (real'($random(state) & 32'h7fffffff) + 1.0) / 2147483648.0;
    u2 = (real'($random(state) & 32'h7fffffff) + 1.0) / 2147483648.0;
    i_noise <= SIGMA * $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  end
endmodule

// Discriminator with hysteresis
//   trig rises when out > vth + OFFSET and falls when out < vth + OFFSET - HYSTERESIS
module scarf_disc #(
  parameter real OFFSET = 0.0,
  parameter real HYSTERESIS = 4e-3
) (
  input  logic clk,
  input  real  out,
  input  real  vth,
  output logic trig
);
  initial trig = 1'b0;

  always @(posedge clk) begin
    if (!trig && out > vth + OFFSET)
      trig <= 1'b1;
    else if (trig && out < vth + OFFSET - HYSTERESIS)
      trig <= 1'b0;
  end
endmodule

// Channel: detector current in, out and trig
//   out = BASELINE + shaper(csa_pz(i_det + noise))
module scarf_channel #(
  parameter real DT = 0.1e-9,
  parameter real GAIN = 8.0,
  parameter real A1 = 60e-9,
  parameter real A2 = 600e-18,
  parameter real EPS = 0.0,
  parameter real TAUF = 3e-6,
  parameter real RT = 140e3,
  parameter real TAUS = 20e-9,
  parameter real TAUZ = 10e-9,
  parameter real TAUC = 3e-9,
  parameter real BASELINE = 0.43,
  parameter real NOISE_DENSITY = 0.0,
  parameter integer SEED = 1,
  parameter real DISC_OFFSET = 0.0,
  parameter real HYSTERESIS = 4e-3
) (
  input  logic clk,
  input  real  i_det,
  input  real  vth,
  output real  out,
  output logic trig
);
  real i_noise, i_sum, v_shaped;

  scarf_noise #(.DT(DT), .DENSITY(NOISE_DENSITY), .SEED(SEED)) noise (
    .clk(clk), .i_noise(i_noise));

  scarf_csa_pz #(.DT(DT), .GAIN(GAIN), .A1(A1), .A2(A2), .EPS(EPS), .TAUF(TAUF)) csa_pz (
    .clk(clk), .i_det(i_det + i_noise), .i_sum(i_sum));

  scarf_shaper #(.DT(DT), .RT(RT), .TAUS(TAUS), .TAUZ(TAUZ), .TAUC(TAUC)) shaper (
    .clk(clk), .i_sum(i_sum), .v_out(v_shaped));

  assign out = BASELINE + v_shaped;

  scarf_disc #(.OFFSET(DISC_OFFSET), .HYSTERESIS(HYSTERESIS)) disc (
    .clk(clk), .out(out), .vth(vth), .trig(trig));
endmodule
