`timescale 1ns / 1ps

module test_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [3:0] burst_count,
    input  logic [3:0] burst_gap,
    input  logic       leak_on,
    output logic       strobe,
    output logic       leak_en,
    output logic       busy
);

  localparam logic [1:0] Idle = 2'd0;
  localparam logic [1:0] Settle = 2'd1;
  localparam logic [1:0] Burst = 2'd2;

  logic        test_en_meta;
  logic        test_en_sync;
  logic        test_en_last;

  logic [1:0]  state;
  logic [14:0] settle_count;
  logic        settle_to_burst;

  logic        pending;
  logic [3:0]  count_hold;
  logic [3:0]  gap_hold;
  logic        leak_hold;

  logic [3:0]  strobes_left;
  logic [13:0] phase_count;

  // strobe period and high time in clk cycles
  logic [4:0]  gap_units;
  logic [14:0] period;
  logic [13:0] half_period;
  logic [13:0] last_phase;

  assign gap_units   = {1'b0, gap_hold} + 5'd1;
  assign period      = {gap_units, 10'd0};
  assign half_period = {gap_units, 9'd0};
  assign last_phase  = 14'(period - 15'd1);

  // test_en is read from the second synchroniser stage only, so no flop but
  // test_en_sync ever samples the stage that can go metastable
  logic rise;
  logic low;
  logic settle_done;
  logic start;
  logic enter_burst;

  assign rise        = test_en_sync & ~test_en_last;
  assign low         = ~test_en_sync;
  assign settle_done = (state == Settle) && (settle_count == 15'h7fff);
  assign start       = !low && pending && ((state == Idle) || (settle_done && !settle_to_burst));
  assign enter_burst = !low && ((start && !leak_hold) || (settle_done && settle_to_burst));

  // the synchroniser and the edge detector reset high, so a reset with
  // test_en high never looks like a rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_en_meta <= 1'b1;
      test_en_sync <= 1'b1;
      test_en_last <= 1'b1;
    end else begin
      test_en_meta <= test_en;
      test_en_sync <= test_en_meta;
      test_en_last <= test_en_sync;
    end
  end

  // held edge and its settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending    <= 1'b0;
      count_hold <= 4'd0;
      gap_hold   <= 4'd0;
      leak_hold  <= 1'b0;
    end else if (low) begin
      pending <= 1'b0;
    end else if (rise) begin
      pending    <= 1'b1;
      count_hold <= burst_count;
      gap_hold   <= burst_gap;
      leak_hold  <= leak_on;
    end else if (start) begin
      pending <= 1'b0;
    end
  end

  // sequence, starting with the post-reset wait
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= Settle;
      settle_count    <= 15'd0;
      settle_to_burst <= 1'b0;
      strobes_left    <= 4'd0;
      phase_count     <= 14'd0;
      strobe          <= 1'b0;
      leak_en         <= 1'b0;
      busy            <= 1'b1;
    end else if (low && leak_en) begin
      state           <= Settle;
      settle_count    <= 15'd0;
      settle_to_burst <= 1'b0;
      strobe          <= 1'b0;
      leak_en         <= 1'b0;
      busy            <= 1'b1;
    end else if (start && leak_hold) begin
      state           <= Settle;
      settle_count    <= 15'd0;
      settle_to_burst <= 1'b1;
      leak_en         <= 1'b1;
      busy            <= 1'b1;
    end else if (enter_burst) begin
      state        <= (count_hold != 4'd0) ? Burst : Idle;
      strobes_left <= count_hold;
      phase_count  <= 14'd0;
      busy         <= (count_hold != 4'd0);
    end else begin
      case (state)
        Settle: begin
          if (settle_done) begin
            state <= Idle;
            busy  <= 1'b0;
          end else begin
            settle_count <= settle_count + 15'd1;
          end
        end
        Burst: begin
          if (low || strobes_left == 4'd0) begin
            state  <= Idle;
            strobe <= 1'b0;
            busy   <= 1'b0;
          end else begin
            strobe <= (phase_count < half_period);
            if (phase_count == last_phase) begin
              phase_count  <= 14'd0;
              strobes_left <= strobes_left - 4'd1;
            end else begin
              phase_count <= phase_count + 14'd1;
            end
          end
        end
        default: begin
          state  <= Idle;
          strobe <= 1'b0;
        end
      endcase
    end
  end

endmodule
