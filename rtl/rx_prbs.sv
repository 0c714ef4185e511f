// PRBS7 and PRBS31 generator and self-synchronising checker
//
// Both patterns follow s[n] = s[n-a] xor s[n-L] (PRBS7: a = 6, L = 7; PRBS31:
// a = 28, L = 31), bit 0 of a word the earliest. The generator advances 128
// symbols a word through masks worked out at elaboration, so every output bit
// is one XOR of at most L state bits. The checker predicts each received symbol
// from the received ones before it, so it needs no seed; one symbol error shows
// as three flagged symbols.
module rx_prbs (
  input  logic         ck250,
  input  logic         reset_n,
  input  logic         tick,
  input  logic [127:0] word,
  input  logic         generator31,
  input  logic         checker31,
  input  logic         count_enable,
  input  logic         count_clear,
  output logic [127:0] pattern,
  output logic [7:0]   word_errors,
  output logic         locked,
  output logic [31:0]  error_count
);

  // stream bit k as a mask over the register (stream bits 0..L-1 are the register)
  localparam int SPAN = 159;

  function automatic logic [SPAN*31-1:0] stream_masks(input int length, input int tap);
    logic [SPAN*31-1:0] masks;
    masks = '0;
    for (int k = 0; k < SPAN; k++)
      if (k < length) masks[k*31 + k] = 1'b1;
      else            masks[k*31 +: 31] = masks[(k - tap)*31 +: 31] ^ masks[(k - length)*31 +: 31];
    return masks;
  endfunction

  localparam logic [SPAN*31-1:0] MASKS7  = stream_masks(7, 6);
  localparam logic [SPAN*31-1:0] MASKS31 = stream_masks(31, 28);

  // generator
  logic [6:0]   state7;
  logic [30:0]  state31;
  logic [127:0] next7;
  logic [127:0] next31;
  logic [6:0]   advance7;
  logic [30:0]  advance31;

  always_comb begin
    for (int i = 0; i < 128; i++) begin
      next7[i]  = ^(state7 & MASKS7[(7 + i)*31 +: 7]);
      next31[i] = ^(state31 & MASKS31[(31 + i)*31 +: 31]);
    end
    for (int i = 0; i < 7; i++)  advance7[i]  = ^(state7 & MASKS7[(128 + i)*31 +: 7]);
    for (int i = 0; i < 31; i++) advance31[i] = ^(state31 & MASKS31[(128 + i)*31 +: 31]);
  end

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      state7  <= '1;
      state31 <= '1;
      pattern <= '0;
    end else if (tick) begin
      state7  <= advance7;
      state31 <= advance31;
      pattern <= generator31 ? next31 : next7;
    end

  // checker
  logic [30:0]  history;
  logic [158:0] stream;
  logic [127:0] flags;
  logic [39:0]  part_errors;
  logic [2:0]   clean_words;

  assign stream = {word, history};

  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      history <= '0;
      flags   <= '0;
    end else if (tick) begin
      history <= word[127:97];
      for (int i = 0; i < 128; i++)
        flags[i] <= checker31 ? stream[31 + i] ^ stream[3 + i] ^ stream[i]
                             : stream[31 + i] ^ stream[25 + i] ^ stream[24 + i];
    end

  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [2:0] four [4];
    for (int i = 0; i < 4; i++)
      four[i] = 3'(bits[4*i]) + 3'(bits[4*i + 1]) + 3'(bits[4*i + 2]) + 3'(bits[4*i + 3]);
    return (5'(four[0]) + 5'(four[1])) + (5'(four[2]) + 5'(four[3]));
  endfunction

  // counts in eighths, then their sum, so no path adds 128 bits
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      part_errors <= '0;
      word_errors <= '0;
    end else if (tick) begin
      for (int q = 0; q < 8; q++) part_errors[5*q +: 5] <= ones16(flags[16*q +: 16]);
      word_errors <= ((8'(part_errors[4:0]) + 8'(part_errors[9:5]))
                      + (8'(part_errors[14:10]) + 8'(part_errors[19:15])))
                   + ((8'(part_errors[24:20]) + 8'(part_errors[29:25]))
                      + (8'(part_errors[34:30]) + 8'(part_errors[39:35])));
    end

  // four clean words in a row lock; a word with more than 8 flags unlocks
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      clean_words <= '0;
      locked      <= 1'b0;
    end else if (tick) begin
      if (word_errors == 0) begin
        if (clean_words != 3'd4) clean_words <= clean_words + 3'd1;
        else                     locked <= 1'b1;
      end else begin
        clean_words <= '0;
        if (word_errors > 8) locked <= 1'b0;
      end
    end

  // error counter, saturating
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) error_count <= '0;
    else if (tick) begin
      if (count_clear)
        error_count <= '0;
      else if (count_enable) begin
        if (error_count > 32'hFFFF_FFFF - 32'(word_errors)) error_count <= '1;
        else                                                error_count <= error_count + 32'(word_errors);
      end
    end

endmodule
