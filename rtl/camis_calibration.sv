// Start-up search for the pedestal trim code by successive approximation.
module camis_calibration #(
  // Holds averaged for each decision, as a power of two
  parameter int AVERAGE_LOG2 = 4,
  // Results discarded after each code change
  parameter int SETTLE_SAMPLES = 2
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       sample_valid,
  input  logic       sign_positive,
  output logic [4:0] trim,
  output logic       done
);

  localparam int AVERAGE = 1 << AVERAGE_LOG2;
  localparam int COUNT_WIDTH = $clog2(SETTLE_SAMPLES + AVERAGE);

  // RESET SYNCHRONISER
  logic [1:0] reset_stages;
  logic       reset_sync_n;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) reset_stages <= 2'b00;
    else          reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_sync_n = reset_stages[1];

  // SEARCH STATE
  logic [4:0]             code;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] sample_count;
  logic [AVERAGE_LOG2:0]  positive_count;
  logic                   searching;

  logic last_sample;
  logic settled;
  logic too_positive;

  assign last_sample = sample_count == COUNT_WIDTH'(SETTLE_SAMPLES + AVERAGE - 1);
  assign settled     = sample_count >= COUNT_WIDTH'(SETTLE_SAMPLES);

  // The SAR result of the last hold has not been counted yet. A tie keeps the bit.
  assign too_positive = (positive_count + (AVERAGE_LOG2 + 1)'(sign_positive)) > (AVERAGE_LOG2 + 1)'(AVERAGE / 2);

  always_ff @(posedge clock or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      code           <= 5'b10000;
      bit_index      <= 3'd4;
      sample_count   <= '0;
      positive_count <= '0;
      searching      <= 1'b1;
    end else if (searching && sample_valid) begin
      if (!last_sample) begin
        sample_count <= sample_count + 1'b1;
        if (settled && sign_positive) positive_count <= positive_count + 1'b1;
      end else begin
        // Decide the bit under test and try the next one
        sample_count   <= '0;
        positive_count <= '0;
        if (too_positive) code[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          searching <= 1'b0;
        end else begin
          code[bit_index - 1'b1] <= 1'b1;
          bit_index              <= bit_index - 1'b1;
        end
      end
    end
  end

  // OUTPUTS
  assign trim = code;
  assign done = !searching;

endmodule
