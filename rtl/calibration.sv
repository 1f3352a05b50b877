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
  output logic [34:0] trim_y,
  output logic [6:0]  centre_x,
  output logic [6:0]  centre_y
);

  localparam int CHANNELS        = 7;
  localparam int BITS            = 5;
  localparam int VOTES           = 7;
  localparam int HANDOVER_CYCLES = 12;
  localparam int SLOT_BITS       = $clog2(HANDOVER_CYCLES > VOTES + 1 ?
                                          HANDOVER_CYCLES : VOTES + 1);

  localparam logic [BITS-1:0] FIRST_TRIAL = 1 << (BITS - 1);

  typedef enum logic [2:0] {
    SETTLE,
    SIGN,
    SEARCH,
    FREEZE,
    HANDOVER,
    DONE
  } phase_t;

  // Every register runs on the falling edge, so trim and centring words
  // change while the comparators are in reset. An evaluation that starts on
  // rising edge n is held by its SR latch, captured by the decision register
  // on rising edge n+1 and sampled here on the falling edge after that. After
  // a trim change on the falling edge that ends evaluation n, the first
  // sample is still evaluation n under the old trim. Each phase skips that
  // one slot, and its first vote is evaluation n+1.

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] sync;
  logic       run_n;

  always_ff @(negedge clk or negedge resetn) begin
    if (!resetn) sync <= '0;
    else         sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // ---------------------------------------------------------------------------
  // Majority of seven
  // ---------------------------------------------------------------------------

  phase_t                        phase;
  logic [SLOT_BITS-1:0]          slot;
  logic [BITS-1:0]               trial;
  logic [CHANNELS-1:0]           sign_x;
  logic [CHANNELS-1:0][2:0]      votes;
  logic [CHANNELS-1:0][2:0]      tally;
  logic [CHANNELS-1:0]           majority;
  logic [CHANNELS-1:0][BITS-1:0] magnitude;
  logic [CHANNELS-1:0][BITS-1:0] kept;
  logic                          voting;
  logic                          last_vote;

  assign voting    = (phase == SIGN || phase == SEARCH) && slot != 0;
  assign last_vote = slot == VOTES;

  // The seventh vote is the decision on the input, so the count never exceeds 7
  always_comb begin
    for (int k = 0; k < CHANNELS; k++) begin
      tally[k]    = votes[k] + 3'(decision[k]);
      majority[k] = tally[k] >= 3'd4;
    end
  end

  // Keep the trial bit while the majority still shows the original sign
  always_comb begin
    for (int k = 0; k < CHANNELS; k++) begin
      magnitude[k] = trim_x[BITS*k +: BITS] | trim_y[BITS*k +: BITS];
      kept[k]      = (magnitude[k] & ~(trial & {BITS{majority[k] ^ sign_x[k]}}))
                     | (trial >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer, trim and centring registers
  // ---------------------------------------------------------------------------

  // Trim updates use X-propagating expressions rather than if statements, so
  // an unknown decision that reaches a vote shows up on the trim outputs.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= SETTLE;
      slot        <= '0;
      trial       <= '0;
      sign_x      <= '0;
      votes       <= '0;
      trim_x      <= '0;
      trim_y      <= '0;
      centre_x    <= '0;
      centre_y    <= '0;
      cal         <= 1'b1;
      code_enable <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      if (voting)
        for (int k = 0; k < CHANNELS; k++)
          votes[k] <= last_vote ? 3'd0 : tally[k];

      case (phase)
        SETTLE: begin
          phase <= SIGN;
          slot  <= '0;
        end

        // The centring unit goes on the node opposite the sign's bank
        SIGN: begin
          slot <= last_vote ? '0 : slot + 1'b1;
          if (last_vote) begin
            sign_x   <= majority;
            centre_x <= ~majority;
            centre_y <= majority;
            for (int k = 0; k < CHANNELS; k++) begin
              trim_x[BITS*k +: BITS] <= FIRST_TRIAL & {BITS{majority[k]}};
              trim_y[BITS*k +: BITS] <= FIRST_TRIAL & {BITS{~majority[k]}};
            end
            trial <= FIRST_TRIAL;
            phase <= SEARCH;
          end
        end

        SEARCH: begin
          slot <= last_vote ? '0 : slot + 1'b1;
          if (last_vote) begin
            for (int k = 0; k < CHANNELS; k++) begin
              trim_x[BITS*k +: BITS] <= kept[k] & {BITS{sign_x[k]}};
              trim_y[BITS*k +: BITS] <= kept[k] & {BITS{~sign_x[k]}};
            end
            trial <= trial >> 1;
            if (trial[0]) phase <= FREEZE;
          end
        end

        FREEZE: begin
          cal      <= 1'b0;
          centre_x <= '0;
          centre_y <= '0;
          slot     <= '0;
          phase    <= HANDOVER;
        end

        // code_enable rises one falling edge ahead of CAL_DONE. The CODE
        // register's first capture, on the rising edge between the two, is
        // the word that CAL_DONE rises with.
        HANDOVER: begin
          slot <= slot + 1'b1;
          if (slot == HANDOVER_CYCLES - 2) code_enable <= 1'b1;
          if (slot == HANDOVER_CYCLES - 1) begin
            cal_done <= 1'b1;
            phase    <= DONE;
          end
        end

        default: phase <= DONE;
      endcase
    end
  end

endmodule
