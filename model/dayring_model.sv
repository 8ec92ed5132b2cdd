// Dayring real-number model
//
// The model follows one RF sample at a time through the mixer. The source EMF forms the port
// voltage through the divider of the 100 ohm source and Zin(TRIM) = R(TRIM) || Zring, the ring
// applies a1 v + a3 v^3, a unit square wave at the LO frequency commutates the result, and a
// first-order low-pass whose gain equals the IF network's gain at the IF frequency brings it to
// the load. Every parameter comes from a file that the model testbench writes at one corner.

module dayring_model #(
    parameter string PARAMETERS = "dayring_model.par"
) (
    input  logic       sample,
    input  real        emf,
    input  logic [2:0] trim,
    output real        if_out
);

  localparam int CODES = 8;

  // parameters from the file
  real f_lo, f_if, source_ohms;
  int samples_per_lo;
  real r_trim_re[CODES], r_trim_im[CODES];
  real zring_re, zring_im;
  real a1, a3;
  real if_gain_re, if_gain_im;

  // derived
  real sample_period;
  real if_dc_gain, if_pole_hz;
  real filter_alpha;

  // state
  int lo_index;
  real mixed_before;

  // complex helpers
  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real inverse_re(input real re, input real im);
    return re / (re * re + im * im);
  endfunction

  function automatic real inverse_im(input real re, input real im);
    return -im / (re * re + im * im);
  endfunction

  // Zin(TRIM) = R(TRIM) || Zring, through admittances
  function automatic real zin_re(input logic [2:0] code);
    real y_re, y_im;
    y_re = inverse_re(r_trim_re[code], r_trim_im[code]) + inverse_re(zring_re, zring_im);
    y_im = inverse_im(r_trim_re[code], r_trim_im[code]) + inverse_im(zring_re, zring_im);
    return inverse_re(y_re, y_im);
  endfunction

  function automatic real zin_im(input logic [2:0] code);
    real y_re, y_im;
    y_re = inverse_re(r_trim_re[code], r_trim_im[code]) + inverse_re(zring_re, zring_im);
    y_im = inverse_im(r_trim_re[code], r_trim_im[code]) + inverse_im(zring_re, zring_im);
    return inverse_im(y_re, y_im);
  endfunction

  // |Vport / EMF| = |Zin / (Zin + Rs)|
  function automatic real port_gain(input logic [2:0] code);
    real z_re, z_im;
    z_re = zin_re(code);
    z_im = zin_im(code);
    return magnitude(z_re, z_im) / magnitude(z_re + source_ohms, z_im);
  endfunction

  // parameter file
  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  task automatic load(input string path);
    int file, line_number, count, code;
    string line, key;
    real first, second;
    // Filled only by trailing text, which the count of $sscanf then shows
    /* verilator lint_off UNUSEDSIGNAL */
    string extra;
    /* verilator lint_on UNUSEDSIGNAL */
    bit seen_f_lo, seen_f_if, seen_source, seen_samples;
    bit seen_zring, seen_a1, seen_a3, seen_if_gain;
    bit seen_trim[CODES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dayring_model: cannot open parameter file %s", path);
    foreach (seen_trim[index]) seen_trim[index] = 1'b0;
    line_number = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      key = "";
      if ($sscanf(line, "%s", key) != 1 || key[0] == "#") continue;

      // one value
      if (key == "f_lo" || key == "f_if" || key == "source_ohms"
          || key == "samples_per_lo" || key == "a1" || key == "a3") begin
        count = $sscanf(line, "%s %f %s", key, first, extra);
        if (count != 2 || !finite(first))
          $fatal(1, "dayring_model: %s line %0d: %s needs one number", path, line_number, key);
        if (key == "f_lo") begin
          f_lo = first;
          seen_f_lo = 1;
        end else if (key == "f_if") begin
          f_if = first;
          seen_f_if = 1;
        end else if (key == "source_ohms") begin
          source_ohms = first;
          seen_source = 1;
        end else if (key == "samples_per_lo") begin
          samples_per_lo = int'(first);
          seen_samples = 1;
        end else if (key == "a1") begin
          a1 = first;
          seen_a1 = 1;
        end else begin
          a3 = first;
          seen_a3 = 1;
        end

      // a complex value
      end else if (key == "zring" || key == "if_gain") begin
        count = $sscanf(line, "%s %f %f %s", key, first, second, extra);
        if (count != 3 || !finite(first) || !finite(second))
          $fatal(1, "dayring_model: %s line %0d: %s needs two numbers", path, line_number, key);
        if (key == "zring") begin
          zring_re = first; zring_im = second; seen_zring = 1;
        end else begin
          if_gain_re = first; if_gain_im = second; seen_if_gain = 1;
        end

      // R(TRIM) of one code
      end else if (key == "r_trim") begin
        count = $sscanf(line, "%s %d %f %f %s", key, code, first, second, extra);
        if (count != 4 || !finite(first) || !finite(second))
          $fatal(1, "dayring_model: %s line %0d: r_trim needs a code and two numbers", path,
                 line_number);
        if (code < 0 || code >= CODES)
          $fatal(1, "dayring_model: %s line %0d: code %0d is outside 0 to 7", path,
                 line_number, code);
        if (seen_trim[code])
          $fatal(1, "dayring_model: %s line %0d: code %0d given twice", path, line_number, code);
        r_trim_re[code] = first;
        r_trim_im[code] = second;
        seen_trim[code] = 1;

      end else begin
        $fatal(1, "dayring_model: %s line %0d: unknown parameter %s", path, line_number, key);
      end
    end
    $fclose(file);

    if (!seen_f_lo) $fatal(1, "dayring_model: %s has no f_lo", path);
    if (!seen_f_if) $fatal(1, "dayring_model: %s has no f_if", path);
    if (!seen_source) $fatal(1, "dayring_model: %s has no source_ohms", path);
    if (!seen_samples) $fatal(1, "dayring_model: %s has no samples_per_lo", path);
    if (!seen_zring) $fatal(1, "dayring_model: %s has no zring", path);
    if (!seen_a1) $fatal(1, "dayring_model: %s has no a1", path);
    if (!seen_a3) $fatal(1, "dayring_model: %s has no a3", path);
    if (!seen_if_gain) $fatal(1, "dayring_model: %s has no if_gain", path);
    for (int index = 0; index < CODES; index++)
      if (!seen_trim[index]) $fatal(1, "dayring_model: %s has no r_trim for code %0d", path, index);
    if (f_lo <= 0 || f_if <= 0 || source_ohms <= 0 || a1 <= 0)
      $fatal(1, "dayring_model: %s: f_lo, f_if, source_ohms and a1 must be positive", path);
    if (samples_per_lo < 4 || samples_per_lo % 2 != 0)
      $fatal(1, "dayring_model: %s: samples_per_lo must be even and at least 4", path);
  endtask

  // IF network as one pole, K / (1 + j f / fp), that meets the measured gain at f_if
  task automatic fit_if_network();
    real phase, lag, prewarp;
    phase = $atan2(if_gain_im, if_gain_re);
    if (phase >= 0.0 || phase <= -3.14159265358979 / 2)
      $fatal(1, "dayring_model: IF gain phase %f rad is no single-pole lag", phase);
    lag = -$tan(phase);
    if_pole_hz = f_if / lag;
    if_dc_gain = magnitude(if_gain_re, if_gain_im) * $sqrt(1.0 + lag * lag);

    // Bilinear transform prewarped at f_if, so the sampled filter has exactly that gain there
    prewarp = 2.0 * 3.14159265358979 * f_if / $tan(3.14159265358979 * f_if * sample_period);
    filter_alpha = prewarp / (2.0 * 3.14159265358979 * if_pole_hz);
  endtask

  initial begin
    string path;
    path = PARAMETERS;
    void'($value$plusargs("parameters=%s", path));
    load(path);
    sample_period = 1.0 / (samples_per_lo * f_lo);
    fit_if_network();
    lo_index = 0;
    mixed_before = 0.0;
    if_out = 0.0;
  end

  // The divider enters as its magnitude at the RF frequency. A fixed phase turn of a tone
  // changes none of the lines that are read.
  always @(posedge sample) begin
    real port, ring, mixed;
    port = port_gain(trim) * emf;
    ring = a1 * port + a3 * port * port * port;
    mixed = (lo_index < samples_per_lo / 2) ? ring : -ring;
    if_out <= (if_dc_gain * (mixed + mixed_before) - (1.0 - filter_alpha) * if_out)
              / (1.0 + filter_alpha);
    mixed_before <= mixed;
    lo_index <= (lo_index + 1) % samples_per_lo;
  end

endmodule
