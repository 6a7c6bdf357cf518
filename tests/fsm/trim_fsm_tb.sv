`timescale 1ns / 1ps

module trim_fsm_tb;

  localparam real ClockPeriod = 20.0;
  localparam int SettleCycles = 8;
  localparam int WakeCycles = 16;
  localparam int StandbyWakeCycles = 128;
  localparam int SearchCyclesMin = 53;
  localparam int SearchCyclesMax = 61;
  localparam real ResolveTime = 3.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic       standby = 1'b0;
  logic       compare = 1'b0;
  logic [3:0] fuse_code = 4'd0;
  logic [3:0] dac_code;
  logic       half_on;
  logic       replica_on;
  logic       strobe;
  logic [3:0] trim_code;
  logic       trim_done;

  int fall_cycles[] = '{1, 3, 6, 12, 17, 19, 25, 33, 38, 45, 52};
  int passed = 0;
  int failed = 0;

  trim_fsm dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // stand-in replica and comparator
  // The replica current is counted in DAC units, 10 + code, plus the half
  // unit when half_on is high. The reference is a number of units too.
  real reference_units = 0.0;

  function automatic real replica_units(logic [3:0] code, logic half);
    return 10.0 + code + (half ? 0.5 : 0.0);
  endfunction

  logic decision;

  always @(posedge strobe) begin
    decision = replica_units(dac_code, half_on) > reference_units;
    #(ResolveTime) compare = decision;
  end

  // strobe monitor
  int cycle = 0;
  int stable_cycles = 0;
  int strobe_count = 0;
  logic [4:0] last_drive = 5'd0;
  logic last_strobe = 1'b0;

  always @(negedge clk) begin
    cycle++;
    if ({dac_code, half_on} !== last_drive) stable_cycles = 0;
    else stable_cycles++;
    last_drive = {dac_code, half_on};
    if (strobe === 1'b1 && last_strobe === 1'b1)
      check(1'b0, $sformatf("strobe high for more than one cycle, cycle %0d", cycle));
    if (strobe === 1'b1 && last_strobe !== 1'b1) begin
      strobe_count++;
      check(half_on === 1'b0, $sformatf("half unit on at strobe, cycle %0d", cycle));
      check(stable_cycles >= SettleCycles,
            $sformatf("DAC held %0d cycles before strobe, cycle %0d", stable_cycles, cycle));
    end
    last_strobe = strobe;
  end

  task automatic check(input logic condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic int nearest_code(real units);
    int best = 0;
    for (int code = 1; code < 16; code++)
      if (((replica_units(code, 1'b1) - units) ** 2) < ((replica_units(best, 1'b1) - units) ** 2))
        best = code;
    return best;
  endfunction

  task automatic idle_checks(input string where);
    check(dac_code === fuse_code, $sformatf("%s: dac_code %b, fuse_code %b", where, dac_code, fuse_code));
    check(half_on === 1'b1, $sformatf("%s: half_on %b", where, half_on));
    check(replica_on === 1'b0, $sformatf("%s: replica_on %b", where, replica_on));
    check(strobe === 1'b0, $sformatf("%s: strobe %b", where, strobe));
    check(trim_done === 1'b0, $sformatf("%s: trim_done %b", where, trim_done));
  endtask

  task automatic leave_test_mode(input string where);
    @(negedge clk) test_mode = 1'b0;
    repeat (4) @(negedge clk);
    idle_checks(where);
  endtask

  task automatic search(input real units, output int result);
    int start;
    reference_units = units;
    strobe_count = 0;
    @(negedge clk) test_mode = 1'b1;
    start = cycle;
    // two flip-flops synchronise test_mode
    @(negedge clk);
    check(replica_on === 1'b0, $sformatf("replica on one cycle after test_mode, %.3f units", units));
    @(negedge clk);
    check(replica_on === 1'b1, $sformatf("replica off two cycles after test_mode, %.3f units", units));
    // the fused code holds while the bias recovers from the sink's closing
    repeat (WakeCycles - 1) begin
      @(negedge clk);
      if (dac_code !== fuse_code || half_on !== 1'b1 || strobe !== 1'b0) begin
        check(1'b0, $sformatf("search for %.3f units left the fused code %b at cycle %0d", units, fuse_code,
                              cycle - start));
        break;
      end
    end
    @(negedge clk);
    check(dac_code === 4'b1000 && half_on === 1'b0,
          $sformatf("search for %.3f units began with dac_code %b half_on %b", units, dac_code, half_on));
    while (trim_done !== 1'b1 && cycle - start < 2 * SearchCyclesMax) @(negedge clk);
    check(trim_done === 1'b1, $sformatf("search for %.3f units did not finish", units));
    check(cycle - start >= SearchCyclesMin && cycle - start <= SearchCyclesMax,
          $sformatf("search for %.3f units took %0d cycles", units, cycle - start));
    result = trim_code;
    // hold the result while test_mode stays high
    repeat (12) begin
      @(negedge clk);
      if (trim_code !== result || trim_done !== 1'b1 || dac_code !== trim_code ||
          half_on !== 1'b1 || replica_on !== 1'b1) begin
        check(1'b0, $sformatf("result for %.3f units not held: trim_code %b dac_code %b half_on %b",
                              units, trim_code, dac_code, half_on));
        break;
      end
    end
    check(strobe_count == 4, $sformatf("search for %.3f units strobed %0d times", units, strobe_count));
    leave_test_mode($sformatf("after search for %.3f units", units));
  endtask

  task automatic expect_search(input real units, input int expected);
    int result;
    search(units, result);
    check(result == expected,
          $sformatf("reference %.3f units gave code %0d, expected %0d", units, result, expected));
  endtask

  task automatic abort_search(input int fall_cycle);
    fuse_code = 4'(fall_cycle);
    reference_units = 20.0;
    @(negedge clk) test_mode = 1'b1;
    repeat (fall_cycle) @(negedge clk);
    check(trim_done === 1'b0, $sformatf("fall at cycle %0d: search already done", fall_cycle));
    leave_test_mode($sformatf("fall of test_mode at cycle %0d", fall_cycle));
    strobe_count = 0;
    repeat (SearchCyclesMax) @(negedge clk);
    check(strobe_count == 0, $sformatf("fall at cycle %0d: %0d strobes after the fall", fall_cycle, strobe_count));
    check(dac_code === fuse_code, $sformatf("fall at cycle %0d: dac_code %b later", fall_cycle, dac_code));
  endtask

  // standby
  // The bias is off in standby, so the FSM stops at once and waits
  // StandbyWakeCycles from the release before a new search.
  int edges = 0;

  always @(posedge clk) edges++;

  // outputs at the instant standby rises, before any clock edge
  task automatic standby_rise(input string where);
    int edges_then = edges;
    standby = 1'b1;
    #1 idle_checks($sformatf("%s, 1 ns after standby", where));
    check(edges == edges_then, $sformatf("%s: a clock edge came before the check", where));
  endtask

  // outputs idle and no strobe for 2 * WakeCycles in standby, test_mode high
  task automatic hold_in_standby(input string where);
    strobe_count = 0;
    repeat (2 * WakeCycles) begin
      @(negedge clk);
      if (dac_code !== fuse_code || half_on !== 1'b1 || replica_on !== 1'b0 || strobe_count != 0) begin
        check(1'b0, $sformatf("%s: in standby dac_code %b half_on %b replica_on %b, %0d strobes", where, dac_code,
                              half_on, replica_on, strobe_count));
        break;
      end
    end
  endtask

  // a search after standby's release with test_mode high
  // No trial before StandbyWakeCycles from the release, the cycle count at
  // start, then four trials to the expected code.
  task automatic wake_search(input real units, input int expected, input string where, input int start);
    int first;
    reference_units = units;
    strobe_count = 0;
    while (cycle - start < StandbyWakeCycles) begin
      @(negedge clk);
      if (dac_code !== fuse_code || half_on !== 1'b1 || strobe_count != 0 || trim_done !== 1'b0) begin
        check(1'b0, $sformatf("%s: cycle %0d of the wake wait: dac_code %b half_on %b trim_done %b, %0d strobes",
                              where, cycle - start, dac_code, half_on, trim_done, strobe_count));
        break;
      end
    end
    while (half_on === 1'b1 && cycle - start < StandbyWakeCycles + 2 * WakeCycles) @(negedge clk);
    first = cycle - start;
    check(first > StandbyWakeCycles && first <= StandbyWakeCycles + 4,
          $sformatf("%s: first trial at cycle %0d after the release", where, first));
    check(dac_code === 4'b1000 && half_on === 1'b0 && replica_on === 1'b1,
          $sformatf("%s: search began with dac_code %b half_on %b replica_on %b", where, dac_code, half_on,
                    replica_on));
    while (trim_done !== 1'b1 && cycle - start < first + SearchCyclesMax) @(negedge clk);
    check(trim_done === 1'b1, $sformatf("%s: search for %.3f units did not finish", where, units));
    check(strobe_count == 4, $sformatf("%s: search for %.3f units strobed %0d times", where, units, strobe_count));
    check(trim_code === 4'(expected) && dac_code === trim_code,
          $sformatf("%s: reference %.3f units gave trim_code %b dac_code %b, expected %0d", where, units,
                    trim_code, dac_code, expected));
  endtask

  // standby rising a number of cycles into a search, just after a clock edge
  task automatic standby_mid_search(input int rise_cycle, input int expected);
    string where = $sformatf("standby at cycle %0d", rise_cycle);
    fuse_code = 4'(15 - expected);
    reference_units = 20.0;
    @(negedge clk) test_mode = 1'b1;
    repeat (rise_cycle) @(negedge clk);
    @(posedge clk) #3 standby_rise(where);
    hold_in_standby(where);
    standby = 1'b0;
    wake_search(replica_units(expected, 1'b1), expected, where, cycle);
    leave_test_mode($sformatf("%s, after the wake search", where));
  endtask

  // standby rising while strobe is high, and while trim_done is high
  task automatic standby_at_strobe(input int strobe_index, input int expected);
    string where = $sformatf("standby at strobe %0d", strobe_index);
    fuse_code = 4'(15 - expected);
    reference_units = 20.0;
    @(negedge clk) test_mode = 1'b1;
    repeat (strobe_index) @(posedge strobe);
    #2 check(strobe === 1'b1 && replica_on === 1'b1 && half_on === 1'b0,
             $sformatf("%s: before standby strobe %b replica_on %b half_on %b", where, strobe, replica_on, half_on));
    standby_rise(where);
    @(negedge clk) standby = 1'b0;
    wake_search(replica_units(expected, 1'b1), expected, where, cycle);
    // trim_done falls at once too
    @(posedge clk) #3 check(trim_done === 1'b1, $sformatf("%s: trim_done %b before standby", where, trim_done));
    standby_rise($sformatf("%s, then standby after trim_done", where));
    @(negedge clk) test_mode = 1'b0;
    @(negedge clk) standby = 1'b0;
    repeat (4) @(negedge clk);
    idle_checks($sformatf("%s, after standby and test_mode fall", where));
  endtask

  // a standby pulse shorter than a clock cycle, offset from a clock edge
  task automatic standby_pulse(input int rise_cycle, input real offset, input real width, input bit keep_test,
                               input int expected);
    string where = $sformatf("%.1f ns standby pulse %.1f ns after edge %0d", width, offset, rise_cycle);
    fuse_code = 4'(15 - expected);
    reference_units = 20.0;
    @(negedge clk) test_mode = 1'b1;
    repeat (rise_cycle) @(negedge clk);
    @(posedge clk) #(offset) standby = 1'b1;
    #(width) standby = 1'b0;
    #0.5 idle_checks($sformatf("%s, 0.5 ns after it", where));
    if (keep_test) begin
      wake_search(replica_units(expected, 1'b1), expected, where, cycle);
      leave_test_mode($sformatf("%s, after the wake search", where));
    end else begin
      // the search stops for good
      leave_test_mode($sformatf("%s, test_mode low", where));
      strobe_count = 0;
      repeat (StandbyWakeCycles + SearchCyclesMax) @(negedge clk);
      check(strobe_count == 0, $sformatf("%s: %0d strobes later", where, strobe_count));
      check(dac_code === fuse_code, $sformatf("%s: dac_code %b later", where, dac_code));
    end
  endtask

  // test_mode raised during standby, or at a distance after its release
  task automatic standby_then_test(input int distance, input int expected);
    string where = $sformatf("test_mode %0d cycles after standby's release", distance);
    int result;
    int release_cycle;
    fuse_code = 4'(15 - expected);
    @(negedge clk) standby = 1'b1;
    repeat (3) @(negedge clk);
    if (distance < 0) begin
      // raised during standby, the replica stays off
      test_mode = 1'b1;
      hold_in_standby(where);
      standby = 1'b0;
      wake_search(replica_units(expected, 1'b1), expected, where, cycle);
      leave_test_mode($sformatf("%s, after the search", where));
    end else if (distance < StandbyWakeCycles) begin
      // The search still waits for the bias, counted from the release.
      standby = 1'b0;
      release_cycle = cycle;
      repeat (distance) @(negedge clk);
      test_mode = 1'b1;
      wake_search(replica_units(expected, 1'b1), expected, where, release_cycle);
      leave_test_mode($sformatf("%s, after the search", where));
    end else begin
      // the bias has woken, and the ordinary wait of WakeCycles holds
      standby = 1'b0;
      repeat (distance - 1) @(negedge clk);
      search(replica_units(expected, 1'b1), result);
      check(result == expected, $sformatf("%s: code %0d, expected %0d", where, result, expected));
    end
  endtask

  // reset during standby, released before standby
  task automatic reset_in_standby(input int rise_cycle, input real reset_width, input int expected);
    string where = $sformatf("reset of %.1f ns in standby from cycle %0d", reset_width, rise_cycle);
    fuse_code = 4'(15 - expected);
    reference_units = 20.0;
    @(negedge clk) test_mode = 1'b1;
    repeat (rise_cycle) @(negedge clk);
    @(posedge clk) #3 standby_rise(where);
    repeat (2) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 idle_checks($sformatf("%s, at the reset", where));
    #(reset_width) rst_n = 1'b1;
    repeat (2 * WakeCycles) @(negedge clk);
    idle_checks($sformatf("%s, reset released in standby", where));
    standby = 1'b0;
    wake_search(replica_units(expected, 1'b1), expected, where, cycle);
    leave_test_mode($sformatf("%s, after the wake search", where));
  endtask

  initial begin
    int below;
    int above;
    real threshold;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // fused code with test_mode low
    for (int code = 0; code < 16; code++) begin
      fuse_code = 4'(code);
      #1 idle_checks($sformatf("fuse_code %0d", code));
    end
    fuse_code = 4'b0110;

    // full search to every code of the table, range ends included
    for (int code = 0; code < 16; code++) expect_search(replica_units(code, 1'b1), code);
    expect_search(9.0, 0);
    expect_search(27.5, 15);

    // both edges of every step
    // Code k is kept when 10 + k units do not exceed the reference, so a
    // reference just either side of 10 + k must give k - 1 and k.
    for (int code = 1; code < 16; code++) begin
      threshold = 10.0 + code;
      search(threshold - 0.01, below);
      search(threshold + 0.01, above);
      check(above - below == 1,
            $sformatf("step %0d: codes %0d and %0d either side", code, below, above));
      check(below == nearest_code(threshold - 0.01),
            $sformatf("step %0d: code %0d below is not the nearest step", code, below));
      check(above == nearest_code(threshold + 0.01),
            $sformatf("step %0d: code %0d above is not the nearest step", code, above));
    end

    // fall of test_mode mid-search
    foreach (fall_cycles[index]) abort_search(fall_cycles[index]);

    // standby mid-search, at each strobe and after trim_done
    foreach (fall_cycles[index]) standby_mid_search(fall_cycles[index], index);
    for (int index = 1; index <= 4; index++) standby_at_strobe(index, 15 - index);

    // standby pulses shorter than a clock cycle, the last across a clock edge
    standby_pulse(3, 1.0, 1.0, 1'b1, 4);
    standby_pulse(20, 3.0, 5.0, 1'b1, 9);
    standby_pulse(27, 8.0, 4.0, 1'b1, 15);
    standby_pulse(30, 15.0, 0.5, 1'b0, 0);
    standby_pulse(45, 14.0, 12.0, 1'b1, 12);
    standby_pulse(45, 14.0, 12.0, 1'b0, 3);

    // standby with test_mode high, and test_mode raised after the release
    standby_then_test(-1, 7);
    standby_then_test(0, 1);
    standby_then_test(60, 14);
    standby_then_test(StandbyWakeCycles + 20, 10);

    // reset during standby
    reset_in_standby(12, 30.0, 5);
    reset_in_standby(40, 7.0, 11);
    fuse_code = 4'b1011;
    expect_search(16.2, 6);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  initial begin
    #(2ms);
    $display("FAIL bench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
