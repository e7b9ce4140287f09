`timescale 1ns/1ps
// Self-checking testbench of bohrix_logic around the real-number MDAC model, set to an ideal MDAC.

module tb_bohrix_logic;

  localparam real PERIOD  = 1000.0 / 4.25;
  localparam real VREF    = 0.6;
  localparam int  COLUMNS = 128;
  localparam int  BITS    = 16;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, cal = 1'b0;
  logic comp, sample, calshort, forced, fbit, done, busy, calfail;
  logic [11:0] dout;
  logic [15:0] raw;
  logic [8:0]  radix;
  real  vin = 0.0;

  bohrix_logic dut (.*);
  bohrix_mdac_model mdac (.clk, .sample, .calshort, .forced, .fbit, .noise_on(1'b0), .vin, .comp);

  always #(PERIOD / 2.0) clk = ~clk;

  // counters
  int failures = 0, unknowns = 0, dones = 0;
  int section_failures = 0, back_to_back_failures = 0, abort_failures = 0;
  int reference_failures = 0, radix_references = 0, code_references = 0;
  always @(posedge clk) if (done) dones++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      section_failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  task automatic check_reference(input bit ok, input string what);
    if (!ok) begin
      failures++;
      reference_failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // ideal MDAC of radix b (a comparator offset far beyond full scale sticks the comparator at 1)
  task automatic set_mdac(input real b, input real comparator_offset);
    mdac.sample_gain   = 1.0;
    mdac.sample_offset = 0.0;
    mdac.hold_gain     = 1.0;
    mdac.hold_offset   = 0.0;
    mdac.amp1_c0       = -(b - 1.0) * VREF;
    mdac.amp1_c1       = b;
    mdac.amp1_c2       = 0.0;
    mdac.amp1_c3       = 0.0;
    mdac.amp0_c0       = (b - 1.0) * VREF;
    mdac.amp0_c1       = b;
    mdac.amp0_c2       = 0.0;
    mdac.amp0_c3       = 0.0;
    mdac.cmp_offset    = comparator_offset;
    mdac.ota_offset    = 0.0;
    mdac.noise_in      = 0.0;
    mdac.noise_hold    = 0.0;
    mdac.noise_amp     = 0.0;
    mdac.noise_cmp     = 0.0;
    // A 1 ps time constant with a 1 V knee leaves exp(-110000) of the step, which is exactly 0
    // in double precision, so the first hold is ideal too.
    mdac.hold_tau      = 1.0e-12;
    mdac.hold_slew     = 1.0e12;
    mdac.hold_time     = 110.0e-9;
  endtask

  function automatic real column_radix(input real k);
    return 1.84 * (1.0005 ** k);
  endfunction

  function automatic int column(input real b);
    return $rtoi($ln(b / 1.84) / $ln(1.0005) + 0.5);
  endfunction

  // radix table, read as data through a second instance and held against its definition
  int weight [COLUMNS][1:BITS];
  logic [6:0]   table_column = '0;
  logic [255:0] table_words;

  bohrix_table table_copy (.col(table_column), .words(table_words));

  task automatic read_table;
    real b;
    int  expected;
    for (int k = 0; k < COLUMNS; k++) begin
      table_column = 7'(k);
      #0.01;
      b = column_radix(k);
      for (int l = 1; l <= BITS; l++) begin
        weight[k][l] = table_words[16 * (l - 1) +: 16];
        expected = $rtoi((b - 1.0) / (b ** l) * 65536.0 + 0.5);
        check_reference(weight[k][l] == expected,
                        $sformatf("table word w(%0d, %0d) = %0d, defined as %0d", l, k,
                                  weight[k][l], expected));
      end
    end
  endtask

  // reference search and encoder
  function automatic int difference(input logic [15:0] code0, input logic [15:0] code1,
                                    input int k);
    int e;
    e = 0;
    for (int l = 1; l <= BITS; l++)
      e += (int'(code0[BITS - l]) - int'(code1[BITS - l])) * weight[k][l];
    return e;
  endfunction

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // bisection of the sign change of e(k) over the table, or -1 when e(0) and e(127) share a sign
  function automatic int reference_search(input logic [15:0] code0, input logic [15:0] code1);
    int lo, hi, middle, e_lo, e_hi, e_middle;
    lo = 0;
    hi = COLUMNS - 1;
    e_lo = difference(code0, code1, lo);
    e_hi = difference(code0, code1, hi);
    if ((e_lo < 0) == (e_hi < 0))
      return -1;
    while (hi - lo > 1) begin
      middle = (lo + hi) / 2;
      e_middle = difference(code0, code1, middle);
      if ((e_middle < 0) == (e_lo < 0)) begin
        lo = middle;
        e_lo = e_middle;
      end else begin
        hi = middle;
        e_hi = e_middle;
      end
    end
    return (magnitude(e_lo) <= magnitude(e_hi)) ? lo : hi;
  endfunction

  function automatic int reference_code(input logic [15:0] code, input logic [8:0] word);
    int k, sum, rounded;
    k = (word + 2) / 4;
    if (k > COLUMNS - 1) k = COLUMNS - 1;
    sum = 0;
    for (int l = 1; l <= BITS; l++)
      if (code[BITS - l]) sum += weight[k][l];
    rounded = (sum + 8) / 16;
    return (rounded > 4095) ? 4095 : rounded;
  endfunction

  // Raw bits are taken as the MDAC used them at each rising edge after a sample, so the
  // references see the comparator stream and not the logic's registers. PD or reset drops the
  // conversion in progress and the calibration's searches so far, as the logic does.
  logic [15:0] taken, code0, code_normal;
  int          taken_count = -1;
  logic        taken_cal, code0_valid = 1'b0, normal_valid = 1'b0;
  int          picks[$];
  logic        result_due = 1'b0, result_fail = 1'b0, busy_before = 1'b0;
  logic [8:0]  result_radix, radix_kept = 9'd256;

  task automatic code_taken;
    int pick, total;
    if (!taken_cal) begin
      code_normal = taken;
      normal_valid = 1'b1;
    end else if (!taken[BITS - 1]) begin
      check_reference(!code0_valid, "calibration code with the first bit 0 follows another one");
      code0 = taken;
      code0_valid = 1'b1;
    end else begin
      check_reference(code0_valid, "calibration code with the first bit 1 comes first");
      pick = reference_search(code0, taken);
      code0_valid = 1'b0;
      if (pick < 0) begin
        result_due = 1'b1;
        result_fail = 1'b1;
      end else begin
        picks.push_back(pick);
        if (picks.size() == 4) begin
          total = 0;
          foreach (picks[i]) total += picks[i];
          result_due = 1'b1;
          result_fail = 1'b0;
          result_radix = 9'(total);
        end
      end
    end
  endtask

  task automatic calibration_checked;
    if (result_fail) begin
      check_reference(calfail, "CALFAIL for codes that no column weighs alike");
      check_reference(radix == radix_kept,
                      $sformatf("RADIX %0d after a failed search, %0d before", radix, radix_kept));
    end else begin
      check_reference(!calfail, "CALFAIL after four searches that found a column");
      check_reference(radix == result_radix,
                      $sformatf("RADIX %0d, reference columns %0d %0d %0d %0d", radix,
                                picks[0], picks[1], picks[2], picks[3]));
    end
    radix_references++;
    radix_kept = radix;
    result_due = 1'b0;
    picks.delete();
  endtask

  always @(posedge clk) begin
    if (!rst_n || pd) begin
      taken_count = -1;
      code0_valid = 1'b0;
      result_due = 1'b0;
      picks.delete();
      if (!rst_n) radix_kept = 9'd256;
    end else if (sample) begin
      taken_count = 0;
      taken_cal = calshort;
    end else if (taken_count >= 0) begin
      taken = {taken[BITS - 2:0], forced ? fbit : comp};
      taken_count++;
      if (taken_count == BITS) begin
        taken_count = -1;
        code_taken();
      end
    end
  end

  // Results are read just after the clock edge that loads them, before the stimulus (which
  // waits 1 ns after each edge) reads them too.
  always @(posedge clk) begin
    #0.5;

    // a calibration ends when BUSY falls, or when the next one samples without BUSY falling
    if (sample && calshort && result_due) begin
      calibration_checked();
    end else if (busy_before && !busy) begin
      if (result_due)
        calibration_checked();
      else
        check_reference(picks.size() == 0 && !code0_valid,
                        $sformatf("calibration ended after %0d searches", picks.size()));
    end
    busy_before = busy;

    if (done) begin
      check_reference(normal_valid, "DONE without a conversion");
      check_reference(raw == code_normal,
                      $sformatf("RAW %h for the comparator's code %h", raw, code_normal));
      check_reference(dout == reference_code(code_normal, radix),
                      $sformatf("DOUT %0d for RAW %h at RADIX %0d, reference %0d", dout, raw,
                                radix, reference_code(code_normal, radix)));
      normal_valid = 1'b0;
      code_references++;
    end
  end

  // stimulus
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  function automatic int expected_code(input real vd);
    real x;
    x = (vd / VREF + 1.0) / 2.0 * 4096.0;
    if (x > 4095.0) x = 4095.0;
    if (x < 0.0) x = 0.0;
    return $rtoi(x + 0.5);
  endfunction

  task automatic wait_idle(input int limit);
    int n;
    n = 0;
    while (busy && n < limit) begin
      cycles(1);
      n++;
    end
    check(!busy, "BUSY falls");
  endtask

  // waits for the reference results of calibrations and counts the cycles with BUSY low before
  task automatic wait_results(input int count, input int limit, output int busy_low);
    int n;
    n = 0;
    busy_low = 0;
    while (radix_references < count && n < limit) begin
      cycles(1);
      n++;
      if (!busy && radix_references < count) busy_low++;
    end
  endtask

  // START pulse whose rising edge falls mid-cycle, as from an asynchronous host
  task automatic pulse_start;
    #(PERIOD / 4.0) start = 1'b1;
    #(PERIOD * 2.0) start = 1'b0;
  endtask

  task automatic convert(input real vd, output int result);
    int done_count, references, n;
    done_count = dones;
    references = code_references;
    n = 0;
    vin = vd;
    pulse_start();
    while (dones == done_count && n < 40) begin
      cycles(1);
      n++;
    end
    check(dones == done_count + 1, "DONE after START");
    check(code_references == references + 1, "DOUT held against the reference");
    result = dout;
  endtask

  task automatic calibrate(input int limit);
    cal = 1'b1;
    cycles(3);
    cal = 1'b0;
    cycles(4);
    check(busy, "CAL starts a calibration");
    wait_idle(limit);
  endtask

  real levels[9] = '{-0.62, -0.55, -0.3, -0.21, 0.02, 0.17, 0.33, 0.55, 0.62};

  // recovery within one column, then conversions against the ideal line
  task automatic radix_case(input real b);
    int k, references, code;
    k = column(b);
    set_mdac(b, 0.0);
    references = radix_references;
    calibrate(400);
    check(radix_references == references + 1, "calibration held against the reference");
    check(!calfail, $sformatf("calibration at radix %f", b));
    check(int'(radix) >= 4 * k - 4 && int'(radix) <= 4 * k + 4,
          $sformatf("RADIX %0d for radix %f, column %0d", radix, b, k));
    foreach (levels[i]) begin
      convert(levels[i], code);
      check(code >= expected_code(levels[i]) - 2 && code <= expected_code(levels[i]) + 2,
            $sformatf("code %0d for %f V at radix %f", code, levels[i], b));
    end
  endtask

  task automatic radix_beyond(input real b);
    logic [8:0] radix_before;
    int references;
    radix_before = radix;
    set_mdac(b, 0.0);
    references = radix_references;
    calibrate(400);
    check(radix_references == references + 1, "calibration held against the reference");
    check(calfail, $sformatf("CALFAIL at radix %f outside the table", b));
    check(radix == radix_before, $sformatf("RADIX kept at radix %f outside the table", b));
  endtask

  int code, t_done[$];
  real between[6] = '{1.86, 1.87, 1.88, 1.90, 1.93, 1.95};
  int  columns[8] = '{0, 1, 13, 37, 64, 90, 126, 127};

  initial begin
    set_mdac(1.90, 0.0);
    read_table();

    // reset with an edge, PD already low: the level-started calibration must run
    pd = 1'b0;
    #10 rst_n = 1'b0;
    #(PERIOD * 2) rst_n = 1'b1;
    #1;
    if ($isunknown(sample) || $isunknown(calshort) || $isunknown(forced) || $isunknown(fbit) ||
        $isunknown(done) || $isunknown(busy) || $isunknown(calfail) || $isunknown(dout) ||
        $isunknown(raw) || $isunknown(radix)) begin
      unknowns++;
      $display("unknown after reset: %b %b %b %b %b %b %b %h %h %h", sample, calshort, forced, fbit,
               done, busy, calfail, dout, raw, radix);
    end
    check(radix == 9'd256, "RADIX resets to column 64");
    check(busy, "BUSY high until calibrated");
    wait_idle(400);
    check(radix_references == 1, "power-on calibration held against the reference");
    check(radix >= 252 && radix <= 260, $sformatf("power-on RADIX %0d", radix));

    // known radices: both ends of the table, columns between, radices between columns
    foreach (columns[i]) radix_case(column_radix(columns[i]));
    foreach (between[i]) radix_case(between[i]);

    // one and three columns beyond each end: no root, RADIX kept
    radix_beyond(column_radix(-1.0));
    radix_beyond(column_radix(-3.0));
    radix_beyond(column_radix(128.0));
    radix_beyond(column_radix(130.0));
    radix_case(1.90);

    // START every 17 cycles gives a DONE every 17 cycles
    begin : back_to_back
      int first, references;
      section_failures = 0;
      first = dones;
      references = code_references;
      vin = 0.33;
      fork
        repeat (5) begin
          pulse_start();
          #(PERIOD * 17.0 - PERIOD * 2.25);
        end
        repeat (5 * 17 + 6) begin
          @(posedge clk);
          if (done) t_done.push_back($time);
        end
      join
      check(dones - first == 5, $sformatf("%0d DONEs for 5 back-to-back STARTs", dones - first));
      for (int i = 1; i < t_done.size(); i++)
        check(t_done[i] - t_done[i - 1] < 17.5 * PERIOD, "DONEs 17 cycles apart");
      back_to_back_failures = section_failures;
      check(code_references == references + 5, "back-to-back DOUTs held against the reference");
    end
    wait_idle(40);

    // PD in mid-conversion aborts: no DONE, BUSY falls, DOUT and RAW kept
    begin : pd_abort
      logic [11:0] dout_before;
      logic [15:0] raw_before;
      int done_count;
      section_failures = 0;
      dout_before = dout;
      raw_before = raw;
      done_count = dones;
      vin = -0.21;
      pulse_start();
      cycles(6);
      pd = 1'b1;
      cycles(5);
      check(!busy, "BUSY falls on PD");
      cycles(4);
      pd = 1'b0;
      cycles(30);
      check(dones == done_count, "no DONE for an aborted conversion");
      check(dout == dout_before && raw == raw_before, "DOUT and RAW kept");
      convert(0.33, code);
      check(code >= expected_code(0.33) - 2 && code <= expected_code(0.33) + 2,
            "conversion after an abort");
      abort_failures = section_failures;
    end

    // CAL while PD is high waits for the wake
    begin
      int references;
      pd = 1'b1;
      cycles(4);
      set_mdac(1.87, 0.0);
      cal = 1'b1;
      cycles(3);
      cal = 1'b0;
      cycles(20);
      check(!busy && radix >= 252 && radix <= 260, "no calibration during PD");
      references = radix_references;
      pd = 1'b0;
      cycles(12);
      check(busy, "calibration after the wake");
      wait_idle(400);
      check(radix_references == references + 1, "calibration after the wake held against the reference");
      check(radix >= 4 * column(1.87) - 4 && radix <= 4 * column(1.87) + 4, "CAL served after PD");
    end

    // PD in mid-search keeps RADIX and calibrates at the next wake
    begin : pd_search
      logic [8:0] radix_before;
      int references;
      radix_before = radix;
      references = radix_references;
      set_mdac(1.93, 0.0);
      cal = 1'b1;
      cycles(3);
      cal = 1'b0;
      cycles(60);
      pd = 1'b1;
      cycles(5);
      check(radix == radix_before && !busy, "PD aborts the calibration, RADIX kept");
      pd = 1'b0;
      cycles(12);
      check(busy, "aborted calibration resumes at the wake");
      wait_idle(400);
      check(radix_references == references + 1, "one calibration result after the abort");
      check(radix >= 4 * column(1.93) - 4 && radix <= 4 * column(1.93) + 4, "RADIX after resumed calibration");
    end

    // two CALs back to back never add to the old value
    begin
      int references, busy_low;
      references = radix_references;
      set_mdac(1.88, 0.0);
      cal = 1'b1;
      cycles(3);
      cal = 1'b0;
      cycles(20);
      cal = 1'b1;
      cycles(3);
      cal = 1'b0;
      wait_results(references + 2, 800, busy_low);
      wait_idle(40);
      check(radix_references == references + 2, "both calibrations held against the reference");
      check(busy_low == 0, $sformatf("BUSY low for %0d cycles between two calibrations", busy_low));
      check(radix >= 4 * column(1.88) - 4 && radix <= 4 * column(1.88) + 4,
            $sformatf("RADIX %0d after two CALs", radix));
    end

    // no root: CALFAIL, RADIX kept
    begin : no_root
      logic [8:0] radix_before;
      int references;
      radix_before = radix;
      references = radix_references;
      set_mdac(1.90, 10.0);
      cal = 1'b1;
      cycles(3);
      cal = 1'b0;
      cycles(200);
      check(calfail, "CALFAIL without a root");
      check(radix == radix_before, "RADIX kept without a root");
      check(radix_references == references + 1, "stuck comparator held against the reference");
      set_mdac(1.90, 0.0);
    end

    $display("radix_references = %0d", radix_references);
    $display("code_references = %0d", code_references);
    $display("reference_failures = %0d", reference_failures);
    $display("back_to_back_failures = %0d", back_to_back_failures);
    $display("abort_failures = %0d", abort_failures);
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
