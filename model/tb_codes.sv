// The model on fixed codes, for the tests
module tb_codes;
  timeunit 1ps;
  timeprecision 1fs;

  logic [4:0]  term_code;
  logic [2:0]  boost;
  logic [8:0]  thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d;
  logic [6:0]  tap2, tap3, tap4;
  logic        mute;
  logic        ck250;
  logic [71:0] lines;
  logic        term_cmp;

  rx_model model (.*);

  // words as the logic would capture them, on the falling edge of ck250
  int words_file;
  initial begin
    string path;
    words_file = 0;
    if ($value$plusargs("words=%s", path)) begin
      words_file = $fopen(path, "w");
      if (words_file == 0) $fatal(1, "tb_codes: cannot write '%s'", path);
    end
  end

  always @(negedge ck250) if (words_file != 0) $fwrite(words_file, "%.3f %018h\n", $realtime, lines);

  function automatic logic [8:0] threshold_code(string text);
    int magnitude;
    magnitude = text.atoi();
    if (magnitude < 0) magnitude = -magnitude;
    if (magnitude > 255) $fatal(1, "tb_codes: threshold code %s does not fit 8 bits", text);
    return {text.getc(0) == "-", 8'(magnitude)};
  endfunction

  function automatic logic [6:0] tap_code(string text);
    int magnitude;
    magnitude = text.atoi();
    if (magnitude < 0) magnitude = -magnitude;
    if (magnitude > 63) $fatal(1, "tb_codes: tap code %s does not fit 6 bits", text);
    return {text.getc(0) == "-", 6'(magnitude)};
  endfunction

  // one code, by name; "-0" sets the sign bit alone
  function automatic void apply(string key, string value);
    case (key)
      "term_code": term_code = 5'(value.atoi());
      "boost": boost = 3'(value.atoi());
      "thr_ep": thr_ep = threshold_code(value);
      "thr_en": thr_en = threshold_code(value);
      "thr_op": thr_op = threshold_code(value);
      "thr_on": thr_on = threshold_code(value);
      "thr_x": thr_x = threshold_code(value);
      "thr_d": thr_d = threshold_code(value);
      "tap2": tap2 = tap_code(value);
      "tap3": tap3 = tap_code(value);
      "tap4": tap4 = tap_code(value);
      "mute": mute = value.atoi() != 0;
      default: $fatal(1, "tb_codes: unknown code '%s'", key);
    endcase
  endfunction

  initial begin
    string path, line, key, value;
    int file, count;
    longint symbols;
    real at;
    {term_code, boost, thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d, tap2, tap3, tap4, mute} = '0;
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "tb_codes: no +codes=FILE given");
    if (!$value$plusargs("symbols=%d", symbols)) $fatal(1, "tb_codes: no +symbols=N given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_codes: cannot open '%s'", path);

    // codes up to the first 'at' apply at time 0
    while ($fgets(line, file) > 0) begin
      count = $sscanf(line, "%s = %s", key, value);
      if (count <= 0 || key.getc(0) == "#") continue;
      if (count != 2) $fatal(1, "tb_codes: '%s' is not 'code = value'", line);
      if (key == "at") begin
        at = value.atoreal();
        if (at < $realtime) $fatal(1, "tb_codes: 'at = %s' goes back in time", value);
        if (at > $realtime) #(at - $realtime);
      end
      else apply(key, value);
    end
    $fclose(file);

    // the last symbol's word leaves a latency and two words later
    at = (symbols + 128) * model.ui + model.latency;
    if (at > $realtime) #(at - $realtime);
    $display("symbols = %0d", model.decided);
    $display("term_cmp = %0d", term_cmp);
    if (words_file != 0) $fclose(words_file);
    $finish;
  end
endmodule
