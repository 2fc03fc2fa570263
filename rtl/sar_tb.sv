`timescale 1ns/1ps

module sar_tb;

  localparam real PERIOD    = 250.0;
  localparam real RATIO     = 1.020;
  localparam real STEP_V    = 0.2;
  localparam real LATCH_NS  = 2.0;
  localparam int  DONE_EDGE = 95;
  localparam int  WAKE      = 16;
  localparam int  BANK_HOLD = 48;
  localparam int  BIT_STEPS = 13;
  localparam int  SYNC      = 2;
  localparam int  SLOW      = 2048;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cal_en = 1'b1;
  logic       comp = 1'bx;
  logic [5:0] code_in = '0;
  logic       range2 = 1'b1;

  logic [5:0] code;
  logic       done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe, bank_on, bank_slow;

  sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int searches = 0;
  int releases = 0;
  int logged_bits = 0;
  int log_file;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // reset test: every output known from the first assertion of reset on
  logic [16:0] outputs;
  logic [16:0] unknown_mask = '0;
  bit          reset_seen = 0;

  assign outputs = {bank_slow, bank_on, code, done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe};

  always @(negedge rst_n) reset_seen = 1;

  always @(outputs or posedge reset_seen) begin
    if (reset_seen)
      fork
        begin
          #0.01;
          for (int i = 0; i < 17; i++)
            if ($isunknown(outputs[i]) && !unknown_mask[i]) begin
              unknown_mask[i] = 1'b1;
              fail($sformatf("output bit %0d of {bank_slow, bank_on, code, done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe} is %b",
                             i, outputs[i]));
            end
        end
      join_none
  end

  // rising edges since reset release
  int edges = 0;

  always @(posedge clk)
    if (rst_n === 1'b1 && cal_en === 1'b1)
      edges++;

  always @(negedge rst_n) edges = 0;

  // rising edges since reset release in either mode, for the banks' hold time
  int  run_edges = 0;
  real hold_end_time = -1.0;
  int  hold_falls_expected = 0;
  int  hold_falls = 0;

  // last rising edge from the hold's end on that found range2 high, before and after the current edge
  int  high_edge = -1;
  int  slow_from = -1;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      run_edges++;
      slow_from = high_edge;
      if (run_edges >= BANK_HOLD && range2 === 1'b1)
        high_edge = run_edges;
      if (run_edges == BANK_HOLD) begin
        hold_end_time = $realtime;
        if (range2 === 1'b1)
          hold_falls_expected++;
      end
    end

  always @(negedge rst_n) begin
    run_edges = 0;
    high_edge = -1;
    slow_from = -1;
  end

  function automatic logic bank_expected();
    return !range2 || rst_n !== 1'b1 || run_edges < BANK_HOLD;
  endfunction

  // The slow path is armed on the rising edge after one that finds range2 high with the hold over, and
  // lasts SLOW edges past the synchroniser's two. A pulse of range2 too short for the synchroniser to
  // pass before it ends takes the hard path back: the plates charge over milliseconds, not cycles.
  function automatic logic slow_expected();
    return rst_n === 1'b1 && slow_from >= 0 && run_edges - slow_from < SYNC + SLOW;
  endfunction

  // bank_on and bank_slow against their rules after every change of their inputs and every clock edge
  always @(bank_on or bank_slow or range2 or rst_n or posedge clk)
    if (reset_seen)
      fork
        begin
          #0.01;
          if (bank_on !== bank_expected())
            fail($sformatf("bank_on is %b with range2 %b, rst_n %b, %0d rising edges after release",
                           bank_on, range2, rst_n, run_edges));
          if (bank_slow !== slow_expected())
            fail($sformatf("bank_slow is %b with range2 %b, rst_n %b, %0d rising edges after release, range2 last seen high at edge %0d",
                           bank_slow, range2, rst_n, run_edges, slow_from));
        end
      join_none

  // every close of the banks after the hold by its path, and every end of the slow path
  int slow_closes = 0;
  int hard_closes = 0;
  int slow_ends = 0;
  int slow_end_edge = -1;

  always @(posedge bank_on)
    if (rst_n === 1'b1 && run_edges >= BANK_HOLD) begin
      if (bank_slow === 1'b1)
        slow_closes++;
      else
        hard_closes++;
    end

  always @(negedge bank_slow)
    if (rst_n === 1'b1) begin
      slow_ends++;
      slow_end_edge = run_edges;
    end

  task automatic expect_banks(input string when, input logic on, input logic slow_path);
    if (bank_on !== on || bank_slow !== slow_path)
      fail($sformatf("bank_on %b and bank_slow %b %s, expected %b and %b", bank_on, bank_slow, when, on, slow_path));
  endtask

  // range2 may change at any time, and only bank_on may follow it at once
  int  range_changes = 0;
  real range_change_time = -1.0;
  int  range_edges[$];

  task automatic change_range();
    logic [15:0] others;
    others = {outputs[16], outputs[14:0]};
    range2 = !range2;
    range_change_time = $realtime;
    range_changes++;
    #0.001;
    if ({outputs[16], outputs[14:0]} !== others)
      fail($sformatf("range2 going %b moved another output from %b to %b", range2, others,
                     {outputs[16], outputs[14:0]}));
    if (bank_on !== bank_expected())
      fail($sformatf("bank_on is %b right after range2 went %b, %0d rising edges after release",
                     bank_on, range2, run_edges));
    if (bank_slow !== slow_expected())
      fail($sformatf("bank_slow is %b right after range2 went %b, %0d rising edges after release",
                     bank_slow, range2, run_edges));
  endtask

  task automatic set_range(input logic value);
    if (range2 !== value)
      change_range();
  endtask

  // planned changes, 90 ns after the listed rising edges since release
  always @(posedge clk) begin
    #90;
    if (rst_n === 1'b1 && range_edges.size() > 0 && run_edges == range_edges[0]) begin
      void'(range_edges.pop_front());
      change_range();
    end
  end

  // with range2 high, bank_on falls at the rising edge that ends the hold time, and otherwise only when range2 rises
  always @(negedge bank_on)
    if (reset_seen && bank_on === 1'b0)
      fork
        begin
          real fell;
          bit  on_range, on_hold;
          fell = $realtime;
          #0.001;
          on_range = fell == range_change_time && range2 === 1'b1 && run_edges >= BANK_HOLD;
          on_hold = fell == hold_end_time && run_edges == BANK_HOLD && range2 === 1'b1 && clk === 1'b1;
          if (on_hold)
            hold_falls++;
          else if (!on_range)
            fail($sformatf("bank_on fell %0d rising edges after release, with range2 %b", run_edges, range2));
        end
      join_none

  // master integrator and comparator
  real target = 0.0;
  bit  tie_high = 1'b1;
  real plate = 0.0;
  real opened = 0.0;

  function automatic real gain_ratio(input logic [5:0] trial);
    return RATIO ** trial / (RATIO ** 0.5 * RATIO ** target);
  endfunction

  function automatic real input_sign();
    if (sel_pos && sel_neg) return 0.0;
    if (sel_pos) return 1.0;
    if (sel_neg) return -1.0;
    return 0.0;
  endfunction

  always @(posedge pre) plate = -STEP_V;
  always @(negedge pre) plate = -STEP_V;

  always @(posedge win_s or posedge win_c) opened = $realtime;

  always @(negedge win_s)
    plate += gain_ratio(code) * STEP_V * input_sign() * ($realtime - opened) / PERIOD;

  // the second half-window drives the capacitor crossed
  always @(negedge win_c)
    plate -= gain_ratio(code) * STEP_V * input_sign() * ($realtime - opened) / PERIOD;

  always @(posedge strobe) begin
    logic decision;
    if (plate > 1e-9) decision = 1'b1;
    else if (plate < -1e-9) decision = 1'b0;
    else decision = tie_high;
    comp <= #(LATCH_NS) decision;
  end

  // expected sequence, sampled in the middle of every half period
  logic [5:0] reference_code;
  logic [5:0] trial_code;
  logic       comp_at_register;
  int         done_edge;

  task automatic expect_bit(input string name, input logic seen, input logic wanted);
    if (seen !== wanted)
      fail($sformatf("%s is %b, expected %b (edge %0d, %s phase)", name, seen, wanted, edges, clk ? "high" : "low"));
  endtask

  task automatic check_idle(input logic [5:0] wanted_code);
    expect_bit("done", done, 1'b0);
    expect_bit("en_cal", en_cal, 1'b0);
    expect_bit("pre", pre, 1'b0);
    expect_bit("win_s", win_s, 1'b0);
    expect_bit("win_c", win_c, 1'b0);
    expect_bit("park", park, 1'b1);
    expect_bit("strobe", strobe, 1'b0);
    expect_bit("sel_pos", sel_pos, 1'b0);
    expect_bit("sel_neg", sel_neg, 1'b0);
    if (code !== wanted_code)
      fail($sformatf("code is %b, expected %b while idle", code, wanted_code));
  endtask

  task automatic check_search(input bit high);
    int  n, step, bit_index;
    bit  searching;
    n = edges;
    searching = n > WAKE && n < DONE_EDGE;
    step = (n - WAKE - 1) % BIT_STEPS;
    bit_index = 5 - (n - WAKE - 1) / BIT_STEPS;

    // register and log, once a bit
    if (high && searching && step == 0) begin
      reference_code[bit_index] = 1'b1;
      trial_code = reference_code;
    end
    if (high && searching && step == 12) begin
      reference_code[bit_index] = !comp_at_register;
      $fdisplay(log_file, "%0d %0.2f %0d %0d %0d %0d", releases, target, bit_index, trial_code,
                comp_at_register, code[bit_index]);
      logged_bits++;
    end
    if (!high && searching && step == 11)
      comp_at_register = comp;
    if (high && done === 1'b1 && done_edge < 0)
      done_edge = n;

    expect_bit("pre", pre, searching && (high ? (step == 7 || step == 8) : (step == 6 || step == 7)));
    expect_bit("win_s", win_s, searching && high && step == 9);
    expect_bit("win_c", win_c, searching && !high && step == 10);
    expect_bit("park", park, !(searching && ((high && step == 9) || (!high && step == 10))));
    expect_bit("strobe", strobe, searching && high && step == 11);
    expect_bit("sel_pos", sel_pos, searching && (step == 8 || step == 9));
    expect_bit("sel_neg", sel_neg, searching && (step == 10 || step == 11));
    expect_bit("done", done, n >= DONE_EDGE);
    expect_bit("en_cal", en_cal, n < DONE_EDGE);
    if (code !== reference_code)
      fail($sformatf("code is %b, expected %b (edge %0d)", code, reference_code, n));
  endtask

  always @(posedge clk or negedge clk) begin
    bit high;
    high = clk;
    #(PERIOD / 4);
    if (rst_n === 1'b0)
      check_idle(cal_en ? 6'b100000 : code_in);
    else if (rst_n === 1'b1 && cal_en === 1'b0)
      check_idle(code_in);
    else if (rst_n === 1'b1 && cal_en === 1'b1)
      check_search(high);
    if (rst_n === 1'b0 || rst_n === 1'b1) begin
      expect_bit("bank_on", bank_on, bank_expected());
      expect_bit("bank_slow", bank_slow, slow_expected());
    end
  end

  // window order within a bit, counted from the pulses themselves
  int pre_pulses, first_windows, second_windows, strobes;
  real pre_end, first_end, second_start, second_end, strobe_start;

  always @(negedge pre) begin pre_end = $realtime; pre_pulses++; end
  always @(negedge win_s) begin first_end = $realtime; first_windows++; end
  always @(posedge win_c) second_start = $realtime;
  always @(negedge win_c) begin second_end = $realtime; second_windows++; end

  always @(posedge strobe) begin
    strobe_start = $realtime;
    strobes++;
    if (!(pre_end < first_end && first_end < second_start && second_end <= strobe_start))
      fail("precharge, first window, second window and strobe out of order");
    if (second_start - first_end != PERIOD)
      fail($sformatf("park between the windows lasts %0.3f ns", second_start - first_end));
    if (pre_pulses != 1 || first_windows != 1 || second_windows != 1 || strobes != 1)
      fail($sformatf("%0d precharge, %0d first, %0d second windows and %0d strobes in one bit",
                     pre_pulses, first_windows, second_windows, strobes));
    pre_pulses = 0;
    first_windows = 0;
    second_windows = 0;
    strobes = 0;
  end

  always @(posedge win_s or posedge win_c or posedge strobe)
    if (pre === 1'b1)
      fail("a window or the strobe opens during precharge");

  // one search from reset release to edge 100
  task automatic release_reset();
    @(negedge clk);
    #40;
    reference_code = 6'b100000;
    done_edge = -1;
    pre_pulses = 0;
    first_windows = 0;
    second_windows = 0;
    strobes = 0;
    releases++;
    rst_n = 1'b1;
  endtask

  task automatic assert_reset();
    #17;
    rst_n = 1'b0;
    #1;
    if (code !== (cal_en ? 6'b100000 : code_in) || {done, en_cal, pre, win_s, win_c, strobe, sel_pos, sel_neg} !== '0 ||
        park !== 1'b1 || bank_on !== 1'b1 || bank_slow !== 1'b0)
      fail("outputs not at their reset values right after reset");
  endtask

  task automatic search(input real target_code, input bit tie, input int expected, input logic range_value);
    target = target_code;
    tie_high = tie;
    set_range(range_value);
    release_reset();
    wait (edges == DONE_EDGE + 5);
    @(negedge clk);
    searches++;
    if (code !== 6'(expected))
      fail($sformatf("target %0.2f in range %0d ended at code %0d, expected %0d", target_code, range2 + 1, code, expected));
    if (done_edge != DONE_EDGE)
      fail($sformatf("target %0.2f raised done at edge %0d", target_code, done_edge));
    if (range_edges.size() != 0) begin
      fail($sformatf("%0d planned changes of range2 not made", range_edges.size()));
      range_edges.delete();
    end
    assert_reset();
    repeat (2) @(negedge clk);
  endtask

  // power-up in one range: hard through the reset and the hold, then the range's banks
  task automatic power_up(input logic range_value);
    set_range(range_value);
    @(negedge clk);
    expect_banks("in reset", 1'b1, 1'b0);
    release_reset();
    repeat (BANK_HOLD - 1) begin
      @(negedge clk);
      expect_banks($sformatf("%0d rising edges into the hold", run_edges), 1'b1, 1'b0);
    end
    @(negedge clk);
    expect_banks("half a cycle after the hold", !range_value, 1'b0);
    @(negedge clk);
    expect_banks("a cycle and a half after the hold", !range_value, range_value);
    repeat (20) @(negedge clk);
    expect_banks("after the hold", !range_value, range_value);
    assert_reset();
    repeat (2) @(negedge clk);
  endtask

  // a change of range2 a delay after rising edge n since release, and the banks right after it
  task automatic change_after(input int n, input real delay, input logic on, input logic slow_path);
    if (run_edges > n)
      fail($sformatf("rising edge %0d passed before its planned change of range2", n));
    wait (run_edges == n);
    #(delay);
    change_range();
    expect_banks($sformatf("right after range2 went %b, %0d rising edges after release", range2, run_edges),
                 on, slow_path);
  endtask

  // the slow path's end for range2 falling after rising edge n, ends being the count of ends before it
  task automatic expect_slow_end(input int n, input int ends);
    wait (run_edges == n + SYNC + SLOW - 1);
    @(negedge clk);
    expect_banks("in the slow count's last cycle", 1'b1, 1'b1);
    @(negedge clk);
    expect_banks("after the slow count", 1'b1, 1'b0);
    if (slow_ends != ends + 1 || slow_end_edge != n + SYNC + SLOW)
      fail($sformatf("the slow path ended %0d times, the last at rising edge %0d, for range2 falling after edge %0d",
                     slow_ends - ends, slow_end_edge, n));
  endtask

  initial begin
    string log_name;
    int    ends;
    int    reset_offsets[] = '{1, 2, 3, 4, 740, 2048, 2049, 2050};
    int    hold_fall_edges[] = '{0, 24, 46, 47};
    if (!$value$plusargs("log=%s", log_name))
      log_name = "sar.log";
    log_file = $fopen(log_name, "w");
    if (log_file == 0) begin
      $display("cannot open %s", log_name);
      $finish;
    end
    $fdisplay(log_file, "search target bit trial comp kept");

    // power-up with reset unknown, then asserted
    #20 rst_n = 1'b0;
    repeat (2) @(negedge clk);

    // pin mode, powered up in the second range, range2 changed during and after the hold time
    cal_en = 1'b0;
    range_edges = '{3, 7, 25, 31, 44, 50, 66, 70};
    #40 rst_n = 1'b1;
    for (int i = 0; i < 6; i++) begin
      code_in = 6'(1 << i) ^ 6'b101010;
      repeat (5) @(negedge clk);
    end
    code_in = 6'b111111;
    repeat (45) @(negedge clk);
    if (range_edges.size() != 0)
      fail($sformatf("%0d planned changes of range2 not made in pin mode", range_edges.size()));
    assert_reset();
    cal_en = 1'b1;
    @(negedge clk);

    // every code in both ranges
    for (int k = 0; k < 64; k++) begin
      search(k, 1'b1, k, 1'b0);
      search(k, 1'b1, k, 1'b1);
    end

    // exactly on a threshold, both ways of a tie
    for (int k = 0; k < 63; k++) begin
      search(k + 0.5, 1'b1, k, 1'(k));
      search(k + 0.5, 1'b0, k + 1, !1'(k));
    end

    // near thresholds and past both ends, with range2 changed during the hold time, the windows and after done
    range_edges = '{5, 9, 26, 27, 28, 48, 61, 72, 94, 97, 99};
    search(20.3, 1'b1, 20, 1'b0);
    range_edges = '{3, 12, 30, 31, 50, 51, 95, 96, 98};
    search(20.7, 1'b1, 21, 1'b1);
    search(0.49, 1'b1, 0, 1'b0);
    search(62.51, 1'b1, 63, 1'b1);
    search(-2.0, 1'b1, 0, 1'b1);
    search(66.0, 1'b1, 63, 1'b0);

    // reset at an arbitrary point of bit 4, then a full search
    target = 50.0;
    set_range(1'b1);
    release_reset();
    wait (edges == 40);
    assert_reset();
    repeat (3) @(negedge clk);
    search(13.0, 1'b1, 13, 1'b1);

    // reset during the hold time in the second range, so the hold time starts again
    target = 30.0;
    release_reset();
    wait (run_edges == BANK_HOLD / 2);
    assert_reset();
    repeat (3) @(negedge clk);
    search(30.0, 1'b1, 30, 1'b1);

    // reset while the first window of bit 2 is open
    target = 7.0;
    release_reset();
    wait (edges == WAKE + 1 + 3 * BIT_STEPS + 9);
    #30;
    if (win_s !== 1'b1)
      fail("first window of bit 2 not open when reset is asserted");
    rst_n = 1'b0;
    #1;
    if (win_s !== 1'b0 || park !== 1'b1 || bank_on !== 1'b1 || bank_slow !== 1'b0)
      fail("reset leaves the first window open or the banks released or on the slow path");
    repeat (3) @(negedge clk);
    search(58.0, 1'b1, 58, 1'b0);

    // banks: power-up in each range
    power_up(1'b0);
    power_up(1'b1);

    // a change to the first range after the hold, on the slow path for the whole count, with a search running
    target = 37.0;
    tie_high = 1'b1;
    set_range(1'b1);
    release_reset();
    change_after(60, 90, 1'b1, 1'b1);
    ends = slow_ends;
    expect_slow_end(60, ends);
    if (code !== 6'd37)
      fail($sformatf("target 37 ended at code %0d with the slow path running", code));
    repeat (10) @(negedge clk);
    expect_banks("long after the slow count", 1'b1, 1'b0);
    assert_reset();
    repeat (2) @(negedge clk);

    // a change to the second range during the slow count, and back: the count starts again
    set_range(1'b1);
    release_reset();
    change_after(60, 90, 1'b1, 1'b1);
    change_after(1000, 90, 1'b0, 1'b1);
    change_after(1010, 90, 1'b1, 1'b1);
    ends = slow_ends;
    expect_slow_end(1010, ends);
    assert_reset();
    repeat (2) @(negedge clk);

    // a change to the second range in the slow count's last cycle, back to the first, then a reset
    set_range(1'b1);
    release_reset();
    change_after(60, 90, 1'b1, 1'b1);
    change_after(60 + SYNC + SLOW - 1, 90, 1'b0, 1'b1);
    change_after(60 + SYNC + SLOW + 10, 90, 1'b1, 1'b1);
    wait (run_edges == 60 + SYNC + SLOW + 40);
    assert_reset();
    repeat (2) @(negedge clk);

    // reset at several cycles of the slow count, then a power-up in the first range
    foreach (reset_offsets[i]) begin
      set_range(1'b1);
      release_reset();
      change_after(60, 90, 1'b1, 1'b1);
      wait (run_edges == 60 + reset_offsets[i]);
      assert_reset();
      repeat (2) @(negedge clk);
      power_up(1'b0);
    end

    // range2 falling during the hold, up to its last cycle: hard at the hold's end and after
    foreach (hold_fall_edges[i]) begin
      set_range(1'b1);
      release_reset();
      change_after(hold_fall_edges[i], 90, 1'b1, 1'b0);
      while (run_edges < BANK_HOLD + SYNC + 10) begin
        @(negedge clk);
        expect_banks($sformatf("%0d rising edges after release, range2 low since edge %0d", run_edges,
                               hold_fall_edges[i]), 1'b1, 1'b0);
      end
      assert_reset();
      repeat (2) @(negedge clk);
    end

    // range2 rising in the hold's last cycle: the banks open at the hold's end, the slow path follows
    set_range(1'b0);
    release_reset();
    change_after(BANK_HOLD - 1, 90, 1'b1, 1'b0);
    @(negedge clk);
    expect_banks("in the hold's last cycle", 1'b1, 1'b0);
    @(negedge clk);
    expect_banks("half a cycle after the hold", 1'b0, 1'b0);
    @(negedge clk);
    expect_banks("a cycle and a half after the hold", 1'b0, 1'b1);
    change_after(BANK_HOLD + 5, 90, 1'b1, 1'b1);
    assert_reset();
    repeat (2) @(negedge clk);

    // short pulses of range2 in the first range: between two edges, hard both ways and never armed;
    // over one edge, hard back and armed an edge later
    set_range(1'b0);
    release_reset();
    change_after(60, 90, 1'b0, 1'b0);
    #20;
    change_range();
    expect_banks("after a 20 ns pulse of range2", 1'b1, 1'b0);
    repeat (5) begin
      @(negedge clk);
      expect_banks("after a 20 ns pulse of range2", 1'b1, 1'b0);
    end
    change_after(70, 90, 1'b0, 1'b0);
    change_after(71, 90, 1'b1, 1'b0);
    @(negedge clk);
    expect_banks("after a one-cycle pulse of range2", 1'b1, 1'b0);
    @(negedge clk);
    expect_banks("a cycle after a one-cycle pulse of range2", 1'b1, 1'b1);
    assert_reset();
    repeat (2) @(negedge clk);

    // a pulse over two edges: slow back
    set_range(1'b0);
    release_reset();
    change_after(60, 90, 1'b0, 1'b0);
    change_after(62, 90, 1'b1, 1'b1);
    wait (run_edges == 100);
    assert_reset();
    repeat (2) @(negedge clk);

    // a short low pulse in the second range: slow there, open again at once
    set_range(1'b1);
    release_reset();
    change_after(60, 90, 1'b1, 1'b1);
    #20;
    change_range();
    expect_banks("after a 20 ns low pulse of range2", 1'b0, 1'b1);
    wait (run_edges == 70);
    assert_reset();
    repeat (2) @(negedge clk);

    // pin mode: a change to the first range after the hold, with code_in moving through the slow count
    cal_en = 1'b0;
    @(negedge clk);
    set_range(1'b1);
    release_reset();
    change_after(60, 90, 1'b1, 1'b1);
    ends = slow_ends;
    for (int i = 0; i < 8; i++) begin
      code_in = 6'(7 * i + 5);
      repeat (200) @(negedge clk);
    end
    expect_slow_end(60, ends);
    assert_reset();
    cal_en = 1'b1;
    repeat (2) @(negedge clk);

    // every path was taken
    if (slow_closes == 0 || hard_closes == 0 || slow_ends == 0)
      fail($sformatf("%0d slow closes, %0d hard closes and %0d ends of the slow path", slow_closes, hard_closes,
                     slow_ends));

    // every fall of bank_on at the end of a hold time was seen
    if (hold_falls != hold_falls_expected || hold_falls == 0)
      fail($sformatf("bank_on fell at %0d of %0d hold ends in the second range", hold_falls, hold_falls_expected));

    $fclose(log_file);
    $display("searches = %0d", searches);
    $display("logged_bits = %0d", logged_bits);
    $display("range_changes = %0d", range_changes);
    $display("bank_hold_falls = %0d", hold_falls);
    $display("slow_closes = %0d", slow_closes);
    $display("hard_closes = %0d", hard_closes);
    $display("slow_ends = %0d", slow_ends);
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $display("bench timed out");
    $fatal(1);
  end

endmodule
