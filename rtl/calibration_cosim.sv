// -----------------------------------------------------------------------------
// calibration_cosim.sv
// Calibration logic packed for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// inputs  = {decision[6:0], resetn, clk}
// outputs = {trim_y[34:0], trim_x[34:0], cal_done, code_enable, cal}
module calibration_cosim (
  input  logic [8:0]  inputs,
  output logic [72:0] outputs
);

  calibration core (
    .clk         (inputs[0]),
    .resetn      (inputs[1]),
    .decision    (inputs[8:2]),
    .cal         (outputs[0]),
    .code_enable (outputs[1]),
    .cal_done    (outputs[2]),
    .trim_x      (outputs[37:3]),
    .trim_y      (outputs[72:38])
  );

endmodule
