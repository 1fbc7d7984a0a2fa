// HANOC real-number model: both oscillators, the switch box and CREF.
//
// Each oscillator's period is a quadratic in its load, fitted on the transistors at one corner and
// read from a parameter file at time 0 (+hanoc_params=PATH). The switch box puts the sensor on OSC1
// and CREF on OSC2, or the other way round when SWAP is high, and every period carries its own
// Gaussian jitter. RUN low holds both nodes at VSS, so the first period after RUN rises charges the
// node from VSS and runs first_extra of a period long.

`timescale 1ns / 1ps

module hanoc_model (
    input  logic       RUN,
    input  logic       SWAP,
    input  logic [4:0] TRIM,
    input  logic [4:0] CTRIM,
    input  real        CX_PF,
    output logic       OSC1,
    output logic       OSC2
);

  // Parameter keys
  localparam int CODES = 32;
  localparam int KEY_CORNER = 0;
  localparam int KEY_OSC1_T0 = 1;
  localparam int KEY_OSC1_K = 2;
  localparam int KEY_OSC1_Q = 3;
  localparam int KEY_OSC2_T0 = 4;
  localparam int KEY_OSC2_K = 5;
  localparam int KEY_OSC2_Q = 6;
  localparam int KEY_TRIM_GAIN = 7;
  localparam int KEY_CREF = KEY_TRIM_GAIN + CODES;
  localparam int KEY_RESIDUAL = KEY_CREF + CODES;
  localparam int KEY_FIRST_EXTRA = KEY_RESIDUAL + 1;
  localparam int KEY_OSC1_JITTER = KEY_FIRST_EXTRA + 1;
  localparam int KEY_OSC2_JITTER = KEY_OSC1_JITTER + 1;
  localparam int KEYS = KEY_OSC2_JITTER + 1;

  // Parameters
  string corner;
  real   osc1_t0_us, osc1_k_us_per_pf, osc1_q_us_per_pf2;
  real   osc2_t0_us, osc2_k_us_per_pf, osc2_q_us_per_pf2;
  real   trim_gain [CODES];
  real   cref_pf [CODES];
  real   residual_gain;
  real   first_extra;
  real   osc1_jitter_ps, osc2_jitter_ps;

  bit    loaded = 1'b0;
  bit    seen [KEYS];
  int    seed1, seed2;

  // Key names
  function automatic string key_name(input int index);
    case (index)
      KEY_CORNER:      return "corner";
      KEY_OSC1_T0:     return "osc1_t0_us";
      KEY_OSC1_K:      return "osc1_k_us_per_pf";
      KEY_OSC1_Q:      return "osc1_q_us_per_pf2";
      KEY_OSC2_T0:     return "osc2_t0_us";
      KEY_OSC2_K:      return "osc2_k_us_per_pf";
      KEY_OSC2_Q:      return "osc2_q_us_per_pf2";
      KEY_RESIDUAL:    return "residual_gain";
      KEY_FIRST_EXTRA: return "first_extra";
      KEY_OSC1_JITTER: return "osc1_jitter_ps";
      KEY_OSC2_JITTER: return "osc2_jitter_ps";
      default:
        if (index >= KEY_TRIM_GAIN && index < KEY_CREF)
          return $sformatf("trim_gain_%0d", index - KEY_TRIM_GAIN);
        else if (index >= KEY_CREF && index < KEY_RESIDUAL)
          return $sformatf("cref_pf_%0d", index - KEY_CREF);
        else
          return "";
    endcase
  endfunction

  function automatic int key_index(input string key);
    for (int index = 0; index < KEYS; index++) begin
      if (key == key_name(index)) return index;
    end
    return -1;
  endfunction

  // A number takes only these characters, and $sscanf must use all of them.
  task automatic parse_real(input string text, output bit ok, output real value);
    string rest;
    byte   character;
    ok = 1'b0;
    for (int position = 0; position < text.len(); position++) begin
      character = text[position];
      if (!((character >= "0" && character <= "9") || character == "+" || character == "-"
            || character == "." || character == "e" || character == "E")) return;
    end
    ok = $sscanf(text, "%f%s", value, rest) == 1;
  endtask

  // Parameter file
  initial begin
    string path, line, key, text, extra;
    int    file, fields, index, comment, line_number;
    real   value;
    bit    number;

    if (!$value$plusargs("hanoc_params=%s", path)) $fatal(1, "hanoc_model: no +hanoc_params=PATH given");
    if (!$value$plusargs("hanoc_seed=%d", seed1)) seed1 = 1;
    seed2 = seed1 + 7919;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hanoc_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      comment = -1;
      for (int position = 0; position < line.len(); position++) begin
        if (comment < 0 && line[position] == "#") comment = position;
      end
      if (comment >= 0) line = line.substr(0, comment - 1);

      key = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", key, text, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "hanoc_model: %s line %0d is not one 'name value' pair: %s", path, line_number, line);

      index = key_index(key);
      if (index < 0) $fatal(1, "hanoc_model: %s line %0d has an unknown key %s", path, line_number, key);
      if (seen[index]) $fatal(1, "hanoc_model: %s line %0d repeats the key %s", path, line_number, key);
      seen[index] = 1'b1;

      if (index == KEY_CORNER) begin
        corner = text;
        continue;
      end
      parse_real(text, number, value);
      if (!number)
        $fatal(1, "hanoc_model: %s line %0d: %s is not a number: %s", path, line_number, key, text);

      case (index)
        KEY_OSC1_T0:     osc1_t0_us = value;
        KEY_OSC1_K:      osc1_k_us_per_pf = value;
        KEY_OSC1_Q:      osc1_q_us_per_pf2 = value;
        KEY_OSC2_T0:     osc2_t0_us = value;
        KEY_OSC2_K:      osc2_k_us_per_pf = value;
        KEY_OSC2_Q:      osc2_q_us_per_pf2 = value;
        KEY_RESIDUAL:    residual_gain = value;
        KEY_FIRST_EXTRA: first_extra = value;
        KEY_OSC1_JITTER: osc1_jitter_ps = value;
        KEY_OSC2_JITTER: osc2_jitter_ps = value;
        default:
          if (index < KEY_CREF) trim_gain[index - KEY_TRIM_GAIN] = value;
          else cref_pf[index - KEY_CREF] = value;
      endcase
    end
    $fclose(file);

    for (index = 0; index < KEYS; index++) begin
      if (!seen[index]) $fatal(1, "hanoc_model: %s has no key %s", path, key_name(index));
    end

    // Values that no period can come from
    for (index = 0; index < CODES; index++) begin
      if (trim_gain[index] <= 0.0) $fatal(1, "hanoc_model: trim_gain_%0d is not positive", index);
      if (cref_pf[index] < 0.0) $fatal(1, "hanoc_model: cref_pf_%0d is negative", index);
    end
    if (trim_gain[16] < 1.0 - 1e-9 || trim_gain[16] > 1.0 + 1e-9)
      $fatal(1, "hanoc_model: trim_gain_16 is %g, not 1", trim_gain[16]);
    if (residual_gain <= -1.0) $fatal(1, "hanoc_model: residual_gain %g leaves no gain", residual_gain);
    if (first_extra <= -1.0) $fatal(1, "hanoc_model: first_extra %g leaves no first period", first_extra);
    if (osc1_jitter_ps < 0.0 || osc2_jitter_ps < 0.0) $fatal(1, "hanoc_model: a jitter is negative");
    check_sensor();

    loaded = 1'b1;
  end

  // Sensor check
  // An always_comb would do, but Icarus warns on $fatal there; the loader checks the value at
  // time 0 and this block every change after it.
  function automatic void check_sensor();
    if (CX_PF < 0.0) $fatal(1, "hanoc_model: CX_PF is negative (%g pF)", CX_PF);
  endfunction

  always @(CX_PF) check_sensor();

  // Periods
  function automatic real osc1_period_us(input real load_pf);
    return osc1_t0_us + osc1_k_us_per_pf * load_pf + osc1_q_us_per_pf2 * load_pf ** 2;
  endfunction

  function automatic real osc2_period_us(input real load_pf, input logic [4:0] trim_code);
    return (osc2_t0_us + osc2_k_us_per_pf * load_pf + osc2_q_us_per_pf2 * load_pf ** 2)
        * (1.0 + residual_gain) / trim_gain[trim_code];
  endfunction

  // Switch box and CREF
  function automatic real osc_load_pf(input bit second);
    if ($isunknown(SWAP)) $fatal(1, "hanoc_model: SWAP is unknown while RUN is high");
    if ($isunknown(CTRIM)) $fatal(1, "hanoc_model: CTRIM is unknown while RUN is high");
    return (SWAP ^ second) ? cref_pf[CTRIM] : CX_PF;
  endfunction

  // Period in ns with its jitter; Icarus's $dist_normal is an integer, so it is drawn in millionths.
  function automatic real jittered_ns(input real period_us, input real jitter_ps, input int draw,
                                      input string name);
    real period;
    if (!(period_us > 0.0)) $fatal(1, "hanoc_model: %s period of %g us at %t", name, period_us, $realtime);
    period = period_us * 1000.0 + jitter_ps * 1e-3 * draw * 1e-6;
    if (!(period > 0.0)) $fatal(1, "hanoc_model: %s period of %g ns at %t", name, period, $realtime);
    return period;
  endfunction

  function automatic real osc1_next_ns();
    return jittered_ns(osc1_period_us(osc_load_pf(1'b0)), osc1_jitter_ps,
                       $dist_normal(seed1, 0, 1000000), "OSC1");
  endfunction

  function automatic real osc2_next_ns();
    if ($isunknown(TRIM)) $fatal(1, "hanoc_model: TRIM is unknown while RUN is high");
    return jittered_ns(osc2_period_us(osc_load_pf(1'b1), TRIM), osc2_jitter_ps,
                       $dist_normal(seed2, 0, 1000000), "OSC2");
  endfunction

  // Oscillators
  // Edges are placed on an absolute time line, so the 1 ps rounding of each delay never adds up.
  // Each loop is disabled when RUN falls and starts again from VSS at the next rise.
  always begin : osc1_loop
    real rise, period;
    OSC1 = 1'b0;
    wait (loaded && RUN === 1'b1);
    period = osc1_next_ns();
    rise = $realtime + period * (1.0 + first_extra);
    #(rise - $realtime);
    forever begin
      period = osc1_next_ns();
      OSC1 = 1'b1;
      #(rise + period / 2.0 - $realtime);
      OSC1 = 1'b0;
      rise = rise + period;
      #(rise - $realtime);
    end
  end

  always begin : osc2_loop
    real rise, period;
    OSC2 = 1'b0;
    wait (loaded && RUN === 1'b1);
    period = osc2_next_ns();
    rise = $realtime + period * (1.0 + first_extra);
    #(rise - $realtime);
    forever begin
      period = osc2_next_ns();
      OSC2 = 1'b1;
      #(rise + period / 2.0 - $realtime);
      OSC2 = 1'b0;
      rise = rise + period;
      #(rise - $realtime);
    end
  end

  always @(negedge RUN) begin
    disable osc1_loop;
    disable osc2_loop;
    OSC1 = 1'b0;
    OSC2 = 1'b0;
  end

endmodule
