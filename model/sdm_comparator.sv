// ----------------------------------------------------------------------------
// sdm_comparator.sv  latched comparator with offset, hysteresis and delay
// ----------------------------------------------------------------------------
// The threshold sits comp_hysteresis/2 beyond comp_offset on the side away
// from the last decision, so the last decision is favoured. A decision whose
// regeneration time exceeds comp_budget comes too late for the DAC, which
// then acts on the last decision. decision = 1 is +1.

`timescale 1ns / 1ps

module sdm_comparator (
  input  logic clk,
  input  real  x2,
  output logic decision
);
  import sdm_params::*;

  localparam real MILLIVOLT = 1e-3;

  function automatic logic decide(real level, logic last);
    real threshold  = comp_offset - (last ? 0.5 : -0.5) * comp_hysteresis;
    real difference = level - threshold;
    real regeneration;

    if (difference == 0.0) return last;

    // regeneration from 1 mV: t = t(1 mV) - tau ln(|difference| / 1 mV)
    regeneration = comp_delay_1mv;
    if (comp_tau != 0.0)
      regeneration = comp_delay_1mv - comp_tau * $ln((difference > 0.0 ? difference : -difference) / MILLIVOLT);
    if (regeneration > comp_budget) return last;

    return difference > 0.0;
  endfunction

  initial decision = 1'b0;

  always @(posedge clk) decision <= decide(x2, decision);

endmodule
