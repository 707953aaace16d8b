// ----------------------------------------------------------------------------
// cal.sv    Feedback capacitance calibration logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal #(
  parameter int START_CYCLES  = 40,
  parameter int SETTLE_CYCLES = 10,
  parameter int TRIAL_CYCLES  = 26,
  parameter int WATCH_CYCLES  = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic [4:0] code_in,
  input  logic       cmp,
  output logic [4:0] sel,
  output logic       inj,
  output logic       cmp_rst,
  output logic       done,
  output logic [4:0] code
);

  // ------------------------------------------------------------ trial timing
  // inj rises at INJ_AT, the latch is watched until the synchronised latch
  // output is captured at CAPTURE_AT, and the latch goes back into reset half a
  // cycle before inj falls, so the falling output can't set it.
  localparam int INJ_AT     = SETTLE_CYCLES;
  localparam int CAPTURE_AT = INJ_AT + WATCH_CYCLES + 2;
  localparam int INJ_OFF_AT = CAPTURE_AT + 1;
  localparam int COUNT_BITS = $clog2(START_CYCLES > TRIAL_CYCLES ? START_CYCLES : TRIAL_CYCLES);

  typedef enum logic [1:0] {START, TRIAL, FINISHED} state_t;

  logic       rst_meta, rst_sync_n;
  logic       auto_mode;
  state_t     state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0] bit_index;
  logic [4:0] code_q;
  logic [4:0] trial_code;
  logic       watch;
  logic       cmp_meta, cmp_sync;
  logic       done_q;

  // ------------------------------------------------------------ reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // ------------------------------------------------------------ mode
  // cal_en is taken while reset is held and frozen at its release.
  always_ff @(posedge clk) begin
    if (!rst_sync_n)
      auto_mode <= cal_en;
  end

  // ------------------------------------------------------------ latch output synchroniser
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // ------------------------------------------------------------ search
  assign trial_code = code_q & ~(5'd1 << bit_index);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= START;
      count     <= '0;
      bit_index <= 3'd4;
      code_q    <= 5'd31;
      inj       <= 1'b0;
      watch     <= 1'b0;
      done_q    <= 1'b0;
    end else if (auto_mode) begin
      case (state)
        START: begin
          if (count == COUNT_BITS'(START_CYCLES - 1)) begin
            state <= TRIAL;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        TRIAL: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(INJ_AT - 1)) begin
            inj   <= 1'b1;
            watch <= 1'b1;
          end
          if (count == COUNT_BITS'(CAPTURE_AT - 1)) begin
            watch <= 1'b0;
            if (!cmp_sync)
              code_q <= trial_code;
          end
          if (count == COUNT_BITS'(INJ_OFF_AT - 1))
            inj <= 1'b0;
          if (count == COUNT_BITS'(TRIAL_CYCLES - 1)) begin
            count <= '0;
            if (bit_index == 3'd0) begin
              state  <= FINISHED;
              done_q <= 1'b1;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // ------------------------------------------------------------ latch reset
  // Released on the falling edge half a cycle after inj rises.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      cmp_rst <= 1'b1;
    else
      cmp_rst <= ~watch;
  end

  // ------------------------------------------------------------ outputs
  always_comb begin
    if (!rst_sync_n)
      sel = 5'd31;
    else if (!auto_mode)
      sel = code_in;
    else if (state == TRIAL)
      sel = trial_code;
    else
      sel = code_q;
  end

  assign code = !auto_mode && rst_sync_n ? code_in : code_q;
  assign done = auto_mode ? done_q : rst_sync_n;

endmodule
