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

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cal_en = 1'b1;
  logic       comp = 1'bx;
  logic [5:0] code_in = '0;
  logic       range2 = 1'b1;

  logic [5:0] code;
  logic       done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe, bank_on;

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
  logic [15:0] outputs;
  logic [15:0] unknown_mask = '0;
  bit          reset_seen = 0;

  assign outputs = {bank_on, code, done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe};

  always @(negedge rst_n) reset_seen = 1;

  always @(outputs or posedge reset_seen) begin
    if (reset_seen)
      fork
        begin
          #0.01;
          for (int i = 0; i < 16; i++)
            if ($isunknown(outputs[i]) && !unknown_mask[i]) begin
              unknown_mask[i] = 1'b1;
              fail($sformatf("output bit %0d of {bank_on, code, done, en_cal, sel_pos, sel_neg, pre, park, win_s, win_c, strobe} is %b",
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

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      run_edges++;
      if (run_edges == BANK_HOLD) begin
        hold_end_time = $realtime;
        if (range2 === 1'b1)
          hold_falls_expected++;
      end
    end

  always @(negedge rst_n) run_edges = 0;

  function automatic logic bank_expected();
    return !range2 || rst_n !== 1'b1 || run_edges < BANK_HOLD;
  endfunction

  // bank_on against its rule after every change of its inputs and every clock edge
  always @(bank_on or range2 or rst_n or posedge clk)
    if (reset_seen)
      fork
        begin
          #0.01;
          if (bank_on !== bank_expected())
            fail($sformatf("bank_on is %b with range2 %b, rst_n %b, %0d rising edges after release",
                           bank_on, range2, rst_n, run_edges));
        end
      join_none

  // range2 may change at any time, and only bank_on may follow it
  int  range_changes = 0;
  real range_change_time = -1.0;
  int  range_edges[$];

  task automatic change_range();
    logic [14:0] others;
    others = outputs[14:0];
    range2 = !range2;
    range_change_time = $realtime;
    range_changes++;
    #0.001;
    if (outputs[14:0] !== others)
      fail($sformatf("range2 going %b moved another output from %b to %b", range2, others, outputs[14:0]));
    if (bank_on !== bank_expected())
      fail($sformatf("bank_on is %b right after range2 went %b, %0d rising edges after release",
                     bank_on, range2, run_edges));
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
    if (rst_n === 1'b0 || rst_n === 1'b1)
      expect_bit("bank_on", bank_on, bank_expected());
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
        park !== 1'b1 || bank_on !== 1'b1)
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

  initial begin
    string log_name;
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
    if (win_s !== 1'b0 || park !== 1'b1 || bank_on !== 1'b1)
      fail("reset leaves the first window open or the banks released");
    repeat (3) @(negedge clk);
    search(58.0, 1'b1, 58, 1'b0);

    // every fall of bank_on at the end of a hold time was seen
    if (hold_falls != hold_falls_expected || hold_falls == 0)
      fail($sformatf("bank_on fell at %0d of %0d hold ends in the second range", hold_falls, hold_falls_expected));

    $fclose(log_file);
    $display("searches = %0d", searches);
    $display("logged_bits = %0d", logged_bits);
    $display("range_changes = %0d", range_changes);
    $display("bank_hold_falls = %0d", hold_falls);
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
