// ==========================================================================
//  sagrin_lna_tb.sv  Self-checking testbench of the LNA model
// ==========================================================================

module sagrin_lna_tb #(
  parameter string PARAM_FILE = "model/params/tt.params"  // +sagrin_params=PATH wins
);
  timeunit      1fs;
  timeprecision 1fs;

  import sagrin_constants::*;
  import sagrin_measure::*;
  import sagrin_params::read_table;
  import sagrin_params::table_path;

  // ------------------------------------------------------------------------
  //  Sampling
  // ------------------------------------------------------------------------
  localparam real SAMPLE_RATE_HZ    = 19.6e9;
  localparam int  HALF_PERIOD_FS    = int'(0.5e15 / SAMPLE_RATE_HZ);  // 25510 fs
  localparam int  SAMPLES_PER_CYCLE = 8;                              // tone at 2.45 GHz
  localparam int  SETTLE_SAMPLES    = 16;
  localparam int  TONE_SAMPLES      = 8192;
  localparam int  NOISE_SAMPLES     = 65536;

  // ------------------------------------------------------------------------
  //  Stimulus and search
  // ------------------------------------------------------------------------
  localparam real TEST_DBM      = -40.0;
  localparam real STEP_DB       = 5.0;
  localparam real STOP_DBM      = 20.0;
  localparam real RESOLUTION_DB = 0.01;

  // ------------------------------------------------------------------------
  //  Tolerances
  // ------------------------------------------------------------------------
  localparam real GAIN_TOLERANCE_DB = 0.05;  // noise in 8192 samples moves the DFT under 0.003 dB rms
  localparam real NF_TOLERANCE_DB   = 0.05;  // 65536 draws give the variance to 0.6 % rms
  localparam real P1DB_TOLERANCE_DB = 0.1;   // reference gain noise is magnified 4x at the 1 dB point

  // ------------------------------------------------------------------------
  //  Model
  // ------------------------------------------------------------------------
  logic clk;
  real  rf_in;
  real  rf_out;
  real  r0_ohm;   // the model's table's reference impedance

  sagrin_lna #(
    .PARAM_FILE (PARAM_FILE),
    .FS_HZ      (SAMPLE_RATE_HZ)
  ) dut (
    .clk    (clk),
    .rf_in  (rf_in),
    .rf_out (rf_out)
  );

  initial clk = 1'b0;
  always #(HALF_PERIOD_FS) clk = ~clk;

  // ------------------------------------------------------------------------
  //  Records
  // ------------------------------------------------------------------------
  // rf_in changes on the falling edge and rf_out answers on the next rising
  // edge, so each falling edge reads the previous sample's output.

  task automatic tone_gain_db(input real p_dbm, output real gain_db);
    real amplitude;
    real record [];
    amplitude = dbm_to_amplitude(p_dbm, r0_ohm);
    record    = new[TONE_SAMPLES];
    for (int n = 0; n <= SETTLE_SAMPLES + TONE_SAMPLES; n++) begin
      @(negedge clk);
      if (n > SETTLE_SAMPLES) record[n - SETTLE_SAMPLES - 1] = rf_out;
      rf_in = amplitude * $cos(2.0 * PI * n / SAMPLES_PER_CYCLE);
    end
    gain_db = 20.0 * $log10(tone_amplitude(record, TONE_SAMPLES / SAMPLES_PER_CYCLE) / amplitude);
  endtask

  task automatic output_noise(output real variance);
    real record [];
    record = new[NOISE_SAMPLES];
    for (int n = 0; n <= SETTLE_SAMPLES + NOISE_SAMPLES; n++) begin
      @(negedge clk);
      if (n > SETTLE_SAMPLES) record[n - SETTLE_SAMPLES - 1] = rf_out;
      rf_in = 0.0;
    end
    variance = noise_power(record);
  endtask

  // ------------------------------------------------------------------------
  //  Measure and compare
  // ------------------------------------------------------------------------
  string             expect_path;
  real               table_gain_db;
  real               table_nf_db;
  real               table_ip1db_dbm;
  real               table_r0_ohm;
  real               unused_db;
  real               expected_gain_db;
  real               expected_ip1db_dbm;
  real               gain_db;
  real               nf_db;
  real               ip1db_dbm;
  real               probe_gain_db;
  real               variance;
  compression_search search;
  string             missed;

  initial begin
    rf_in = 0.0;

    // Expected figures; +sagrin_expect=PATH compares against another table
    expect_path = table_path(PARAM_FILE);
    void'($value$plusargs("sagrin_expect=%s", expect_path));
    read_table(expect_path, table_gain_db, table_nf_db, table_ip1db_dbm, table_r0_ohm);

    // Stimulus and noise in the model's own reference impedance
    read_table(table_path(PARAM_FILE), unused_db, unused_db, unused_db, r0_ohm);
    if (r0_ohm != table_r0_ohm)
      $fatal(1, "sagrin_lna_tb: the model's table refers to %.1f ohm, the expected one to %.1f ohm",
             r0_ohm, table_r0_ohm);

    // Shift both expectations by the cubic's known compression. The cubic
    // already compresses the -40 dBm tone, and the 1 dB point is taken from
    // that tone's gain.
    expected_gain_db   = cubic_tone_gain_db(table_gain_db, table_ip1db_dbm, TEST_DBM);
    expected_ip1db_dbm = cubic_p1db_dbm(table_ip1db_dbm, TEST_DBM);

    // Gain
    tone_gain_db(TEST_DBM, gain_db);

    // Noise figure, referred through the table's small-signal gain
    output_noise(variance);
    nf_db = noise_figure_db(variance, table_gain_db, SAMPLE_RATE_HZ, r0_ohm);

    // 1 dB point
    search = new(TEST_DBM, gain_db, STEP_DB, STOP_DBM, RESOLUTION_DB);
    while (!search.done) begin
      tone_gain_db(search.probe_dbm, probe_gain_db);
      search.report(probe_gain_db);
    end
    ip1db_dbm = search.result_dbm;

    $display("gain_db = %.4f", gain_db);
    $display("nf_db = %.4f", nf_db);
    if (search.found) $display("ip1db_dbm = %.4f", ip1db_dbm);

    // Verdict
    missed = "";
    if (gain_db - expected_gain_db > GAIN_TOLERANCE_DB || expected_gain_db - gain_db > GAIN_TOLERANCE_DB) begin
      $display("sagrin_lna_tb: gain_db %.4f missed %.4f +- %.2f dB", gain_db, expected_gain_db, GAIN_TOLERANCE_DB);
      missed = {missed, " gain_db"};
    end
    if (nf_db - table_nf_db > NF_TOLERANCE_DB || table_nf_db - nf_db > NF_TOLERANCE_DB) begin
      $display("sagrin_lna_tb: nf_db %.4f missed %.4f +- %.2f dB", nf_db, table_nf_db, NF_TOLERANCE_DB);
      missed = {missed, " nf_db"};
    end
    if (!search.found) begin
      $display("sagrin_lna_tb: ip1db_dbm not found, gain not 1 dB down at %.1f dBm", STOP_DBM);
      missed = {missed, " ip1db_dbm"};
    end else if (ip1db_dbm - expected_ip1db_dbm > P1DB_TOLERANCE_DB
                 || expected_ip1db_dbm - ip1db_dbm > P1DB_TOLERANCE_DB) begin
      $display("sagrin_lna_tb: ip1db_dbm %.4f missed %.4f +- %.2f dB", ip1db_dbm, expected_ip1db_dbm,
               P1DB_TOLERANCE_DB);
      missed = {missed, " ip1db_dbm"};
    end

    if (missed != "") $fatal(1, "sagrin_lna_tb: FAIL, missed:%s (table %s)", missed, expect_path);
    $display("sagrin_lna_tb: PASS");
    $finish;
  end

endmodule
