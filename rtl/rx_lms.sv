// Sign-sign LMS and the slice codes
//
// The error slicer has one threshold, so we alternate it between trim + dLev + h1,
// counting samples with d[n] = d[n-1] = 1, and trim + dLev - h1, counting
// d[n] = 1, d[n-1] = 0; the two windows' votes move dLev by the sign of their sum
// and h1 by the sign of their difference, and every window moves tap k by the
// sign of the summed sign(e) sign(d[n-k]). A step past a code's range or a DAC's
// is held, and a loop fails when its step is held at the end of two windows in a
// row. After every change of a slice code we discard the words that can still hold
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
  input  logic [7:0]        front_codes,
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

  // controls, registered
  logic       bypassed;
  logic       muted;
  logic [2:0] trimmed;
  logic       adapting;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      bypassed <= 1'b0;
      muted    <= 1'b0;
      trimmed  <= '0;
      adapting <= 1'b0;
    end else if (tick) begin
      bypassed <= bypass;
      muted    <= calibrating;
      trimmed  <= cal_slicer;
      adapting <= run && !bypass && !calibrating;
    end

  // stage A: threshold sums
  logic signed [10:0] h1_used;
  logic signed [10:0] sum_ep, sum_en, sum_op, sum_on, sum_x;
  logic signed [10:0] sum_ep_q, sum_en_q, sum_op_q, sum_on_q, sum_x_q;
  logic [6:0]         tap2_q, tap3_q, tap4_q;
  logic               mute_q;
  logic [7:0]         front_q;
  logic [84:0]        applied;
  logic               changed;
  logic [7:0]         stale_count;

  assign h1_used = (bypassed || muted) ? '0 : 11'(h1);

  always_comb begin
    sum_ep = 11'(trim_ep) + h1_used;
    sum_en = 11'(trim_en) - h1_used;
    sum_op = 11'(trim_op) + h1_used;
    sum_on = 11'(trim_on) - h1_used;
    sum_x  = muted ? 11'(trim_x)
                         : 11'(trim_x) + 11'(dlev) + (mode ? -h1_used : h1_used);

    // the other phase parked at full scale fixes the select on the slicer under trim
    if (muted)
      case (trimmed)
        3'd0:    begin sum_op = -DATA; sum_on = -DATA; end
        3'd1:    begin sum_op =  DATA; sum_on =  DATA; end
        3'd2:    begin sum_ep = -DATA; sum_en = -DATA; end
        3'd3:    begin sum_ep =  DATA; sum_en =  DATA; end
        default: begin sum_op = -DATA; sum_on = -DATA; end
      endcase
  end

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      sum_ep_q <= '0;
      sum_en_q <= '0;
      sum_op_q <= '0;
      sum_on_q <= '0;
      sum_x_q  <= '0;
      tap2_q   <= '0;
      tap3_q   <= '0;
      tap4_q   <= '0;
      mute_q   <= 1'b0;
      front_q  <= '0;
    end else if (tick) begin
      sum_ep_q <= sum_ep;
      sum_en_q <= sum_en;
      sum_op_q <= sum_op;
      sum_on_q <= sum_on;
      sum_x_q  <= sum_x;
      tap2_q   <= (bypassed || muted) ? '0 : tap_code(tap2_code);
      tap3_q   <= (bypassed || muted) ? '0 : tap_code(tap3_code);
      tap4_q   <= (bypassed || muted) ? '0 : tap_code(tap4_code);
      mute_q   <= muted;
      front_q  <= front_codes;
    end

  // stage B: codes to the slice, and the words they make stale
  // A change is found before the clamp, so a step that the clamp absorbs still
  // discards words; that costs time only. Termination and boost changes count too.
  assign changed = {sum_ep_q, sum_en_q, sum_op_q, sum_on_q, sum_x_q, tap2_q, tap3_q, tap4_q, mute_q, front_q}
                != applied;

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
      applied     <= '0;
      sum_clamped <= 1'b0;
      stale_count <= '0;
    end else if (tick) begin
      thr_ep      <= threshold_code(sum_ep_q, DATA);
      thr_en      <= threshold_code(sum_en_q, DATA);
      thr_op      <= threshold_code(sum_op_q, DATA);
      thr_on      <= threshold_code(sum_on_q, DATA);
      thr_x       <= threshold_code(sum_x_q, ERROR);
      thr_d       <= threshold_code(ERROR, ERROR);
      tap2        <= tap2_q;
      tap3        <= tap3_q;
      tap4        <= tap4_q;
      mute        <= mute_q;
      applied     <= {sum_ep_q, sum_en_q, sum_op_q, sum_on_q, sum_x_q, tap2_q, tap3_q, tap4_q, mute_q, front_q};
      sum_clamped <= !mute_q && (outside(sum_ep_q, DATA) || outside(sum_en_q, DATA) || outside(sum_op_q, DATA)
                                 || outside(sum_on_q, DATA) || outside(sum_x_q, ERROR));
      if (changed)               stale_count <= discard_words;
      else if (stale_count != 0) stale_count <= stale_count - 8'd1;
    end

  assign stale = stale_count != 0;

  // stage 1: pattern-filtered sign products of the 16 error samples
  // After a decision the new codes take seven words to reach the pins; quiet
  // keeps those words out until stale takes over.
  localparam logic [3:0] QUIET_WORDS = 4'd8;

  logic [3:0]   last;
  logic [131:0] stream;
  logic [15:0]  hits, level_up, tap2_up, tap3_up, tap4_up;
  logic         sampled;
  logic [3:0]   quiet;
  logic         decide;
  logic         decided;

  assign stream = {word, last};

  logic [15:0] hit_now, level_now, tap2_now, tap3_now, tap4_now;

  always_comb
    for (int j = 0; j < 16; j++) begin
      hit_now[j]   = stream[4 + 8*j] && (mode ? !stream[3 + 8*j] : stream[3 + 8*j]);
      level_now[j] = hit_now[j] && error_word[j];
      tap2_now[j]  = hit_now[j] && (error_word[j] == stream[2 + 8*j]);
      tap3_now[j]  = hit_now[j] && (error_word[j] == stream[1 + 8*j]);
      tap4_now[j]  = hit_now[j] && (error_word[j] == stream[8*j]);
    end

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
      last     <= word[127:124];
      sampled  <= adapting && !stale && quiet == 0 && !decide;
      hits     <= hit_now;
      level_up <= level_now;
      tap2_up  <= tap2_now;
      tap3_up  <= tap3_now;
      tap4_up  <= tap4_now;
    end

  // stage 2: counts of the word
  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [2:0] four [4];
    for (int i = 0; i < 4; i++)
      four[i] = 3'(bits[4*i]) + 3'(bits[4*i + 1]) + 3'(bits[4*i + 2]) + 3'(bits[4*i + 3]);
    return (5'(four[0]) + 5'(four[1])) + (5'(four[2]) + 5'(four[3]));
  endfunction

  logic [4:0] hit_count, level_count, tap2_count, tap3_count, tap4_count;
  logic       counted;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      hit_count   <= '0;
      level_count <= '0;
      tap2_count  <= '0;
      tap3_count  <= '0;
      tap4_count  <= '0;
      counted     <= 1'b0;
    end else if (tick) begin
      hit_count   <= ones16(hits);
      level_count <= ones16(level_up);
      tap2_count  <= ones16(tap2_up);
      tap3_count  <= ones16(tap3_up);
      tap4_count  <= ones16(tap4_up);
      counted     <= sampled && !decide;
    end

  // stage 3: window sums, each vote +1 or -1
  logic signed [12:0] hit_sum, level_sum, tap2_sum, tap3_sum, tap4_sum;

  function automatic logic signed [12:0] votes(input logic [4:0] agree, input logic [4:0] total);
    return 13'sd2 * 13'(agree) - 13'(total);
  endfunction

  function automatic logic signed [1:0] sign_of(input logic signed [12:0] value);
    return (value > 0) ? 2'sd1 : (value < 0) ? -2'sd1 : 2'sd0;
  endfunction

  assign decide = adapting && !decided && hit_sum >= 13'(window_hits);

  // decision: the window's signs, applied on the next word
  logic signed [1:0] level_sign, first_sign, tap2_sign, tap3_sign, tap4_sign;
  logic              pair_end;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      hit_sum    <= '0;
      level_sum  <= '0;
      tap2_sum   <= '0;
      tap3_sum   <= '0;
      tap4_sum   <= '0;
      mode       <= 1'b0;
      quiet      <= '0;
      decided    <= 1'b0;
      pair_end   <= 1'b0;
      level_sign <= '0;
      first_sign <= '0;
      tap2_sign  <= '0;
      tap3_sign  <= '0;
      tap4_sign  <= '0;
    end else if (tick) begin
      decided <= decide;
      if (quiet != 0) quiet <= quiet - 4'd1;
      if (!adapting) begin
        hit_sum   <= '0;
        level_sum <= '0;
        tap2_sum  <= '0;
        tap3_sum  <= '0;
        tap4_sum  <= '0;
        mode      <= 1'b0;
        quiet     <= '0;
      end else if (decide) begin
        hit_sum    <= '0;
        level_sum  <= '0;
        tap2_sum   <= '0;
        tap3_sum   <= '0;
        tap4_sum   <= '0;
        mode       <= !mode;
        quiet      <= QUIET_WORDS;
        pair_end   <= mode;
        level_sign <= sign_of(level_sum);
        tap2_sign  <= sign_of(tap2_sum);
        tap3_sign  <= sign_of(tap3_sum);
        tap4_sign  <= sign_of(tap4_sum);
        if (!mode) first_sign <= sign_of(level_sum);
      end else if (counted) begin
        hit_sum   <= hit_sum + 13'(hit_count);
        level_sum <= level_sum + votes(level_count, hit_count);
        tap2_sum  <= tap2_sum + votes(tap2_count, hit_count);
        tap3_sum  <= tap3_sum + votes(tap3_count, hit_count);
        tap4_sum  <= tap4_sum + votes(tap4_count, hit_count);
      end
    end

  // steps: dLev by the sum of the two windows' signs, h1 by their difference
  logic signed [2:0]  vote_sum, vote_difference;
  logic signed [1:0]  dlev_step, h1_step;
  logic signed [10:0] dlev_trial, h1_trial;
  logic signed [7:0]  tap2_trial, tap3_trial, tap4_trial;
  logic               dlev_moved, h1_moved;
  logic               stepped;
  logic               pair_stepped;
  logic               checked;
  logic               pair_checked;
  logic [4:0]         held, held_q, held_before;

  assign vote_sum        = 3'(first_sign) + 3'(level_sign);
  assign vote_difference = 3'(first_sign) - 3'(level_sign);
  assign dlev_step = !pair_end ? 2'sd0 : (vote_sum > 0) ? 2'sd1 : (vote_sum < 0) ? -2'sd1 : 2'sd0;
  assign h1_step   = !pair_end ? 2'sd0 : (vote_difference > 0) ? 2'sd1
                                       : (vote_difference < 0) ? -2'sd1 : 2'sd0;

  // trial codes, one word after the decision
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      dlev_trial   <= '0;
      h1_trial     <= '0;
      tap2_trial   <= '0;
      tap3_trial   <= '0;
      tap4_trial   <= '0;
      dlev_moved   <= 1'b0;
      h1_moved     <= 1'b0;
      stepped      <= 1'b0;
      pair_stepped <= 1'b0;
    end else if (tick) begin
      dlev_trial   <= 11'(dlev) + 11'(dlev_step);
      h1_trial     <= 11'(h1) + 11'(h1_step);
      tap2_trial   <= 8'(tap2_code) + 8'(tap2_sign);
      tap3_trial   <= 8'(tap3_code) + 8'(tap3_sign);
      tap4_trial   <= 8'(tap4_code) + 8'(tap4_sign);
      dlev_moved   <= dlev_step != 0;
      h1_moved     <= h1_step != 0;
      stepped      <= decided && adapting;
      pair_stepped <= pair_end;
    end

  // a step is held when it leaves its own range or takes a threshold sum past the DAC's
  always_comb begin
    logic signed [10:0] level_x;
    level_x = 11'(trim_x) + dlev_trial;
    held[0] = dlev_moved && (dlev_trial < 0 || outside(level_x + 11'(h1), ERROR)
                             || outside(level_x - 11'(h1), ERROR));
    held[1] = h1_moved && (h1_trial > 11'(H1_LIMIT) || h1_trial < -11'(H1_LIMIT)
                           || outside(11'(trim_ep) + h1_trial, DATA) || outside(11'(trim_en) - h1_trial, DATA)
                           || outside(11'(trim_op) + h1_trial, DATA) || outside(11'(trim_on) - h1_trial, DATA)
                           || outside(11'(trim_x) + 11'(dlev) + h1_trial, ERROR)
                           || outside(11'(trim_x) + 11'(dlev) - h1_trial, ERROR));
    held[2] = tap2_trial > 8'(TAP_LIMIT) || tap2_trial < -8'(TAP_LIMIT);
    held[3] = tap3_trial > 8'(TAP_LIMIT) || tap3_trial < -8'(TAP_LIMIT);
    held[4] = tap4_trial > 8'(TAP_LIMIT) || tap4_trial < -8'(TAP_LIMIT);
  end

  // held flags, one word later again
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      held_q       <= '0;
      checked      <= 1'b0;
      pair_checked <= 1'b0;
    end else if (tick) begin
      held_q       <= held;
      checked      <= stepped;
      pair_checked <= pair_stepped;
    end

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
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
      if (clear) clamp_fail <= '0;
      if (!run) held_before <= '0;
      else if (checked && adapting) begin
        update      <= 1'b1;
        window_done <= 1'b1;
        dlev_next   <= held_q[0] ? dlev      : 9'(dlev_trial);
        h1_next     <= held_q[1] ? h1        : 9'(h1_trial);
        tap2_next   <= held_q[2] ? tap2_code : 7'(tap2_trial);
        tap3_next   <= held_q[3] ? tap3_code : 7'(tap3_trial);
        tap4_next   <= held_q[4] ? tap4_code : 7'(tap4_trial);
        // held at the end of two windows in a row: a whole window at the clamp
        held_before[4:2] <= held_q[4:2];
        clamp_fail[4:2]  <= clamp_fail[4:2] | (held_q[4:2] & held_before[4:2]);
        if (pair_checked) begin
          held_before[1:0] <= held_q[1:0];
          clamp_fail[1:0]  <= clamp_fail[1:0] | (held_q[1:0] & held_before[1:0]);
        end
      end
    end

endmodule
