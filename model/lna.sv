// Timed real-number model of the dual-gain LNA, per mode a delayed, clamped cubic.
`timescale 1ps/1fs

module lna #(
  parameter real GAIN_HG = 6.0,      // V/V at 2 GHz
  parameter real DELAY_HG_PS = 100.0,
  parameter real CUBIC_HG = -20.0,   // V/V^3, negative when compressive
  parameter real CLAMP_HG_V = 0.3,   // V incident
  parameter real GAIN_LG = 2.0,
  parameter real DELAY_LG_PS = 100.0,
  parameter real CUBIC_LG = -2.0,
  parameter real CLAMP_LG_V = 0.5,
  parameter real SETTLE_NS = 3.0     // envelope within 5 % of its final value
) (
  input real rf_in,     // incident wave, V
  input logic gain_hi,
  output real rf_out    // across the 50 ohm load, V
);

  localparam real FREQUENCY_HZ = 2.0e9;  // where gain and delay are defined
  localparam real PI = 3.14159265358979;
  localparam real E = 2.71828182845905;
  localparam real SETTLED = 0.05;  // envelope within this of its final value

  // PARAMETER CHECKS
  initial begin
    if (!(GAIN_HG > 0.0 && GAIN_LG > 0.0)) $fatal(1, "lna: gains must be positive");
    if (!(DELAY_HG_PS >= 0.0 && DELAY_HG_PS < 500.0 && DELAY_LG_PS >= 0.0 && DELAY_LG_PS < 500.0))
      $fatal(1, "lna: delays must lie in [0, 500) ps");
    if (!(CLAMP_HG_V > 0.0 && CLAMP_LG_V > 0.0)) $fatal(1, "lna: clamps must be positive");
    if (!(SETTLE_NS > 0.0)) $fatal(1, "lna: SETTLE_NS must be positive");
    if (CUBIC_HG < 0.0 && CLAMP_HG_V > 1.000001 * $sqrt(GAIN_HG / (-3.0 * CUBIC_HG)))
      $fatal(1, "lna: CLAMP_HG_V lies above the turning point of the high-gain cubic");
    if (CUBIC_LG < 0.0 && CLAMP_LG_V > 1.000001 * $sqrt(GAIN_LG / (-3.0 * CUBIC_LG)))
      $fatal(1, "lna: CLAMP_LG_V lies above the turning point of the low-gain cubic");
  end

  // INPUT LIMIT
  // NaN counts as no input, and an infinite input clamps like any other.
  function automatic real limited(input real value, input real limit);
    if (value != value) return 0.0;
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // DELAYED PATHS
  // Transport delays, so every input event reaches the output DELAY later. The process
  // samples rf_in before it first waits, so a drive applied at time zero is not missed.
  real u_hg, u_lg;

  always begin
    u_hg <= #(DELAY_HG_PS) limited(rf_in, CLAMP_HG_V);
    u_lg <= #(DELAY_LG_PS) limited(rf_in, CLAMP_LG_V);
    @(rf_in);
  end

  // MODE BLEND
  // weight is the share of the high-gain path. It moves exponentially from where it stood at
  // the last change (start, at change_ps) towards target. X and Z on gain_hi select low gain.
  real target = 0.0;
  real start = 0.0;
  real change_ps = 0.0;
  real tau_ps = 1.0;
  event mode_changed;

  function automatic real weight();
    return target + (start - target) * $exp(-($realtime - change_ps) / tau_ps);
  endfunction

  // The time constant is taken per direction so that the small-signal envelope at 2 GHz comes
  // within 5 % of its final value exactly SETTLE_NS after the change, as the tran bench
  // measures it on the transistors. With a weight w of the old mode left, the envelope over
  // its final value is sqrt(1 + 2*p*w + q*w^2), and the last w outside 5 % is the least root
  // of that against 0.95 and 1.05. A step too small to leave 5 % before w falls to 1/e gets
  // SETTLE_NS itself as its time constant.
  function automatic real time_constant_ps(input real to_high);
    real from_gain, to_gain, alignment, p, q, bound, discriminant, root, least;
    from_gain = to_high > 0.5 ? GAIN_LG : GAIN_HG;
    to_gain = to_high > 0.5 ? GAIN_HG : GAIN_LG;
    alignment = $cos(2.0 * PI * FREQUENCY_HZ * (DELAY_HG_PS - DELAY_LG_PS) * 1e-12);
    p = from_gain * alignment / to_gain - 1.0;
    q = (from_gain ** 2 + to_gain ** 2 - 2.0 * from_gain * to_gain * alignment) / to_gain ** 2;
    least = 1.0 / E;
    if (q > 0.0)
      for (int side = -1; side <= 1; side += 2) begin
        bound = 1.0 + side * SETTLED;
        discriminant = p * p - q * (1.0 - bound * bound);
        if (discriminant >= 0.0)
          for (int sign = -1; sign <= 1; sign += 2) begin
            root = (-p + sign * $sqrt(discriminant)) / q;
            if (root > 0.0 && root < least) least = root;
          end
      end
    return 1e3 * SETTLE_NS / $ln(1.0 / least);
  endfunction

  // A change at time zero sets the initial mode and starts no transition.
  real selected;

  always begin
    selected = gain_hi === 1'b1 ? 1.0 : 0.0;
    if (selected != target) begin
      start = $realtime == 0.0 ? selected : weight();
      target = selected;
      change_ps = $realtime;
      tau_ps = time_constant_ps(target);
      -> mode_changed;
    end
    @(gain_hi);
  end

  // OUTPUT
  // rf_out is evaluated at each event of either path and at each mode change, so during a
  // transition it steps with the sampling of the drive.
  real y_hg, y_lg;

  always begin
    y_hg = GAIN_HG * u_hg + CUBIC_HG * u_hg ** 3;
    y_lg = GAIN_LG * u_lg + CUBIC_LG * u_lg ** 3;
    rf_out = weight() * y_hg + (1.0 - weight()) * y_lg;
    @(u_hg, u_lg, mode_changed);
  end

endmodule
