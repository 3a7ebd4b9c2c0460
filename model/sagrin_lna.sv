// ==========================================================================
//  sagrin_lna.sv  Real-number LNA model at 2.45 GHz
// ==========================================================================

// Leave PARAM_FILE untyped. Icarus cannot bind the override of a string
// parameter to the parent's parameter.
module sagrin_lna #(
  parameter              PARAM_FILE = "model/params/tt.params",  // +sagrin_params=PATH wins
  parameter logic [63:0] SEED       = 64'd1,
  parameter real         FS_HZ      = 19.6e9                     // 8 samples a cycle at 2.45 GHz
) (
  input  logic clk,     // sample clock at FS_HZ
  input  real  rf_in,   // available source voltage, half the EMF, V
  output real  rf_out   // load voltage, V
);
  timeunit      1fs;
  timeprecision 1fs;

  import sagrin_constants::*;
  import sagrin_params::read_table;
  import sagrin_params::table_path;

  // ------------------------------------------------------------------------
  //  Constants
  // ------------------------------------------------------------------------
  localparam logic [63:0] GOLDEN      = 64'h9E3779B97F4A7C15;      // splitmix64 increment
  localparam real         UNIT_53     = 1.0 / 9007199254740992.0;  // 2^-53

  // ------------------------------------------------------------------------
  //  Datasheet figures, from the parameter table at time 0
  // ------------------------------------------------------------------------
  real gain_db;
  real nf_db;
  real ip1db_dbm;
  real r0_ohm;        // source and load the figures refer to

  real a1;            // small-signal gain, V/V
  real f;             // noise factor
  real noise_sigma;   // input-referred added noise, V rms
  real p1db_w;        // input 1 dB point, available W
  real a1db;          // input 1 dB amplitude, V
  real a3;            // cubic coefficient, V/V^3
  real x_sat;         // input at the cubic's peak, V
  real y_sat;         // the cubic's peak, V

  initial begin
    read_table(table_path(PARAM_FILE), gain_db, nf_db, ip1db_dbm, r0_ohm);

    // rf_in is half the EMF, which makes a1 S21 and gain_db the transducer gain
    a1 = 10.0 ** (gain_db / 20.0);

    // Add only (F-1)kT0 over the Nyquist band. The source's kT0 belongs to
    // the block upstream.
    f           = 10.0 ** (nf_db / 10.0);
    noise_sigma = $sqrt(K_BOLTZMANN * T0 * (f - 1.0) * r0_ohm * FS_HZ / 2.0);

    // A1dB = sqrt(0.145 |a1/a3|)
    p1db_w = 1.0e-3 * 10.0 ** (ip1db_dbm / 10.0);
    a1db   = $sqrt(2.0 * r0_ohm * p1db_w);
    a3     = 0.145 * a1 / (a1db * a1db);
    x_sat  = $sqrt(a1 / (3.0 * a3));
    y_sat  = 2.0 / 3.0 * a1 * x_sat;
  end

  // ------------------------------------------------------------------------
  //  Transfer: y = a1 x - a3 x^3, held at its peak beyond x_sat
  // ------------------------------------------------------------------------
  function automatic real transfer(input real x);
    if (x > x_sat)  return y_sat;
    if (x < -x_sat) return -y_sat;
    return a1 * x - a3 * x * x * x;
  endfunction

  // ------------------------------------------------------------------------
  //  Gaussian draws
  // ------------------------------------------------------------------------

  // splitmix64 and Box-Muller by hand, so both simulators draw one sequence
  function automatic logic [63:0] mix(input logic [63:0] z);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Two draws past state, u1 in (0, 1] to keep the log finite
  function automatic real gaussian(input logic [63:0] from);
    real u1;
    real u2;
    u1 = (real'(mix(from + GOLDEN) >> 11) + 1.0) * UNIT_53;
    u2 = real'(mix(from + 2 * GOLDEN) >> 11) * UNIT_53;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  logic [63:0] state;

  initial state = SEED;

  // ------------------------------------------------------------------------
  //  Sample
  // ------------------------------------------------------------------------
  always @(posedge clk) begin
    state  <= state + 2 * GOLDEN;
    rf_out <= transfer(rf_in + noise_sigma * gaussian(state));
  end

endmodule
