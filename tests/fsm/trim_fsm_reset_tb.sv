`timescale 1ns / 1ps

module trim_fsm_reset_tb;

  localparam real ClockPeriod = 20.0;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n;
  logic       test_mode = 1'b0;
  logic       compare = 1'b0;
  logic [3:0] fuse_code = 4'b1010;

  // One FSM with standby held low, one with it held high and one whose
  // standby moves during searches and resets. standby starts unknown, as
  // rst_n does, so that its first level is an event.
  localparam int Fsms = 3;
  localparam int Bits = 12;

  localparam int Moving = 2;

  string      fsm_names[Fsms] = '{"standby low", "standby high", "standby moving"};
  logic       standby[Fsms];
  wire  [Bits-1:0] outputs[Fsms];

  for (genvar index = 0; index < Fsms; index++) begin : fsm
    logic [3:0] dac_code;
    logic       half_on;
    logic       replica_on;
    logic       strobe;
    logic [3:0] trim_code;
    logic       trim_done;

    trim_fsm dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .standby   (standby[index]),
        .compare   (compare),
        .fuse_code (fuse_code),
        .dac_code  (dac_code),
        .half_on   (half_on),
        .replica_on(replica_on),
        .strobe    (strobe),
        .trim_code (trim_code),
        .trim_done (trim_done)
    );

    assign outputs[index] = {dac_code, half_on, replica_on, strobe, trim_code, trim_done};
  end

  always #(ClockPeriod / 2) if (clock_running) clk = ~clk;

  string names[Bits] = '{
      "dac_code[3]", "dac_code[2]", "dac_code[1]", "dac_code[0]", "half_on", "replica_on",
      "strobe", "trim_code[3]", "trim_code[2]", "trim_code[1]", "trim_code[0]", "trim_done"
  };

  // one check for each output bit, failed when the bit is unknown in any FSM
  logic  unknown[Bits];
  string first_seen[Bits];

  // every output bit of every FSM at one instant
  task automatic sample(input string instant);
    logic value;
    for (int fsm_index = 0; fsm_index < Fsms; fsm_index++)
      for (int index = 0; index < Bits; index++) begin
        value = outputs[fsm_index][Bits-1-index];
        if (value !== 1'b0 && value !== 1'b1 && !unknown[index]) begin
          unknown[index] = 1'b1;
          first_seen[index] = $sformatf("%b %s, %s", value, instant, fsm_names[fsm_index]);
        end
      end
  endtask

  int failed = 0;

  initial begin
    foreach (unknown[index]) unknown[index] = 1'b0;

    // reset with the clock stopped
    // rst_n starts unknown, as at power-up, so that its fall is an event.
    #1 rst_n = 1'b0;
    standby[0] = 1'b0;
    standby[1] = 1'b1;
    standby[Moving] = 1'b0;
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

    // standby during a search, a pulse shorter than a cycle, and the wake
    repeat (20) @(negedge clk);
    #3 standby[Moving] = 1'b1;
    #1 sample("at standby during a search");
    repeat (3) @(negedge clk) sample("in standby, test_mode high");
    standby[Moving] = 1'b0;
    repeat (200) @(negedge clk) sample("waking from standby, test_mode high");
    repeat (20) @(negedge clk);
    #3 standby[Moving] = 1'b1;
    #4 standby[Moving] = 1'b0;
    #1 sample("after a standby pulse");
    repeat (200) @(negedge clk) sample("waking from a standby pulse, test_mode high");

    // reset during standby, released before it and after it
    repeat (20) @(negedge clk);
    #3 standby[Moving] = 1'b1;
    repeat (2) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 sample("at reset during standby");
    repeat (2) @(negedge clk) sample("in reset during standby");
    rst_n = 1'b1;
    repeat (4) @(negedge clk) sample("after release of reset in standby");
    standby[Moving] = 1'b0;
    repeat (200) @(negedge clk) sample("waking after reset in standby");
    #3 standby[Moving] = 1'b1;
    #3 rst_n = 1'b0;
    repeat (2) @(negedge clk) sample("in reset and standby");
    standby[Moving] = 1'b0;
    repeat (2) @(negedge clk) sample("in reset after standby");
    rst_n = 1'b1;
    repeat (100) @(negedge clk) sample("after reset that outlasted standby");

    test_mode = 1'b0;
    repeat (4) @(negedge clk) sample("after test_mode low");

    // release with the clock stopped, then a standby pulse
    rst_n = 1'b0;
    clock_running = 1'b0;
    #45 rst_n = 1'b1;
    #45 sample("released with the clock stopped");
    standby[Moving] = 1'b1;
    #5 sample("in standby with the clock stopped");
    standby[Moving] = 1'b0;
    #5 sample("after standby with the clock stopped");

    foreach (unknown[index])
      if (unknown[index]) begin
        failed++;
        $display("FAIL %s is %s", names[index], first_seen[index]);
      end
    $display("%0d passed, %0d failed", Bits - failed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
