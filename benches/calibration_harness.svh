  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic       sample_valid = 1'b0;
  logic       sign_positive = 1'b0;
  logic [4:0] trim;
  logic       done;

  camis_calibration dut (
    .clock(clock),
    .reset_n(reset_n),
    .sample_valid(sample_valid),
    .sign_positive(sign_positive),
    .trim(trim),
    .done(done)
  );

  // 200 MHz
  always #2.5 clock = ~clock;
