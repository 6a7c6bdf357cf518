`timescale 1ns / 1ps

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
    output logic [3:0] trim_code,
    output logic       trim_done
);

  localparam int SettleCycles = 8;
  // The DAC's sink closes with replica_on and moves pbias, so the MSB trial
  // waits until the bias generator has recovered.
  localparam int WakeCycles = 16;
  // After standby the bias takes up to 2 us to wake, and a trial strobed on a
  // bias still rising keeps every bit and ends near code 15, +32 to +36%,
  // which a tester would fuse.
  localparam int StandbyWakeCycles = 128;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Strobe,
    Decide,
    Done
  } state_t;

  logic       reset_meta;
  logic       reset_n;
  logic       sleep_n;
  logic       awake_meta;
  logic       awake;
  logic [6:0] bias_count;
  logic       bias_waking;
  logic       test_meta;
  logic       test_sync;
  state_t     state;
  logic [2:0] settle_count;
  logic [3:0] wake_count;
  logic [1:0] trial_bit;
  logic [3:0] code;
  logic       searching;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // standby synchroniser
  // standby clears it at once, as rst_n does, and its release takes two clock
  // edges. It takes rst_n as the reset synchroniser does, so after a reset
  // both release on the same edge.
  assign sleep_n = rst_n & ~standby;

  always_ff @(posedge clk or negedge sleep_n)
    if (!sleep_n) {awake, awake_meta} <= 2'b00;
    else          {awake, awake_meta} <= {awake_meta, 1'b1};

  // bias wake-up after standby
  // awake low with reset_n high is a standby, however short, and the wait of
  // StandbyWakeCycles counts from the edge that releases it. A reset alone
  // leaves no wait.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bias_waking <= 1'b0;
      bias_count  <= '0;
    end else if (!awake) begin
      bias_waking <= 1'b1;
      bias_count  <= '0;
    end else if (bias_waking) begin
      bias_count <= bias_count + 7'd1;
      if (bias_count == 7'(StandbyWakeCycles - 1)) bias_waking <= 1'b0;
    end

  // test_mode synchroniser
  always_ff @(posedge clk or negedge awake)
    if (!awake) {test_sync, test_meta} <= 2'b00;
    else        {test_sync, test_meta} <= {test_meta, test_mode};

  assign replica_on = test_sync;

  // successive approximation from the msb
  always_ff @(posedge clk or negedge awake) begin
    if (!awake) begin
      state        <= Idle;
      settle_count <= '0;
      wake_count   <= '0;
      trial_bit    <= '0;
      code         <= '0;
      searching    <= 1'b0;
      half_on      <= 1'b1;
      strobe       <= 1'b0;
      trim_code    <= '0;
      trim_done    <= 1'b0;
    end else if (!test_sync) begin
      state        <= Idle;
      settle_count <= '0;
      wake_count   <= '0;
      trial_bit    <= '0;
      code         <= '0;
      searching    <= 1'b0;
      half_on      <= 1'b1;
      strobe       <= 1'b0;
      trim_code    <= '0;
      trim_done    <= 1'b0;
    end else begin
      case (state)
        // The count stops at its end until the bias has woken from standby.
        Idle: begin
          if (wake_count != 4'(WakeCycles - 1)) wake_count <= wake_count + 4'd1;
          else if (!bias_waking) begin
            state        <= Settle;
            settle_count <= '0;
            trial_bit    <= 2'd3;
            code         <= 4'b1000;
            searching    <= 1'b1;
            half_on      <= 1'b0;
          end
        end
        Settle: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == 3'(SettleCycles - 1)) begin
            state  <= Strobe;
            strobe <= 1'b1;
          end
        end
        Strobe: begin
          state  <= Decide;
          strobe <= 1'b0;
        end
        // The comparator's SR latch holds its decision while strobe is low,
        // so compare is sampled a full cycle after the strobe has ended.
        Decide: begin
          if (trial_bit == 2'd0) begin
            state     <= Done;
            code[0]   <= code[0] & ~compare;
            half_on   <= 1'b1;
            trim_code <= {code[3:1], code[0] & ~compare};
            trim_done <= 1'b1;
          end else begin
            state           <= Settle;
            settle_count    <= '0;
            trial_bit       <= trial_bit - 2'd1;
            code[trial_bit] <= code[trial_bit] & ~compare;
            code[trial_bit - 2'd1] <= 1'b1;
          end
        end
        Done: ;
        default: state <= Idle;
      endcase
    end
  end

  // The fused code needs no clock, so mission mode works with clk stopped.
  assign dac_code = searching ? code : fuse_code;

endmodule
