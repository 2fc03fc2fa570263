`timescale 1ns/1ps

module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       comp,
  input  logic [5:0] code_in,
  input  logic       range2,
  output logic [5:0] code,
  output logic       done,
  output logic       en_cal,
  output logic       sel_pos,
  output logic       sel_neg,
  output logic       pre,
  output logic       park,
  output logic       win_s,
  output logic       win_c,
  output logic       strobe,
  output logic       bank_on,
  output logic       bank_slow
);

  localparam int WAKE_CYCLES = 16;
  localparam int BIT_CYCLES  = 13;
  localparam int LAST_COUNT  = WAKE_CYCLES + 6 * BIT_CYCLES;

  logic [6:0] count;
  logic [5:0] trial;
  logic       finished;

  // position of a count inside the search
  function automatic logic [3:0] step_of(input logic [6:0] n);
    logic [6:0] t;
    t = n - 7'(WAKE_CYCLES + 1);
    return 4'(t % BIT_CYCLES);
  endfunction

  function automatic logic [2:0] bit_of(input logic [6:0] n);
    logic [6:0] t;
    t = n - 7'(WAKE_CYCLES + 1);
    return 3'(5 - t / BIT_CYCLES);
  endfunction

  function automatic logic searching(input logic [6:0] n);
    return n > 7'(WAKE_CYCLES) && n <= 7'(LAST_COUNT);
  endfunction

  logic [6:0] next_count;
  logic [3:0] next_step;
  logic [3:0] step;
  logic       in_search;

  assign next_count = count + 7'd1;
  assign next_step  = step_of(next_count);
  assign step       = step_of(count);
  assign in_search  = searching(count);

  // sequencer and register, rising edge
  logic sel_pos_q, sel_neg_q, en_c_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      trial     <= 6'b100000;
      finished  <= 1'b0;
      sel_pos_q <= 1'b0;
      sel_neg_q <= 1'b0;
      en_c_q    <= 1'b0;
    end else if (cal_en && !finished) begin
      count <= next_count;

      if (searching(next_count)) begin
        if (next_step == 4'd0)
          trial[bit_of(next_count)] <= 1'b1;
        if (next_step == 4'd12 && comp)
          trial[bit_of(next_count)] <= 1'b0;
      end

      sel_pos_q <= searching(next_count) && (next_step == 4'd8 || next_step == 4'd9);
      sel_neg_q <= searching(next_count) && (next_step == 4'd10 || next_step == 4'd11);
      en_c_q    <= searching(next_count) && next_step == 4'd10;
      finished  <= next_count == 7'(LAST_COUNT + 1);
    end
  end

  // enables that change on the falling edge, so that every window edge is a clock edge
  logic pre_q, en_s_q, en_strobe_q;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_q       <= 1'b0;
      en_s_q      <= 1'b0;
      en_strobe_q <= 1'b0;
    end else begin
      pre_q       <= cal_en && !finished && in_search && (step == 4'd6 || step == 4'd7);
      en_s_q      <= cal_en && !finished && in_search && step == 4'd8;
      en_strobe_q <= cal_en && !finished && in_search && step == 4'd10;
    end
  end

  // Bank hold in either mode: the banks stay grounded for 48 cycles after release, 1.5 times the ladder's
  // slowest common-mode settling after power-up, so that their floating plates start from the settled nodes.
  localparam int BANK_HOLD_CYCLES = 48;

  logic [5:0] hold;
  logic       held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hold <= '0;
    else if (hold != 6'(BANK_HOLD_CYCLES))
      hold <= hold + 6'd1;
  end

  assign held = rst_n && hold == 6'(BANK_HOLD_CYCLES);

  // Slow path: in the second range after the hold the driver is told in advance, so that a change to the
  // first range, which raises bank_on at once, closes the switches on the slow path. The slow path ends
  // 2048 cycles (512 us) after range2 falls, when the gate line is near the supply at every corner.
  localparam int SLOW_CYCLES = 2048;

  logic [1:0]  range2_sync;
  logic [11:0] slow;
  logic        bank_slow_q;

  // Only samples taken after the hold pass the second flop: range2 falling in the hold's last cycle
  // would otherwise still look high when the hold ends, although the banks never opened. bank_slow
  // leaves a flop, since a glitch low while the line ramps would fire the driver's hard pull-up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range2_sync <= '0;
      slow        <= '0;
      bank_slow_q <= 1'b0;
    end else begin
      range2_sync <= {range2_sync[0] && held, range2};
      if (range2_sync[1])
        slow <= 12'(SLOW_CYCLES);
      else if (slow != '0)
        slow <= slow - 12'd1;
      bank_slow_q <= (range2_sync[0] && held) || range2_sync[1] || slow > 12'd1;
    end
  end

  // outputs
  assign code    = cal_en ? trial : code_in;
  assign done    = cal_en && finished;
  assign en_cal  = cal_en && rst_n && !finished;
  assign sel_pos = sel_pos_q;
  assign sel_neg = sel_neg_q;
  assign pre     = pre_q;
  assign win_s   = clk && en_s_q;
  assign win_c   = !clk && en_c_q;
  assign park    = !(win_s || win_c);
  assign strobe  = clk && en_strobe_q;
  assign bank_on   = !range2 || !held;
  assign bank_slow = bank_slow_q;

endmodule
