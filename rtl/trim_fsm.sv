`timescale 1ns / 1ps

module trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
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

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Strobe,
    Decide,
    Done
  } state_t;

  logic       reset_meta;
  logic       reset_n;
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

  // test_mode synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {test_sync, test_meta} <= 2'b00;
    else          {test_sync, test_meta} <= {test_meta, test_mode};

  assign replica_on = test_sync;

  // successive approximation from the msb
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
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
        Idle: begin
          wake_count <= wake_count + 4'd1;
          if (wake_count == 4'(WakeCycles - 1)) begin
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
