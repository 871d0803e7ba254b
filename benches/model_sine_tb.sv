// Answer of the jesquad model to a sine on IN at each amplitude of a list, recorded after it settles.
`timescale 1ns/1ps
`include "model_fit.svh"
module model_sine_tb;
  localparam real PI = 3.14159265358979;

  real in, lp, bp, hp;
  logic range;
  integer range_arg, settle_periods, record_periods, decimate, amplitudes, out, count, step, steps;
  integer period_steps, index;
  real freq_hz, amplitude, phase;
  string amplitude_path, out_path;

  jesquad_model #(`JESQUAD_FIT) dut (.in(in), .range(range), .lp(lp), .bp(bp), .hp(hp));

  initial begin
    if (!$value$plusargs("range=%d", range_arg) || !$value$plusargs("freq_hz=%f", freq_hz) ||
        !$value$plusargs("settle_periods=%d", settle_periods) ||
        !$value$plusargs("record_periods=%d", record_periods) ||
        !$value$plusargs("decimate=%d", decimate) ||
        !$value$plusargs("amplitudes=%s", amplitude_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "FATAL: needs +range +freq_hz +settle_periods +record_periods +decimate +amplitudes +out");
    amplitudes = $fopen(amplitude_path, "r");
    out = $fopen(out_path, "w");
    if (amplitudes == 0 || out == 0)
      $fatal(1, "FATAL: cannot open %s or %s", amplitude_path, out_path);
    range = range_arg[0];
    in = `JESQUAD_VCM;
    period_steps = $rtoi(1.0 / (freq_hz * dut.TSTEP_S) + 0.5);
    steps = period_steps * (settle_periods + record_periods);

    // SAMPLE HALFWAY BETWEEN MODEL STEPS
    #(dut.STEP_NS / 2.0);
    index = 0;
    while ($fscanf(amplitudes, "%f", amplitude) == 1) begin
      for (step = 0; step < steps; step = step + 1) begin
        phase = 2.0 * PI * step / period_steps;
        in = `JESQUAD_VCM + amplitude * $sin(phase);
        #(dut.STEP_NS);
        if (step >= period_steps * settle_periods && step % decimate == 0)
          $fwrite(out, "%0d %.9e %.12e %.12e\n", index, step * dut.TSTEP_S, in, lp);
      end
      index = index + 1;
    end
    if (index == 0)
      $fatal(1, "FATAL: no amplitude in %s", amplitude_path);
    $fclose(out);
    $finish;
  end
endmodule
