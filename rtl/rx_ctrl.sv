// Receiver logic top
//
// Every register runs on ck250: the capture takes the lines on its falling
// edge, and the 125 MHz domain (register bus, data word, loops) is ck250 with
// the enable tick, high every other cycle, so the flow times one clock and no
// generated clock. ck125 is forwarded to the host; its rising edge is the edge
// at which the 125 MHz domain updates.
module rx_ctrl #(
  parameter int BOOST_DEFAULT = 4
) (
  input  logic         ck250,
  input  logic         reset_n,

  // from the slice
  input  logic [71:0]  lines,
  input  logic         term_cmp,

  // to the slice
  output logic [4:0]   term_code,
  output logic [2:0]   boost,
  output logic [8:0]   thr_ep,
  output logic [8:0]   thr_en,
  output logic [8:0]   thr_op,
  output logic [8:0]   thr_on,
  output logic [8:0]   thr_x,
  output logic [8:0]   thr_d,
  output logic [6:0]   tap2,
  output logic [6:0]   tap3,
  output logic [6:0]   tap4,
  output logic         mute,

  // host
  output logic         ck125,
  input  logic [5:0]   reg_address,
  input  logic [31:0]  reg_write_data,
  input  logic         reg_write,
  output logic [31:0]  reg_read_data,
  output logic         reg_refused,
  output logic [127:0] data_word,
  output logic         data_valid,
  output logic         status_done,
  output logic         status_failed,
  output logic [15:0]  status_failures
);

  localparam int DATA_LIMIT      = 100;
  localparam int ERROR_LIMIT     = 200;
  localparam int H1_LIMIT        = 100;
  localparam int TAP_LIMIT       = 63;

  // reset: asynchronous assertion, synchronous release
  logic [1:0] reset_sync;
  logic       reset_q_n;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) reset_sync <= '0;
    else          reset_sync <= {reset_sync[0], 1'b1};

  assign reset_q_n = reset_sync[1];

  // 125 MHz enable
  logic tick;

  always_ff @(posedge ck250 or negedge reset_q_n)
    if (!reset_q_n) begin
      tick  <= 1'b0;
      ck125 <= 1'b0;
    end else begin
      tick  <= !tick;
      ck125 <= tick;
    end

  // nets
  logic [127:0]      word;
  logic [15:0]       error_word;
  logic [6:0]        even_ones, odd_ones;
  logic [4:0]        error_ones;
  logic [2:0]        rotation;
  logic [127:0]      pattern;
  logic [7:0]        word_errors;
  logic              locked;
  logic [31:0]       error_count;
  logic              restart, bypass, freeze, checker_only, select31, pattern_out, count_clear;
  logic signed [8:0] trim_ep, trim_en, trim_op, trim_on, trim_x, h1, dlev;
  logic signed [6:0] tap2_code, tap3_code, tap4_code;
  logic [7:0]        discard_words, settle_words;
  logic [10:0]       window_hits;
  logic [11:0]       train_windows;
  logic              termcal_run, termcal_done, termcal_fail, term_write;
  logic [4:0]        term_value;
  logic              offcal_run, offcal_done, calibrating, trim_write;
  logic [4:0]        offcal_fail;
  logic [2:0]        cal_slicer;
  logic signed [8:0] trim_value;
  logic              lms_run, clear, lms_update, window_done, stale, sum_clamped;
  logic [4:0]        clamp_fail;
  logic signed [8:0] h1_value, dlev_value;
  logic signed [6:0] tap2_value, tap3_value, tap4_value;
  logic              aligned, pattern31, done, align_fail;
  logic [2:0]        step;
  logic [3:0]        timed_out;
  logic [22:0]       status;

  rx_capture capture (
    .ck250, .reset_n(reset_q_n), .tick, .lines, .rotation,
    .word, .error_word, .even_ones, .odd_ones, .error_ones
  );

  rx_prbs prbs (
    .ck250, .reset_n(reset_q_n), .tick, .word,
    .generator31(select31), .checker31(pattern31), .count_enable(done), .count_clear,
    .pattern, .word_errors, .locked, .error_count
  );

  rx_termcal termcal (
    .ck250, .reset_n(reset_q_n), .tick, .run(termcal_run), .settle_words, .term_cmp,
    .code(term_value), .code_write(term_write), .done(termcal_done), .fail(termcal_fail)
  );

  rx_offcal #(.DATA_LIMIT(DATA_LIMIT), .ERROR_LIMIT(ERROR_LIMIT)) offcal (
    .ck250, .reset_n(reset_q_n), .tick, .run(offcal_run), .stale,
    .even_ones, .odd_ones, .error_ones,
    .active(calibrating), .slicer(cal_slicer), .trim(trim_value), .trim_write,
    .done(offcal_done), .fail(offcal_fail)
  );

  rx_lms #(
    .DATA_LIMIT(DATA_LIMIT), .ERROR_LIMIT(ERROR_LIMIT), .H1_LIMIT(H1_LIMIT), .TAP_LIMIT(TAP_LIMIT)
  ) lms (
    .ck250, .reset_n(reset_q_n), .tick, .run(lms_run), .clear, .bypass,
    .calibrating, .cal_slicer,
    .trim_ep, .trim_en, .trim_op, .trim_on, .trim_x, .h1, .dlev,
    .tap2_code, .tap3_code, .tap4_code, .front_codes({term_code, boost}), .discard_words, .window_hits,
    .word, .error_word,
    .update(lms_update), .h1_next(h1_value), .dlev_next(dlev_value),
    .tap2_next(tap2_value), .tap3_next(tap3_value), .tap4_next(tap4_value),
    .window_done, .stale, .clamp_fail, .sum_clamped,
    .thr_ep, .thr_en, .thr_op, .thr_on, .thr_x, .thr_d, .tap2, .tap3, .tap4, .mute
  );

  rx_seq seq (
    .ck250, .reset_n(reset_q_n), .tick, .restart, .checker_only, .freeze,
    .termcal_done, .offcal_done, .stale, .word_errors, .window_done, .train_windows,
    .termcal_run, .offcal_run, .lms_run, .clear, .aligned, .rotation, .pattern31,
    .step, .done, .align_fail, .timed_out
  );

  assign status = {pattern31, rotation, locked, timed_out, clamp_fail, align_fail, offcal_fail, termcal_fail,
                   status_failed, done};

  rx_regs #(
    .BOOST_DEFAULT(BOOST_DEFAULT), .DATA_LIMIT(DATA_LIMIT), .ERROR_LIMIT(ERROR_LIMIT),
    .H1_LIMIT(H1_LIMIT), .TAP_LIMIT(TAP_LIMIT)
  ) regs (
    .ck250, .reset_n(reset_q_n), .tick,
    .address(reg_address), .write_data(reg_write_data), .write(reg_write),
    .read_data(reg_read_data), .refused(reg_refused),
    .term_write, .term_value, .trim_write, .trim_index(cal_slicer), .trim_value,
    .lms_update, .h1_value, .dlev_value, .tap2_value, .tap3_value, .tap4_value,
    .status, .step, .sum_clamped, .error_count,
    .thr_ep, .thr_en, .thr_op, .thr_on, .thr_x, .thr_d, .tap2, .tap3, .tap4, .mute,
    .restart, .bypass, .freeze, .checker_only, .select31, .pattern_out, .count_clear,
    .term_code, .boost, .trim_ep, .trim_en, .trim_op, .trim_on, .trim_x, .h1, .dlev,
    .tap2_code, .tap3_code, .tap4_code, .discard_words, .window_hits, .train_windows,
    .settle_words
  );

  // status
  assign status_failures = {timed_out, clamp_fail, align_fail, offcal_fail, termcal_fail};
  assign status_failed   = |status_failures;
  assign status_done     = done;

  // data word
  always_ff @(posedge ck250 or negedge reset_q_n)
    if (!reset_q_n) begin
      data_word  <= '0;
      data_valid <= 1'b0;
    end else if (tick) begin
      data_word  <= pattern_out ? pattern : word;
      data_valid <= pattern_out || aligned;
    end

endmodule
