// Line capture and the 64-to-128 step
//
// The tree's 72 lines change just after the rising edge of ck250, so we take
// them on the falling edge and hand them to the rising edge half a period later.
// Each tree word is put in symbol order with the rotation r of the HBT lines; the
// 64 symbols we pass on start at the symbol of line 0, so the error decision of
// branch 8 always pairs with bit 8j of the word. Two such words make the 128-bit
// word of the 125 MHz domain, and the ones on the raw lines are counted per phase
// for the offset calibration, which needs no rotation.
module rx_capture (
  input  logic         ck250,
  input  logic         reset_n,
  input  logic         tick,
  input  logic [71:0]  lines,
  input  logic [2:0]   rotation,
  output logic [127:0] word,
  output logic [15:0]  error_word,
  output logic [6:0]   even_ones,
  output logic [6:0]   odd_ones,
  output logic [4:0]   error_ones
);

  // line carrying each position after line 0, inverse of ORDER = 0 2 4 6 1 3 5 7
  function automatic int line_of(input int position);
    return (position % 2 == 0) ? position / 2 : 4 + position / 2;
  endfunction

  logic [71:0] falling;
  logic [71:0] current;
  logic [71:0] previous;
  logic [63:0] symbols;
  logic [63:0] half;
  logic [63:0] half_old;
  logic [7:0]  errors;
  logic [7:0]  errors_old;
  logic [5:0]  even_count;
  logic [5:0]  odd_count;
  logic [3:0]  error_count;
  logic [5:0]  even_count_old;
  logic [5:0]  odd_count_old;
  logic [3:0]  error_count_old;

  // falling-edge capture (design review, case S3)
  always_ff @(negedge ck250 or negedge reset_n)
    if (!reset_n) falling <= '0;
    else          falling <= lines;

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      current  <= '0;
      previous <= '0;
    end else begin
      current  <= falling;
      previous <= current;
    end

  // symbol order from line 0's symbol on
  // Position m after line 0's symbol sits in the same group when m + r < 8 and in
  // the next one otherwise; the next group of bit 7 is bit 0 of the newer word.
  always_comb
    for (int j = 0; j < 8; j++)
      for (int m = 0; m < 8; m++)
        if (m + int'(rotation) < 8)
          symbols[8*j + m] = previous[8*line_of(m) + j];
        else if (j < 7)
          symbols[8*j + m] = previous[8*line_of(m) + j + 1];
        else
          symbols[8*j + m] = current[8*line_of(m)];

  // ones per phase on the raw lines
  function automatic logic [5:0] ones32(input logic [31:0] bits);
    logic [5:0] sum;
    sum = '0;
    for (int i = 0; i < 32; i++) sum = sum + 6'(bits[i]);
    return sum;
  endfunction

  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [3:0] sum;
    sum = '0;
    for (int i = 0; i < 8; i++) sum = sum + 4'(bits[i]);
    return sum;
  endfunction

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      half            <= '0;
      half_old        <= '0;
      errors          <= '0;
      errors_old      <= '0;
      even_count      <= '0;
      odd_count       <= '0;
      error_count     <= '0;
      even_count_old  <= '0;
      odd_count_old   <= '0;
      error_count_old <= '0;
    end else begin
      half            <= symbols;
      half_old        <= half;
      errors          <= previous[71:64];
      errors_old      <= errors;
      even_count      <= ones32(current[31:0]);
      odd_count       <= ones32(current[63:32]);
      error_count     <= ones8(current[71:64]);
      even_count_old  <= even_count;
      odd_count_old   <= odd_count;
      error_count_old <= error_count;
    end

  // 64 to 128 at the 125 MHz tick
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      word       <= '0;
      error_word <= '0;
      even_ones  <= '0;
      odd_ones   <= '0;
      error_ones <= '0;
    end else if (tick) begin
      word       <= {half, half_old};
      error_word <= {errors, errors_old};
      even_ones  <= 7'(even_count) + 7'(even_count_old);
      odd_ones   <= 7'(odd_count) + 7'(odd_count_old);
      error_ones <= 5'(error_count) + 5'(error_count_old);
    end

endmodule
