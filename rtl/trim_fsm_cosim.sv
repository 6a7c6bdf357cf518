`timescale 1ns / 1ps

// ngspice's d_cosim maps its bit lists to these two vectors, msb first.
module trim_fsm_cosim (
    input  wire [8:0]  inputs,
    output wire [11:0] outputs
);

  trim_fsm fsm (
      .clk       (inputs[8]),
      .rst_n     (inputs[7]),
      .test_mode (inputs[6]),
      .standby   (inputs[5]),
      .compare   (inputs[4]),
      .fuse_code (inputs[3:0]),
      .dac_code  (outputs[11:8]),
      .half_on   (outputs[7]),
      .replica_on(outputs[6]),
      .strobe    (outputs[5]),
      .trim_code (outputs[4:1]),
      .trim_done (outputs[0])
  );

endmodule
