// Trim search logic

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_start,
  input  logic       trim_load,
  input  logic [4:0] trim_code_in,
  input  logic       comp,
  output logic [4:0] code,
  output logic       half,
  output logic       strobe,
  output logic       trim_done,
  output logic       trim_fail
);

  typedef enum logic [1:0] {
    IDLE,
    TRIAL,
    SETTLE,
    DECIDE
  } phase_t;

  logic [2:0] start_sync;
  logic [2:0] load_sync;
  logic       start_edge;
  logic       load_edge;
  phase_t     phase;
  logic [4:0] trial_bit;
  logic [4:0] kept_code;

  // Synchronise trim_start and trim_load
  // Both chains reset high, so a level that is already high when rst_n is
  // released is not taken for a rising edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 3'b111;
      load_sync  <= 3'b111;
    end else begin
      start_sync <= {start_sync[1:0], trim_start};
      load_sync  <= {load_sync[1:0], trim_load};
    end
  end

  // Detect rising edges
  assign start_edge = start_sync[1] & ~start_sync[2];
  assign load_edge  = load_sync[1] & ~load_sync[2];

  // Apply the keep rule to the bit on trial
  assign kept_code = comp ? code : (code & ~trial_bit);

  // Step the search, or load a stored code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      trial_bit <= 5'b10000;
      code      <= 5'b10000;
      half      <= 1'b0;
      strobe    <= 1'b0;
      trim_done <= 1'b0;
      trim_fail <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (start_edge) begin
            phase     <= TRIAL;
            trial_bit <= 5'b10000;
            code      <= 5'b10000;
            half      <= 1'b0;
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
          end else if (load_edge) begin
            code      <= trim_code_in;
            half      <= 1'b1;
            trim_done <= 1'b1;
            trim_fail <= 1'b0;
          end
        end

        TRIAL: begin
          phase <= SETTLE;
        end

        SETTLE: begin
          phase  <= DECIDE;
          strobe <= 1'b1;
        end

        DECIDE: begin
          strobe <= 1'b0;
          if (trial_bit[0]) begin
            phase     <= IDLE;
            code      <= kept_code;
            half      <= 1'b1;
            trim_done <= 1'b1;
            trim_fail <= (kept_code == 5'b00000) || (kept_code == 5'b11111);
          end else begin
            phase     <= TRIAL;
            trial_bit <= trial_bit >> 1;
            code      <= kept_code | (trial_bit >> 1);
          end
        end

        default: begin
          phase  <= IDLE;
          strobe <= 1'b0;
        end
      endcase
    end
  end

endmodule
