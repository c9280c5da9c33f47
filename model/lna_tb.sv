// Drives the LNA model with up to two tones and records a table of its output.
`timescale 1ps/1fs

module lna_tb;

  parameter real GAIN_HG = 6.0;
  parameter real DELAY_HG_PS = 100.0;
  parameter real CUBIC_HG = -20.0;
  parameter real CLAMP_HG_V = 0.3;
  parameter real GAIN_LG = 2.0;
  parameter real DELAY_LG_PS = 100.0;
  parameter real CUBIC_LG = -2.0;
  parameter real CLAMP_LG_V = 0.5;
  parameter real SETTLE_NS = 3.0;

  localparam real PI = 3.14159265358979;

  real rf_in = 0.0;
  logic gain_hi;
  real rf_out;

  lna #(
    .GAIN_HG(GAIN_HG), .DELAY_HG_PS(DELAY_HG_PS), .CUBIC_HG(CUBIC_HG), .CLAMP_HG_V(CLAMP_HG_V),
    .GAIN_LG(GAIN_LG), .DELAY_LG_PS(DELAY_LG_PS), .CUBIC_LG(CUBIC_LG), .CLAMP_LG_V(CLAMP_LG_V),
    .SETTLE_NS(SETTLE_NS)
  ) dut (
    .rf_in(rf_in),
    .gain_hi(gain_hi),
    .rf_out(rf_out)
  );

  string path;
  real stop_ns, step_ps, switch_ns;
  real frequency_1, amplitude_1, frequency_2, amplitude_2;
  integer mode, file, count;
  real now_s;

  initial begin
    // PLUSARGS
    if (!$value$plusargs("out=%s", path)) $fatal(1, "lna_tb: +out=FILE is missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "lna_tb: +stop_ns is missing");
    if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "lna_tb: +step_ps is missing");
    if (!$value$plusargs("gain_hi=%d", mode)) $fatal(1, "lna_tb: +gain_hi is missing");
    if (!$value$plusargs("a1_v=%f", amplitude_1)) $fatal(1, "lna_tb: +a1_v is missing");
    if (!$value$plusargs("a2_v=%f", amplitude_2)) amplitude_2 = 0.0;
    if (amplitude_1 != 0.0 && !$value$plusargs("f1_hz=%f", frequency_1)) $fatal(1, "lna_tb: +f1_hz is missing");
    if (amplitude_2 != 0.0 && !$value$plusargs("f2_hz=%f", frequency_2)) $fatal(1, "lna_tb: +f2_hz is missing");

    // CHECKS
    if (mode != 0 && mode != 1) $fatal(1, "lna_tb: +gain_hi=%0d, must be 0 or 1", mode);
    if (!(step_ps > 0.0 && stop_ns > 0.0)) $fatal(1, "lna_tb: +stop_ns and +step_ps must be positive");
    if ((amplitude_1 != 0.0 && !(frequency_1 > 0.0)) || (amplitude_2 != 0.0 && !(frequency_2 > 0.0)))
      $fatal(1, "lna_tb: tone frequencies must be positive");
    count = $rtoi(1e3 * stop_ns / step_ps + 0.5);
    if ($abs(count * step_ps - 1e3 * stop_ns) > 1e-6 * step_ps)
      $fatal(1, "lna_tb: +stop_ns=%g is no whole number of %g ps steps", stop_ns, step_ps);

    // MODE
    // The initial mode is applied as a nonblocking update at time zero, when every process
    // of the model already waits on gain_hi.
    gain_hi <= mode[0];
    if ($value$plusargs("switch_ns=%f", switch_ns)) begin
      if (!(switch_ns > 0.0 && switch_ns < stop_ns)) $fatal(1, "lna_tb: +switch_ns=%g lies outside the run", switch_ns);
      fork
        #(1e3 * switch_ns) gain_hi = !mode[0];
      join_none
    end

    // DRIVE AND RECORD
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "lna_tb: cannot write %s", path);
    $fdisplay(file, "time rf_in rf_out gain_hi");
    for (int step = 0; step <= count; step++) begin
      #(step * step_ps - $realtime);
      now_s = 1e-12 * $realtime;
      rf_in = amplitude_1 * $cos(2.0 * PI * frequency_1 * now_s) + amplitude_2 * $cos(2.0 * PI * frequency_2 * now_s);
      $fstrobe(file, "%.12e %.12e %.12e %0d", now_s, rf_in, rf_out, gain_hi);
    end

    // The last row is strobed at the end of its time step, so the file closes one step later.
    #(step_ps) $fclose(file);
    $finish;
  end

endmodule
