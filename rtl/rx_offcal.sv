// Slicer offset calibration (design review, case R2)
//
// With the summer muted and the other phase's slicers parked at full scale, so
// that the h1 select is fixed on the slicer under trim, we step its code by one
// from the nominal code in the direction that brings the count of ones over a
// window of 1024 decisions towards half. The first code where the count crosses
// half ends the search, and of the two codes we keep the one whose count is
// nearer half. A count that does not move with the code never crosses, so it
// runs to the range end, which is the failure; the slicer then keeps code 0.
module rx_offcal #(
  parameter int DATA_LIMIT  = 100,
  parameter int ERROR_LIMIT = 200
) (
  input  logic              ck250,
  input  logic              reset_n,
  input  logic              tick,
  input  logic              run,
  input  logic              stale,
  input  logic [6:0]        even_ones,
  input  logic [6:0]        odd_ones,
  input  logic [4:0]        error_ones,
  output logic              active,
  output logic [2:0]        slicer,
  output logic signed [8:0] trim,
  output logic              trim_write,
  output logic              done,
  output logic [4:0]        fail
);

  localparam logic [10:0] HALF = 11'd512;

  typedef enum logic [3:0] {IDLE, WRITE, HOLD, SETTLE, COUNT, DECIDE, STORE, NEXT, FINISHED} state_t;

  state_t             state;
  logic               first;
  logic               upward;
  logic [2:0]         hold;
  logic [6:0]         words;
  logic [10:0]        ones;
  logic [10:0]        previous_ones;
  logic signed [8:0]  previous_code;
  logic [6:0]         word_ones;
  logic [6:0]         window_words;
  logic               crossed;
  logic [10:0]        distance;
  logic [10:0]        previous_distance;
  logic signed [8:0]  limit;

  // ones of the slicer under trim in this word
  always_comb
    case (slicer)
      3'd0, 3'd1: word_ones = even_ones;
      3'd2, 3'd3: word_ones = odd_ones;
      default:    word_ones = 7'(error_ones);
    endcase

  // 64 decisions a word per data slicer, 16 for the error slicer
  assign window_words = (slicer == 3'd4) ? 7'd64 : 7'd16;
  assign limit        = (slicer == 3'd4) ? 9'(ERROR_LIMIT) : 9'(DATA_LIMIT);

  assign crossed           = upward ? ones <= HALF : ones > HALF;
  assign distance          = (ones > HALF) ? ones - HALF : HALF - ones;
  assign previous_distance = (previous_ones > HALF) ? previous_ones - HALF : HALF - previous_ones;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      active        <= 1'b0;
      slicer        <= '0;
      trim          <= '0;
      trim_write    <= 1'b0;
      done          <= 1'b0;
      fail          <= '0;
      first         <= 1'b0;
      upward        <= 1'b0;
      hold          <= '0;
      words         <= '0;
      ones          <= '0;
      previous_ones <= '0;
      previous_code <= '0;
    end else if (tick) begin
      trim_write <= 1'b0;
      if (!run) begin
        state  <= IDLE;
        active <= 1'b0;
        done   <= 1'b0;
      end else
        case (state)
          IDLE: begin
            active <= 1'b1;
            slicer <= '0;
            fail   <= '0;
            trim   <= '0;
            first  <= 1'b1;
            state  <= WRITE;
          end

          WRITE: begin
            trim_write <= 1'b1;
            hold       <= 3'd7;
            state      <= HOLD;
          end

          // the new code takes five words to reach the pins and raise stale
          HOLD:
            if (hold != 0) hold <= hold - 3'd1;
            else           state <= SETTLE;

          SETTLE:
            if (!stale) begin
              words <= '0;
              ones  <= '0;
              state <= COUNT;
            end

          COUNT:
            if (words == window_words) state <= DECIDE;
            else begin
              words <= words + 7'd1;
              ones  <= ones + 11'(word_ones);
            end

          DECIDE: begin
            previous_ones <= ones;
            previous_code <= trim;
            state         <= WRITE;
            if (first) begin
              first  <= 1'b0;
              upward <= ones > HALF;
              trim   <= (ones > HALF) ? 9'sd1 : -9'sd1;
            end else if (crossed) begin
              if (distance >= previous_distance) trim <= previous_code;
              state <= STORE;
            end else if (trim == limit || trim == -limit) begin
              fail[slicer] <= 1'b1;
              trim         <= '0;
              state        <= STORE;
            end else
              trim <= upward ? trim + 9'sd1 : trim - 9'sd1;
          end

          STORE: begin
            trim_write <= 1'b1;
            state      <= NEXT;
          end

          NEXT:
            if (slicer == 3'd4) begin
              active <= 1'b0;
              done   <= 1'b1;
              state  <= FINISHED;
            end else begin
              slicer <= slicer + 3'd1;
              trim   <= '0;
              first  <= 1'b1;
              state  <= WRITE;
            end

          FINISHED: ;

          default: state <= IDLE;
        endcase
    end

endmodule
