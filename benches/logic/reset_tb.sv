// Four-state reset test of rx_ctrl
`timescale 1ns / 1ps
module reset_tb;

  logic         ck250 = 1'b0;
  logic         reset_n = 1'b1;
  logic [71:0]  lines = '0;
  logic         term_cmp = 1'b0;
  logic [5:0]   reg_address = '0;
  logic [31:0]  reg_write_data = '0;
  logic         reg_write = 1'b0;

  logic [4:0]   term_code;
  logic [2:0]   boost;
  logic [8:0]   thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d;
  logic [6:0]   tap2, tap3, tap4;
  logic         mute, ck125, reg_refused, data_valid, status_done, status_failed;
  logic [31:0]  reg_read_data;
  logic [127:0] data_word;
  logic [15:0]  status_failures;

  rx_ctrl dut (.*);

  always #2 ck250 = !ck250;

  // known, changing inputs
  logic [31:0] seed = 32'h1F2E3D4C;
  always @(posedge ck250) begin
    seed     <= {seed[30:0], seed[31] ^ seed[21] ^ seed[1] ^ seed[0]};
    lines    <= {seed[7:0], seed, seed};
    term_cmp <= seed[5];
  end

  // one flag a port, set when any bit is x or z at a check
  localparam int PORTS = 20;
  logic [PORTS-1:0] unknown = '0;

  task automatic check_outputs;
    unknown |= {$isunknown(term_code), $isunknown(boost), $isunknown(thr_ep), $isunknown(thr_en),
                $isunknown(thr_op), $isunknown(thr_on), $isunknown(thr_x), $isunknown(thr_d),
                $isunknown(tap2), $isunknown(tap3), $isunknown(tap4), $isunknown(mute),
                $isunknown(ck125), $isunknown(reg_read_data), $isunknown(reg_refused),
                $isunknown(data_word), $isunknown(data_valid), $isunknown(status_done),
                $isunknown(status_failed), $isunknown(status_failures)};
  endtask

  initial begin
    #5 reset_n = 1'b0;
    // during reset
    repeat (20) begin
      #1.3 check_outputs();
    end
    #40 reset_n = 1'b1;
    // after release: the sequence runs on noise, with host writes and reads
    repeat (1000) begin
      @(negedge ck250);
      check_outputs();
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // host traffic at the 125 MHz edge
  always @(posedge ck125) begin
    reg_address    <= reg_address + 6'd1;
    reg_write      <= seed[3] & seed[9];
    reg_write_data <= {24'd0, seed[15:8]};
  end

endmodule
