// ----------------------------------------------------------------------------
// sdm_integrator.sv  switched-capacitor integrator with finite OTA
// ----------------------------------------------------------------------------
// Equation numbers are those of "gm/Id-based optimal slew rate and GBW of OTAs
// in DT sigma-delta modulators", section II. P1 (clk high) samples the input;
// the falling edge starts P2, which moves x from x0 toward its final value
// and stops at the end of the window. x is the value at the end of the
// window, available from the start of P2. STAGE picks int1's or int2's
// figures. A kick toward a rail stops short of it; what it would have
// moved further went into the OTA's folding nodes, which recover while the
// output slews back: one state, the share of the kicked slew rates.

`timescale 1ns / 1ps

module sdm_integrator #(
  parameter int STAGE = 1
) (
  input  logic clk,
  input  real  in,
  input  real  fb,
  input  real  window,
  output real  x
);
  import sdm_params::*;

  localparam real STEP       = 0.05e-9;
  localparam int  ITERATIONS = 6;
  localparam int  GAIN       = 0;
  localparam int  RISE       = 1;
  localparam int  FALL       = 2;
  localparam int  KICK_RISE  = 3;
  localparam int  KICK_FALL  = 4;

  real sample;
  real recovering;

  // ---- curves against output level ---------------------------------------
  function automatic real point(int curve, int level);
    case (curve)
      GAIN:      return gain_db[STAGE][level];
      RISE:      return sr_rise[STAGE][level];
      FALL:      return sr_fall[STAGE][level];
      KICK_RISE: return sr_kick_rise[STAGE][level];
      default:   return sr_kick_fall[STAGE][level];
    endcase
  endfunction

  // linear between levels, the end values beyond the ends
  function automatic real curve_at(int curve, real level);
    real position = (level - LEVEL_FIRST) / LEVEL_STEP;
    int  lower;
    real weight;
    if (position <= 0.0) return point(curve, 0);
    if (position >= LEVELS - 1) return point(curve, LEVELS - 1);
    lower  = $rtoi(position);
    weight = position - lower;
    return (1.0 - weight) * point(curve, lower) + weight * point(curve, lower + 1);
  endfunction

  // secant gain x/e(x) of the OTA's DC transfer
  function automatic real open_loop_gain(real level);
    return 10.0 ** (curve_at(GAIN, level) / 20.0);
  endfunction

  // summing node's offset from balance, the inverse transfer e(x)
  function automatic real summing_node(real level);
    return level / open_loop_gain(level);
  endfunction

  function automatic real limit(real level);
    if (level > clip[STAGE]) return clip[STAGE];
    if (level < -clip[STAGE]) return -clip[STAGE];
    return level;
  endfunction

  // ---- final value with finite gain --------------------------------------
  // Charge on the summing node, at -e(x), with Ci, Cp and then Cs on it:
  //   xf + (1 + a + r) e(xf) = x0 + (1 + r) e(x0) + a (in - fb)
  // With a linear OTA, e(x) = x/A and from x0 = 0 with r = 0 this is the
  // gain a A/(1 + a + A) of (4). e depends on xf, so the root is found by a
  // few fixed-point steps.
  function automatic real final_value(real start, real step);
    real a     = cs[STAGE] / ci[STAGE];
    real r     = cp[STAGE] / ci[STAGE];
    real held  = start + (1.0 + r) * summing_node(start) + step;
    real value = start + step;
    for (int iteration = 0; iteration < ITERATIONS; iteration++)
      value = held / (1.0 + (1.0 + a + r) / open_loop_gain(value));
    return limit(value);
  endfunction

  // ---- the kick's stop and the folding nodes ------------------------------
  // Up to the knee the output takes the whole kick; beyond it the output
  // nears its rail and approaches knee + width, the rest going into the
  // folding nodes. A width of zero stops the kick at the knee.
  function automatic real stopped(real level);
    real size   = (level > 0.0) ? level : -level;
    real beyond = size - stop_knee[STAGE];
    if (beyond <= 0.0) return level;
    if (stop_width[STAGE] <= 0.0) size = stop_knee[STAGE];
    else size = stop_knee[STAGE] + stop_width[STAGE] * (1.0 - $exp(-beyond / stop_width[STAGE]));
    return (level > 0.0) ? size : -size;
  endfunction

  // share of the kicked slew rates, from the kick cut off at the stop
  function automatic real recovery_share(real cut);
    if (cut <= 0.0) return 0.0;
    if (recovery[STAGE] <= 0.0) return 1.0;
    return 1.0 - $exp(-cut / recovery[STAGE]);
  endfunction

  function automatic real slew_rate(real level, real direction);
    if (direction > 0.0)
      return (1.0 - recovering) * curve_at(RISE, level) + recovering * curve_at(KICK_RISE, level);
    return (1.0 - recovering) * curve_at(FALL, level) + recovering * curve_at(KICK_FALL, level);
  endfunction

  // ---- one time step of the settling waveform ----------------------------
  // Linear while |xf - v|/tau is within the slew rate at v, (1) and (3);
  // slewing at SR(v) otherwise, (2). A step that crosses from slewing into
  // the linear region is split at the crossing, where |xf - v| = SR tau.
  function automatic real advance(real level, real target, real span, real decay);
    real error     = target - level;
    real rate      = slew_rate(level, error);
    real linear    = rate * tau[STAGE];
    real direction = (error > 0.0) ? 1.0 : -1.0;
    real slewing;

    if (direction * error <= linear)
      return target - error * decay;
    slewing = (direction * error - linear) / rate;
    if (slewing >= span)
      return level + direction * rate * span;
    return target - direction * linear * $exp(-(span - slewing) / tau[STAGE]);
  endfunction

  // ---- the integrating phase ---------------------------------------------
  function automatic real integrate(real start, real input_sample, real feedback, real span);
    real a      = cs[STAGE] / ci[STAGE];
    real target = final_value(start, a * (input_sample - feedback));
    real kick;
    real level;
    real settling;
    real rest;
    real decay;
    int  steps;

    // held until the transfer starts
    if (span < delay[STAGE]) return start;

    // redistribution kick the wrong way, Vdrop of (1) and (2), and its stop
    kick       = start - drop[STAGE] * (target - start);
    level      = stopped(kick);
    recovering = recovery_share((kick > 0.0) ? kick - level : level - kick);

    settling = span - delay[STAGE];
    steps    = $rtoi(settling / STEP);
    rest     = settling - steps * STEP;
    decay    = $exp(-STEP / tau[STAGE]);
    for (int index = 0; index < steps && level != target; index++)
      level = advance(level, target, STEP, decay);
    if (rest > 0.0 && level != target)
      level = advance(level, target, rest, $exp(-rest / tau[STAGE]));
    return level;
  endfunction

  always @(posedge clk) sample <= in;
  always @(negedge clk) x <= integrate(x, sample, fb, window);

endmodule
