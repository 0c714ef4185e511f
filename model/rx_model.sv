// Real-number model of the receiver slice, from the transmitter to the tree's words.
// Once a symbol it sums the victim and crosstalk pulses at the decision instant,
// subtracts the tail taps and decides the summer output against the slicer that the
// other phase's previous decision selects. Code writes are kept with their times and
// take effect after the DAC settling time; each group of 64 decisions leaves on lines
// at the first ck250 edge a path latency after its first symbol.
module rx_model (
  input  logic [4:0]  term_code,
  input  logic [2:0]  boost,
  input  logic [8:0]  thr_ep,
  input  logic [8:0]  thr_en,
  input  logic [8:0]  thr_op,
  input  logic [8:0]  thr_on,
  input  logic [8:0]  thr_x,
  input  logic [8:0]  thr_d,
  input  logic [6:0]  tap2,
  input  logic [6:0]  tap3,
  input  logic [6:0]  tap4,
  input  logic        mute,
  output logic        ck250,
  output logic [71:0] lines,
  output logic        term_cmp
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam int PHASES = 16;
  localparam int LAG_FIRST = -8;
  localparam int LAG_LAST = 23;
  localparam int LAGS = LAG_LAST - LAG_FIRST + 1;
  localparam int CURVE_POINTS = 512;
  localparam longint RING = 1024;
  localparam longint WRITES = 256;
  localparam int DATA_RANGE = 100;
  localparam int ERROR_RANGE = 200;
  localparam int TAP_RANGE = 63;
  localparam int ORDER [8] = '{0, 2, 4, 6, 1, 3, 5, 7};

  // slicer indices
  localparam int EP = 0, EN = 1, OP = 2, ON = 3, X = 4;

  // parameters from the file
  string corner;
  real   ui /*verilator public_flat_rd*/;
  real   latency /*verilator public_flat_rd*/;
  real   phase, tap_edge, noise, settle;
  int    boost_code, rotation;
  real   pulse [2][LAGS][PHASES];
  real   crosstalk [2][LAGS][PHASES];
  real   offset [2];
  real   mute_offset [2];
  real   slicer_offset [5];
  real   error_shift;
  int    threshold_points;
  real   threshold_code [CURVE_POINTS];
  real   threshold_mv [CURVE_POINTS];
  int    tap_points;
  real   tap_code [CURVE_POINTS];
  real   tap_mv [3][CURVE_POINTS];
  bit    term_table [32];

  // pulses at the decision instant, and the lags in use
  real   pulse_now [2][LAGS];
  real   crosstalk_now [2][LAGS];
  int    lag_low, lag_high;

  // run settings
  int    victim_order, aggressor_order;
  longint unsigned victim_state, aggressor_state, noise_state;
  bit    victim_from_file;
  bit    victim_bits [$];
  int    victim_index;
  int    trace_file;
  int    wave_file /*verilator public_flat_rd*/;
  longint wave_from /*verilator public_flat_rd*/;
  longint wave_count /*verilator public_flat_rd*/;
  bit    wave_quiet;
  bit    wave_victim [$];
  bit    wave_aggressor [$];

  // symbol history, indexed modulo RING
  bit    sent [RING];
  bit    aggressor_sent [RING];
  bit    decision [RING];
  bit    error_decision [RING];
  real   noise_even [RING];
  real   noise_odd [RING];
  longint generated /*verilator public_flat_rd*/;
  longint decided /*verilator public_flat_rd*/;
  longint launched;

  // bits compared with the sent ones, from a symbol the bench chooses
  longint count_from;
  longint bits_counted /*verilator public_flat_rd*/;
  longint errors_counted /*verilator public_flat_rd*/;

  // code writes with their times
  realtime write_time [WRITES];
  real   write_threshold [WRITES][5];
  real   write_tap [WRITES][3];
  bit    write_mute [WRITES];
  longint writes;
  longint write_now;
  logic [83:0] codes_seen;
  bit    ready;

  function automatic int slot(longint n);
    return int'(n & (RING - 1));
  endfunction

  function automatic int entry(longint w);
    return int'(w & (WRITES - 1));
  endfunction

  // parameter file

  function automatic bit is_number(string token);
    int i, digits, dots;
    byte c;
    digits = 0;
    dots = 0;
    i = 0;
    if (token.len() == 0) return 0;
    c = token.getc(0);
    if (c == "+" || c == "-") i++;
    for (; i < token.len(); i++) begin
      c = token.getc(i);
      if (c >= "0" && c <= "9") digits++;
      else if (c == "e" || c == "E") begin
        if (digits == 0 || i + 1 >= token.len()) return 0;
        c = token.getc(i + 1);
        if (c == "+" || c == "-") i++;
        if (i + 1 >= token.len()) return 0;
        for (i = i + 1; i < token.len(); i++) begin
          c = token.getc(i);
          if (c < "0" || c > "9") return 0;
        end
        return 1;
      end
      else if (c == ".") begin
        if (++dots > 1) return 0;
      end
      else return 0;
    end
    return digits > 0;
  endfunction

  function automatic void split(string text, ref string tokens [$]);
    string token;
    byte c;
    tokens.delete();
    token = "";
    for (int i = 0; i < text.len(); i++) begin
      c = text.getc(i);
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end
      else token = {token, string'(c)};
    end
    if (token.len() > 0) tokens.push_back(token);
  endfunction

  function automatic void file_error(string path, int number, string message);
    $fatal(1, "rx_model: %s line %0d: %s", path, number, message);
  endfunction

  function automatic void numbers(string path, int number, string key, string tokens [$],
                                  int count, ref real values [$]);
    values.delete();
    if (count > 0 && tokens.size() != count)
      file_error(path, number, $sformatf("%s takes %0d values, not %0d", key, count, tokens.size()));
    if (tokens.size() == 0)
      file_error(path, number, $sformatf("%s has no value", key));
    foreach (tokens[i]) begin
      if (!is_number(tokens[i]))
        file_error(path, number, $sformatf("%s: '%s' is not a number", key, tokens[i]));
      values.push_back(tokens[i].atoreal());
    end
  endfunction

  function automatic void read_parameters(string path);
    int file, number, lag, at;
    string line, key, text, bracket;
    string tokens [$];
    real values [$];
    real list_threshold_code [$], list_threshold_mv [$], list_tap_code [$];
    real list_tap [3][$];
    bit seen [string];
    bit header;
    bit lag_seen [4][LAGS];
    string required [$];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rx_model: cannot open parameter file '%s'", path);
    number = 0;
    header = 0;
    foreach (pulse[s, k, j]) begin
      pulse[s][k][j] = 0.0;
      crosstalk[s][k][j] = 0.0;
    end
    while ($fgets(line, file) > 0) begin
      number++;
      at = -1;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "#") begin
          at = i;
          break;
        end
      if (at >= 0) line = (at == 0) ? "" : line.substr(0, at - 1);
      split(line, tokens);
      if (tokens.size() == 0) continue;
      if (!header) begin
        if (tokens.size() != 2 || tokens[0] != "korspec-model-parameters" || tokens[1] != "1")
          file_error(path, number, "the first line must be 'korspec-model-parameters 1'");
        header = 1;
        continue;
      end
      if (tokens.size() < 2 || tokens[1] != "=")
        file_error(path, number, "expected 'key = values'");
      key = tokens[0];
      void'(tokens.pop_front());
      void'(tokens.pop_front());

      // indexed keys: pulse_even[k] and the like
      lag = 0;
      at = -1;
      for (int i = 0; i < key.len(); i++)
        if (key.getc(i) == "[") begin
          at = i;
          break;
        end
      if (at > 0) begin
        if (key.getc(key.len() - 1) != "]")
          file_error(path, number, $sformatf("key '%s' lacks its closing bracket", key));
        bracket = key.substr(at + 1, key.len() - 2);
        if (!is_number(bracket) || bracket.atoreal() != real'(bracket.atoi()))
          file_error(path, number, $sformatf("lag '%s' is not a whole number", bracket));
        lag = bracket.atoi();
        if (lag < LAG_FIRST || lag > LAG_LAST)
          file_error(path, number, $sformatf("lag %0d is outside %0d to %0d", lag, LAG_FIRST, LAG_LAST));
        text = key.substr(0, at - 1);
        begin
          int which;
          which = 0;
          case (text)
            "pulse_even": which = 0;
            "pulse_odd": which = 1;
            "crosstalk_even": which = 2;
            "crosstalk_odd": which = 3;
            default: file_error(path, number, $sformatf("unknown key '%s'", key));
          endcase
          if (lag_seen[which][lag - LAG_FIRST])
            file_error(path, number, $sformatf("%s given twice", key));
          lag_seen[which][lag - LAG_FIRST] = 1;
          numbers(path, number, key, tokens, PHASES, values);
          for (int j = 0; j < PHASES; j++)
            if (which < 2) pulse[which][lag - LAG_FIRST][j] = values[j];
            else crosstalk[which - 2][lag - LAG_FIRST][j] = values[j];
        end
        continue;
      end

      if (seen.exists(key)) file_error(path, number, $sformatf("%s given twice", key));
      seen[key] = 1;
      case (key)
        "corner": begin
          if (tokens.size() != 1) file_error(path, number, "corner takes one word");
          corner = tokens[0];
        end
        "ui": begin numbers(path, number, key, tokens, 1, values); ui = values[0]; end
        "phase": begin numbers(path, number, key, tokens, 1, values); phase = values[0]; end
        "boost": begin
          numbers(path, number, key, tokens, 1, values);
          if (values[0] != $floor(values[0])) file_error(path, number, "boost must be a whole number");
          boost_code = int'(values[0]);
        end
        "tap_edge": begin numbers(path, number, key, tokens, 1, values); tap_edge = values[0]; end
        "noise": begin numbers(path, number, key, tokens, 1, values); noise = values[0]; end
        "settle": begin numbers(path, number, key, tokens, 1, values); settle = values[0]; end
        "latency": begin numbers(path, number, key, tokens, 1, values); latency = values[0]; end
        "error_shift": begin numbers(path, number, key, tokens, 1, values); error_shift = values[0]; end
        "rotation": begin
          numbers(path, number, key, tokens, 1, values);
          if (values[0] != $floor(values[0])) file_error(path, number, "rotation must be a whole number");
          rotation = int'(values[0]);
        end
        "offset": begin
          numbers(path, number, key, tokens, 2, values);
          offset[0] = values[0];
          offset[1] = values[1];
        end
        "mute_offset": begin
          numbers(path, number, key, tokens, 2, values);
          mute_offset[0] = values[0];
          mute_offset[1] = values[1];
        end
        "slicer_offset": begin
          numbers(path, number, key, tokens, 5, values);
          foreach (slicer_offset[i]) slicer_offset[i] = values[i];
        end
        "threshold_code": begin numbers(path, number, key, tokens, 0, values); list_threshold_code = values; end
        "threshold_mv": begin numbers(path, number, key, tokens, 0, values); list_threshold_mv = values; end
        "tap_code": begin numbers(path, number, key, tokens, 0, values); list_tap_code = values; end
        "tap2_mv": begin numbers(path, number, key, tokens, 0, values); list_tap[0] = values; end
        "tap3_mv": begin numbers(path, number, key, tokens, 0, values); list_tap[1] = values; end
        "tap4_mv": begin numbers(path, number, key, tokens, 0, values); list_tap[2] = values; end
        "term_cmp": begin
          numbers(path, number, key, tokens, 32, values);
          foreach (term_table[i]) begin
            if (values[i] != 0.0 && values[i] != 1.0)
              file_error(path, number, "term_cmp values must be 0 or 1");
            term_table[i] = values[i] != 0.0;
          end
        end
        default: file_error(path, number, $sformatf("unknown key '%s'", key));
      endcase
    end
    $fclose(file);
    if (!header) $fatal(1, "rx_model: %s is empty", path);
    // the logic bench's own files model no transistor latch
    if (!seen.exists("error_shift")) error_shift = 0.0;

    // every key present and in range
    required = '{"corner", "ui", "phase", "boost", "offset", "mute_offset", "slicer_offset",
                 "threshold_code", "threshold_mv", "tap_code", "tap2_mv", "tap3_mv", "tap4_mv",
                 "tap_edge", "noise", "settle", "latency", "term_cmp", "rotation"};
    foreach (required[i])
      if (!seen.exists(required[i])) $fatal(1, "rx_model: %s has no '%s'", path, required[i]);
    if (!(ui > 0.0)) $fatal(1, "rx_model: %s: ui must be positive", path);
    if (phase < 0.0 || phase >= PHASES) $fatal(1, "rx_model: %s: phase must lie in 0 to 16", path);
    if (boost_code < 0 || boost_code > 7) $fatal(1, "rx_model: %s: boost must be 0 to 7", path);
    if (rotation < 0 || rotation > 7) $fatal(1, "rx_model: %s: rotation must be 0 to 7", path);
    if (noise < 0.0) $fatal(1, "rx_model: %s: noise must not be negative", path);
    if (!(settle > 0.0)) $fatal(1, "rx_model: %s: settle must be positive", path);
    if (latency < 64 * ui) $fatal(1, "rx_model: %s: latency must be at least 64 UI", path);
    if (tap_edge <= phase || tap_edge > phase + 2 * PHASES)
      $fatal(1, "rx_model: %s: tap_edge must lie after phase and within two UI of it", path);
    if (!seen_any_lag(lag_seen)) $fatal(1, "rx_model: %s holds no pulse", path);
    curve(path, "threshold", list_threshold_code, list_threshold_mv, ERROR_RANGE, threshold_points,
          threshold_code, threshold_mv);
    for (int k = 0; k < 3; k++) begin
      real tap_curve [CURVE_POINTS];
      curve(path, $sformatf("tap%0d", k + 2), list_tap_code, list_tap[k], TAP_RANGE, tap_points,
            tap_code, tap_curve);
      for (int i = 0; i < tap_points; i++) tap_mv[k][i] = tap_curve[i];
    end
  endfunction

  function automatic bit seen_any_lag(bit lag_seen [4][LAGS]);
    foreach (lag_seen[t, k]) if (lag_seen[t][k]) return 1;
    return 0;
  endfunction

  function automatic void curve(string path, string name, real codes [$], real mv [$], int range,
                                output int points, output real code_out [CURVE_POINTS],
                                output real mv_out [CURVE_POINTS]);
    if (codes.size() != mv.size())
      $fatal(1, "rx_model: %s: %s curve has %0d codes and %0d values", path, name, codes.size(), mv.size());
    if (codes.size() < 2 || codes.size() > CURVE_POINTS)
      $fatal(1, "rx_model: %s: %s curve needs 2 to %0d points", path, name, CURVE_POINTS);
    if (codes[0] > -range || codes[codes.size() - 1] < range)
      $fatal(1, "rx_model: %s: %s curve must cover codes -%0d to %0d", path, name, range, range);
    for (int i = 1; i < codes.size(); i++)
      if (codes[i] <= codes[i - 1])
        $fatal(1, "rx_model: %s: %s curve codes must increase", path, name);
    points = codes.size();
    for (int i = 0; i < points; i++) begin
      code_out[i] = codes[i];
      mv_out[i] = mv[i];
    end
  endfunction

  // code to millivolts, interpolated

  function automatic real interpolate(real code, int points, real codes [CURVE_POINTS],
                                      real mv [CURVE_POINTS]);
    int i;
    i = 1;
    while (i < points - 1 && codes[i] < code) i++;
    return mv[i - 1] + (mv[i] - mv[i - 1]) * (code - codes[i - 1]) / (codes[i] - codes[i - 1]);
  endfunction

  function automatic int signed_threshold(logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic int signed_tap(logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // pulses at the decision instant

  function automatic void decision_pulses();
    int whole;
    real part;
    whole = int'($floor(phase));
    part = phase - whole;
    lag_low = LAGS;
    lag_high = -1;
    for (int s = 0; s < 2; s++)
      for (int k = 0; k < LAGS; k++) begin
        real next_pulse, next_crosstalk;
        if (whole + 1 < PHASES) begin
          next_pulse = pulse[s][k][whole + 1];
          next_crosstalk = crosstalk[s][k][whole + 1];
        end
        else begin
          next_pulse = (k + 1 < LAGS) ? pulse[s][k + 1][0] : 0.0;
          next_crosstalk = (k + 1 < LAGS) ? crosstalk[s][k + 1][0] : 0.0;
        end
        pulse_now[s][k] = pulse[s][k][whole] + part * (next_pulse - pulse[s][k][whole]);
        crosstalk_now[s][k] = crosstalk[s][k][whole] + part * (next_crosstalk - crosstalk[s][k][whole]);
        for (int j = 0; j < PHASES; j++)
          if (pulse[s][k][j] != 0.0 || crosstalk[s][k][j] != 0.0) begin
            if (k < lag_low) lag_low = k;
            if (k > lag_high) lag_high = k;
          end
      end
    // above phase 15 a lag takes its next lag's first sample
    if (whole + 1 >= PHASES && lag_low > 0) lag_low--;
  endfunction

  // transmitters

  function automatic int prbs_tap(int order);
    case (order)
      7: return 6;
      9: return 5;
      15: return 14;
      31: return 28;
      default: return 0;
    endcase
  endfunction

  function automatic bit prbs_next(int order, ref longint unsigned state);
    bit value;
    longint unsigned mask;
    mask = (64'd1 << order) - 1;
    value = state[order - 1] ^ state[prbs_tap(order) - 1];
    state = ((state << 1) | longint'(value)) & mask;
    return value;
  endfunction

  function automatic void generate_symbol();
    bit victim_bit, aggressor_bit;
    longint n;
    n = generated;
    if (victim_from_file) begin
      victim_bit = victim_bits[victim_index];
      victim_index = (victim_index + 1) % victim_bits.size();
    end
    else victim_bit = prbs_next(victim_order, victim_state);
    aggressor_bit = (aggressor_order > 0) ? prbs_next(aggressor_order, aggressor_state) : 1'b0;
    if (n >= wave_from && n - wave_from < longint'(wave_victim.size())) victim_bit = wave_victim[n - wave_from];
    if (n >= wave_from && n - wave_from < longint'(wave_aggressor.size())) aggressor_bit = wave_aggressor[n - wave_from];
    sent[slot(n)] = victim_bit;
    aggressor_sent[slot(n)] = aggressor_bit;
    generated++;
  endfunction

  // seeded Gaussian noise, two values a symbol

  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic void draw_noise(longint n);
    real radius, angle;
    if (noise == 0.0 || (wave_quiet && n >= wave_from && n < wave_from + wave_count)) begin
      noise_even[slot(n)] = 0.0;
      noise_odd[slot(n)] = 0.0;
      return;
    end
    radius = noise * $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    noise_even[slot(n)] = radius * $cos(angle);
    noise_odd[slot(n)] = radius * $sin(angle);
  endfunction

  // the summer and the slicers

  function automatic real decided_symbol(longint m);
    if (m < 0) return -1.0;
    return decision[slot(m)] ? 1.0 : -1.0;
  endfunction

  function automatic real victim_symbol(longint m);
    if (m < 0) return 0.0;
    return sent[slot(m)] ? 1.0 : -1.0;
  endfunction

  function automatic real aggressor_symbol(longint m);
    if (m < 0 || aggressor_order == 0) return 0.0;
    return aggressor_sent[slot(m)] ? 1.0 : -1.0;
  endfunction

  function automatic real taps_of(longint m, longint w);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 3; k++) sum += write_tap[entry(w)][k] * decided_symbol(m - longint'(k + 2));
    return sum;
  endfunction

  function automatic real summer(int side, longint n, longint w);
    real sum;
    sum = 0.0;
    if (!write_mute[entry(w)]) begin
      for (int k = lag_low; k <= lag_high; k++) begin
        sum += pulse_now[side][k] * victim_symbol(n - longint'(k + LAG_FIRST));
        sum += crosstalk_now[side][k] * aggressor_symbol(n - longint'(k + LAG_FIRST));
      end
      sum += offset[side];
    end
    else sum += mute_offset[side];
    sum -= taps_of(n, w);
    sum += (side == 0) ? noise_even[slot(n)] : noise_odd[slot(n)];
    return sum;
  endfunction

  function automatic void decide(longint n);
    realtime instant;
    int side, chosen;
    real y, threshold;
    instant = (n + phase / PHASES) * ui;
    while (write_now + 1 < writes && write_time[entry(write_now + 1)] <= instant - settle)
      write_now++;
    while (generated <= n - longint'(LAG_FIRST)) generate_symbol();
    draw_noise(n);
    side = int'(n & 1);
    y = summer(side, n, write_now);
    chosen = (side == 0) ? (decided_symbol(n - 1) > 0 ? EP : EN) : (decided_symbol(n - 1) > 0 ? OP : ON);
    threshold = write_threshold[entry(write_now)][chosen] + slicer_offset[chosen];
    decision[slot(n)] = y > threshold;
    // The error slicer's latch heats unevenly while it decides mostly zeros on data; a
    // muted summer holds it at its trip, where it decides both alike.
    if (n % 8 == 0)
      error_decision[slot(n)] = y > write_threshold[entry(write_now)][X] + slicer_offset[X]
                                    + (write_mute[entry(write_now)] ? 0.0 : error_shift);
    if (count_from >= 0 && n >= count_from) begin
      bits_counted++;
      if (decision[slot(n)] != sent[slot(n)]) errors_counted++;
    end
    if (trace_file != 0)
      $fwrite(trace_file, "%0d %0d %0d %.6f %.6f %0d\n", n, sent[slot(n)], aggressor_sent[slot(n)],
              y, threshold, decision[slot(n)]);
    if (wave_file != 0 && n >= wave_from && n < wave_from + wave_count) wave(n);
    decided = n + 1;
  endfunction

  // both summers at 16 phases a UI, for the eye

  function automatic void wave(longint n);
    string text;
    real plus_threshold, minus_threshold;
    int side;
    side = int'(n & 1);
    plus_threshold = write_threshold[entry(write_now)][side == 1 ? OP : EP] + slicer_offset[side == 1 ? OP : EP];
    minus_threshold = write_threshold[entry(write_now)][side == 1 ? ON : EN] + slicer_offset[side == 1 ? ON : EN];
    text = $sformatf("%0d %0d %0d %.4f %.4f", n, sent[slot(n)], decision[slot(n)],
                     plus_threshold, minus_threshold);
    for (int s = 0; s < 2; s++) begin
      string taps_text;
      taps_text = "";
      for (int j = 0; j < PHASES; j++) begin
        real sum, taps, instant;
        longint m;
        sum = 0.0;
        if (!write_mute[entry(write_now)]) begin
          for (int k = lag_low; k <= lag_high; k++) begin
            sum += pulse[s][k][j] * victim_symbol(n - longint'(k + LAG_FIRST));
            sum += crosstalk[s][k][j] * aggressor_symbol(n - longint'(k + LAG_FIRST));
          end
          sum += offset[s];
        end
        else sum += mute_offset[s];
        sum += (s == 0) ? noise_even[slot(n)] : noise_odd[slot(n)];
        // the taps of this summer's symbol whose two-UI hold covers the instant
        instant = n + real'(j) / PHASES - tap_edge / PHASES;
        m = longint'($ceil(instant));
        if (int'(m & 1) != s) m++;
        taps = (m - 2 <= decided) ? taps_of(m, write_now) : 0.0;
        text = {text, $sformatf(" %.4f", sum - taps)};
        taps_text = {taps_text, $sformatf(" %.4f", taps)};
      end
      text = {text, taps_text};
    end
    $fwrite(wave_file, "%s\n", text);
  endfunction

  // bench controls

  // the transmitter turns to a PRBS from its all-ones state at the next symbol it sends
  function automatic void transmit(int order);
    victim_from_file = 0;
    victim_order = order;
    victim_state = (64'd1 << order) - 1;
  endfunction

  // compare decisions with the sent bits from the next symbol on
  function automatic void start_count();
    count_from = generated;
    bits_counted = 0;
    errors_counted = 0;
  endfunction

  // the wave window starts at the next symbol sent; returns its first symbol
  function automatic longint open_wave();
    if (wave_file == 0) $fatal(1, "rx_model: a wave window needs +wave=FILE");
    wave_from = generated;
    return wave_from;
  endfunction

  // code writes

  function automatic void check_codes(bit check_boost);
    logic [8:0] thresholds [6];
    logic [6:0] taps [3];
    string names [6];
    thresholds = '{thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d};
    names = '{"thr_ep", "thr_en", "thr_op", "thr_on", "thr_x", "thr_d"};
    taps = '{tap2, tap3, tap4};
    foreach (thresholds[i]) begin
      assert (!(thresholds[i][8] && thresholds[i][7:0] == 0))
        else $fatal(1, "rx_model: %s written as minus zero at %.1f ps", names[i], $realtime);
      assert (thresholds[i][7:0] <= ((i < 4) ? DATA_RANGE : ERROR_RANGE))
        else $fatal(1, "rx_model: %s magnitude %0d beyond %0d codes at %.1f ps", names[i],
                    thresholds[i][7:0], (i < 4) ? DATA_RANGE : ERROR_RANGE, $realtime);
    end
    foreach (taps[i])
      assert (!(taps[i][6] && taps[i][5:0] == 0))
        else $fatal(1, "rx_model: tap%0d written as minus zero at %.1f ps", i + 2, $realtime);
    if (check_boost)
      assert (boost == 3'(boost_code))
      else $fatal(1, "rx_model: boost %0d written, but the pulses hold for boost %0d", boost, boost_code);
  endfunction

  function automatic void record_write();
    longint w;
    logic [8:0] thresholds [5];
    logic [6:0] taps [3];
    // the logic's reset sets the boost after time 0
    check_codes($realtime > 0);
    // a second write at the same instant replaces the first
    if (writes > 0 && write_time[entry(writes - 1)] == $realtime) w = writes - 1;
    else begin
      if (writes - write_now >= WRITES) $fatal(1, "rx_model: more than %0d code writes pending", WRITES);
      w = writes;
      writes++;
    end
    thresholds = '{thr_ep, thr_en, thr_op, thr_on, thr_x};
    taps = '{tap2, tap3, tap4};
    write_time[entry(w)] = $realtime;
    foreach (thresholds[i])
      write_threshold[entry(w)][i] = interpolate(real'(signed_threshold(thresholds[i])), threshold_points,
                                                    threshold_code, threshold_mv);
    foreach (taps[i])
      write_tap[entry(w)][i] = interpolate(real'(signed_tap(taps[i])), tap_points, tap_code, tap_mv[i]);
    write_mute[entry(w)] = mute;
  endfunction

  // words to the logic

  function automatic logic [71:0] word_of(longint group);
    longint first;
    logic [71:0] word;
    first = 64 * group - rotation;
    while (decided < first + 72) decide(decided);
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < 8; k++) begin
        longint n;
        n = first + 8 * k + (ORDER[b] + rotation) % 8;
        word[8 * b + k] = (n >= 0) ? decision[slot(n)] : 1'b0;
      end
    // the error line's decimator closes on the edge that launches line 0, so it
    // carries the error of line 0's next symbol
    for (int k = 0; k < 8; k++) begin
      longint n;
      n = first + 8 * (k + 1) + rotation % 8;
      word[64 + k] = (n >= 0) ? error_decision[slot(n)] : 1'b0;
    end
    return word;
  endfunction

  // start-up

  function automatic void read_bits(string path, ref bit bits [$]);
    int file, code;
    byte c;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rx_model: cannot open bit file '%s'", path);
    bits.delete();
    while (1) begin
      code = $fgetc(file);
      if (code < 0) break;
      c = byte'(code);
      if (c == "0" || c == "1") bits.push_back(c == "1");
      else if (c != " " && c != "\n" && c != "\r" && c != "\t")
        $fatal(1, "rx_model: bit file '%s' holds '%c'", path, c);
    end
    $fclose(file);
    if (bits.size() == 0) $fatal(1, "rx_model: bit file '%s' holds no bits", path);
  endfunction

  function automatic int order_of(string name, string what);
    case (name)
      "prbs7": return 7;
      "prbs9": return 9;
      "prbs15": return 15;
      "prbs31": return 31;
      "off": return 0;
      default: $fatal(1, "rx_model: unknown %s '%s'", what, name);
    endcase
    return 0;
  endfunction

  function automatic longint unsigned seed_of(string plusarg, int order, longint unsigned fallback);
    string text;
    longint unsigned value;
    if (!$value$plusargs({plusarg, "=%s"}, text)) return fallback;
    if (text.len() > 2 && text.substr(0, 1) == "0x") value = text.substr(2, text.len() - 1).atohex();
    else value = text.atoi();
    if (order > 0 && (value == 0 || value >= (64'd1 << order)))
      $fatal(1, "rx_model: %s %s is outside 1 to 2^%0d - 1", plusarg, text, order);
    return value;
  endfunction

  initial begin
    string path, name;
    ck250 = 1'b0;
    lines = '0;
    term_cmp = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rx_model: no +params=FILE given");
    read_parameters(path);
    decision_pulses();

    if (!$value$plusargs("victim=%s", name)) name = "prbs31";
    victim_from_file = name == "file";
    if (victim_from_file) begin
      string bits_path;
      if (!$value$plusargs("victim_file=%s", bits_path)) $fatal(1, "rx_model: +victim=file needs +victim_file=FILE");
      read_bits(bits_path, victim_bits);
      victim_order = 0;
    end
    else begin
      victim_order = order_of(name, "victim");
      if (victim_order == 0) $fatal(1, "rx_model: the victim cannot be off");
    end
    victim_state = seed_of("victim_seed", victim_order, (64'd1 << victim_order) - 1);
    if (!$value$plusargs("aggressor=%s", name)) name = "prbs9";
    aggressor_order = order_of(name, "aggressor");
    aggressor_state = seed_of("aggressor_seed", aggressor_order, 64'h1C3);
    noise_state = seed_of("noise_seed", 0, 1);
    if (noise_state == 0) $fatal(1, "rx_model: +noise_seed must not be 0");
    // the transistor lane has no noise, so its eye is compared without
    wave_quiet = $test$plusargs("wave_no_noise");

    trace_file = 0;
    if ($value$plusargs("trace=%s", name)) begin
      trace_file = $fopen(name, "w");
      if (trace_file == 0) $fatal(1, "rx_model: cannot write '%s'", name);
    end
    wave_file = 0;
    wave_from = 0;
    wave_count = 0;
    if ($value$plusargs("wave=%s", name)) begin
      string text;
      wave_file = $fopen(name, "w");
      if (wave_file == 0) $fatal(1, "rx_model: cannot write '%s'", name);
      // a bench may open the window later with open_wave()
      if ($value$plusargs("wave_from=%s", text)) wave_from = text.atoi();
      else wave_from = 64'h3FFF_FFFF_FFFF_FFFF;
      if ($value$plusargs("wave_bits=%s", text)) read_bits(text, wave_victim);
      if ($value$plusargs("wave_aggressor=%s", text)) read_bits(text, wave_aggressor);
      if ($value$plusargs("wave_count=%s", text)) wave_count = text.atoi();
      else wave_count = wave_victim.size();
      if (wave_count <= 0) $fatal(1, "rx_model: +wave needs +wave_count=N or +wave_bits=FILE");
      $fwrite(wave_file, "# corner %s ui %.4f phase %.4f tap_edge %.4f noise %.4f\n", corner, ui, phase,
              tap_edge, noise);
    end
    else wave_from = 64'h3FFF_FFFF_FFFF_FFFF;

    generated = 0;
    decided = 0;
    count_from = -1;
    bits_counted = 0;
    errors_counted = 0;
    launched = -1;
    writes = 0;
    write_now = 0;
    record_write();
    codes_seen = {term_code, boost, thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d, tap2, tap3, tap4, mute};
    term_cmp = term_table[term_code];
    ready = 1;
    $display("rx_model: %s, phase %.2f/16 UI, noise %.2f mV rms, settle %.1f ps, latency %.1f ps, rotation %0d, error shift %.2f mV",
             corner, phase, noise, settle, latency, rotation, error_shift);
  end

  // every code write, with its time
  always @(term_code, boost, thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d, tap2, tap3, tap4, mute) begin
    logic [83:0] now;
    now = {term_code, boost, thr_ep, thr_en, thr_op, thr_on, thr_x, thr_d, tap2, tap3, tap4, mute};
    if (ready && now != codes_seen) begin
      codes_seen = now;
      record_write();
    end
  end

  // termination comparator, settled after the code
  always @(term_code)
    if (ready)
      fork
        begin
          automatic logic [4:0] code = term_code;
          #(settle);
          term_cmp = term_table[code];
        end
      join_none

  // 250 MHz words
  always begin
    longint group;
    if (!ready) @(posedge ready);
    #(32 * ui);
    ck250 = 1'b1;
    group = longint'($floor(($realtime - latency) / (64 * ui) - phase / (64.0 * PHASES)
                            + real'(rotation) / 64.0));
    if (group > launched + 1 && launched >= 0)
      $fatal(1, "rx_model: group %0d skipped at %.1f ps", launched + 1, $realtime);
    if (group > launched) begin
      launched = group;
      lines <= word_of(group);
    end
    #(32 * ui);
    ck250 = 1'b0;
  end

  final begin
    if (trace_file != 0) $fclose(trace_file);
    if (wave_file != 0) $fclose(wave_file);
  end
endmodule
