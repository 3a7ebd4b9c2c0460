// ==========================================================================
//  measure_tb.sv  Known answers for the model's measurements
// ==========================================================================

module measure_tb;
  timeunit      1fs;
  timeprecision 1fs;

  import sagrin_constants::*;
  import sagrin_measure::*;

  // ------------------------------------------------------------------------
  //  Verdicts
  // ------------------------------------------------------------------------
  // A listed case that misses prints as a miss and does not fail the run.
  int cases;
  int failures;
  int misses;

  task automatic check(input string name, input real got, input real expected,
                       input real tolerance, input bit listed_miss);
    cases++;
    if ((got - expected <= tolerance) && (expected - got <= tolerance))
      $display("measure_tb: pass  %-52s %.9g (expected %.9g)", name, got, expected);
    else if (listed_miss) begin
      misses++;
      $display("measure_tb: miss  %-52s %.9g (expected %.9g, listed)", name, got, expected);
    end else begin
      failures++;
      $display("measure_tb: FAIL  %-52s %.9g (expected %.9g +- %.3g)", name, got, expected, tolerance);
    end
  endtask

  // ------------------------------------------------------------------------
  //  Known records
  // ------------------------------------------------------------------------

  typedef real samples_t [];

  // Tone of amplitude and phase, cycles over n samples, on a DC offset
  function automatic samples_t tone(input int n, input int cycles, input real amplitude,
                                    input real phase, input real offset);
    samples_t record;
    record = new[n];
    foreach (record[i]) record[i] = offset + amplitude * $cos(2.0 * PI * cycles * i / n + phase);
    return record;
  endfunction

  // Tone gain of y = a1 x + c3 x^3 (c3 < 0 compresses), 8 samples a cycle
  function automatic real cubic_gain_db(input real a1, input real c3, input real p_dbm);
    real record [];
    real amplitude;
    real x;
    amplitude = dbm_to_amplitude(p_dbm, 50.0);
    record    = new[64];
    foreach (record[i]) begin
      x         = amplitude * $cos(2.0 * PI * i / 8.0 + 0.2);
      record[i] = a1 * x + c3 * x * x * x;
    end
    return 20.0 * $log10(tone_amplitude(record, 8) / amplitude);
  endfunction

  // Search from -40 dBm on that cubic
  function automatic compression_search search_cubic(input real a1, input real c3,
                                                     input real reference_gain_db);
    compression_search search;
    search = new(-40.0, reference_gain_db, 5.0, 20.0, 0.01);
    while (!search.done) search.report(cubic_gain_db(a1, c3, search.probe_dbm));
    return search;
  endfunction

  // ------------------------------------------------------------------------
  //  Cases
  // ------------------------------------------------------------------------
  samples_t          record;
  real               a1;
  real               a1db;
  real               a3;
  compression_search search;

  initial begin
    cases    = 0;
    failures = 0;
    misses   = 0;

    // Tone amplitude
    record = tone(256, 32, 0.37, 0.3, 0.5);
    foreach (record[i]) record[i] += 0.2 * $cos(2.0 * PI * 7 * i / 256);
    check("tone 0.37 V, DC and a second tone beside", tone_amplitude(record, 32), 0.37, 1e-9, 0);
    check("same record, empty bin next to the tone", tone_amplitude(record, 31), 0.0, 1e-9, 0);
    record = tone(64, 8, 1.25, -PI / 2.0, 0.0);
    check("sine 1.25 V, 8 samples a cycle", tone_amplitude(record, 8), 1.25, 1e-9, 0);

    // Noise power
    record = new[1000];
    foreach (record[i]) record[i] = (i % 2 == 0) ? 0.5 : 0.1;
    check("0.3 V +- 0.2 V alternating, variance 0.04 V^2", noise_power(record), 0.04, 1e-12, 0);
    record = tone(64, 8, 2.0, 0.7, 0.0);
    check("sine 2 V, power 2 V^2", noise_power(record), 2.0, 1e-9, 0);

    // Noise figure from a variance (kT0 r0 FS/2 = 1.9619e-9 V^2 in 50 ohm at 19.6 GHz)
    check("kT0 r0 FS/2 at 0 dB gain, 3.0103 dB",
          noise_figure_db(1.961902229e-9, 0.0, 19.6e9, 50.0), 3.010299957, 1e-6, 0);
    check("half that at 20 dB gain times 100, 1.7609 dB",
          noise_figure_db(100.0 * 0.5 * 1.961902229e-9, 20.0, 19.6e9, 50.0), 1.760912591, 1e-6, 0);
    check("the same variance in 100 ohm, 1.7609 dB",
          noise_figure_db(1.961902229e-9, 0.0, 19.6e9, 100.0), 1.760912591, 1e-6, 0);

    // Power and amplitude
    check("-40 dBm is 3.1623 mV in 50 ohm", dbm_to_amplitude(-40.0, 50.0), 3.16227766e-3, 1e-11, 0);
    check("-40 dBm is 4.4721 mV in 100 ohm", dbm_to_amplitude(-40.0, 100.0), 4.47213595e-3, 1e-11, 0);
    check("0.1 V is -10 dBm in 50 ohm", amplitude_to_dbm(0.1, 50.0), -10.0, 1e-9, 0);
    check("0.1 V is -13.0103 dBm in 100 ohm", amplitude_to_dbm(0.1, 100.0), -13.0102999566, 1e-9, 0);

    // Cubic at 13.98 dB and -23.02 dBm, a3 = 0.145 a1 / A1dB^2
    a1   = 5.0;
    a1db = dbm_to_amplitude(-23.02, 50.0);
    a3   = 0.145 * a1 / (a1db * a1db);
    check("cubic tone gain at -40 dBm, prediction against DFT",
          cubic_gain_db(a1, -a3, -40.0), cubic_tone_gain_db(20.0 * $log10(a1), -23.02, -40.0), 1e-6, 0);
    check("1 dB point against 1 dB below -40 dBm gain, by hand",
          cubic_p1db_dbm(-23.02, -40.0), -22.94314, 1e-4, 0);

    search = search_cubic(a1, -a3, 20.0 * $log10(a1));
    check("1 dB point of the cubic from a1, found", search.found, 1.0, 0.0, 0);
    check("1 dB point of the cubic from a1 is A1dB", search.result_dbm, -23.02, 0.01, 0);

    search = search_cubic(a1, -a3, cubic_gain_db(a1, -a3, -40.0));
    check("1 dB point of the cubic from its -40 dBm gain",
          search.result_dbm, cubic_p1db_dbm(-23.02, -40.0), 0.01, 0);

    // Expanding cubic, no compression
    search = search_cubic(a1, a3, 20.0 * $log10(a1));
    check("expanding cubic has no 1 dB point", search.found, 0.0, 0.0, 0);
    check("expanding cubic searched up to +20 dBm", search.low_dbm, 20.0, 1e-9, 0);

    $display("measure_tb: %0d cases, %0d failed, %0d listed misses", cases, failures, misses);
    if (failures != 0) $fatal(1, "measure_tb: FAIL (%0d cases)", failures);
    $display("measure_tb: PASS");
    $finish;
  end

endmodule
