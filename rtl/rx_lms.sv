// Sign-sign LMS and the slice codes
//
// The error slicer has one threshold, so we alternate it between
// trim + dLev + h1, where only samples with d[n] = d[n-1] = 1 count, and
// trim + dLev - h1, where only d[n] = 1, d[n-1] = 0 count. The two windows'
// majority votes move dLev by the sign of their sum and h1 by the sign of their
// difference; every window moves tap k by the sign of the summed
// sign(e) sign(d[n-k]). A step that would take a code or any threshold sum past
// its range is held, and a loop fails when its step is held at the end of two
// windows in a row (held for a whole window with the gradient outward). After
// every change of a slice code we discard the next words, which can still hold
// samples taken before the DAC settled (design review, case S4).
module rx_lms #(
  parameter int DATA_LIMIT      = 100,
  parameter int ERROR_LIMIT     = 200,
  parameter int H1_LIMIT        = 100,
  parameter int TAP_LIMIT       = 63
) (
  input  logic              ck250,
  input  logic              reset_n,
  input  logic              tick,
  input  logic              run,
  input  logic              clear,
  input  logic              bypass,
  input  logic              calibrating,
  input  logic [2:0]        cal_slicer,
  input  logic signed [8:0] trim_ep,
  input  logic signed [8:0] trim_en,
  input  logic signed [8:0] trim_op,
  input  logic signed [8:0] trim_on,
  input  logic signed [8:0] trim_x,
  input  logic signed [8:0] h1,
  input  logic signed [8:0] dlev,
  input  logic signed [6:0] tap2_code,
  input  logic signed [6:0] tap3_code,
  input  logic signed [6:0] tap4_code,
  input  logic [7:0]        discard_words,
  input  logic [10:0]       window_hits,
  input  logic [127:0]      word,
  input  logic [15:0]       error_word,
  output logic              update,
  output logic signed [8:0] h1_next,
  output logic signed [8:0] dlev_next,
  output logic signed [6:0] tap2_next,
  output logic signed [6:0] tap3_next,
  output logic signed [6:0] tap4_next,
  output logic              window_done,
  output logic              stale,
  output logic [4:0]        clamp_fail,
  output logic              sum_clamped,
  output logic [8:0]        thr_ep,
  output logic [8:0]        thr_en,
  output logic [8:0]        thr_op,
  output logic [8:0]        thr_on,
  output logic [8:0]        thr_x,
  output logic [8:0]        thr_d,
  output logic [6:0]        tap2,
  output logic [6:0]        tap3,
  output logic [6:0]        tap4,
  output logic              mute
);

  localparam logic signed [10:0] DATA  = 11'(DATA_LIMIT);
  localparam logic signed [10:0] ERROR = 11'(ERROR_LIMIT);

  // sign and magnitude, clamped to the range
  function automatic logic [8:0] threshold_code(input logic signed [10:0] value,
                                                input logic signed [10:0] limit);
    logic signed [10:0] clamped;
    clamped = (value > limit) ? limit : (value < -limit) ? -limit : value;
    return (clamped < 0) ? {1'b1, 8'(-clamped)} : {1'b0, 8'(clamped)};
  endfunction

  function automatic logic outside(input logic signed [10:0] value, input logic signed [10:0] limit);
    return value > limit || value < -limit;
  endfunction

  function automatic logic [6:0] tap_code(input logic signed [6:0] value);
    return (value < 0) ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  // error threshold mode: 0 samples 1 1, 1 samples 1 0
  logic mode;

  // slice codes
  logic signed [10:0] h1_used;
  logic signed [10:0] sum_ep, sum_en, sum_op, sum_on, sum_x;
  logic [8:0]         next_ep, next_en, next_op, next_on, next_x;
  logic [6:0]         next_tap2, next_tap3, next_tap4;
  logic               next_mute;
  logic               changed;
  logic [7:0]         stale_count;

  assign h1_used = (bypass || calibrating) ? '0 : 11'(h1);

  always_comb begin
    sum_ep = 11'(trim_ep) + h1_used;
    sum_en = 11'(trim_en) - h1_used;
    sum_op = 11'(trim_op) + h1_used;
    sum_on = 11'(trim_on) - h1_used;
    sum_x  = calibrating ? 11'(trim_x)
                         : 11'(trim_x) + 11'(dlev) + (mode ? -h1_used : h1_used);

    // the other phase parked at full scale fixes the select on the slicer under trim
    if (calibrating)
      case (cal_slicer)
        3'd0:    begin sum_op = -DATA; sum_on = -DATA; end
        3'd1:    begin sum_op =  DATA; sum_on =  DATA; end
        3'd2:    begin sum_ep = -DATA; sum_en = -DATA; end
        3'd3:    begin sum_ep =  DATA; sum_en =  DATA; end
        default: begin sum_op = -DATA; sum_on = -DATA; end
      endcase

    next_ep   = threshold_code(sum_ep, DATA);
    next_en   = threshold_code(sum_en, DATA);
    next_op   = threshold_code(sum_op, DATA);
    next_on   = threshold_code(sum_on, DATA);
    next_x    = threshold_code(sum_x, ERROR);
    next_tap2 = (bypass || calibrating) ? '0 : tap_code(tap2_code);
    next_tap3 = (bypass || calibrating) ? '0 : tap_code(tap3_code);
    next_tap4 = (bypass || calibrating) ? '0 : tap_code(tap4_code);
    next_mute = calibrating;
  end

  assign changed = {next_ep, next_en, next_op, next_on, next_x, next_tap2, next_tap3, next_tap4, next_mute}
                != {thr_ep, thr_en, thr_op, thr_on, thr_x, tap2, tap3, tap4, mute};

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      thr_ep      <= '0;
      thr_en      <= '0;
      thr_op      <= '0;
      thr_on      <= '0;
      thr_x       <= '0;
      thr_d       <= threshold_code(ERROR, ERROR);
      tap2        <= '0;
      tap3        <= '0;
      tap4        <= '0;
      mute        <= 1'b0;
      sum_clamped <= 1'b0;
      stale_count <= '0;
    end else if (tick) begin
      thr_ep      <= next_ep;
      thr_en      <= next_en;
      thr_op      <= next_op;
      thr_on      <= next_on;
      thr_x       <= next_x;
      thr_d       <= threshold_code(ERROR, ERROR);
      tap2        <= next_tap2;
      tap3        <= next_tap3;
      tap4        <= next_tap4;
      mute        <= next_mute;
      sum_clamped <= !calibrating && (outside(sum_ep, DATA) || outside(sum_en, DATA) || outside(sum_op, DATA)
                                      || outside(sum_on, DATA) || outside(sum_x, ERROR));
      if (changed)               stale_count <= discard_words;
      else if (stale_count != 0) stale_count <= stale_count - 8'd1;
    end

  assign stale = changed || stale_count != 0;

  // stage 1: pattern-filtered sign products of the 16 error samples
  logic [3:0]   last;
  logic [131:0] stream;
  logic [15:0]  hits, level_up, tap2_up, tap3_up, tap4_up;
  logic         sampled;
  logic         decide;
  logic         adapting;

  assign stream   = {word, last};
  assign adapting = run && !bypass && !calibrating;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      last     <= '0;
      hits     <= '0;
      level_up <= '0;
      tap2_up  <= '0;
      tap3_up  <= '0;
      tap4_up  <= '0;
      sampled  <= 1'b0;
    end else if (tick) begin
      last    <= word[127:124];
      sampled <= adapting && !stale && !decide;
      for (int j = 0; j < 16; j++) begin
        logic now, earlier, hit;
        now     = stream[4 + 8*j];
        earlier = stream[3 + 8*j];
        hit     = now && (mode ? !earlier : earlier);
        hits[j]     <= hit;
        level_up[j] <= hit && error_word[j];
        tap2_up[j]  <= hit && (error_word[j] == stream[2 + 8*j]);
        tap3_up[j]  <= hit && (error_word[j] == stream[1 + 8*j]);
        tap4_up[j]  <= hit && (error_word[j] == stream[8*j]);
      end
    end

  // stage 2: window sums
  function automatic logic signed [12:0] ones16(input logic [15:0] bits);
    logic signed [12:0] sum;
    sum = '0;
    for (int i = 0; i < 16; i++) sum = sum + 13'(bits[i]);
    return sum;
  endfunction

  logic signed [12:0] hit_sum, level_sum, tap2_sum, tap3_sum, tap4_sum;
  logic signed [12:0] word_hits;

  assign word_hits = ones16(hits);
  assign decide    = adapting && hit_sum >= 13'(window_hits);

  // step decisions
  function automatic logic signed [1:0] sign_of(input logic signed [12:0] value);
    return (value > 0) ? 2'sd1 : (value < 0) ? -2'sd1 : 2'sd0;
  endfunction

  logic signed [1:0]  level_sign, vote_ab_sum_sign, vote_ab_difference_sign;
  logic signed [1:0]  first_sign;
  logic signed [2:0]  vote_sum, vote_difference;
  logic signed [1:0]  dlev_step, h1_step;
  logic signed [1:0]  tap2_step, tap3_step, tap4_step;
  logic signed [10:0] dlev_trial, h1_trial;
  logic signed [7:0]  tap2_trial, tap3_trial, tap4_trial;
  logic [4:0]         held, held_before;

  assign level_sign              = sign_of(level_sum);
  assign vote_sum                = 3'(first_sign) + 3'(level_sign);
  assign vote_difference         = 3'(first_sign) - 3'(level_sign);
  assign vote_ab_sum_sign        = (vote_sum > 0) ? 2'sd1 : (vote_sum < 0) ? -2'sd1 : 2'sd0;
  assign vote_ab_difference_sign = (vote_difference > 0) ? 2'sd1 : (vote_difference < 0) ? -2'sd1 : 2'sd0;
  assign dlev_step = mode ? vote_ab_sum_sign : 2'sd0;
  assign h1_step   = mode ? vote_ab_difference_sign : 2'sd0;
  assign tap2_step = sign_of(tap2_sum);
  assign tap3_step = sign_of(tap3_sum);
  assign tap4_step = sign_of(tap4_sum);

  assign dlev_trial = 11'(dlev) + 11'(dlev_step);
  assign h1_trial   = 11'(h1) + 11'(h1_step);
  assign tap2_trial = 8'(tap2_code) + 8'(tap2_step);
  assign tap3_trial = 8'(tap3_code) + 8'(tap3_step);
  assign tap4_trial = 8'(tap4_code) + 8'(tap4_step);

  // a step is held when it leaves its own range or takes a threshold sum past the DAC's
  always_comb begin
    logic signed [10:0] h1_x;
    h1_x = 11'(trim_x) + dlev_trial;
    held[0] = dlev_step != 0 && (dlev_trial < 0 || outside(h1_x + 11'(h1), ERROR)
                                 || outside(h1_x - 11'(h1), ERROR));
    held[1] = h1_step != 0 && (h1_trial > 11'(H1_LIMIT) || h1_trial < -11'(H1_LIMIT)
                               || outside(11'(trim_ep) + h1_trial, DATA) || outside(11'(trim_en) - h1_trial, DATA)
                               || outside(11'(trim_op) + h1_trial, DATA) || outside(11'(trim_on) - h1_trial, DATA)
                               || outside(11'(trim_x) + 11'(dlev) + h1_trial, ERROR)
                               || outside(11'(trim_x) + 11'(dlev) - h1_trial, ERROR));
    held[2] = tap2_trial > 8'(TAP_LIMIT) || tap2_trial < -8'(TAP_LIMIT);
    held[3] = tap3_trial > 8'(TAP_LIMIT) || tap3_trial < -8'(TAP_LIMIT);
    held[4] = tap4_trial > 8'(TAP_LIMIT) || tap4_trial < -8'(TAP_LIMIT);
  end

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      hit_sum     <= '0;
      level_sum   <= '0;
      tap2_sum    <= '0;
      tap3_sum    <= '0;
      tap4_sum    <= '0;
      mode        <= 1'b0;
      first_sign  <= '0;
      update      <= 1'b0;
      window_done <= 1'b0;
      h1_next     <= '0;
      dlev_next   <= '0;
      tap2_next   <= '0;
      tap3_next   <= '0;
      tap4_next   <= '0;
      held_before <= '0;
      clamp_fail  <= '0;
    end else if (tick) begin
      update      <= 1'b0;
      window_done <= 1'b0;
      if (!adapting) begin
        hit_sum   <= '0;
        level_sum <= '0;
        tap2_sum  <= '0;
        tap3_sum  <= '0;
        tap4_sum  <= '0;
        mode      <= 1'b0;
        if (!run) held_before <= '0;
        if (clear) clamp_fail <= '0;
      end else if (decide) begin
        hit_sum     <= '0;
        level_sum   <= '0;
        tap2_sum    <= '0;
        tap3_sum    <= '0;
        tap4_sum    <= '0;
        mode        <= !mode;
        first_sign  <= level_sign;
        update      <= 1'b1;
        window_done <= 1'b1;
        dlev_next   <= held[0] ? dlev      : 9'(dlev_trial);
        h1_next     <= held[1] ? h1        : 9'(h1_trial);
        tap2_next   <= held[2] ? tap2_code : 7'(tap2_trial);
        tap3_next   <= held[3] ? tap3_code : 7'(tap3_trial);
        tap4_next   <= held[4] ? tap4_code : 7'(tap4_trial);
        // dLev and h1 decide once a window pair
        held_before[4:2] <= held[4:2];
        clamp_fail[4:2]  <= clamp_fail[4:2] | (held[4:2] & held_before[4:2]);
        if (mode) begin
          held_before[1:0] <= held[1:0];
          clamp_fail[1:0]  <= clamp_fail[1:0] | (held[1:0] & held_before[1:0]);
        end
      end else if (sampled) begin
        hit_sum   <= hit_sum + word_hits;
        level_sum <= level_sum + 13'sd2 * ones16(level_up) - word_hits;
        tap2_sum  <= tap2_sum + 13'sd2 * ones16(tap2_up) - word_hits;
        tap3_sum  <= tap3_sum + 13'sd2 * ones16(tap3_up) - word_hits;
        tap4_sum  <= tap4_sum + 13'sd2 * ones16(tap4_up) - word_hits;
      end
    end

endmodule
