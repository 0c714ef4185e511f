// Logic bench: rx_ctrl closed around the real-number model
//
// One run per case. The bench resets the logic, waits for the sequence to end,
// reads status and codes over the register bus and prints them as "code NAME =
// VALUE" for the bench script to judge against the case's parameter file. The
// checks that need the bus or the data word are made here and printed as
// "check NAME = 0|1" (1 is a pass).
module logic_tb;
  timeunit 1ps;
  timeprecision 1fs;

  // addresses (the register table of the logic's document)
  localparam logic [5:0] CONTROL    = 6'h00;
  localparam logic [5:0] STATUS     = 6'h01;
  localparam logic [5:0] ERRORS     = 6'h02;
  localparam logic [5:0] TERM       = 6'h04;
  localparam logic [5:0] TRIM_EP    = 6'h05;
  localparam logic [5:0] H1         = 6'h0A;
  localparam logic [5:0] DLEV       = 6'h0B;
  localparam logic [5:0] TAP2       = 6'h0C;
  localparam logic [5:0] TAP3       = 6'h0D;
  localparam logic [5:0] SLICE_EVEN = 6'h13;
  localparam logic [5:0] SLICE_TAPS = 6'h16;

  logic         reset_n = 1'b0;
  logic         ck250;
  logic [71:0]  lines;
  logic         term_cmp;
  logic [4:0]   term_code;
  logic [2:0]   boost;
  logic [8:0]   thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d;
  logic [6:0]   tap2, tap3, tap4;
  logic         mute, ck125, reg_refused, data_valid, status_done, status_failed;
  logic [5:0]   reg_address = '0;
  logic [31:0]  reg_write_data = '0;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_read_data;
  logic [127:0] data_word;
  logic [15:0]  status_failures;

  rx_ctrl dut (.*);

  rx_model model (
    .term_code, .boost, .thr_ep, .thr_en, .thr_op, .thr_on, .thr_x, .thr_d,
    .tap2, .tap3, .tap4, .mute, .ck250, .lines, .term_cmp
  );

  // host bus, synchronous to ck125
  task automatic bus_write(input logic [5:0] address, input logic [31:0] value, output logic refused);
    @(posedge ck125);
    #1000;
    reg_address    = address;
    reg_write_data = value;
    reg_write      = 1'b1;
    @(posedge ck125);
    #1000;
    reg_write = 1'b0;
    @(posedge ck125);
    #1000;
    refused = reg_refused;
  endtask

  task automatic bus_read(input logic [5:0] address, output logic [31:0] value);
    @(posedge ck125);
    #1000;
    reg_address = address;
    @(posedge ck125);
    #1000;
    value = reg_read_data;
  endtask

  function automatic int threshold_value(input logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic int tap_value(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  task automatic check(input string name, input bit pass);
    $display("check %s = %0d", name, pass);
  endtask

  // PRBS7 or PRBS31 on the data word, counted by the bench itself
  logic [127:0] last_word;
  bit           counting = 0;
  int           order = 7;
  longint       bench_errors = 0;
  longint       bench_words = 0;

  always @(negedge ck125) begin
    if (counting && data_valid) begin
      logic [158:0] stream;
      stream = {data_word, last_word[127:97]};
      for (int i = 0; i < 128; i++)
        if (order == 7 ? stream[31 + i] != (stream[25 + i] ^ stream[24 + i])
                       : stream[31 + i] != (stream[3 + i] ^ stream[i]))
          bench_errors++;
      bench_words++;
    end
    last_word <= data_word;
  end

  task automatic count_words(input int pattern_order, input int words);
    order = pattern_order;
    // a few words first, so the history is the same pattern
    repeat (4) @(negedge ck125);
    bench_errors = 0;
    bench_words = 0;
    counting = 1;
    repeat (words) @(negedge ck125);
    counting = 0;
  endtask

  // case actions
  string   case_name;
  int      victim_order;
  longint  limit_us;
  realtime released, finished;

  initial begin
    logic [31:0] value, saved, status;
    logic        refused;
    logic [2:0]  codes_rotation;
    logic        aligned_before;
    int          write_at_us;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 3000;
    if (!$value$plusargs("write_at_us=%d", write_at_us)) write_at_us = 0;
    begin
      string victim;
      if (!$value$plusargs("victim=%s", victim)) victim = "prbs31";
      victim_order = (victim == "prbs7") ? 7 : (victim == "prbs31") ? 31 : 0;
      if (victim_order == 0) $fatal(1, "logic_tb: the bench checks prbs7 or prbs31, not %s", victim);
    end

    #20000;
    reset_n = 1'b1;
    released = $realtime;

    // words discarded after a code write, where the case's path latency needs more
    if ($value$plusargs("discard=%d", value)) begin
      bus_write(6'h0F, value, refused);
      check("discard_write_accepted", !refused);
    end

    // a code write during training (design review, case S4)
    if (write_at_us > 0) begin
      #(write_at_us * 1.0e6 - 20000);
      bus_read(6'h01, status);
      check("write_during_training", status[27:25] == 3'd4);
      bus_write(TAP3, 32'(-30), refused);
      check("training_write_accepted", !refused);
      bus_write(H1, 32'(-20), refused);
      check("training_write_accepted", !refused);
    end

    wait (status_done);
    finished = $realtime;
    $display("code train_us = %.1f", (finished - released) / 1.0e6);

    // status and codes
    bus_read(STATUS, status);
    codes_rotation = status[21:19];
    aligned_before = !status[8];
    $display("code status = %0d", status);
    $display("code failures = %0d", status_failures);
    $display("code rotation = %0d", status[21:19]);
    $display("code pattern31 = %0d", status[22]);
    $display("code sum_clamped = %0d", status[24]);
    bus_read(TERM, value);
    $display("code term = %0d", value);
    for (int i = 0; i < 5; i++) begin
      string names [5] = '{"trim_ep", "trim_en", "trim_op", "trim_on", "trim_x"};
      bus_read(TRIM_EP + 6'(i), value);
      $display("code %s = %0d", names[i], $signed(value));
    end
    bus_read(H1, value);
    $display("code h1 = %0d", $signed(value));
    bus_read(DLEV, value);
    $display("code dlev = %0d", $signed(value));
    for (int k = 0; k < 3; k++) begin
      bus_read(TAP2 + 6'(k), value);
      $display("code tap%0d = %0d", k + 2, $signed(value));
    end
    $display("code thr_x = %0d", threshold_value(thr_x));

    // slice pins against the registers
    begin
      logic [31:0] trim, h1_code;
      bus_read(TRIM_EP, trim);
      bus_read(H1, h1_code);
      check("thr_ep_is_trim_plus_h1", threshold_value(thr_ep) == $signed(trim) + $signed(h1_code));
      bus_read(TAP2, value);
      check("tap2_pin_is_register", tap_value(tap2) == $signed(value));
    end

    // the pattern after training: the logic's checker and the bench's own count
    bus_write(CONTROL, 32'h40, refused);
    count_words(victim_order, 2000);
    bus_read(ERRORS, value);
    $display("code checker_errors = %0d", value);
    $display("code bench_errors = %0d", bench_errors);
    $display("code bench_words = %0d", bench_words);
    bus_read(STATUS, status);
    $display("code locked = %0d", status[18]);

    // register protocol
    bus_read(TAP2, saved);
    bus_write(TAP2, 32'd100, refused);
    bus_read(TAP2, value);
    check("out_of_range_write_refused", refused && value == saved);
    bus_write(STATUS, 32'd0, refused);
    check("read_only_write_refused", refused);
    bus_read(STATUS, status);
    check("refused_write_reported", status[23]);
    bus_write(TAP2, saved, refused);
    check("in_range_write_accepted", !refused);

    // bypass zeroes taps and h1 and keeps the codes
    begin
      logic [31:0] taps_before, even_before, trim;
      bus_read(SLICE_TAPS, taps_before);
      bus_read(SLICE_EVEN, even_before);
      bus_write(CONTROL, 32'h02, refused);
      repeat (4) @(posedge ck125);
      bus_read(SLICE_TAPS, value);
      check("bypass_zeroes_taps", value[22:0] == 23'd0);
      bus_read(TRIM_EP, trim);
      check("bypass_zeroes_h1", threshold_value(thr_ep) == $signed(trim));
      bus_write(CONTROL, 32'h00, refused);
      repeat (4) @(posedge ck125);
      bus_read(SLICE_TAPS, value);
      check("bypass_restores_taps", value == taps_before);
      bus_read(SLICE_EVEN, value);
      check("bypass_restores_thresholds", value == even_before);
    end

    // a threshold sum pushed past the data slicer's range is clamped and reported
    begin
      logic [31:0] trim, h1_code;
      bus_read(TRIM_EP, trim);
      bus_read(H1, h1_code);
      if ($signed(h1_code) > 0) begin
        bus_write(TRIM_EP, 32'd100, refused);
        repeat (4) @(posedge ck125);
        bus_read(STATUS, status);
        check("sum_clamp_reported", !refused && status[24] && thr_ep == 9'd100);
        bus_write(TRIM_EP, trim, refused);
        bus_write(CONTROL, 32'h80, refused);
        repeat (4) @(posedge ck125);
        bus_read(STATUS, status);
        check("sum_clamp_cleared", !status[24] && threshold_value(thr_ep) == $signed(trim) + $signed(h1_code));
      end
    end

    // generator on the data word
    bus_write(CONTROL, 32'h30, refused);
    count_words(31, 200);
    check("generator31", bench_errors == 0 && bench_words == 200);
    bus_write(CONTROL, 32'h20, refused);
    count_words(7, 200);
    check("generator7", bench_errors == 0 && bench_words == 200);
    bus_write(CONTROL, 32'h00, refused);

    // checker only: a restart that aligns and checks, and keeps every code
    if (!aligned_before)
      $display("logic_tb: alignment failed, so checker only is not tried");
    else begin
      logic [31:0] codes_before [12], codes_after [12];
      for (int i = 0; i < 12; i++) bus_read(6'h04 + 6'(i), codes_before[i]);
      bus_write(CONTROL, 32'h09, refused);
      repeat (4) @(posedge ck125);
      check("restart_clears_done", !status_done);
      wait (status_done);
      for (int i = 0; i < 12; i++) bus_read(6'h04 + 6'(i), codes_after[i]);
      check("checker_only_keeps_codes", codes_after == codes_before);
      bus_read(STATUS, status);
      check("checker_only_aligns", status[8] == 1'b0 && status[21:19] == codes_rotation);
      bus_write(CONTROL, 32'h48, refused);
      count_words(victim_order, 500);
      bus_read(ERRORS, value);
      check("checker_only_counts", value == 0 && bench_errors == 0 && bench_words == 500);
    end

    $display("logic_tb: case %s finished", case_name);
    $finish;
  end

  // a sequence that never ends is a failure, not a hang
  initial begin
    #20000;
    #(limit_us * 1.0e6);
    $display("check sequence_ended = 0");
    $display("logic_tb: case %s ran out of time", case_name);
    $finish;
  end

endmodule
