// ==========================================================================
//  sagrin_measure.sv  Gain, noise and 1 dB point measurements
// ==========================================================================

package sagrin_measure;
  timeunit      1fs;
  timeprecision 1fs;

  import sagrin_constants::*;

  // ------------------------------------------------------------------------
  //  Constants
  // ------------------------------------------------------------------------

  // 1 - 10^(-1/20) = (3/4) a3 A1dB^2 / a1, Razavi's 0.145 times 3/4
  localparam real CUBIC_DROP  = 0.75 * 0.145;

  // ------------------------------------------------------------------------
  //  Available power and amplitude in r0
  // ------------------------------------------------------------------------
  function automatic real dbm_to_amplitude(input real p_dbm, input real r0);
    return $sqrt(2.0 * r0 * 1.0e-3 * 10.0 ** (p_dbm / 10.0));
  endfunction

  function automatic real amplitude_to_dbm(input real amplitude, input real r0);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * r0) / 1.0e-3);
  endfunction

  // ------------------------------------------------------------------------
  //  Record estimates
  // ------------------------------------------------------------------------

  // Peak amplitude of the tone making a whole number of cycles in the record
  function automatic real tone_amplitude(input real record [], input int cycles);
    longint n;
    real    phase;
    real    in_phase;
    real    quadrature;
    n          = longint'(record.size());
    in_phase   = 0.0;
    quadrature = 0.0;
    for (longint i = 0; i < n; i++) begin
      phase       = 2.0 * PI * real'((cycles * i) % n) / real'(n);
      in_phase   += record[i] * $cos(phase);
      quadrature -= record[i] * $sin(phase);
    end
    return 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / real'(n);
  endfunction

  // Variance about the record's mean, V^2
  function automatic real noise_power(input real record []);
    real mean;
    real sum;
    mean = 0.0;
    foreach (record[i]) mean += record[i];
    mean = mean / real'(record.size());
    sum  = 0.0;
    foreach (record[i]) sum += (record[i] - mean) * (record[i] - mean);
    return sum / real'(record.size());
  endfunction

  // F = 1 + variance / (a1^2 k T0 r0 FS/2)
  function automatic real noise_figure_db(input real variance, input real gain_db, input real fs_hz,
                                          input real r0);
    real gain;
    gain = 10.0 ** (gain_db / 10.0);
    return 10.0 * $log10(1.0 + variance / (gain * K_BOLTZMANN * T0 * r0 * fs_hz / 2.0));
  endfunction

  // ------------------------------------------------------------------------
  //  Third-order predictions for one tone
  // ------------------------------------------------------------------------

  // Tone gain at p_dbm: the small-signal gain less (3/4) a3 A^2 / a1
  function automatic real cubic_tone_gain_db(input real gain_db, input real ip1db_dbm, input real p_dbm);
    return gain_db + 20.0 * $log10(1.0 - CUBIC_DROP * 10.0 ** ((p_dbm - ip1db_dbm) / 10.0));
  endfunction

  // Power where the tone gain is 1 dB below its value at reference_dbm
  function automatic real cubic_p1db_dbm(input real ip1db_dbm, input real reference_dbm);
    real reference_loss_db;
    real drop;
    reference_loss_db = -cubic_tone_gain_db(0.0, ip1db_dbm, reference_dbm);
    drop              = 1.0 - 10.0 ** (-(reference_loss_db + 1.0) / 20.0);
    return ip1db_dbm + 10.0 * $log10(drop / CUBIC_DROP);
  endfunction

  // ------------------------------------------------------------------------
  //  1 dB compression search
  // ------------------------------------------------------------------------
  // Step up until 1 dB down, then bisect. A gain that rises does not count.
  /* verilator lint_off DECLFILENAME */  // the class belongs with its measurements
  class compression_search;
    real reference_gain_db;
    real step_db;
    real stop_dbm;
    real resolution_db;

    real low_dbm;       // under 1 dB down
    real high_dbm;      // at least 1 dB down
    real probe_dbm;     // next power to measure
    bit  bracketed;

    /* verilator lint_off UNUSEDSIGNAL */  // read by the caller, which lint does not follow
    real result_dbm;
    bit  done;
    bit  found;
    /* verilator lint_on UNUSEDSIGNAL */

    function new(input real start_dbm, input real start_gain_db, input real step,
                 input real stop, input real resolution);
      reference_gain_db = start_gain_db;
      step_db           = step;
      stop_dbm          = stop;
      resolution_db     = resolution;
      low_dbm           = start_dbm;
      high_dbm          = start_dbm;
      probe_dbm         = start_dbm + step;
      result_dbm        = 0.0;
      bracketed         = 0;
      done              = 0;
      found             = 0;
    endfunction

    // Gain measured at probe_dbm
    function void report(input real gain_db);
      if (reference_gain_db - gain_db >= 1.0) begin
        high_dbm  = probe_dbm;
        bracketed = 1;
      end else begin
        low_dbm = probe_dbm;
      end

      if (!bracketed) begin
        probe_dbm = probe_dbm + step_db;
        if (probe_dbm > stop_dbm) done = 1;
      end else if (high_dbm - low_dbm <= resolution_db) begin
        result_dbm = (low_dbm + high_dbm) / 2.0;
        found      = 1;
        done       = 1;
      end else begin
        probe_dbm = (low_dbm + high_dbm) / 2.0;
      end
    endfunction
  endclass
  /* verilator lint_on DECLFILENAME */

endpackage
