// -----------------------------------------------------------------------------
// calibration.sv
// Comparator offset calibration, seven channels in parallel
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration (
  input  logic        clk,
  input  logic        resetn,
  input  logic [6:0]  decision,
  output logic        cal,
  output logic        code_enable,
  output logic        cal_done,
  output logic [34:0] trim_x,
  output logic [34:0] trim_y
);

  localparam int CHANNELS  = 7;
  localparam int BITS      = 5;
  localparam int LAST_SLOT = 8;

  // A decision reaches the logic two edges after its evaluation starts, and the
  // evaluation that starts on a trim change is discarded. Each sign or bit
  // phase therefore spends slots 0 and 1 waiting and votes in slots 2 to 8.
  localparam int FIRST_VOTE = 2;

  typedef enum logic [2:0] {
    SETTLE,
    SIGN,
    SEARCH,
    RELEASE,
    HANDOVER,
    DONE
  } phase_t;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge resetn) begin
    if (!resetn) sync <= '0;
    else         sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // ---------------------------------------------------------------------------
  // Majority of seven
  // ---------------------------------------------------------------------------

  phase_t                     phase;
  logic [3:0]                 slot;
  logic [BITS-1:0]            trial;
  logic [CHANNELS-1:0]        sign_x;
  logic [CHANNELS-1:0][BITS-1:0] magnitude;
  logic [CHANNELS-1:0][2:0]   votes;
  logic [CHANNELS-1:0][2:0]   tally;
  logic [CHANNELS-1:0]        majority;
  logic                       voting;
  logic                       last_slot;

  assign voting    = (phase == SIGN || phase == SEARCH) && slot >= FIRST_VOTE;
  assign last_slot = slot == LAST_SLOT;

  // The seventh vote is the decision on the input, so the count never exceeds 7
  always_comb begin
    for (int k = 0; k < CHANNELS; k++) begin
      tally[k]    = votes[k] + 3'(decision[k]);
      majority[k] = tally[k] >= 3'd4;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer and trim registers
  // ---------------------------------------------------------------------------

  // Trim updates use X-propagating expressions rather than if statements, so
  // an unknown decision that reaches a vote shows up on the trim outputs.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= SETTLE;
      slot        <= '0;
      trial       <= '0;
      sign_x      <= '0;
      magnitude   <= '0;
      votes       <= '0;
      cal         <= 1'b1;
      code_enable <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      if (voting)
        for (int k = 0; k < CHANNELS; k++)
          votes[k] <= last_slot ? 3'd0 : tally[k];

      case (phase)
        SETTLE: begin
          phase <= SIGN;
          slot  <= '0;
        end

        SIGN: begin
          slot <= last_slot ? 4'd0 : slot + 4'd1;
          if (last_slot) begin
            sign_x <= majority;
            for (int k = 0; k < CHANNELS; k++)
              magnitude[k] <= 5'b10000;
            trial <= 5'b10000;
            phase <= SEARCH;
          end
        end

        // Keep the trial bit while the majority still shows the original sign
        SEARCH: begin
          slot <= last_slot ? 4'd0 : slot + 4'd1;
          if (last_slot) begin
            for (int k = 0; k < CHANNELS; k++)
              magnitude[k] <= (magnitude[k] & ~(trial & {BITS{majority[k] ^ sign_x[k]}}))
                              | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) phase <= RELEASE;
          end
        end

        RELEASE: begin
          cal   <= 1'b0;
          slot  <= '0;
          phase <= HANDOVER;
        end

        // Evaluations on the release edge and the next one are not settled
        HANDOVER: begin
          slot <= slot + 4'd1;
          if (slot == 4'd1) code_enable <= 1'b1;
          if (slot == 4'd2) begin
            cal_done <= 1'b1;
            phase    <= DONE;
          end
        end

        default: phase <= DONE;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Trim decode
  // ---------------------------------------------------------------------------

  always_comb begin
    for (int k = 0; k < CHANNELS; k++) begin
      trim_x[BITS*k +: BITS] = magnitude[k] & {BITS{sign_x[k]}};
      trim_y[BITS*k +: BITS] = magnitude[k] & {BITS{~sign_x[k]}};
    end
  end

endmodule
