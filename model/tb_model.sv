// Logic on the model: training to frozen codes, a PRBS31 run and the eye window.
// The transmitter sends PRBS7 while the logic trains, since its line alignment
// looks for PRBS7, and turns to PRBS31 for the long run. Both the logic's checker
// and a direct comparison of the model's decisions with the sent bits count errors.
// BOOST_DEFAULT below zero keeps the logic's own register default; the boost sweep
// builds one binary per candidate default.
module tb_model #(parameter int BOOST_DEFAULT = -1);
  timeunit 1ps;
  timeprecision 1fs;

  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] STATUS = 6'h01;
  localparam logic [5:0] ERRORS = 6'h02;
  localparam logic [5:0] H1 = 6'h0A;
  localparam logic [5:0] DLEV = 6'h0B;
  localparam logic [5:0] TRAIN = 6'h11;
  localparam logic [31:0] RESTART = 32'h01;
  localparam logic [31:0] CHECKER_ONLY = 32'h08;
  localparam logic [31:0] SELECT31 = 32'h10;
  localparam logic [31:0] COUNT_CLEAR = 32'h40;

  logic         reset_n;
  logic [4:0]   term_code;
  logic [2:0]   boost;
  logic [8:0]   thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d;
  logic [6:0]   tap2, tap3, tap4;
  logic         mute, ck250, term_cmp;
  logic [71:0]  lines;
  logic         ck125, reg_refused, data_valid, status_done, status_failed;
  logic [5:0]   reg_address;
  logic [31:0]  reg_write_data, reg_read_data;
  logic         reg_write;
  logic [127:0] data_word;
  logic [15:0]  status_failures;

  rx_model model (.*);
  if (BOOST_DEFAULT < 0) begin : logic_default
    rx_ctrl logic_block (.*);
  end else begin : logic_swept
    rx_ctrl #(.BOOST_DEFAULT(BOOST_DEFAULT)) logic_block (.*);
  end

  // host bus, driven just after the 125 MHz edge

  task automatic write_register(logic [5:0] address, logic [31:0] value);
    @(posedge ck125);
    #1000;
    reg_address = address;
    reg_write_data = value;
    reg_write = 1'b1;
    @(posedge ck125);
    #1000;
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [5:0] address, output logic [31:0] value);
    @(posedge ck125);
    #1000;
    reg_address = address;
    @(posedge ck125);
    @(posedge ck125);
    #1000;
    value = reg_read_data;
  endtask

  function automatic int threshold(logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic int tap(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // code trace, on request
  int trace = 0;
  string trace_file;
  initial if ($value$plusargs("code_trace=%s", trace_file)) trace = $fopen(trace_file, "w");

  always @(term_code, thr_ep, thr_en, thr_x, tap2, tap3, tap4, mute)
    if (trace != 0)
      $fwrite(trace, "%.4f %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime / 1e6, term_code,
              threshold(thr_ep), threshold(thr_en), threshold(thr_x), tap(tap2), tap(tap3),
              tap(tap4), mute);

  initial begin
    realtime released, limit, frozen;
    longint bits, first;
    int windows;
    logic [31:0] value, status, flags;
    int failures;
    bit trained;

    if (!$value$plusargs("train_limit_us=%f", limit)) limit = 1000.0;
    if (!$value$plusargs("prbs31_bits=%d", bits)) bits = 0;
    if (!$value$plusargs("train_windows=%d", windows)) windows = 0;
    reset_n = 1'b0;
    reg_address = '0;
    reg_write_data = '0;
    reg_write = 1'b0;
    failures = 0;

    // reset to frozen codes
    #100000;
    reset_n = 1'b1;
    released = $realtime;
    // a longer training than the register default, for the CPU time of a 400 us run
    if (windows > 0) write_register(TRAIN, windows);
    fork
      wait (status_done);
      #(limit * 1e6);
    join_any
    disable fork;
    frozen = $realtime;
    $display("train_us = %.3f", (frozen - released) / 1e6);
    if (!status_done) begin
      $display("tb_model: the logic did not freeze its codes within %.0f us", limit);
      $fatal(1, "tb_model: training did not finish");
    end
    $display("status_failures = 0x%04h", status_failures);
    $display("train_failures = %0d", $countones(status_failures));
    // a failure that the logic reports is a figure of the run, not a fault of the bench:
    // the long run still counts the errors on the codes it left
    trained = !status_failed;
    if (!trained)
      $display("tb_model: the logic reported a failure at freeze (status_failures 0x%04h)", status_failures);

    // codes as the slice sees them
    $display("term_code = %0d", term_code);
    $display("boost = %0d", boost);
    $display("thr_ep = %0d", threshold(thr_ep));
    $display("thr_en = %0d", threshold(thr_en));
    $display("thr_op = %0d", threshold(thr_op));
    $display("thr_on = %0d", threshold(thr_on));
    $display("thr_x = %0d", threshold(thr_x));
    $display("thr_d = %0d", threshold(thr_d));
    $display("tap2 = %0d", tap(tap2));
    $display("tap3 = %0d", tap(tap3));
    $display("tap4 = %0d", tap(tap4));
    $display("mute = %0d", mute);
    read_register(H1, value);
    $display("h1_code = %0d", $signed(value));
    read_register(DLEV, value);
    $display("dlev_code = %0d", $signed(value));
    read_register(STATUS, status);
    $display("rotation_found = %0d", status[21:19]);

    // the long PRBS31 run, counted by the logic's checker and by the model
    if (bits > 0) begin
      model.transmit(31);
      write_register(CONTROL, SELECT31);
      #(256 * 64 * model.ui);

      // a checker that takes its pattern from the line alignment needs a new alignment
      read_register(STATUS, status);
      if (trained && !status[18]) begin
        $display("tb_model: the checker did not lock on PRBS31, so the lines are aligned again");
        write_register(CONTROL, SELECT31 | CHECKER_ONLY | RESTART);
        fork
          begin
            wait (!status_done);
            wait (status_done);
          end
          #(limit * 1e6);
        join_any
        disable fork;
        if (!status_done) $fatal(1, "tb_model: the alignment on PRBS31 did not finish");
        #(256 * 64 * model.ui);
      end
      write_register(CONTROL, SELECT31 | COUNT_CLEAR);
      model.start_count();
      #(bits * model.ui);
      read_register(ERRORS, flags);
      read_register(STATUS, status);
      $display("errors = %0d", model.errors_counted);
      $display("bits = %0d", model.bits_counted);
      $display("checker_flags = %0d", flags);
      $display("checker_locked = %0d", status[18]);
      // the checker judged after a training only
      if (trained && ((flags == 0) != (model.errors_counted == 0) || !status[18])) begin
        $display("tb_model: the logic's checker (%0d flags, locked %0d) and the model (%0d errors) disagree",
                 flags, status[18], model.errors_counted);
        failures++;
      end
    end

    // both summers at 16 phases a UI over the wave file's bits
    if (model.wave_file != 0) begin
      first = model.open_wave();
      #((model.wave_count + 128) * model.ui + model.latency);
      if (model.decided < first + model.wave_count)
        $fatal(1, "tb_model: the wave window did not fill");
      $display("wave_symbols = %0d", model.wave_count);
    end

    if (failures > 0) $fatal(1, "tb_model: %0d failed checks", failures);
    $finish;
  end
endmodule
