// Termination calibration
//
// A binary search over the five code bits, most significant first: each bit is
// set, the replica settles, and the bit is kept while the synchronised term_cmp
// still reads 1 (resistance above target). The result is a failure when it ends
// at code 0 or 31 with the comparator asking to go further.
module rx_termcal (
  input  logic       ck250,
  input  logic       reset_n,
  input  logic       tick,
  input  logic       run,
  input  logic [7:0] settle_words,
  input  logic       term_cmp,
  output logic [4:0] code,
  output logic       code_write,
  output logic       done,
  output logic       fail
);

  typedef enum logic [2:0] {IDLE, SETTLE, DECIDE, CHECK, FINISHED} state_t;

  state_t     state;
  logic [1:0] sync;
  logic       above;
  logic [2:0] bit_index;
  logic [4:0] trial;
  logic [7:0] wait_count;
  logic [4:0] kept;

  // comparator synchroniser
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) sync <= '0;
    else          sync <= {sync[0], term_cmp};

  assign above = sync[1];

  // the bit under trial stays while still above target
  assign kept = above ? trial : trial & ~(5'd1 << bit_index);

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      bit_index  <= '0;
      trial      <= '0;
      wait_count <= '0;
      code       <= 5'd16;
      code_write <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (tick) begin
      code_write <= 1'b0;
      if (!run) begin
        state <= IDLE;
        done  <= 1'b0;
      end else
        case (state)
          IDLE: begin
            bit_index  <= 3'd4;
            trial      <= 5'b10000;
            code       <= 5'b10000;
            code_write <= 1'b1;
            wait_count <= settle_words;
            fail       <= 1'b0;
            state      <= SETTLE;
          end

          SETTLE:
            if (wait_count != 0) wait_count <= wait_count - 8'd1;
            else                 state <= DECIDE;

          // keep the bit while still above target, then try the next one
          DECIDE: begin
            wait_count <= settle_words;
            code_write <= 1'b1;
            state      <= SETTLE;
            if (bit_index == 0) begin
              trial <= kept;
              code  <= kept;
              state <= CHECK;
            end else begin
              trial     <= kept | (5'd1 << (bit_index - 3'd1));
              code      <= kept | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end

          // the final code read once more at the range ends
          CHECK:
            if (wait_count != 0) wait_count <= wait_count - 8'd1;
            else begin
              fail  <= (code == 5'd31 && above) || (code == 5'd0 && !above);
              state <= FINISHED;
            end

          FINISHED: done <= 1'b1;

          default: state <= IDLE;
        endcase
    end

endmodule
