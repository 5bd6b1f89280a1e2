// ----------------------------------------------------------------------------
// sdm_reference.sv  REFP and REFN behind their source resistance
// ----------------------------------------------------------------------------
// Each pin is an ideal level behind ref_ohm with ref_decoupling on the pin.
// In P2 the bottom plates of Cs1 and Cs2, still at the voltages sampled in P1
// (vcm +/- in/2), are switched onto the pin that the bit picks: the charge is
// shared at once, then the pin recovers through the source for half a period,
// and for the other half with the plates gone. ref_ohm = 0 is an ideal pin.

`timescale 1ns / 1ps

module sdm_reference (
  input  logic clk,
  input  logic decision,
  input  real  first,
  input  real  second,
  output real  fb
);
  import sdm_params::*;

  real  first_sample;
  real  second_sample;
  real  refp_ideal;
  real  refn_ideal;
  real  refp;
  real  refn;
  real  refp_before;
  real  refn_before;
  real  refp_connected;
  real  refn_connected;
  logic charged    = 1'b0;

  function automatic real half_period();
    return 0.5 / fs;
  endfunction

  // charge sharing with both bottom plates, then recovery through the source
  function automatic real connect(real volts, real ideal, real first_plate, real second_plate);
    real total;
    real shared;
    if (ref_ohm == 0.0) return ideal;
    total  = ref_decoupling + (cs[1] + cs[2]);
    shared = (ref_decoupling * volts + (cs[1] * first_plate + cs[2] * second_plate)) / total;
    return ideal + (shared - ideal) * $exp(-half_period() / (ref_ohm * total));
  endfunction

  function automatic real rest(real volts, real ideal);
    if (ref_ohm == 0.0) return ideal;
    return ideal + (volts - ideal) * $exp(-half_period() / (ref_ohm * ref_decoupling));
  endfunction

  // P1: bottom plates sample
  always @(posedge clk) begin
    first_sample  <= first;
    second_sample <= second;
    refp_ideal    <= vcm + vref / 2.0;
    refn_ideal    <= vcm - vref / 2.0;
  end

  // P2: the positive plates go to REFP for a 1, to REFN for a 0; the pins
  // stand at their ideal levels until the first cycle has loaded them
  always @* begin
    refp_before = charged ? refp : refp_ideal;
    refn_before = charged ? refn : refn_ideal;
    if (decision) begin
      refp_connected = connect(refp_before, refp_ideal, vcm + first_sample / 2.0, vcm + second_sample / 2.0);
      refn_connected = connect(refn_before, refn_ideal, vcm - first_sample / 2.0, vcm - second_sample / 2.0);
      fb             = refp_connected - refn_connected;
    end else begin
      refp_connected = connect(refp_before, refp_ideal, vcm - first_sample / 2.0, vcm - second_sample / 2.0);
      refn_connected = connect(refn_before, refn_ideal, vcm + first_sample / 2.0, vcm + second_sample / 2.0);
      fb             = -(refp_connected - refn_connected);
    end
  end

  // the rest of the cycle; fb is read at this edge before the pins move
  always @(negedge clk) begin
    refp    <= rest(refp_connected, refp_ideal);
    refn    <= rest(refn_connected, refn_ideal);
    charged <= 1'b1;
  end

endmodule
