`timescale 1ns / 1ps

// trim_done has no reset and trim_code[1:0] is undriven, so three output
// bits stay unknown.
module trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       standby,
    input  logic       compare,
    input  logic [3:0] fuse_code,
    output logic [3:0] dac_code,
    output logic       half_on,
    output logic       replica_on,
    output logic       strobe,
    output wire  [3:0] trim_code,
    output logic       trim_done
);

  assign dac_code = fuse_code;
  assign half_on = 1'b1;
  assign replica_on = 1'b0;
  assign strobe = 1'b0;
  assign trim_code[3:2] = 2'b00;

  always_ff @(posedge clk) trim_done <= trim_done & test_mode;

endmodule
