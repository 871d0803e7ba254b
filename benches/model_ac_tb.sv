// Pulse answer of the jesquad model in one range, written as time, IN and LP at every step.
`timescale 1ns/1ps
`include "model_fit.svh"
module model_ac_tb;
  real in, lp, bp, hp;
  logic range;
  integer range_arg, steps, pulse_steps, file, step;
  real pulse_v;
  string out;

  jesquad_model #(`JESQUAD_FIT) dut (.in(in), .range(range), .lp(lp), .bp(bp), .hp(hp));

  initial begin
    if (!$value$plusargs("range=%d", range_arg) || !$value$plusargs("steps=%d", steps) ||
        !$value$plusargs("pulse_steps=%d", pulse_steps) || !$value$plusargs("pulse_v=%f", pulse_v) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "FATAL: needs +range +steps +pulse_steps +pulse_v +out");
    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "FATAL: cannot write %s", out);
    range = range_arg[0];
    in = `JESQUAD_VCM;

    // SAMPLE HALFWAY BETWEEN MODEL STEPS
    #(dut.STEP_NS / 2.0);
    for (step = 0; step < steps; step = step + 1) begin
      in = (step < pulse_steps) ? `JESQUAD_VCM + pulse_v : `JESQUAD_VCM;
      #(dut.STEP_NS);
      $fwrite(file, "%.9e %.12e %.12e\n", $realtime * 1e-9, in, lp);
    end
    $fclose(file);
    $finish;
  end
endmodule
