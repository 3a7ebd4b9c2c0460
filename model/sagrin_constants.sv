// ==========================================================================
//  sagrin_constants.sv  Physical constants of the LNA model
// ==========================================================================

package sagrin_constants;
  timeunit      1fs;
  timeprecision 1fs;

  localparam real K_BOLTZMANN = 1.380649e-23;  // J/K
  localparam real T0          = 290.0;         // K, noise reference
  localparam real PI          = 3.14159265358979323846;
endpackage
