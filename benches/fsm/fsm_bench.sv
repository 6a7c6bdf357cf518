`timescale 1ns / 1ps

// The build sets NominalReference from the benches' reference deck.
module fsm_bench #(parameter real NominalReference = 0.0);

  localparam real ClockPeriod = 20.0;
  // a reference this far either side of a step's edge
  localparam real EdgeDistance = 1.0e-3;
  localparam int SearchCyclesMax = 200;
  // two synchroniser flip-flops and the state register, and one cycle more
  localparam int LeaveCycles = 4;
  localparam int HoldCycles = 8;
  // the wait from standby's release to the first trial
  localparam int StandbyWakeCycles = 128;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic       standby = 1'b0;
  logic       compare;
  logic [3:0] fuse_code = 4'd0;
  logic [3:0] dac_code;
  logic       half_on;
  logic       replica_on;
  logic       strobe;
  logic [3:0] trim_code;
  logic       trim_done;
  real        reference_current = NominalReference;
  real        lna_current;
  // Icarus takes no array parameter, so the skews are a variable.
  real        skews[3] = '{0.85, 1.0, 1.15};

  trim_fsm dut (.*);

  trim_loop loop (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int code_reached[16];

  function automatic real abs(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // the trials that the model's search makes
  int trials[4];
  int trial_count;

  task automatic plan_trials(input real reference);
    int code = 0;
    for (int index = 0; index < 4; index++) begin
      trials[index] = code | (8 >> index);
      if (!loop.replica_above(loop.replica_current(trials[index], 1'b0), reference)) code = trials[index];
    end
  endtask

  // dac_code and its companions at every strobe
  always @(posedge strobe) begin
    if (trial_count < 4)
      check(dac_code === 4'(trials[trial_count]),
            $sformatf("trial %0d for %.4f mA was code %b, expected %b", trial_count, reference_current * 1e3,
                      dac_code, 4'(trials[trial_count])));
    else check(1'b0, $sformatf("strobe %0d for %.4f mA", trial_count + 1, reference_current * 1e3));
    check(half_on === 1'b0 && replica_on === 1'b1,
          $sformatf("strobe for %.4f mA with half_on %b replica_on %b", reference_current * 1e3, half_on,
                    replica_on));
    trial_count++;
  end

  // dac_code between strobes
  // A trial drives the trial code with the half unit off, the result drives
  // the trimmed code, and every other state drives the fused code.
  int cycle = 0;
  int low_cycles = 0;
  bit finished = 1'b0;

  always @(negedge clk) begin
    cycle++;
    low_cycles = test_mode ? 0 : low_cycles + 1;
    if (rst_n === 1'b1 && !finished) begin
      if (trim_done === 1'b1)
        check(dac_code === trim_code && half_on === 1'b1,
              $sformatf("cycle %0d, done: dac_code %b trim_code %b half_on %b", cycle, dac_code, trim_code,
                        half_on));
      else if (half_on === 1'b0)
        check(trial_count < 4 && dac_code === 4'(trials[trial_count]) ||
              trial_count > 0 && dac_code === 4'(trials[trial_count-1]),
              $sformatf("cycle %0d, searching: dac_code %b after %0d strobes", cycle, dac_code, trial_count));
      else
        check(dac_code === fuse_code && half_on === 1'b1,
              $sformatf("cycle %0d, not searching: dac_code %b fuse_code %b half_on %b", cycle, dac_code,
                        fuse_code, half_on));
      // standby turns the replica off at once and hands the DAC to fuse_code
      if (standby === 1'b1)
        check(dac_code === fuse_code && half_on === 1'b1 && replica_on === 1'b0 && trim_done === 1'b0 &&
              strobe === 1'b0,
              $sformatf("cycle %0d, standby: dac_code %b half_on %b replica_on %b trim_done %b strobe %b", cycle,
                        dac_code, half_on, replica_on, trim_done, strobe));
      if (low_cycles >= LeaveCycles)
        check(dac_code === fuse_code && half_on === 1'b1 && replica_on === 1'b0 && trim_done === 1'b0 &&
              strobe === 1'b0,
              $sformatf("cycle %0d, test_mode low: dac_code %b half_on %b replica_on %b trim_done %b", cycle,
                        dac_code, half_on, replica_on, trim_done));
    end
  end

  task automatic leave_test_mode();
    @(negedge clk) test_mode = 1'b0;
    repeat (LeaveCycles) @(negedge clk);
  endtask

  // one search against the model's code table
  task automatic search(input real reference, output int result);
    int  expected;
    int  start;
    real distance;
    expected = loop.search_code(reference);
    reference_current = reference;
    plan_trials(reference);
    check(trials[3] == expected || (trials[3] & ~1) == expected,
          $sformatf("model's trials for %.4f mA end at %0d, its code is %0d", reference * 1e3, trials[3],
                    expected));
    // A fused code other than the expected one shows which of the two drives
    // the DAC. It moves between clock edges, away from the monitor's samples.
    #1 fuse_code = 4'(15 - expected);
    trial_count = 0;
    @(negedge clk) test_mode = 1'b1;
    start = cycle;
    while (trim_done !== 1'b1 && cycle - start < SearchCyclesMax) @(negedge clk);
    result = trim_code;
    if (trim_done === 1'b1 && !$isunknown(trim_code)) code_reached[trim_code]++;
    check(trim_done === 1'b1, $sformatf("search for %.4f mA did not finish", reference * 1e3));
    check(trial_count == 4, $sformatf("search for %.4f mA strobed %0d times", reference * 1e3, trial_count));
    check(trim_code === 4'(expected),
          $sformatf("reference %.4f mA gave code %b, the model's code is %0d", reference * 1e3, trim_code,
                    expected));
    // The trimmed LNA current is the step nearest to 2 x I_REF.
    distance = abs(lna_current - 2.0 * reference);
    if (expected > 0)
      check(distance <= abs(loop.lna_current_at(expected - 1, 1'b1) - 2.0 * reference),
            $sformatf("reference %.4f mA: code %0d is farther than the step below", reference * 1e3, expected));
    if (expected < 15)
      check(distance <= abs(loop.lna_current_at(expected + 1, 1'b1) - 2.0 * reference),
            $sformatf("reference %.4f mA: code %0d is farther than the step above", reference * 1e3, expected));
    // the result holds while test_mode stays high
    repeat (HoldCycles) begin
      @(negedge clk);
      if (trim_code !== 4'(result) || trim_done !== 1'b1) begin
        check(1'b0, $sformatf("result for %.4f mA not held: trim_code %b trim_done %b", reference * 1e3,
                              trim_code, trim_done));
        break;
      end
    end
    leave_test_mode();
  endtask

  task automatic expect_search(input real reference, input int expected, input string what);
    int result;
    search(reference, result);
    check(result == expected, $sformatf("%s: %.4f mA gave code %0d, expected %0d", what, reference * 1e3,
                                        result, expected));
  endtask

  // a search against twice the top threshold, run until a number of strobes
  task automatic search_to_strobes(input int strobes, input logic [3:0] fuse);
    int start;
    reference_current = loop.threshold_reference(15) * 2.0;
    plan_trials(reference_current);
    #1 fuse_code = fuse;
    trial_count = 0;
    @(negedge clk) test_mode = 1'b1;
    start = cycle;
    while (trial_count < strobes && cycle - start < SearchCyclesMax) @(negedge clk);
  endtask

  // fall of test_mode after a number of strobes, then a new search
  task automatic abort_search(input int strobes, input int extra_cycles);
    search_to_strobes(strobes, 4'(strobes + 4));
    repeat (extra_cycles) @(negedge clk);
    check(trim_done === 1'b0,
          $sformatf("fall after %0d strobes and %0d cycles: search already done", strobes, extra_cycles));
    leave_test_mode();
    check(dac_code === fuse_code && trim_done === 1'b0,
          $sformatf("fall after %0d strobes and %0d cycles: dac_code %b trim_done %b", strobes, extra_cycles,
                    dac_code, trim_done));
    trial_count = 0;
    repeat (SearchCyclesMax / 2) @(negedge clk);
    check(trial_count == 0,
          $sformatf("fall after %0d strobes and %0d cycles: %0d strobes later", strobes, extra_cycles,
                    trial_count));
  endtask

  // standby after a number of strobes, held or a pulse shorter than a cycle,
  // then, with test_mode still high, a whole search after the bias's wake wait
  task automatic standby_search(input int strobes, input bit pulse, input real reference);
    int    start;
    int    expected;
    string where;
    if (pulse) where = $sformatf("standby pulse after %0d strobes", strobes);
    else where = $sformatf("standby held after %0d strobes", strobes);
    search_to_strobes(strobes, 4'(strobes + 9));
    #3 standby = 1'b1;
    if (pulse) #4 standby = 1'b0;
    #1 check(dac_code === fuse_code && half_on === 1'b1 && replica_on === 1'b0 && strobe === 1'b0 &&
             trim_done === 1'b0,
             $sformatf("%s: dac_code %b half_on %b replica_on %b strobe %b trim_done %b", where, dac_code, half_on,
                       replica_on, strobe, trim_done));
    if (!pulse) begin
      repeat (HoldCycles) @(negedge clk);
      #3 standby = 1'b0;
    end
    start = cycle;
    // a new search from the msb against another reference
    expected = loop.search_code(reference);
    reference_current = reference;
    plan_trials(reference);
    #1 fuse_code = 4'(15 - expected);
    trial_count = 0;
    while (trial_count == 0 && cycle - start < StandbyWakeCycles + SearchCyclesMax) @(negedge clk);
    check(cycle - start > StandbyWakeCycles,
          $sformatf("%s: first strobe %0d cycles after the release", where, cycle - start));
    while (trim_done !== 1'b1 && cycle - start < StandbyWakeCycles + SearchCyclesMax) @(negedge clk);
    check(trim_done === 1'b1 && trial_count == 4 && trim_code === 4'(expected),
          $sformatf("%s: %.4f mA gave trim_done %b after %0d strobes, code %b, the model's code is %0d", where,
                    reference * 1e3, trim_done, trial_count, trim_code, expected));
    leave_test_mode();
  endtask

  initial begin
    real reference;
    real below;
    real above;
    int  result;

    if (!(NominalReference > 0.0)) $fatal(1, "fsm_bench: NominalReference %g is not a current above zero", NominalReference);
    foreach (code_reached[code]) code_reached[code] = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // fused code with test_mode low and the clock running
    for (int code = 0; code < 16; code++) begin
      fuse_code = 4'(code);
      #1 check(dac_code === fuse_code, $sformatf("fuse_code %b gave dac_code %b", fuse_code, dac_code));
    end

    // the model's code table
    for (int code = 1; code < 16; code++) begin
      below = loop.threshold_reference(code) * (1.0 - EdgeDistance);
      above = loop.threshold_reference(code) * (1.0 + EdgeDistance);
      check(loop.search_code(below) == code - 1 && loop.search_code(above) == code,
            $sformatf("model's table at the edge of code %0d: %0d and %0d", code, loop.search_code(below),
                      loop.search_code(above)));
    end

    // every code, range ends included
    for (int code = 0; code < 16; code++) begin
      if (code < 15)
        reference = (loop.threshold_reference(code) + loop.threshold_reference(code + 1)) / 2.0;
      else reference = 1.5 * loop.threshold_reference(15) - 0.5 * loop.threshold_reference(14);
      expect_search(reference, code, "middle of the step");
    end
    expect_search(loop.threshold_reference(0) * 0.8, 0, "below the range");
    expect_search(loop.threshold_reference(15) * 1.2, 15, "above the range");

    // both sides of every step's edge
    for (int code = 1; code < 16; code++) begin
      expect_search(loop.threshold_reference(code) * (1.0 - EdgeDistance), code - 1, "below the edge");
      expect_search(loop.threshold_reference(code) * (1.0 + EdgeDistance), code, "above the edge");
    end

    // the bench reference, nominal and skewed
    foreach (skews[index]) begin
      reference = NominalReference * skews[index];
      search(reference, result);
      check(result >= 1 && result <= 14,
            $sformatf("reference %.4f mA gave code %0d at the range's end", reference * 1e3, result));
      $display("skew %.2f: reference %.4f mA, code %0d", skews[index], reference * 1e3, result);
    end

    // fall of test_mode mid-search, each followed by a whole search
    for (int strobes = 0; strobes <= 4; strobes++) begin
      abort_search(strobes, strobes == 4 ? 0 : 3);
      reference = NominalReference * skews[strobes % 3];
      expect_search(reference, loop.search_code(reference), "after a fall");
    end
    abort_search(0, 15);
    expect_search(NominalReference, loop.search_code(NominalReference), "after a fall");

    // standby mid-search, held and as a pulse, each followed by a search
    for (int strobes = 0; strobes <= 4; strobes++) begin
      standby_search(strobes, 1'b0, NominalReference * skews[strobes % 3]);
      standby_search(strobes, 1'b1, NominalReference * skews[(strobes + 1) % 3]);
    end
    expect_search(NominalReference, loop.search_code(NominalReference), "after standby");

    foreach (code_reached[code])
      check(code_reached[code] > 0, $sformatf("code %0d never reached", code));

    // summary after the monitor's last sample
    finished = 1'b1;
    #1 $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  initial begin
    #(2ms);
    $display("FAIL bench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
