// Power-up sequencer
//
// After reset (or a restart) we run termination calibration, the offset
// calibration of the five slicers, line alignment and LMS training, then
// freeze the codes. Alignment tries the eight rotations of the HBT lines, each
// with PRBS7 and then PRBS31, until the checker sees a clean run. A trial waits
// out the words that a code write leaves stale, since the last trims and the
// unmute reach the pins just as alignment starts. Every step has
// its own time-out; a step that fails or times out sets its bit and the sequence
// goes on, except that training needs aligned lines, so a failed alignment ends
// the sequence.
module rx_seq (
  input  logic        ck250,
  input  logic        reset_n,
  input  logic        tick,
  input  logic        restart,
  input  logic        checker_only,
  input  logic        freeze,
  input  logic        termcal_done,
  input  logic        offcal_done,
  input  logic        stale,
  input  logic [7:0]  word_errors,
  input  logic        window_done,
  input  logic [11:0] train_windows,
  output logic        termcal_run,
  output logic        offcal_run,
  output logic        lms_run,
  output logic        clear,
  output logic        aligned,
  output logic [2:0]  rotation,
  output logic        pattern31,
  output logic [2:0]  step,
  output logic        done,
  output logic        align_fail,
  output logic [3:0]  timed_out
);

  // words allowed for each step, above its longest legal run at the widest settings
  localparam int TERM_WORDS   = 1 << 13;
  localparam int OFFSET_WORDS = 1 << 20;
  localparam int ALIGN_WORDS  = 1 << 12;
  localparam int TRAIN_WORDS  = 1 << 22;

  // alignment: words to flush, words counted, flags allowed (three per symbol error)
  localparam logic [4:0]  FLUSH_WORDS  = 5'd8;
  localparam logic [4:0]  COUNT_WORDS  = 5'd16;
  localparam logic [11:0] ALIGN_ERRORS = 12'd48;

  typedef enum logic [2:0] {START, TERM, OFFSET, ALIGN, TRAIN, FROZEN} state_t;

  state_t      state;
  logic [22:0] elapsed;
  logic        expired;
  logic [4:0]  align_words;
  logic [11:0] align_errors;
  logic [11:0] windows;

  always_comb
    case (state)
      TERM:    expired = elapsed == 23'(TERM_WORDS);
      OFFSET:  expired = elapsed == 23'(OFFSET_WORDS);
      ALIGN:   expired = elapsed == 23'(ALIGN_WORDS);
      TRAIN:   expired = elapsed == 23'(TRAIN_WORDS);
      default: expired = 1'b0;
    endcase

  assign step        = state;
  assign termcal_run = state == TERM;
  assign offcal_run  = state == OFFSET;
  assign lms_run     = state == TRAIN && !freeze;
  assign done        = state == FROZEN;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      state        <= START;
      elapsed      <= '0;
      clear        <= 1'b0;
      aligned      <= 1'b0;
      rotation     <= '0;
      pattern31    <= 1'b0;
      align_fail   <= 1'b0;
      timed_out    <= '0;
      align_words  <= '0;
      align_errors <= '0;
      windows      <= '0;
    end else if (tick) begin
      clear <= 1'b0;
      if (state != FROZEN) elapsed <= elapsed + 23'd1;
      if (restart) begin
        state <= START;
      end else
        case (state)
          START: begin
            clear        <= 1'b1;
            aligned      <= 1'b0;
            rotation     <= '0;
            pattern31    <= 1'b0;
            align_fail   <= 1'b0;
            timed_out    <= '0;
            align_words  <= '0;
            align_errors <= '0;
            windows      <= '0;
            elapsed      <= '0;
            if (checker_only) state <= ALIGN;
            else              state <= TERM;
          end

          TERM:
            if (termcal_done || expired) begin
              timed_out[0] <= expired;
              elapsed      <= '0;
              state        <= OFFSET;
            end

          OFFSET:
            if (offcal_done || expired) begin
              timed_out[1] <= expired;
              elapsed      <= '0;
              state        <= ALIGN;
            end

          // wait out stale words, flush, then count the checker's flags
          ALIGN:
            if (expired) begin
              timed_out[2] <= 1'b1;
              align_fail   <= 1'b1;
              state        <= FROZEN;
            end else if (stale) begin
              align_words  <= '0;
              align_errors <= '0;
            end else if (align_words < FLUSH_WORDS) begin
              align_words <= align_words + 5'd1;
            end else if (align_words < FLUSH_WORDS + COUNT_WORDS) begin
              align_words  <= align_words + 5'd1;
              align_errors <= align_errors + 12'(word_errors);
            end else if (align_errors <= ALIGN_ERRORS) begin
              aligned <= 1'b1;
              elapsed <= '0;
              if (checker_only) state <= FROZEN;
              else              state <= TRAIN;
            end else if (!pattern31) begin
              pattern31    <= 1'b1;
              align_words  <= '0;
              align_errors <= '0;
            end else if (rotation == 3'd7) begin
              align_fail <= 1'b1;
              state      <= FROZEN;
            end else begin
              rotation     <= rotation + 3'd1;
              pattern31    <= 1'b0;
              align_words  <= '0;
              align_errors <= '0;
            end

          TRAIN: begin
            if (window_done) windows <= windows + 12'd1;
            if (expired) timed_out[3] <= 1'b1;
            if (expired || freeze || windows == train_windows) state <= FROZEN;
          end

          FROZEN: ;

          default: state <= START;
        endcase
    end

endmodule
