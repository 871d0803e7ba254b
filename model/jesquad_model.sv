// Real-number model of the jesquad biquad: three DDA summing nodes, two TAs following IREF and RANGE, C1eff and C2eff.
`timescale 1ns/1ps
module jesquad_model #(
  // Defaults: the tt fit of `make model` on the extracted DDA and TA and the bias schematic
  // (build/model_run/spec/model/tt/model_params.txt); K_DDA1_Y3 is not fitted.
  parameter real VCM = 0.3,              // V, mid-supply
  parameter real TSTEP_S = 2e-6,         // fixed integration step

  // DDA: single-pole open loop about VCM, input weights, bulk split
  parameter real A0 = 8355.7,            // V/V, at 0.1 Hz
  parameter real FP_DDA1_HZ = 1.2688,    // open-loop poles with each DDA's load
  parameter real FP_DDA2_HZ = 1.2678,
  parameter real FP_DDA3_HZ = 1.2504,
  parameter real K_DDA1_Y1 = 1.0026,     // W3 into HP
  parameter real K_DDA1_Y2 = 1,          // BP into HP
  parameter real K_DDA1_Y3 = 1.0,        // IN into HP, not fitted: it sets no pole
  parameter real K_DDA2_Y1 = 1.0025,     // C1 node into BP
  parameter real K_DDA3_Y2 = 0.99989,    // LP into W3
  parameter real DDA_N2 = 0.13816,       // 1/V, error of a bulk whose inputs differ by d: N2 d^2
  parameter real DDA_N3 = 0.1809,        // 1/V^2, N3 d^3
  parameter real DDA_N4 = -1.0814,       // 1/V^3, N4 d^4 and N5 d^5, the bend near a rail
  parameter real DDA_N5 = -0.8725,       // 1/V^4
  parameter real DDA_RANGE_V = 0.48488,  // input difference beyond which N is held

  // TA1 and TA2 in ranges L and H
  parameter real GM1_L_S = 2.8506e-09,
  parameter real GM1_H_S = 2.2224e-08,
  parameter real GM2_L_S = 2.2584e-09,
  parameter real GM2_H_S = 1.7644e-08,
  parameter real VLIN1_L_V = 0.15567,    // tanh linear range
  parameter real VLIN1_H_V = 0.15651,
  parameter real VLIN2_L_V = 0.15552,
  parameter real VLIN2_H_V = 0.15634,
  parameter real FP_TA1_L_HZ = 990.67,   // internal pole
  parameter real FP_TA1_H_HZ = 7253.6,
  parameter real FP_TA2_L_HZ = 789.03,
  parameter real FP_TA2_H_HZ = 5797.1,
  parameter real TA_S_HI_V = 0.039402,   // output compliance: 1 - exp(-(VDD - vo) / S) sourcing,
  parameter real TA_S_LO_V = 0.030922,   // 1 - exp(-vo / S) sinking, with VDD = 2 VCM

  // INTEGRATING NODES: C1 or C2, TA output, next Y input, wires and load, at each range's fo
  parameter real C1EFF_L_F = 6.9436e-12,
  parameter real C1EFF_H_F = 6.9517e-12,
  parameter real C2EFF_L_F = 1.4351e-11,
  parameter real C2EFF_H_F = 1.4355e-11,
  parameter real G1_L_S = 3.8135e-11,
  parameter real G1_H_S = 2.1559e-10,
  parameter real G2_L_S = 3.2317e-11,
  parameter real G2_H_S = 3.1099e-10,

  // REFERENCE: IREF over the fitted corner's IREF; the TAs run in weak inversion, so their gm,
  // output conductance and internal poles follow it in proportion (sweep bench: fo goes as
  // IREF^0.97-0.98)
  parameter real IREF_SCALE = 1.0,

  // BIAS LAG after a range change: the mode bench's ISET times to 1 % of final at ss_cold, the
  // slowest corner (8.98 ms to H, 17.86 ms to L), as first-order lags over the 1:8 step
  parameter real TAU_LH_S = 2.01e-3,     // 8.98 ms / ln(87.5)
  parameter real TAU_HL_S = 2.73e-3      // 17.86 ms / ln(700)
) (
  input  real  in,
  input  logic range,
  output real  lp,
  output real  bp,
  output real  hp
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = TSTEP_S * 1e9;
  localparam real CLOSED = A0 / (1.0 + A0);

  // Each DDA closed as a follower settles at (1 + A0) times its open-loop pole.
  localparam real DECAY1 = 1.0 - $exp(-2.0 * PI * FP_DDA1_HZ * (1.0 + A0) * TSTEP_S);
  localparam real DECAY2 = 1.0 - $exp(-2.0 * PI * FP_DDA2_HZ * (1.0 + A0) * TSTEP_S);
  localparam real DECAY3 = 1.0 - $exp(-2.0 * PI * FP_DDA3_HZ * (1.0 + A0) * TSTEP_S);

  real w3, w1, w2;     // DDA outputs: summer, HP, BP
  real vo3, vo5;       // integrating nodes: C1 node, LP
  real i1, i2;         // TA output currents after their internal pole
  real share;          // bias position, 0 in range L, 1 in range H
  bit  started;        // the bias starts settled in the range of the first step
  real gm1, gm2, vlin1, vlin2, fta1, fta2, c1, c2, g1, g2, tau;

  function automatic real between(input real low, input real high, input real position);
    between = low + (high - low) * position;
  endfunction

  // Bulk split: the error of a bulk whose two inputs differ by d, held beyond the fitted range.
  function automatic real split(input real d);
    real held;
    held = (d > DDA_RANGE_V) ? DDA_RANGE_V : ((d < -DDA_RANGE_V) ? -DDA_RANGE_V : d);
    split = held * held * (DDA_N2 + held * (DDA_N3 + held * (DDA_N4 + held * DDA_N5)));
  endfunction

  // Closed-loop step of one DDA whose output W is its FB, held inside the rails. Bulk 1 sums Y1 and
  // Y3, bulk 2 sums Y2 and FB: W settles to VCM + A0/(1 + A0) (k1 y1 - k2 y2 + k3 y3 + N(Y1 - Y3)
  // - N(Y2 - W)), each y taken about VCM.
  function automatic real dda(input real w, input real y1, input real y2, input real y3,
                              input real k1, input real k2, input real k3, input real decay);
    real target;
    target = VCM + CLOSED * (k1 * (y1 - VCM) - k2 * (y2 - VCM) + k3 * (y3 - VCM)
                             + split(y1 - y3) - split(y2 - w));
    target = (target > 2.0 * VCM) ? 2.0 * VCM : ((target < 0.0) ? 0.0 : target);
    dda = w + (target - w) * decay;
  endfunction

  // Large-signal TA: gm VLIN tanh(vd / VLIN) into an output at vo, through one internal pole.
  function automatic real ta(input real i, input real vd, input real vo, input real gm,
                             input real vlin, input real fp);
    real target, headroom;
    target = gm * vlin * $tanh(vd / vlin);
    headroom = (target > 0.0) ? 2.0 * VCM - vo : vo;
    headroom = (headroom > 0.0) ? headroom : 0.0;
    target = target * (1.0 - $exp(-headroom / ((target > 0.0) ? TA_S_HI_V : TA_S_LO_V)));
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

    gm1 = IREF_SCALE * between(GM1_L_S, GM1_H_S, share);
    gm2 = IREF_SCALE * between(GM2_L_S, GM2_H_S, share);
    vlin1 = between(VLIN1_L_V, VLIN1_H_V, share);
    vlin2 = between(VLIN2_L_V, VLIN2_H_V, share);
    fta1 = IREF_SCALE * between(FP_TA1_L_HZ, FP_TA1_H_HZ, share);
    fta2 = IREF_SCALE * between(FP_TA2_L_HZ, FP_TA2_H_HZ, share);
    c1 = between(C1EFF_L_F, C1EFF_H_F, share);
    c2 = between(C2EFF_L_F, C2EFF_H_F, share);
    g1 = IREF_SCALE * between(G1_L_S, G1_H_S, share);
    g2 = IREF_SCALE * between(G2_L_S, G2_H_S, share);

    // SUMMING NODES
    w3 = dda(w3, VCM, vo5, VCM, 1.0, K_DDA3_Y2, 1.0, DECAY3);              // W3 = 2 VCM - LP
    w2 = dda(w2, vo3, VCM, VCM, K_DDA2_Y1, 1.0, 1.0, DECAY2);              // BP = Vo3
    w1 = dda(w1, w3, w2, in, K_DDA1_Y1, K_DDA1_Y2, K_DDA1_Y3, DECAY1);     // HP = W3 - BP + IN

    // TRANSCONDUCTORS
    i1 = ta(i1, w1 - VCM, vo3, gm1, vlin1, fta1);
    i2 = ta(i2, w2 - VCM, vo5, gm2, vlin2, fta2);

    // INTEGRATORS: C dV/dt = i - g (V - VCM)
    vo3 = vo3 + TSTEP_S / c1 * (i1 - g1 * (vo3 - VCM));
    vo5 = vo5 + TSTEP_S / c2 * (i2 - g2 * (vo5 - VCM));
  end

  assign lp = vo5;
  assign bp = w2;
  assign hp = w1;

endmodule
