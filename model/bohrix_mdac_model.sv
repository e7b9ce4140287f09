`timescale 1ns/1ps
// Real-number model of the bohrix MDAC and its comparator, stepped on the logic's clock edges.
// A rising CLK edge ends the amplify phase: Ch captures the new residue, or the input after a
// sample cycle, and the OTA starts to hold it. The falling edge ends the hold, and the
// comparator decides on the held value. Gains, offsets, settling and noise are the block decks'
// figures at the corner, and every noise term is a seeded Gaussian.

module bohrix_mdac_model (
  input  logic clk,
  input  logic sample,
  input  logic calshort,
  input  logic forced,
  input  logic fbit,
  input  logic noise_on,
  input  real  vin,
  output logic comp
);

  localparam real BETA_NOMINAL = 1.9;

  // The fits hold only inside the converter's range, and beyond full scale the residue runs
  // away. The OTA outputs are limited to +-1.2 V differential (a hand estimate of their swing),
  // so that a cubic is never evaluated far outside its fit.
  localparam real SWING = 1.2;

  // corner parameters, set by the testbench before the first clock edge
  real sample_gain, sample_offset, hold_gain, hold_offset;
  real amp1_c0, amp1_c1, amp1_c2, amp1_c3;
  real amp0_c0, amp0_c1, amp0_c2, amp0_c3;
  real cmp_offset, ota_offset;
  real hold_tau, hold_slew, hold_time;
  real noise_in, noise_hold, noise_amp, noise_cmp;

  // residue on Ch, held value at the OTA outputs
  real residue = 0.0;
  real held = 0.0;

  int seed_in = 16411, seed_hold = 27103, seed_amp = 38197, seed_cmp = 49157;

  // The first hold starts from the reset outputs at 0 V. They slew until the remaining step
  // is hold_slew * hold_tau and then settle exponentially; hold_time covers both.
  function automatic real first_hold(input real target);
    real size, knee, slewing, left;
    size = (target < 0.0) ? -target : target;
    knee = hold_slew * hold_tau;
    if (size <= knee) begin
      left = size * $exp(-hold_time / hold_tau);
    end else begin
      slewing = (size - knee) / hold_slew;
      if (slewing >= hold_time)
        left = size - hold_slew * hold_time;
      else
        left = knee * $exp(-(hold_time - slewing) / hold_tau);
    end
    return (target < 0.0) ? left - size : size - left;
  endfunction

  // The steps are written out inline, because Icarus spends about a microsecond on each
  // function call and the ramp makes over a million steps. $dist_normal returns an integer,
  // so each draw is taken in millionths of its rms value.

  // sample or amplify, then hold
  always @(posedge clk) begin
    logic reference;
    real  target;

    if (sample) begin
      residue = sample_gain * (calshort ? 0.0 : vin) + sample_offset;
      if (noise_on) residue += noise_in * 1.0e-6 * $dist_normal(seed_in, 0, 1000000);
    end else begin
      reference = forced ? fbit : comp;
      residue = reference ? amp1_c0 + held * (amp1_c1 + held * (amp1_c2 + held * amp1_c3))
                          : amp0_c0 + held * (amp0_c1 + held * (amp0_c2 + held * amp0_c3));
      residue += BETA_NOMINAL * ota_offset;
      if (noise_on) residue += noise_amp * 1.0e-6 * $dist_normal(seed_amp, 0, 1000000);
      if (residue > SWING) residue = SWING;
      if (residue < -SWING) residue = -SWING;
    end

    target = hold_gain * residue + hold_offset + ota_offset;
    if (noise_on) target += noise_hold * 1.0e-6 * $dist_normal(seed_hold, 0, 1000000);
    held = sample ? first_hold(target) : target;
    if (held > SWING) held = SWING;
    if (held < -SWING) held = -SWING;
  end

  // decision at the end of the hold
  always @(negedge clk) begin
    real noise;
    noise = noise_on ? noise_cmp * 1.0e-6 * $dist_normal(seed_cmp, 0, 1000000) : 0.0;
    comp = (held + cmp_offset + noise) > 0.0;
  end

endmodule
