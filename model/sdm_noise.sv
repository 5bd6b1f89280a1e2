// ----------------------------------------------------------------------------
// sdm_noise.sv  seeded input-referred noise of the first integrator
// ----------------------------------------------------------------------------
// One sample a cycle, drawn at the falling edge and added to int1's next
// input sample. +seed=N picks the sequence (xorshift64 seeded through
// splitmix64, Gaussians by Box-Muller), so both simulators draw the same
// numbers; +noise=0 turns every source off.

`timescale 1ns / 1ps

module sdm_noise (
  input  logic clk,
  output real  noise
);
  import sdm_params::*;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.141592653589793;
  localparam real UNIT      = 1.0 / 9007199254740992.0;

  // 1/f as first-order processes with corners 1 Hz to 1 MHz, two a decade
  localparam int  PROCESSES    = 13;
  localparam real CORNER_FIRST = 1.0;
  localparam real CORNER_RATIO = 3.1622776601683795;

  longint unsigned state;
  logic            started = 1'b0;
  logic            enabled;
  real             sampled_rms;
  real             thermal_rms;
  real             flicker       [0:PROCESSES-1];
  real             flicker_kept  [0:PROCESSES-1];
  real             flicker_drive [0:PROCESSES-1];

  // ---- generator ---------------------------------------------------------
  function automatic longint unsigned splitmix(longint unsigned seed);
    longint unsigned mixed = seed + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // in (0, 1], never 0, so that the logarithm stays finite
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 1.0) * UNIT;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // ---- sources -----------------------------------------------------------
  task automatic start();
    real corner   = CORNER_FIRST;
    real variance = ota_flicker_v2 * $ln(CORNER_RATIO);

    state = splitmix(longint'(plusarg_int("seed", 1)));
    if (state == 0) state = 1;
    enabled = plusarg_int("noise", 1) != 0;

    // kT/C of Cs1, both sides and both phases: 4kT/Cs
    sampled_rms = $sqrt(4.0 * BOLTZMANN * temp_k / cs[1]);

    // White input density over the closed loop's noise bandwidth 1/(4 tau).
    // The summing node carries the OTA's noise vn when P2 ends, so Cs leaves
    // with Cs vn of charge: Ci keeps a vn, which is vn at the input. The
    // (1 + a + r) vn that the output shows during P2 is not stored.
    thermal_rms = $sqrt(ota_thermal_v2hz / (4.0 * tau[1]));

    // Each process of variance K ln(ratio) adds 2 K ln(ratio)/(pi fc) / (1 + (f/fc)^2)
    // to the one-sided density; summed over corners spaced by ratio, that is K/f.
    for (int index = 0; index < PROCESSES; index++) begin
      flicker_kept[index]  = $exp(-2.0 * PI * corner / fs);
      flicker_drive[index] = $sqrt(variance * (1.0 - flicker_kept[index] ** 2));
      flicker[index]       = $sqrt(variance) * gaussian();
      corner               = corner * CORNER_RATIO;
    end
    started = 1'b1;
  endtask

  // Every source draws every cycle, so that turning one off leaves the others' numbers alone.
  function automatic real draw();
    real total = sampled_rms * gaussian() + thermal_rms * gaussian();
    for (int index = 0; index < PROCESSES; index++) begin
      flicker[index] = flicker_kept[index] * flicker[index] + flicker_drive[index] * gaussian();
      total          = total + flicker[index];
    end
    return total;
  endfunction

  initial noise = 0.0;

  always @(negedge clk) begin
    if (!started) start();
    noise <= enabled ? draw() : 0.0;
  end

endmodule
