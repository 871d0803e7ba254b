// Real-number model of the jesquad biquad: three DDA summing nodes, two bias-following TAs, C1eff and C2eff.
`timescale 1ns/1ps
module jesquad_model #(
  parameter real VCM = 0.3,              // V, mid-supply
  parameter real TSTEP_S = 2e-6,         // fixed integration step

  // DDA: single-pole open loop about VCM
  parameter real A0 = 3000.0,            // V/V
  parameter real FP_DDA1_HZ = 3.0,       // open-loop poles with each DDA's load
  parameter real FP_DDA2_HZ = 3.0,
  parameter real FP_DDA3_HZ = 3.0,

  // TA1 and TA2 in ranges L and H
  parameter real GM1_L_S = 2.70e-9,
  parameter real GM1_H_S = 21.3e-9,
  parameter real GM2_L_S = 2.13e-9,
  parameter real GM2_H_S = 16.8e-9,
  parameter real VLIN1_L_V = 0.090,      // tanh linear range
  parameter real VLIN1_H_V = 0.090,
  parameter real VLIN2_L_V = 0.090,
  parameter real VLIN2_H_V = 0.090,
  parameter real FP_TA1_L_HZ = 1.0e3,    // internal pole
  parameter real FP_TA1_H_HZ = 8.0e3,
  parameter real FP_TA2_L_HZ = 1.0e3,
  parameter real FP_TA2_H_HZ = 8.0e3,

  // INTEGRATING NODES: TA output, next Y input, wires and load
  parameter real C1EFF_F = 6.70e-12,
  parameter real C2EFF_F = 14.02e-12,
  parameter real G1_L_S = 1.0e-11,
  parameter real G1_H_S = 8.0e-11,
  parameter real G2_L_S = 1.0e-11,
  parameter real G2_H_S = 8.0e-11,

  // BIAS LAG after a range change
  parameter real TAU_LH_S = 1e-4,
  parameter real TAU_HL_S = 1e-4
) (
  input  real  in,
  input  logic range,
  output real  lp,
  output real  bp,
  output real  hp
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = TSTEP_S * 1e9;

  // Each DDA closed as a follower settles at (1 + A0) times its open-loop pole.
  localparam real DECAY1 = 1.0 - $exp(-2.0 * PI * FP_DDA1_HZ * (1.0 + A0) * TSTEP_S);
  localparam real DECAY2 = 1.0 - $exp(-2.0 * PI * FP_DDA2_HZ * (1.0 + A0) * TSTEP_S);
  localparam real DECAY3 = 1.0 - $exp(-2.0 * PI * FP_DDA3_HZ * (1.0 + A0) * TSTEP_S);

  real w3, w1, w2;     // DDA outputs: summer, HP, BP
  real vo3, vo5;       // integrating nodes: C1 node, LP
  real i1, i2;         // TA output currents after their internal pole
  real share;          // bias position, 0 in range L, 1 in range H
  bit  started;        // the bias starts settled in the range of the first step
  real gm1, gm2, vlin1, vlin2, fta1, fta2, g1, g2, tau;

  function automatic real between(input real low, input real high, input real position);
    between = low + (high - low) * position;
  endfunction

  // Closed-loop step of one DDA: W settles to (VCM + A0 (Y1 - Y2 + Y3)) / (1 + A0).
  function automatic real dda(input real w, input real y1, input real y2, input real y3,
                              input real decay);
    real target;
    target = (VCM + A0 * (y1 - y2 + y3)) / (1.0 + A0);
    dda = w + (target - w) * decay;
  endfunction

  // Large-signal TA: gm VLIN tanh(vd / VLIN), through one internal pole.
  function automatic real ta(input real i, input real vd, input real gm, input real vlin,
                             input real fp);
    real target;
    target = gm * vlin * $tanh(vd / vlin);
    ta = i + (target - i) * (1.0 - $exp(-2.0 * PI * fp * TSTEP_S));
  endfunction

  initial begin
    w3 = VCM;
    w1 = VCM;
    w2 = VCM;
    vo3 = VCM;
    vo5 = VCM;
    i1 = 0.0;
    i2 = 0.0;
    share = 0.0;
    started = 1'b0;
  end

  always #(STEP_NS) begin
    // BIAS: first-order lag towards the requested range
    tau = (range === 1'b1) ? TAU_LH_S : TAU_HL_S;
    if (started && tau > 0.0)
      share = share + (((range === 1'b1) ? 1.0 : 0.0) - share) * (1.0 - $exp(-TSTEP_S / tau));
    else
      share = (range === 1'b1) ? 1.0 : 0.0;
    started = 1'b1;

    gm1 = between(GM1_L_S, GM1_H_S, share);
    gm2 = between(GM2_L_S, GM2_H_S, share);
    vlin1 = between(VLIN1_L_V, VLIN1_H_V, share);
    vlin2 = between(VLIN2_L_V, VLIN2_H_V, share);
    fta1 = between(FP_TA1_L_HZ, FP_TA1_H_HZ, share);
    fta2 = between(FP_TA2_L_HZ, FP_TA2_H_HZ, share);
    g1 = between(G1_L_S, G1_H_S, share);
    g2 = between(G2_L_S, G2_H_S, share);

    // SUMMING NODES
    w3 = dda(w3, VCM, vo5, VCM, DECAY3);  // W3 = 2 VCM - LP
    w2 = dda(w2, vo3, VCM, VCM, DECAY2);  // BP = Vo3
    w1 = dda(w1, w3, w2, in, DECAY1);     // HP = W3 - BP + IN

    // TRANSCONDUCTORS
    i1 = ta(i1, w1 - VCM, gm1, vlin1, fta1);
    i2 = ta(i2, w2 - VCM, gm2, vlin2, fta2);

    // INTEGRATORS: C dV/dt = i - g (V - VCM)
    vo3 = vo3 + TSTEP_S / C1EFF_F * (i1 - g1 * (vo3 - VCM));
    vo5 = vo5 + TSTEP_S / C2EFF_F * (i2 - g2 * (vo5 - VCM));
  end

  assign lp = vo5;
  assign bp = w2;
  assign hp = w1;

endmodule
