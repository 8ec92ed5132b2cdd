// Dayring model testbench: tones in, spectral lines of the EMF and the IF out

module dayring_model_tb;

  localparam int MAX_TONES = 8;
  localparam real PI = 3.14159265358979;

  logic sample;
  real emf, if_out;
  logic [2:0] trim;

  dayring_model model (
      .sample(sample),
      .emf(emf),
      .trim(trim),
      .if_out(if_out)
  );

  // case
  int tones, reads, settle_periods, window_periods, code;
  real tone_hz[MAX_TONES], tone_peak[MAX_TONES], tone_phase[MAX_TONES];
  real read_hz[MAX_TONES];

  // sums of the coherent window
  real emf_re[MAX_TONES], emf_im[MAX_TONES];
  real if_re[MAX_TONES], if_im[MAX_TONES];

  function automatic real wave(input real hz, input real seconds);
    real cycles;
    cycles = hz * seconds;
    return 2.0 * PI * (cycles - $floor(cycles));
  endfunction

  task automatic read_case(input string path);
    int file, line_number, count;
    string line, key;
    // Filled only by trailing text, which the count of $sscanf then shows
    /* verilator lint_off UNUSEDSIGNAL */
    string extra;
    /* verilator lint_on UNUSEDSIGNAL */
    real first, second, third;
    bit seen_trim, seen_periods;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dayring_model_tb: cannot open case file %s", path);
    tones = 0;
    reads = 0;
    line_number = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      key = "";
      if ($sscanf(line, "%s", key) != 1 || key[0] == "#") continue;
      if (key == "trim") begin
        count = $sscanf(line, "%s %d %s", key, code, extra);
        if (count != 2 || code < 0 || code > 7)
          $fatal(1, "dayring_model_tb: %s line %0d: trim needs a code from 0 to 7", path,
                 line_number);
        seen_trim = 1;
      end else if (key == "periods") begin
        count = $sscanf(line, "%s %d %d %s", key, settle_periods, window_periods, extra);
        if (count != 3 || settle_periods < 0 || window_periods < 1)
          $fatal(1, "dayring_model_tb: %s line %0d: periods needs settle and window counts",
                 path, line_number);
        seen_periods = 1;
      end else if (key == "tone") begin
        count = $sscanf(line, "%s %f %f %f %s", key, first, second, third, extra);
        if (count != 4 || first <= 0 || tones == MAX_TONES)
          $fatal(1, "dayring_model_tb: %s line %0d: tone needs frequency, peak and phase",
                 path, line_number);
        tone_hz[tones] = first;
        tone_peak[tones] = second;
        tone_phase[tones] = third * PI / 180.0;
        tones++;
      end else if (key == "read") begin
        count = $sscanf(line, "%s %f %s", key, first, extra);
        if (count != 2 || first <= 0 || reads == MAX_TONES)
          $fatal(1, "dayring_model_tb: %s line %0d: read needs one frequency", path,
                 line_number);
        read_hz[reads] = first;
        reads++;
      end else begin
        $fatal(1, "dayring_model_tb: %s line %0d: unknown entry %s", path, line_number, key);
      end
    end
    $fclose(file);
    if (!seen_trim || !seen_periods || tones == 0 || reads == 0)
      $fatal(1, "dayring_model_tb: %s needs trim, periods, a tone and a read", path);
  endtask

  initial begin
    string case_path, out_path;
    int file, settle, total;
    real step, seconds, angle;

    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "dayring_model_tb: no +case= given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "dayring_model_tb: no +out= given");
    read_case(case_path);

    // the model has read its parameters at time 0
    sample = 0;
    emf = 0.0;
    trim = code[2:0];
    #1;
    step = model.sample_period;
    settle = settle_periods * model.samples_per_lo;
    total = settle + window_periods * model.samples_per_lo;
    for (int index = 0; index < MAX_TONES; index++) begin
      emf_re[index] = 0.0;
      emf_im[index] = 0.0;
      if_re[index] = 0.0;
      if_im[index] = 0.0;
    end

    // run, summing each line over the window
    for (int n = 0; n < total; n++) begin
      seconds = n * step;
      emf = 0.0;
      for (int index = 0; index < tones; index++)
        emf += tone_peak[index] * $cos(wave(tone_hz[index], seconds) + tone_phase[index]);
      sample = 1;
      #1;
      sample = 0;
      #1;
      if (n >= settle) begin
        for (int index = 0; index < tones; index++) begin
          angle = wave(tone_hz[index], seconds);
          emf_re[index] += emf * $cos(angle);
          emf_im[index] -= emf * $sin(angle);
        end
        for (int index = 0; index < reads; index++) begin
          angle = wave(read_hz[index], seconds);
          if_re[index] += if_out * $cos(angle);
          if_im[index] -= if_out * $sin(angle);
        end
      end
    end

    // complex peak amplitudes, y = Re(X exp(j w t))
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "dayring_model_tb: cannot write %s", out_path);
    for (int index = 0; index < tones; index++)
      $fdisplay(file, "emf %.12e %.12e %.12e", tone_hz[index],
                2.0 * emf_re[index] / (total - settle), 2.0 * emf_im[index] / (total - settle));
    for (int index = 0; index < reads; index++)
      $fdisplay(file, "if %.12e %.12e %.12e", read_hz[index],
                2.0 * if_re[index] / (total - settle), 2.0 * if_im[index] / (total - settle));
    for (int index = 0; index < 8; index++)
      $fdisplay(file, "zin %0d %.12e %.12e", index, model.zin_re(3'(index)), model.zin_im(3'(index)));
    $fdisplay(file, "port_gain %.12e", model.port_gain(3'(code)));
    $fdisplay(file, "if_pole_hz %.12e", model.if_pole_hz);
    $fclose(file);
    $finish;
  end

endmodule
