`timescale 1ns/1ps
// Known-answer bench of the MDAC model's equations, driven edge by edge. Prints its failures.

module tb_bohrix_mdac_model;

  logic clk = 1'b0, sample = 1'b0, calshort = 1'b0, forced = 1'b0, fbit = 1'b0;
  logic noise_on = 1'b0;
  logic comp;
  real  vin = 0.0;

  bohrix_mdac_model mdac (.*);

  int failures = 0;

  task automatic check(input real value, input real expected, input real tolerance,
                       input string what);
    if (!(value >= expected - tolerance && value <= expected + tolerance)) begin
      failures++;
      $display("FAIL %s: %.9f, expected %.9f", what, value, expected);
    end
  endtask

  task automatic rise;
    #5 clk = 1'b1;
    #5;
  endtask

  task automatic fall;
    #5 clk = 1'b0;
    #5;
  endtask

  // one sample cycle ending on a rising edge, with the first hold after it
  task automatic sample_input(input real value, input logic shorted);
    fall();
    vin = value;
    calshort = shorted;
    sample = 1'b1;
    rise();
    sample = 1'b0;
    calshort = 1'b0;
  endtask

  task automatic ideal;
    mdac.sample_gain = 1.0;
    mdac.sample_offset = 0.0;
    mdac.hold_gain = 1.0;
    mdac.hold_offset = 0.0;
    mdac.amp1_c0 = -0.54;
    mdac.amp1_c1 = 1.9;
    mdac.amp1_c2 = 0.0;
    mdac.amp1_c3 = 0.0;
    mdac.amp0_c0 = 0.54;
    mdac.amp0_c1 = 1.9;
    mdac.amp0_c2 = 0.0;
    mdac.amp0_c3 = 0.0;
    mdac.cmp_offset = 0.0;
    mdac.ota_offset = 0.0;
    mdac.hold_tau = 1e-9;
    mdac.hold_slew = 1e9;
    mdac.hold_time = 100e-9;
    mdac.noise_in = 0.0;
    mdac.noise_hold = 0.0;
    mdac.noise_amp = 0.0;
    mdac.noise_cmp = 0.0;
  endtask

  real sum, squares, draw, first, second;
  int  count;

  initial begin
    ideal();
    fall();

    // sample and first hold with fast settling
    mdac.sample_gain = 0.99;
    mdac.sample_offset = 1e-3;
    mdac.hold_gain = 0.998;
    mdac.hold_offset = -2e-3;
    sample_input(0.3, 1'b0);
    check(mdac.residue, 0.298, 1e-12, "sampled input");
    check(mdac.held, 0.998 * 0.298 - 2e-3, 1e-9, "first hold, settled");
    sample_input(0.3, 1'b1);
    check(mdac.residue, 1e-3, 1e-12, "shorted input");

    // first hold from 0 V: linear, slewing then linear, slew-limited, both signs
    ideal();
    mdac.hold_tau = 10e-9;
    mdac.hold_slew = 2e7;
    mdac.hold_time = 10e-9;
    sample_input(0.1, 1'b0);
    check(mdac.held, 0.1 * (1.0 - $exp(-1.0)), 1e-9, "first hold inside the linear range");
    mdac.hold_time = 35e-9;
    sample_input(0.5, 1'b0);
    check(mdac.held, 0.5 - 0.2 * $exp(-2.0), 1e-9, "first hold after 15 ns of slewing");
    sample_input(-0.5, 1'b0);
    check(mdac.held, -0.5 + 0.2 * $exp(-2.0), 1e-9, "first hold after slewing, negative");
    mdac.hold_time = 10e-9;
    sample_input(0.5, 1'b0);
    check(mdac.held, 0.2, 1e-9, "first hold slewing throughout");

    // amplify with both references, then a later hold without the settling terms
    ideal();
    mdac.amp1_c0 = -0.5;
    mdac.amp1_c1 = 1.8;
    mdac.amp1_c2 = 0.1;
    mdac.amp1_c3 = -0.2;
    mdac.amp0_c0 = 0.6;
    mdac.amp0_c1 = 1.7;
    mdac.amp0_c2 = -0.3;
    mdac.amp0_c3 = 0.4;
    mdac.hold_gain = 0.99;
    mdac.hold_offset = 1e-3;
    mdac.hold_tau = 10e-9;
    mdac.hold_slew = 1e6;
    mdac.hold_time = 10e-9;
    sample_input(0.4, 1'b0);
    mdac.held = 0.4;
    forced = 1'b1;
    fbit = 1'b1;
    fall();
    rise();
    check(mdac.residue, -0.5 + 1.8 * 0.4 + 0.1 * 0.16 - 0.2 * 0.064, 1e-12, "forced bit 1");
    check(mdac.held, 0.99 * mdac.residue + 1e-3, 1e-12, "later hold");
    mdac.held = -0.3;
    fbit = 1'b0;
    fall();
    rise();
    check(mdac.residue, 0.6 - 1.7 * 0.3 - 0.3 * 0.09 - 0.4 * 0.027, 1e-12, "forced bit 0");

    // the comparator's decision selects the reference when FORCE is low
    forced = 1'b0;
    ideal();
    mdac.held = 0.2;
    fall();
    check(comp, 1.0, 0.0, "decision on a positive hold");
    rise();
    check(mdac.residue, 1.9 * 0.2 - 0.54, 1e-12, "decided bit 1");
    mdac.held = -0.2;
    fall();
    rise();
    check(mdac.residue, -1.9 * 0.2 + 0.54, 1e-12, "decided bit 0");

    // comparator threshold: b = (Vh + cmp_offset > 0)
    mdac.cmp_offset = -6e-3;
    mdac.held = 5e-3;
    fall();
    check(comp, 0.0, 0.0, "5 mV against -6 mV of comparator offset");
    mdac.cmp_offset = -4e-3;
    rise();
    mdac.held = 5e-3;
    fall();
    check(comp, 1.0, 0.0, "5 mV against -4 mV of comparator offset");
    rise();

    // OTA offset in both phases: Vh = V + Vos, V' = A(Vh) + 1.9 Vos
    ideal();
    mdac.ota_offset = 2e-3;
    sample_input(0.1, 1'b0);
    check(mdac.held, 0.102, 1e-12, "OTA offset in the first hold");
    forced = 1'b1;
    fbit = 1'b1;
    fall();
    rise();
    check(mdac.residue, 1.9 * 0.102 - 0.54 + 1.9 * 2e-3, 1e-12, "OTA offset in the amplify phase");
    check(mdac.held, mdac.residue + 2e-3, 1e-12, "OTA offset in a later hold");
    forced = 1'b0;

    // output swing limit beyond full scale
    ideal();
    mdac.held = 1.0;
    fall();
    rise();
    check(mdac.residue, 1.2, 1e-12, "residue limited");

    // noise: rms of 2,000 draws, and none with noise off
    ideal();
    mdac.noise_in = 1e-3;
    noise_on = 1'b1;
    sum = 0.0;
    squares = 0.0;
    for (count = 0; count < 2000; count++) begin
      sample_input(0.0, 1'b1);
      sum += mdac.residue;
      squares += mdac.residue * mdac.residue;
    end
    check(sum / 2000.0, 0.0, 1e-4, "input noise mean");
    check($sqrt(squares / 2000.0), 1e-3, 0.05e-3, "input noise rms");
    noise_on = 1'b0;
    sample_input(0.0, 1'b1);
    check(mdac.residue, 0.0, 0.0, "no input noise with noise off");

    ideal();
    mdac.noise_amp = 1e-3;
    mdac.noise_hold = 1e-3;
    noise_on = 1'b1;
    mdac.held = 0.1;
    forced = 1'b1;
    fbit = 1'b1;
    fall();
    rise();
    first = mdac.held;
    mdac.held = 0.1;
    fall();
    rise();
    second = mdac.held;
    if (first == second) begin
      failures++;
      $display("FAIL amplify and hold noise: two steps from one held value gave %.9f", first);
    end
    check(first, 1.9 * 0.1 - 0.54, 6e-3, "amplify and hold noise near the noiseless step");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
