`timescale 1ns / 1ps

module trim_fsm_reset_tb;

  localparam real ClockPeriod = 20.0;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n;
  logic       test_mode = 1'b0;
  logic       compare = 1'b0;
  logic [3:0] fuse_code = 4'b1010;
  logic [3:0] dac_code;
  logic       half_on;
  logic       replica_on;
  logic       strobe;
  logic [3:0] trim_code;
  logic       trim_done;

  trim_fsm dut (.*);

  always #(ClockPeriod / 2) if (clock_running) clk = ~clk;

  localparam int Bits = 12;

  wire [Bits-1:0] outputs = {dac_code, half_on, replica_on, strobe, trim_code, trim_done};

  string names[Bits] = '{
      "dac_code[3]", "dac_code[2]", "dac_code[1]", "dac_code[0]", "half_on", "replica_on",
      "strobe", "trim_code[3]", "trim_code[2]", "trim_code[1]", "trim_code[0]", "trim_done"
  };

  logic  unknown[Bits];
  string first_seen[Bits];

  // every output bit at one instant
  task automatic sample(input string instant);
    logic value;
    for (int index = 0; index < Bits; index++) begin
      value = outputs[Bits-1-index];
      if (value !== 1'b0 && value !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        first_seen[index] = $sformatf("%b %s", value, instant);
      end
    end
  endtask

  int failed = 0;

  initial begin
    foreach (unknown[index]) unknown[index] = 1'b0;

    // reset with the clock stopped
    // rst_n starts unknown, as at power-up, so that its fall is an event.
    #1 rst_n = 1'b0;
    #1 sample("in reset before the first clock edge");
    #20 sample("in reset with the clock stopped");

    clock_running = 1'b1;
    repeat (3) @(negedge clk);
    sample("in reset with the clock running");

    rst_n = 1'b1;
    repeat (4) @(negedge clk) sample("after release, test_mode low");

    // reset during a search
    test_mode = 1'b1;
    repeat (20) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 sample("at reset during a search");
    @(negedge clk) sample("in reset during a search");
    rst_n = 1'b1;
    repeat (4) @(negedge clk) sample("after release, test_mode high");
    repeat (60) @(negedge clk) sample("searching after reset");
    test_mode = 1'b0;
    repeat (4) @(negedge clk) sample("after test_mode low");

    // release with the clock stopped
    rst_n = 1'b0;
    clock_running = 1'b0;
    #45 rst_n = 1'b1;
    #45 sample("released with the clock stopped");

    foreach (unknown[index])
      if (unknown[index]) begin
        failed++;
        $display("FAIL %s is %s", names[index], first_seen[index]);
      end
    $display("%0d passed, %0d failed", Bits - failed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
