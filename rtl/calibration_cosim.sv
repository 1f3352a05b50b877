// -----------------------------------------------------------------------------
// calibration_cosim.sv
// Calibration logic packed for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's Icarus bridge hangs or drops changes on ports wider than 32
// bits, so the output vector is cut into ports of at most 18 bits. The
// d_cosim instance still sees one input and one output vector, MSB first:
// inputs  = {decision[6:0], resetn, clk}
// outputs = {centre_y[6:0], centre_x[6:0], trim_y[34:0], trim_x[34:0],
//            cal_done, code_enable, cal}
module calibration_cosim (
  input  logic [8:0]  inputs,
  output logic [13:0] centre,
  output logic [16:0] trim_y_upper,
  output logic [17:0] trim_y_lower,
  output logic [16:0] trim_x_upper,
  output logic [17:0] trim_x_lower,
  output logic [2:0]  status
);

  logic [34:0] trim_x;
  logic [34:0] trim_y;
  logic [6:0]  centre_x;
  logic [6:0]  centre_y;

  calibration core (
    .clk         (inputs[0]),
    .resetn      (inputs[1]),
    .decision    (inputs[8:2]),
    .cal         (status[0]),
    .code_enable (status[1]),
    .cal_done    (status[2]),
    .trim_x      (trim_x),
    .trim_y      (trim_y),
    .centre_x    (centre_x),
    .centre_y    (centre_y)
  );

  assign centre       = {centre_y, centre_x};
  assign trim_y_upper = trim_y[34:18];
  assign trim_y_lower = trim_y[17:0];
  assign trim_x_upper = trim_x[34:18];
  assign trim_x_lower = trim_x[17:0];

endmodule
