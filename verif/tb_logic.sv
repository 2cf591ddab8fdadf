`timescale 1ps / 1ps

module tb_logic;

  import "DPI-C" function int km_dpi_open(input string params, input int seed);
  import "DPI-C" function void km_dpi_override(input string name, input real value);
  import "DPI-C" function void km_dpi_codes(input real t_ns, input int zc_o, input int zc_m,
                                            input int bp_o, input int bn_o, input int bp_m,
                                            input int bn_m, input int c10, input int c01,
                                            input int ffe, input int cal_sel, input int cal_swap,
                                            input int cmp_trim);
  import "DPI-C" function int km_dpi_compare(input real t_ns);
  import "DPI-C" function int km_dpi_monitor(input int level);
  import "DPI-C" function real km_dpi_rlm();
  import "DPI-C" function void tb_set_status(input int status);
  import "DPI-C" function real tb_params_value(input string path, input string key);

  // REGISTERS
  localparam logic [5:0] CONTROL        = 6'h00;
  localparam logic [5:0] STATUS         = 6'h01;
  localparam logic [5:0] CLAMP_LOW      = 6'h02;
  localparam logic [5:0] CLAMP_HIGH     = 6'h03;
  localparam logic [5:0] SEARCH_TIMEOUT = 6'h04;
  localparam logic [5:0] CAL_WAIT       = 6'h05;
  localparam logic [5:0] CAL_BUDGET     = 6'h06;
  localparam logic [5:0] TRAIN_BUDGET   = 6'h07;
  localparam logic [5:0] TRAIN_TIMEOUT  = 6'h08;
  localparam logic [5:0] FFE            = 6'h09;
  localparam logic [5:0] TRAIN_STEPS    = 6'h0a;
  localparam logic [5:0] ZC_O           = 6'h10;
  localparam logic [5:0] ZC_M           = 6'h11;
  localparam logic [5:0] BP_O           = 6'h12;
  localparam logic [5:0] BN_O           = 6'h13;
  localparam logic [5:0] BP_M           = 6'h14;
  localparam logic [5:0] BN_M           = 6'h15;
  localparam logic [5:0] C10            = 6'h16;
  localparam logic [5:0] C01            = 6'h17;
  localparam logic [5:0] CMP_TRIM       = 6'h18;
  localparam logic [5:0] CAL_PATH       = 6'h19;

  localparam logic [15:0] START_CAL   = 16'h0005;   // PRBS kept on
  localparam logic [15:0] START_TRAIN = 16'h0006;

  // status bits
  localparam int CAL_BUSY = 0, CAL_DONE = 1, CAL_TIMEOUT = 2, ZQ_OPEN = 3, ZQ_SHORT = 4;
  localparam int TRAIN_BUSY = 5, TRAIN_DONE = 6, TRAIN_TIMED_OUT = 7, TRAIN_BUDGET_USED = 8;
  localparam int TRAIN_CLAMP = 9;

  // searches, in flag bit order
  localparam int SEARCHES = 7;
  string search_name [SEARCHES] = '{"trim", "zc_o", "bp_o", "bn_o", "zc_m", "bp_m", "bn_m"};

  localparam int MON_LATENCY = 20;           // ck1g cycles without mon_valid after a change
  localparam int CAL_CYCLES_MAX = 400000;
  localparam int TRAIN_CYCLES_MAX = 200000;

  // DUT
  logic        ck1g = 1'b0;
  logic        ck2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [7:0]  msb, lsb;
  logic [4:0]  zc_o, zc_m, c10, c01, cmp_trim;
  logic [5:0]  bp_o, bn_o, bp_m, bn_m;
  logic [2:0]  ffe, cal_sel;
  logic        cal_swap, cmp_ck;
  logic        cmp_out = 1'b0;
  logic [1:0]  mon_sel;
  logic [15:0] mon_value = '0;
  logic        mon_valid = 1'b0;

  kahlevel_logic dut (.*);

  // CLOCKS
  // ck1g follows ck2g through a divider delay, which a PRBS case moves to just under a
  // ck2g period so that ck1g leads the next ck2g edge instead.
  int divider_delay = 20;

  always #250 ck2g = ~ck2g;

  always @(posedge ck2g) ck1g <= #(divider_delay) ~ck1g;

  // BENCH STATE
  int    failures = 0;
  int    cases = 0;
  string case_name = "";
  bit    model_open = 1'b0;
  bit    monitor_dead = 1'b0;
  int    wait_setting = 16;           // CAL_WAIT at reset, in ck1g cycles
  realtime changed_at = 0;
  int    early_strobes = 0;
  int    strobes = 0;
  bit    tracing = 1'b0;
  int    trace_step = 0;
  bit    model_missing = 1'b0;
  realtime monitor_changed = 0;
  int    cal_cycles = 0;              // ck1g cycles with cal_busy, since the last start
  int    train_cycles = 0;
  logic [15:0] pattern_list [2] = '{16'ha5a5, 16'h5a5a};

  function automatic real now_ns();
    return $realtime / 1000.0;
  endfunction

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  // MODEL LOOP
  function automatic void send_codes();
    if (model_open)
      km_dpi_codes(now_ns(), int'(zc_o), int'(zc_m), int'(bp_o), int'(bn_o), int'(bp_m),
                   int'(bn_m), int'(c10), int'(c01), int'(ffe), int'(cal_sel), int'(cal_swap),
                   int'(cmp_trim));
  endfunction

  always @(zc_o or zc_m or bp_o or bn_o or bp_m or bn_m or cal_sel or cal_swap or cmp_trim) begin
    send_codes();
    changed_at = $realtime;
    mon_valid = 1'b0;
    monitor_changed = $realtime;
  end

  always @(c10 or c01 or ffe or mon_sel) begin
    send_codes();
    mon_valid = 1'b0;
    monitor_changed = $realtime;
  end

  always @(c10 or c01)
    if (tracing && model_open) trace();

  always @(posedge cmp_ck) begin
    strobes++;
    if ($realtime - changed_at < wait_setting * 1000.0) early_strobes++;
    send_codes();
    cmp_out <= model_open ? km_dpi_compare(now_ns()) != 0 : 1'b0;
  end

  // MONITOR
  // One reading a change, taken when the latency has passed. The monitor stays invalid
  // while a replica path is selected, so calibration does not pay for link eyes.
  always @(posedge ck1g)
    if (model_open && !monitor_dead && !mon_valid && cal_sel == 0 &&
        $realtime - monitor_changed >= MON_LATENCY * 1000.0) begin
      mon_value <= 16'(km_dpi_monitor(int'(mon_sel)));
      mon_valid <= 1'b1;
    end

  function automatic void trace();
    int power [4];
    for (int k = 0; k < 4; k++) power[k] = km_dpi_monitor(k);
    $display("train step=%0d c10=%0d c01=%0d low=%0d mid=%0d up=%0d", trace_step, c10, c01,
             power[1] - power[0], power[2] - power[1], power[3] - power[2]);
    trace_step++;
  endfunction

  // REGISTER BUS
  task automatic reg_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge ck1g);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ck1g);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge ck1g);
    reg_addr = address;
    @(negedge ck1g);
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ck1g);
  endtask

  // RESET
  // Released on a ck2g falling edge; phase picks whether the next ck2g edge raises ck1g.
  task automatic reset_dut(input bit phase, input int after = 4);
    rst_n = 1'b0;
    reg_we = 1'b0;
    cycles(4);
    forever begin
      @(negedge ck2g);
      if (ck1g == phase) break;
    end
    rst_n = 1'b1;
    cycles(after);
  endtask

  // CASE FRAME
  task automatic open_model(input string params, input int seed, output bit ok);
    model_open = 1'b0;
    monitor_dead = 1'b0;
    if (params == "" || km_dpi_open(params, seed) != 0) begin
      check(0, $sformatf("model cannot open the parameter file '%s'", params));
      model_missing = 1'b1;
      ok = 1'b0;
      return;
    end
    model_open = 1'b1;
    send_codes();
    ok = 1'b1;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    $display("case %s", name);
    early_strobes = 0;
    strobes = 0;
  endtask

  task automatic end_case();
    check(early_strobes == 0, $sformatf("%0d of %0d comparisons before the settling wait",
                                        early_strobes, strobes));
    model_open = 1'b0;
  endtask

  // CALIBRATION AND TRAINING
  always @(posedge ck1g) begin
    if (dut.cal_busy) cal_cycles++;
    if (dut.train_busy) train_cycles++;
  end

  task automatic calibrate(output logic [15:0] status);
    int count;
    cal_cycles = 0;
    reg_write(CONTROL, START_CAL);
    count = 0;
    do begin
      cycles(64);
      reg_read(STATUS, status);
      count += 66;
    end while (status[CAL_BUSY] && count < CAL_CYCLES_MAX);
    check(!status[CAL_BUSY], "calibration still busy at its cycle limit");
  endtask

  task automatic train(output logic [15:0] status);
    int count;
    train_cycles = 0;
    reg_write(CONTROL, START_TRAIN);
    count = 0;
    do begin
      cycles(64);
      reg_read(STATUS, status);
      count += 66;
    end while (status[TRAIN_BUSY] && count < TRAIN_CYCLES_MAX);
    check(!status[TRAIN_BUSY], "training still busy at its cycle limit");
  endtask

  task automatic read_flags(output logic [15:0] low, output logic [15:0] high,
                            output logic [15:0] budget);
    reg_read(CLAMP_LOW, low);
    reg_read(CLAMP_HIGH, high);
    reg_read(SEARCH_TIMEOUT, budget);
  endtask

  function automatic bit at_reset_codes();
    return zc_o == 16 && zc_m == 16 && bp_o == 32 && bn_o == 32 && bp_m == 32 && bn_m == 32;
  endfunction

  // REFERENCE SEARCH
  // The fine codes that an ideal comparator would pick, settled, at the coarse codes
  // that the logic chose. Run at the end of a case, because it zeroes the model's offset.
  // Model time runs on from one scan to the next.
  real scan_ns = 0.0;

  function automatic int reference_low(input int sel, input int which);
    int  codes [12];
    int  first, decision;
    real t;
    codes = '{int'(zc_o), int'(zc_m), int'(bp_o), int'(bn_o), int'(bp_m), int'(bn_m),
              int'(c10), int'(c01), int'(ffe), sel, 0, 16};
    km_dpi_override("cmp_offset_v", 0.0);
    if (scan_ns < now_ns()) scan_ns = now_ns();
    first = -1;
    for (int code = 0; code < 64; code++) begin
      codes[which] = code;
      scan_ns += 10000.0;
      t = scan_ns;
      km_dpi_codes(t, codes[0], codes[1], codes[2], codes[3], codes[4], codes[5], codes[6],
                   codes[7], codes[8], codes[9], codes[10], codes[11]);
      decision = km_dpi_compare(t + 9000.0);
      if (first < 0) first = decision;
      else if (decision != first) return code - 1;
    end
    return first == 1 ? -1 : 64;      // no crossing in the range
  endfunction

  task automatic check_against_reference(input int tolerance);
    int found [4], reference [4];
    string name [4] = '{"bp_o", "bn_o", "bp_m", "bn_m"};
    found = '{int'(bp_o), int'(bn_o), int'(bp_m), int'(bn_m)};
    reference[0] = reference_low(4, 2);
    reference[1] = reference_low(5, 3);
    reference[2] = reference_low(6, 4);
    reference[3] = reference_low(7, 5);
    for (int k = 0; k < 4; k++) begin
      $display("  %s %0d, ideal comparator %0d", name[k], found[k], reference[k]);
      check(found[k] - reference[k] <= tolerance && reference[k] - found[k] <= tolerance,
            $sformatf("%s %0d, ideal comparator %0d", name[k], found[k], reference[k]));
    end
    model_open = 1'b0;
  endtask

  // CASES
  task automatic case_normal(input string name, input string params, input int seed,
                             input bit symmetric, input real offset_v,
                             input logic [15:0] expect_low = 0);
    logic [15:0] status, low, high, budget, steps;
    bit ok;
    begin_case(name);
    if (offset_v != offset_v) begin
      check(0, "no cmp_trim_step_v in the parameter file");
      return;
    end
    open_model(params, seed, ok);
    if (!ok) return;
    if (symmetric) km_dpi_override("level_symmetric", 1.0);
    if (offset_v != 0.0) begin
      km_dpi_override("cmp_offset_v", offset_v);
      $display("  comparator offset %.1f mV", 1000.0 * offset_v);
    end
    reset_dut(1'b0);

    calibrate(status);
    read_flags(low, high, budget);
    $display("  codes zc_o %0d zc_m %0d bp_o %0d bn_o %0d bp_m %0d bn_m %0d trim %0d",
             zc_o, zc_m, bp_o, bn_o, bp_m, bn_m, cmp_trim);
    check(status[CAL_DONE] && !status[CAL_TIMEOUT], $sformatf("calibration status %h", status));
    check(low == expect_low && high == 0 && budget == 0,
          $sformatf("search flags low %h high %h time-out %h", low, high, budget));
    check(cal_sel == 0 && !cal_swap, "replica path left selected");

    $display("  rlm %.1f %% before training", 100.0 * km_dpi_rlm());
    tracing = 1'b1;
    trace_step = 0;
    trace();
    train(status);
    tracing = 1'b0;
    reg_read(TRAIN_STEPS, steps);
    $display("  trained c10 %0d c01 %0d in %0d steps, rlm %.1f %%", c10, c01, steps,
             100.0 * km_dpi_rlm());
    $display("  busy for %0d ck1g cycles in calibration, %0d in training", cal_cycles, train_cycles);
    check(status[TRAIN_DONE] && !status[TRAIN_TIMED_OUT] && !status[TRAIN_CLAMP],
          $sformatf("training status %h", status));
    check(km_dpi_rlm() >= 0.95, $sformatf("rlm %.1f %% after training", 100.0 * km_dpi_rlm()));
    if (symmetric)
      check((c10 > 16 ? c10 - 16 : 16 - c10) + (c01 > 16 ? c01 - 16 : 16 - c01) >= 3,
            $sformatf("training from a symmetric start ended at c10 %0d c01 %0d", c10, c01));
    check_against_reference(1);
    end_case();
  endtask

  task automatic case_zq(input string name, input string params, input real zq_ohm,
                         input int flag);
    logic [15:0] status, low, high, budget;
    bit ok;
    begin_case(name);
    open_model(params, 0, ok);
    if (!ok) return;
    km_dpi_override("zq_ohm", zq_ohm);
    reset_dut(1'b1);
    calibrate(status);
    read_flags(low, high, budget);
    check(status[CAL_TIMEOUT] && !status[CAL_DONE], $sformatf("calibration status %h", status));
    check(status[flag] && !status[flag == ZQ_OPEN ? ZQ_SHORT : ZQ_OPEN],
          $sformatf("zq flags in status %h", status));
    check(at_reset_codes(), "codes not at their reset values");
    check(cal_sel == 0 && !cal_swap, "replica path left selected");
    end_case();
  endtask

  // The outer pull-up at half strength cannot reach zq: the outer searches clamp high.
  task automatic case_tight(input string params);
    logic [15:0] status, low, high, budget;
    bit ok;
    begin_case("tight_range_ss");
    open_model(params, 0, ok);
    if (!ok) return;
    km_dpi_override("g_scale:outer_pu", 0.5);
    reset_dut(1'b0);
    calibrate(status);
    read_flags(low, high, budget);
    $display("  codes zc_o %0d bp_o %0d, clamp low %h high %h", zc_o, bp_o, low, high);
    check(status[CAL_DONE] && !status[CAL_TIMEOUT], $sformatf("calibration status %h", status));
    check(high[1] && high[2], $sformatf("outer pull-up not clamped high (%h)", high));
    check(zc_o == 31 && bp_o == 63, $sformatf("zc_o %0d bp_o %0d, not the end codes", zc_o, bp_o));
    check(budget == 0, $sformatf("search time-out flags %h", budget));
    end_case();
  endtask

  // A trim search that needs more steps than its budget of one: time-out, reset codes.
  task automatic case_budget(input string params, input real offset_v);
    logic [15:0] status, low, high, budget;
    bit ok;
    begin_case("search_budget");
    if (offset_v != offset_v) begin
      check(0, "no cmp_trim_step_v in the parameter file");
      return;
    end
    open_model(params, 0, ok);
    if (!ok) return;
    km_dpi_override("cmp_offset_v", offset_v);
    reset_dut(1'b0);
    reg_write(CAL_BUDGET, 16'd1);
    calibrate(status);
    read_flags(low, high, budget);
    check(status[CAL_TIMEOUT] && !status[CAL_DONE], $sformatf("calibration status %h", status));
    check(budget[0], $sformatf("trim time-out flag not set (%h)", budget));
    check(at_reset_codes() && cmp_trim == 16, "codes not at their reset values");
    end_case();
  endtask

  // A monitor that never becomes valid: time-out, codes back where training began.
  task automatic case_monitor_dead(input string params);
    logic [15:0] status;
    bit ok;
    begin_case("monitor_dead");
    open_model(params, 0, ok);
    if (!ok) return;
    reset_dut(1'b0);
    reg_write(C10, 16'd18);
    reg_write(C01, 16'd14);
    monitor_dead = 1'b1;
    train(status);
    check(status[TRAIN_TIMED_OUT] && !status[TRAIN_DONE], $sformatf("training status %h", status));
    check(c10 == 18 && c01 == 14, $sformatf("codes c10 %0d c01 %0d after the time-out", c10, c01));
    monitor_dead = 1'b0;
    end_case();
  endtask

  // PRBS7
  bit reference_bits [$];

  function automatic void make_reference(input int count);
    logic [6:0] state = 7'h7f;
    reference_bits.delete();
    for (int n = 0; n < count; n++) begin
      reference_bits.push_back(state[6]);
      state = {state[5:0], state[6] ^ state[5]};
    end
  endfunction

  function automatic logic [15:0] reference_word(input int index);
    logic [7:0] m, l;
    for (int j = 0; j < 8; j++) begin
      m[j] = reference_bits[2 * (8 * index + j)];
      l[j] = reference_bits[2 * (8 * index + j) + 1];
    end
    return {m, l};
  endfunction

  // Words on the ck2g falling edges: zero until the first word, then the reference.
  task automatic check_words(input string label, input int count);
    int index = -1;
    int wrong = 0;
    int waited = 0;
    while (index < 0 && waited < 64) begin
      @(negedge ck2g);
      waited++;
      if ({msb, lsb} == reference_word(0)) index = 0;
      else if ({msb, lsb} != 16'h0000) wrong++;
    end
    check(index == 0, $sformatf("%s: first word not found", label));
    while (index >= 0 && index < count - 1) begin
      index++;
      @(negedge ck2g);
      if ({msb, lsb} != reference_word(index)) wrong++;
    end
    check(wrong == 0, $sformatf("%s: %0d words differ from the reference", label, wrong));
  endtask

  task automatic case_prbs();
    begin_case("prbs7");
    make_reference(2 * 8 * 300);
    for (int arrangement = 0; arrangement < 3; arrangement++) begin
      divider_delay = arrangement == 2 ? 480 : 20;
      cycles(2);
      reset_dut(arrangement[0], 0);
      check_words($sformatf("ck1g delay %0d ps, phase %0d", divider_delay, arrangement[0]), 256);
    end
    divider_delay = 20;
    cycles(2);

    // off gives level 0, on again starts from the seed
    reg_write(CONTROL, 16'h0000);
    cycles(8);
    @(negedge ck2g);
    check({msb, lsb} == 16'h0000, "words not zero with the PRBS off");
    fork
      reg_write(CONTROL, 16'h0004);
      check_words("after enabling again", 64);
    join
    end_case();
  endtask

  // REGISTERS
  task automatic case_registers();
    logic [15:0] value, status;
    logic [5:0]  rw_address [6] = '{CAL_WAIT, CAL_BUDGET, TRAIN_BUDGET, TRAIN_TIMEOUT, FFE, CONTROL};
    logic [15:0] rw_reset [6]   = '{16'd16, 16'd96, 16'd32, 16'd4096, 16'd6, 16'h0004};
    logic [15:0] rw_mask [6]    = '{16'hffff, 16'h00ff, 16'h00ff, 16'hffff, 16'h0007, 16'h0004};
    logic [5:0]  code_address [9] = '{ZC_O, ZC_M, BP_O, BN_O, BP_M, BN_M, C10, C01, CMP_TRIM};
    logic [15:0] code_reset [9]   = '{16, 16, 32, 32, 32, 32, 16, 16, 16};
    logic [15:0] code_mask [9]    = '{31, 31, 63, 63, 63, 63, 31, 31, 31};
    logic [15:0] pattern;
    begin_case("registers");
    reset_dut(1'b0);

    // reset values
    for (int k = 0; k < 6; k++) begin
      reg_read(rw_address[k], value);
      check(value == rw_reset[k], $sformatf("register %h resets to %h, not %h", rw_address[k],
                                            value, rw_reset[k]));
    end
    for (int k = 0; k < 9; k++) begin
      reg_read(code_address[k], value);
      check(value == code_reset[k], $sformatf("code register %h resets to %0d, not %0d",
                                              code_address[k], value, code_reset[k]));
    end
    reg_read(STATUS, status);
    check(status == 0, $sformatf("status %h after reset", status));
    reg_read(CAL_PATH, value);
    check(value == 0, $sformatf("cal path %h after reset", value));
    check(ffe == 6 && cal_sel == 0 && !cal_swap && !cmp_ck && mon_sel == 0,
          "outputs not at their reset values");

    // write and read back, two patterns
    foreach (pattern_list[p]) begin
      pattern = pattern_list[p];
      for (int k = 0; k < 5; k++) begin
        reg_write(rw_address[k], pattern);
        reg_read(rw_address[k], value);
        check(value == (pattern & rw_mask[k]), $sformatf("register %h wrote %h read %h",
                                                        rw_address[k], pattern, value));
      end
      for (int k = 0; k < 9; k++) begin
        reg_write(code_address[k], pattern);
        reg_read(code_address[k], value);
        check(value == (pattern & code_mask[k]), $sformatf("code register %h wrote %h read %h",
                                                           code_address[k], pattern, value));
      end
    end
    check(ffe == 3'(pattern_list[1]), "ffe output does not follow its register");
    check(zc_o == 5'(pattern_list[1]) && bn_m == 6'(pattern_list[1]) &&
          c01 == 5'(pattern_list[1]) && cmp_trim == 5'(pattern_list[1]),
          "code outputs do not follow their registers");

    // read-only registers and start bits
    reg_write(STATUS, 16'hffff);
    reg_write(CLAMP_HIGH, 16'hffff);
    reg_write(TRAIN_STEPS, 16'hffff);
    reg_read(STATUS, status);
    check(status == 0, $sformatf("status %h after a write", status));
    reg_read(CLAMP_HIGH, value);
    check(value == 0, $sformatf("clamp flags %h after a write", value));
    reg_read(TRAIN_STEPS, value);
    check(value == 0, $sformatf("training steps %h after a write", value));
    reg_write(CONTROL, 16'h0004);
    reg_read(CONTROL, value);
    check(value == 16'h0004, $sformatf("control reads %h", value));
    reg_read(6'h3f, value);
    check(value == 0, $sformatf("unmapped address reads %h", value));
    end_case();
  endtask

  // RUN MODE
  task automatic run_mode(input string params, input int seed);
    logic [15:0] status, low, high, budget;
    string names [12] = '{"zc_o", "zc_m", "bp_o", "bn_o", "bp_m", "bn_m", "c10", "c01", "ffe",
                          "cal_sel", "cal_swap", "cmp_trim"};
    int values [12];
    bit ok;
    begin_case("run");
    open_model(params, seed, ok);
    if (!ok) return;
    reset_dut(1'b0);
    calibrate(status);
    tracing = 1'b1;
    trace_step = 0;
    trace();
    train(status);
    tracing = 1'b0;
    read_flags(low, high, budget);
    values = '{int'(zc_o), int'(zc_m), int'(bp_o), int'(bn_o), int'(bp_m), int'(bn_m),
               int'(c10), int'(c01), int'(ffe), int'(cal_sel), int'(cal_swap), int'(cmp_trim)};
    foreach (names[k]) $display("code %s = %0d", names[k], values[k]);
    $display("flag cal_done = %0d", status[CAL_DONE]);
    $display("flag cal_timeout = %0d", status[CAL_TIMEOUT]);
    $display("flag zq_open = %0d", status[ZQ_OPEN]);
    $display("flag zq_short = %0d", status[ZQ_SHORT]);
    foreach (search_name[k]) begin
      $display("flag %s_low = %0d", search_name[k], low[k]);
      $display("flag %s_high = %0d", search_name[k], high[k]);
      $display("flag %s_timeout = %0d", search_name[k], budget[k]);
    end
    $display("flag train_done = %0d", status[TRAIN_DONE]);
    $display("flag train_timeout = %0d", status[TRAIN_TIMED_OUT]);
    $display("flag train_budget = %0d", status[TRAIN_BUDGET_USED]);
    $display("flag train_clamp = %0d", status[TRAIN_CLAMP]);
    $display("rlm_pct = %.2f", 100.0 * km_dpi_rlm());
    end_case();
  endtask

  // CASE LIST
  task automatic run_cases(input string which, input string corner_params [3]);
    real offset_v;
    if (which == "all" || which == "registers") case_registers();
    if (which == "all" || which == "prbs7") case_prbs();
    foreach (corners[k])
      if (which == "all" || which == {"normal_", corners[k]})
        case_normal({"normal_", corners[k]}, corner_params[k], 0, 1'b0, 0.0);
    if (which == "all" || which == "zq_open") case_zq("zq_open", corner_params[0], 1.0e9, ZQ_OPEN);
    if (which == "all" || which == "zq_short") case_zq("zq_short", corner_params[0], 0.01, ZQ_SHORT);
    if (which == "all" || which == "tight_range_ss") case_tight(corner_params[1]);
    // three quarters of the trim range either side
    offset_v = 12.0 * tb_params_value(corner_params[0], "cmp_trim_step_v");
    if (which == "all" || which == "offset_positive")
      case_normal("offset_positive", corner_params[0], 0, 1'b0, offset_v);
    if (which == "all" || which == "offset_negative")
      case_normal("offset_negative", corner_params[0], 0, 1'b0, -offset_v);

    // One and a half trim steps past the range: the trim clamps low, and only the mean of the
    // normal and swapped searches lands the codes.
    if (which == "all" || which == "offset_beyond_trim")
      case_normal("offset_beyond_trim", corner_params[0], 0, 1'b0, offset_v * 17.5 / 12.0, 16'h0001);
    if (which == "all" || which == "symmetric_ff")
      case_normal("symmetric_ff", corner_params[2], 0, 1'b1, 0.0);
    if (which == "all" || which == "search_budget") case_budget(corner_params[0], offset_v);
    if (which == "all" || which == "monitor_dead") case_monitor_dead(corner_params[0]);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
  endtask

  // MAIN
  string corners [3] = '{"tt", "ss", "ff"};

  initial begin
    string which, params, corner_params [3];
    int    seed;

    if (!$value$plusargs("case=%s", which)) which = "all";
    if (!$value$plusargs("params=%s", params)) params = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 0;
    if (!$value$plusargs("params_tt=%s", corner_params[0])) corner_params[0] = "";
    if (!$value$plusargs("params_ss=%s", corner_params[1])) corner_params[1] = "";
    if (!$value$plusargs("params_ff=%s", corner_params[2])) corner_params[2] = "";

    if (which == "run") begin
      run_mode(params, seed);
      tb_set_status(model_missing ? 2 : 0);
    end else begin
      run_cases(which, corner_params);
      tb_set_status(cases == 0 || model_missing ? 2 : 0);
    end
    $finish;
  end

endmodule
