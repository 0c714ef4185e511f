// Register block
//
// The host reads and writes at the 125 MHz tick. Read data follows the address
// by one word; a write takes effect one word after the host presents it. A write
// to an unknown or read-only address, or of a value outside its field's range,
// is refused: the register keeps its value, refused pulses for one word and a
// sticky status bit is set. The loops write the code registers too; a host write
// in the same word wins.
module rx_regs #(
  parameter int BOOST_DEFAULT   = 4,
  parameter int TERM_DEFAULT    = 16,
  parameter int DLEV_DEFAULT    = 48,
  parameter int DISCARD_DEFAULT = 8,
  parameter int WINDOW_DEFAULT  = 64,
  parameter int TRAIN_DEFAULT   = 512,
  parameter int SETTLE_DEFAULT  = 64,
  parameter int DATA_LIMIT      = 100,
  parameter int ERROR_LIMIT     = 200,
  parameter int H1_LIMIT        = 100,
  parameter int TAP_LIMIT       = 63
) (
  input  logic              ck250,
  input  logic              reset_n,
  input  logic              tick,

  // host bus
  input  logic [5:0]        address,
  input  logic [31:0]       write_data,
  input  logic              write,
  output logic [31:0]       read_data,
  output logic              refused,

  // loop writes
  input  logic              term_write,
  input  logic [4:0]        term_value,
  input  logic              trim_write,
  input  logic [2:0]        trim_index,
  input  logic signed [8:0] trim_value,
  input  logic              lms_update,
  input  logic signed [8:0] h1_value,
  input  logic signed [8:0] dlev_value,
  input  logic signed [6:0] tap2_value,
  input  logic signed [6:0] tap3_value,
  input  logic signed [6:0] tap4_value,

  // status and read-back
  input  logic [22:0]       status,
  input  logic [2:0]        step,
  input  logic              sum_clamped,
  input  logic [31:0]       error_count,
  input  logic [8:0]        thr_ep,
  input  logic [8:0]        thr_en,
  input  logic [8:0]        thr_op,
  input  logic [8:0]        thr_on,
  input  logic [8:0]        thr_x,
  input  logic [8:0]        thr_d,
  input  logic [6:0]        tap2,
  input  logic [6:0]        tap3,
  input  logic [6:0]        tap4,
  input  logic              mute,

  // control
  output logic              restart,
  output logic              bypass,
  output logic              freeze,
  output logic              checker_only,
  output logic              select31,
  output logic              pattern_out,
  output logic              count_clear,

  // codes and settings
  output logic [4:0]        term_code,
  output logic [2:0]        boost,
  output logic signed [8:0] trim_ep,
  output logic signed [8:0] trim_en,
  output logic signed [8:0] trim_op,
  output logic signed [8:0] trim_on,
  output logic signed [8:0] trim_x,
  output logic signed [8:0] h1,
  output logic signed [8:0] dlev,
  output logic signed [6:0] tap2_code,
  output logic signed [6:0] tap3_code,
  output logic signed [6:0] tap4_code,
  output logic [7:0]        discard_words,
  output logic [10:0]       window_hits,
  output logic [11:0]       train_windows,
  output logic [7:0]        settle_words
);

  // addresses
  localparam logic [5:0] CONTROL    = 6'h00;
  localparam logic [5:0] STATUS     = 6'h01;
  localparam logic [5:0] ERRORS     = 6'h02;
  localparam logic [5:0] BOOST      = 6'h03;
  localparam logic [5:0] TERM       = 6'h04;
  localparam logic [5:0] TRIM_EP    = 6'h05;
  localparam logic [5:0] TRIM_EN    = 6'h06;
  localparam logic [5:0] TRIM_OP    = 6'h07;
  localparam logic [5:0] TRIM_ON    = 6'h08;
  localparam logic [5:0] TRIM_X     = 6'h09;
  localparam logic [5:0] H1         = 6'h0A;
  localparam logic [5:0] DLEV       = 6'h0B;
  localparam logic [5:0] TAP2       = 6'h0C;
  localparam logic [5:0] TAP3       = 6'h0D;
  localparam logic [5:0] TAP4       = 6'h0E;
  localparam logic [5:0] DISCARD    = 6'h0F;
  localparam logic [5:0] WINDOW     = 6'h10;
  localparam logic [5:0] TRAIN      = 6'h11;
  localparam logic [5:0] SETTLE     = 6'h12;
  localparam logic [5:0] SLICE_EVEN = 6'h13;
  localparam logic [5:0] SLICE_ODD  = 6'h14;
  localparam logic [5:0] SLICE_X    = 6'h15;
  localparam logic [5:0] SLICE_TAPS = 6'h16;

  logic [5:0]         write_address;
  logic               write_q;
  logic signed [31:0] value;
  logic               in_range;
  logic               sticky_refused;
  logic               sticky_clamped;

  // write side registered, so the range check starts from a flop
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      write_q       <= 1'b0;
      write_address <= '0;
      value         <= '0;
    end else if (tick) begin
      write_q       <= write;
      write_address <= address;
      value         <= write_data;
    end

  function automatic logic in_bounds(input logic signed [31:0] number, input int low, input int high);
    return number >= low && number <= high;
  endfunction

  always_comb
    case (write_address)
      CONTROL:                                  in_range = in_bounds(value, 0, 255);
      BOOST:                                    in_range = in_bounds(value, 0, 7);
      TERM:                                     in_range = in_bounds(value, 0, 31);
      TRIM_EP, TRIM_EN, TRIM_OP, TRIM_ON:       in_range = in_bounds(value, -DATA_LIMIT, DATA_LIMIT);
      TRIM_X:                                   in_range = in_bounds(value, -ERROR_LIMIT, ERROR_LIMIT);
      H1:                                       in_range = in_bounds(value, -H1_LIMIT, H1_LIMIT);
      DLEV:                                     in_range = in_bounds(value, 0, ERROR_LIMIT);
      TAP2, TAP3, TAP4:                         in_range = in_bounds(value, -TAP_LIMIT, TAP_LIMIT);
      DISCARD:                                  in_range = in_bounds(value, 1, 255);
      WINDOW:                                   in_range = in_bounds(value, 16, 1024);
      TRAIN:                                    in_range = in_bounds(value, 2, 4095);
      SETTLE:                                   in_range = in_bounds(value, 1, 255);
      default:                                  in_range = 1'b0;
    endcase

  // writes
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) begin
      restart        <= 1'b0;
      bypass         <= 1'b0;
      freeze         <= 1'b0;
      checker_only   <= 1'b0;
      select31       <= 1'b0;
      pattern_out    <= 1'b0;
      count_clear    <= 1'b0;
      refused        <= 1'b0;
      sticky_refused <= 1'b0;
      sticky_clamped <= 1'b0;
      term_code      <= 5'(TERM_DEFAULT);
      boost          <= 3'(BOOST_DEFAULT);
      trim_ep        <= '0;
      trim_en        <= '0;
      trim_op        <= '0;
      trim_on        <= '0;
      trim_x         <= '0;
      h1             <= '0;
      dlev           <= 9'(DLEV_DEFAULT);
      tap2_code      <= '0;
      tap3_code      <= '0;
      tap4_code      <= '0;
      discard_words  <= 8'(DISCARD_DEFAULT);
      window_hits    <= 11'(WINDOW_DEFAULT);
      train_windows  <= 12'(TRAIN_DEFAULT);
      settle_words   <= 8'(SETTLE_DEFAULT);
    end else if (tick) begin
      restart     <= 1'b0;
      count_clear <= 1'b0;
      refused     <= write_q && !in_range;

      // loops first, so a host write in the same word wins
      if (term_write) term_code <= term_value;
      if (trim_write)
        case (trim_index)
          3'd0:    trim_ep <= trim_value;
          3'd1:    trim_en <= trim_value;
          3'd2:    trim_op <= trim_value;
          3'd3:    trim_on <= trim_value;
          default: trim_x  <= trim_value;
        endcase
      if (lms_update) begin
        h1        <= h1_value;
        dlev      <= dlev_value;
        tap2_code <= tap2_value;
        tap3_code <= tap3_value;
        tap4_code <= tap4_value;
      end
      if (sum_clamped) sticky_clamped <= 1'b1;

      if (write_q && !in_range) sticky_refused <= 1'b1;
      else if (write_q)
        case (write_address)
          CONTROL: begin
            restart      <= value[0];
            bypass       <= value[1];
            freeze       <= value[2];
            checker_only <= value[3];
            select31     <= value[4];
            pattern_out  <= value[5];
            count_clear  <= value[6];
            if (value[7] || value[0]) begin
              sticky_refused <= 1'b0;
              sticky_clamped <= 1'b0;
            end
          end
          BOOST:   boost         <= value[2:0];
          TERM:    term_code     <= value[4:0];
          TRIM_EP: trim_ep       <= value[8:0];
          TRIM_EN: trim_en       <= value[8:0];
          TRIM_OP: trim_op       <= value[8:0];
          TRIM_ON: trim_on       <= value[8:0];
          TRIM_X:  trim_x        <= value[8:0];
          H1:      h1            <= value[8:0];
          DLEV:    dlev          <= value[8:0];
          TAP2:    tap2_code     <= value[6:0];
          TAP3:    tap3_code     <= value[6:0];
          TAP4:    tap4_code     <= value[6:0];
          DISCARD: discard_words <= value[7:0];
          WINDOW:  window_hits   <= value[10:0];
          TRAIN:   train_windows <= value[11:0];
          SETTLE:  settle_words  <= value[7:0];
          default: ;
        endcase
    end

  // reads, one word after the address
  always_ff @(posedge ck250 or negedge reset_n)
    if (!reset_n) read_data <= '0;
    else if (tick)
      case (address)
        CONTROL:    read_data <= {26'd0, pattern_out, select31, checker_only, freeze, bypass, 1'b0};
        STATUS:     read_data <= {4'd0, step, sticky_clamped, sticky_refused, status};
        ERRORS:     read_data <= error_count;
        BOOST:      read_data <= {29'd0, boost};
        TERM:       read_data <= {27'd0, term_code};
        TRIM_EP:    read_data <= 32'(trim_ep);
        TRIM_EN:    read_data <= 32'(trim_en);
        TRIM_OP:    read_data <= 32'(trim_op);
        TRIM_ON:    read_data <= 32'(trim_on);
        TRIM_X:     read_data <= 32'(trim_x);
        H1:         read_data <= 32'(h1);
        DLEV:       read_data <= 32'(dlev);
        TAP2:       read_data <= 32'(tap2_code);
        TAP3:       read_data <= 32'(tap3_code);
        TAP4:       read_data <= 32'(tap4_code);
        DISCARD:    read_data <= {24'd0, discard_words};
        WINDOW:     read_data <= {21'd0, window_hits};
        TRAIN:      read_data <= {20'd0, train_windows};
        SETTLE:     read_data <= {24'd0, settle_words};
        SLICE_EVEN: read_data <= {7'd0, thr_en, 7'd0, thr_ep};
        SLICE_ODD:  read_data <= {7'd0, thr_on, 7'd0, thr_op};
        SLICE_X:    read_data <= {7'd0, thr_d, 7'd0, thr_x};
        SLICE_TAPS: read_data <= {7'd0, mute, 1'b0, tap4, 1'b0, tap3, 1'b0, tap2};
        default:    read_data <= '0;
      endcase

endmodule
