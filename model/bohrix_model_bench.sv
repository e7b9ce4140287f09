`timescale 1ns/1ps
// Model testbench: the MDAC model around the converter's own logic, with its records.

module bohrix_model_bench;

  localparam real PERIOD     = 1000.0 / 4.25;
  localparam real PI         = 3.14159265358979;
  localparam real FULL_SCALE = 0.6;
  localparam real LSB        = 2.0 * FULL_SCALE / 4096.0;

  // coherent sine near Nyquist, 0.5 dB below full scale
  localparam int  SINE_CONVERSIONS = 4096;
  localparam int  SINE_CYCLES      = 2039;
  localparam real SINE_AMPLITUDE   = 0.5664;
  localparam real SINE_PHASE       = 0.25;

  // ramp from 5 % below full scale to 5 % above, 18 conversions an LSB
  localparam real RAMP_START       = -1.05 * FULL_SCALE;
  localparam real RAMP_STEP        = LSB / 18.0;
  localparam int  RAMP_CONVERSIONS = 4096 * 18 * 21 / 20;

  // DC levels from 1.1 to 1.5 times full scale, each sign in turn, a few conversions a level
  localparam real OVER_FIRST       = 1.1;
  localparam real OVER_STEP        = 0.1;
  localparam int  OVER_LEVELS      = 5;
  localparam int  OVER_REPEATS     = 4;
  localparam int  OVER_CONVERSIONS = 2 * OVER_LEVELS * OVER_REPEATS;

  localparam int CALIBRATION_CYCLES = 2000;

  logic        clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, cal = 1'b0;
  logic        comp, sample, calshort, forced, fbit, done, busy, calfail;
  logic [11:0] dout;
  logic [15:0] raw;
  logic [8:0]  radix;
  logic        noise_on = 1'b1;
  real         vin = 0.0;

  bohrix_logic dut (.*);
  bohrix_mdac_model mdac (.clk, .sample, .calshort, .forced, .fbit, .noise_on, .vin, .comp);

  always #(PERIOD / 2.0) clk = ~clk;

  string folder;
  int    calibration_file, code_file;

  task automatic read_parameter(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model bench: no value for %s", name);
  endtask

  task automatic open_record(input string name, output int file);
    file = $fopen({folder, "/", name}, "w");
    if (file == 0)
      $fatal(1, "model bench: cannot write %s/%s", folder, name);
  endtask

  // calibration codes and each search's column, read from the logic's own registers
  always @(posedge clk) begin
    if (dut.cal_state == dut.SEARCH_HIGH)
      $fdisplay(calibration_file, "codes %b %b", dut.b0, dut.b1);
    if (dut.cal_state == dut.SEARCH_PICK) begin : pick
      logic [8:0] previous;
      logic       last;
      previous = dut.acc;
      last = (dut.search_n == 2'd3);
      #1;
      $fdisplay(calibration_file, "column %0d", (last ? dut.radix : dut.acc) - previous);
    end
  end

  // stimulus of the conversion being sampled, and its code when DONE comes
  typedef enum {SINE, RAMP, OVER} record_kind;
  record_kind kind = SINE;
  logic       recording = 1'b0;
  int         index = 0, written = 0;
  real        over_inputs [OVER_CONVERSIONS];

  function automatic real over_input(input int n);
    real level;
    level = (OVER_FIRST + OVER_STEP * (n / (2 * OVER_REPEATS))) * FULL_SCALE;
    return ((n / OVER_REPEATS) % 2) ? -level : level;
  endfunction

  always @(negedge clk)
    if (recording && sample && !calshort) begin
      case (kind)
        SINE: vin = SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * index / SINE_CONVERSIONS + SINE_PHASE);
        RAMP: vin = RAMP_START + index * RAMP_STEP;
        OVER: begin
          vin = over_input(index);
          over_inputs[index] = vin;
        end
      endcase
      index++;
    end

  always @(posedge clk)
    if (recording && done) begin
      if (kind == OVER)
        $fdisplay(code_file, "%.6f %0d", over_inputs[written], dout);
      else
        $fdisplay(code_file, "%0d", dout);
      written++;
    end

  // START every 17 cycles lands in the last cycle of each conversion, so they run back to back
  task automatic convert_record(input int count);
    int cycles;
    index = 0;
    written = 0;
    cycles = 0;
    recording = 1'b1;
    fork
      repeat (count) begin
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (14) @(negedge clk);
      end
      while (written < count && cycles < 17 * count + 40) begin
        @(posedge clk);
        cycles++;
      end
    join
    recording = 1'b0;
    if (written != count || index != count)
      $fatal(1, "model bench: %0d codes and %0d samples for %0d conversions", written, index, count);
    repeat (4) @(posedge clk);
  endtask

  initial begin
    int cycles;

    if (!$value$plusargs("folder=%s", folder))
      $fatal(1, "model bench: no run folder");
    read_parameter("sample_gain", mdac.sample_gain);
    read_parameter("sample_offset", mdac.sample_offset);
    read_parameter("hold_gain", mdac.hold_gain);
    read_parameter("hold_offset", mdac.hold_offset);
    read_parameter("amp1_c0", mdac.amp1_c0);
    read_parameter("amp1_c1", mdac.amp1_c1);
    read_parameter("amp1_c2", mdac.amp1_c2);
    read_parameter("amp1_c3", mdac.amp1_c3);
    read_parameter("amp0_c0", mdac.amp0_c0);
    read_parameter("amp0_c1", mdac.amp0_c1);
    read_parameter("amp0_c2", mdac.amp0_c2);
    read_parameter("amp0_c3", mdac.amp0_c3);
    read_parameter("cmp_offset", mdac.cmp_offset);
    read_parameter("ota_offset", mdac.ota_offset);
    read_parameter("hold_tau", mdac.hold_tau);
    read_parameter("hold_slew", mdac.hold_slew);
    read_parameter("hold_time", mdac.hold_time);
    read_parameter("noise_in", mdac.noise_in);
    read_parameter("noise_hold", mdac.noise_hold);
    read_parameter("noise_amp", mdac.noise_amp);
    read_parameter("noise_cmp", mdac.noise_cmp);
    open_record("model_calibration.txt", calibration_file);

    // reset with an edge while powered down, then wake; calibration starts by itself
    #10 rst_n = 1'b0;
    #(2.0 * PERIOD) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 pd = 1'b0;

    cycles = 0;
    while (busy && !calfail && cycles < CALIBRATION_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    if (busy && !calfail)
      $fatal(1, "model bench: no calibration result after %0d cycles", cycles);
    $fdisplay(calibration_file, "radix %0d", radix);
    $fdisplay(calibration_file, "calfail %0d", calfail);
    $fclose(calibration_file);

    // A failed power-on calibration leaves BUSY high, and the logic refuses every START. The
    // flag is set here so that the records run with RADIX's reset column and show the failure.
    if (calfail) begin
      dut.radix_loaded = 1'b1;
      #1;
    end

    open_record("model_sine.txt", code_file);
    $fdisplay(code_file, "sine conversions %0d cycles %0d amplitude %.6f", SINE_CONVERSIONS,
              SINE_CYCLES, SINE_AMPLITUDE);
    noise_on = 1'b1;
    kind = SINE;
    convert_record(SINE_CONVERSIONS);
    $fclose(code_file);

    open_record("model_ramp.txt", code_file);
    $fdisplay(code_file, "ramp conversions %0d start %.9f step %.9e", RAMP_CONVERSIONS,
              RAMP_START, RAMP_STEP);
    noise_on = 1'b0;
    kind = RAMP;
    convert_record(RAMP_CONVERSIONS);
    $fclose(code_file);

    // with noise, as a user would meet an overload
    open_record("model_overrange.txt", code_file);
    $fdisplay(code_file, "overrange conversions %0d full_scale %.6f", OVER_CONVERSIONS, FULL_SCALE);
    noise_on = 1'b1;
    kind = OVER;
    convert_record(OVER_CONVERSIONS);
    $fclose(code_file);

    $finish;
  end

endmodule
