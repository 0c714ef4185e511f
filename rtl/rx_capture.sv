// Line capture and the 64-to-128 step
//
// The tree's 72 lines change just after the rising edge of ck250, so we take
// them on the falling edge and hand them to the rising edge half a period later.
// Each tree word is put in symbol order with the rotation r of the HBT lines,
// starting at line 0's symbol. Error bit j of a tree word judges line 0's next
// symbol, so it is moved one place on (bit 7 into the next word) to pair with bit
// 8j of the symbols. Two such words make the 128-bit word, and the ones on the raw
// lines are counted per phase for the offset calibration, which needs no rotation.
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
  logic        error_last;
  logic [19:0] phase_counts;
  logic [19:0] phase_counts_old;
  logic [3:0]  error_count;
  logic [3:0]  error_count_old;

  // falling-edge capture (design review, case S3)
  // Its reset is released on a falling edge, so recovery is timed over a whole period.
  logic reset_falling_n;

  always_ff @(negedge ck250 or negedge reset_n)
    if (!reset_n) reset_falling_n <= 1'b0;
    else          reset_falling_n <= 1'b1;

  always_ff @(negedge ck250 or negedge reset_falling_n)
    if (!reset_falling_n) falling <= '0;
    else                  falling <= lines;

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

  // ones per phase on the raw lines, in quarters
  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [2:0] four [4];
    for (int i = 0; i < 4; i++)
      four[i] = 3'(bits[4*i]) + 3'(bits[4*i + 1]) + 3'(bits[4*i + 2]) + 3'(bits[4*i + 3]);
    return (5'(four[0]) + 5'(four[1])) + (5'(four[2]) + 5'(four[3]));
  endfunction

  function automatic logic [3:0] ones8(input logic [7:0] bits);
    return (4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3]))
         + (4'(bits[4]) + 4'(bits[5]) + 4'(bits[6]) + 4'(bits[7]));
  endfunction

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      half            <= '0;
      half_old        <= '0;
      errors          <= '0;
      errors_old      <= '0;
      error_last      <= 1'b0;
      phase_counts     <= '0;
      phase_counts_old <= '0;
      error_count      <= '0;
      error_count_old  <= '0;
    end else begin
      half            <= symbols;
      half_old        <= half;
      errors          <= {previous[70:64], error_last};
      error_last      <= previous[71];
      errors_old      <= errors;
      for (int q = 0; q < 4; q++) phase_counts[5*q +: 5] <= ones16(current[16*q +: 16]);
      phase_counts_old <= phase_counts;
      error_count      <= ones8(current[71:64]);
      error_count_old  <= error_count;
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
      even_ones  <= 7'(phase_counts[4:0]) + 7'(phase_counts[9:5])
                  + 7'(phase_counts_old[4:0]) + 7'(phase_counts_old[9:5]);
      odd_ones   <= 7'(phase_counts[14:10]) + 7'(phase_counts[19:15])
                  + 7'(phase_counts_old[14:10]) + 7'(phase_counts_old[19:15]);
      error_ones <= 5'(error_count) + 5'(error_count_old);
    end

endmodule
