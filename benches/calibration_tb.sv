`timescale 1ns / 1ps

module calibration_tb;

  localparam int CLOCKS_PER_SAMPLE = 20;
  localparam int RESET_CLOCKS = 4;
  localparam int CENTRE_CODE = 16;

  `include "calibration_harness.svh"

  // STIMULUS FILE
  // The case count and the samples of a case, then for each case its corner,
  // pedestal and trim step in mV, the best, lowest and highest accepted codes, and
  // one noise value in mV for every hold. A short or unparsed read ends the run
  // with $fatal before any result line.
  int  file;
  int  case_count;
  int  samples;
  real noise[];

  task automatic read_field(input int count, input string what, input int index);
    if (count != 1) $fatal(1, "stimulus file: case %0d has no readable %0s", index, what);
  endtask

  // CASE
  string corner;
  real   pedestal;
  real   trim_step;
  int    best_code;
  int    lowest_code;
  int    highest_code;

  task automatic read_case(input int index);
    real value;
    read_field($fscanf(file, "%s", corner), "corner", index);
    read_field($fscanf(file, "%f", pedestal), "pedestal", index);
    read_field($fscanf(file, "%f", trim_step), "trim step", index);
    read_field($fscanf(file, "%d", best_code), "best code", index);
    read_field($fscanf(file, "%d", lowest_code), "lowest code", index);
    read_field($fscanf(file, "%d", highest_code), "highest code", index);
    for (int i = 0; i < samples; i++) begin
      read_field($fscanf(file, "%f", value), "noise value", index);
      noise[i] = value;
    end
  endtask

  // SEARCH
  int failures = 0;

  task automatic run_case(input int index);
    logic [4:0] window_code;
    logic [4:0] next_window_code;
    logic [4:0] found;
    logic       unknown;
    logic       found_valid;
    logic       moved;

    unknown = 1'b0;
    found_valid = 1'b0;
    moved = 1'b0;
    sample_valid = 1'b0;
    reset_n = 1'b0;
    repeat (RESET_CLOCKS) @(negedge clock);
    // The hold before the first result ran with the reset code
    window_code = trim;
    unknown |= $isunknown(trim);
    reset_n = 1'b1;

    for (int sample = 0; sample < samples; sample++) begin
      repeat (CLOCKS_PER_SAMPLE / 2) @(negedge clock);
      next_window_code = trim;
      unknown |= $isunknown({trim, done});
      repeat (CLOCKS_PER_SAMPLE / 2 - 1) @(negedge clock);
      // The SAR converts each hold one sample after its window
      sign_positive = pedestal + trim_step * (int'(window_code) - CENTRE_CODE) + noise[sample] > 0.0;
      sample_valid = 1'b1;
      @(negedge clock);
      sample_valid = 1'b0;
      window_code = next_window_code;
      unknown |= $isunknown({trim, done});
      // Once done the code and done must hold until the next reset
      if (found_valid) begin
        moved |= trim !== found || done !== 1'b1;
      end else if (done === 1'b1) begin
        found = trim;
        found_valid = 1'b1;
      end
    end

    // CHECK
    // A sign-only search ends on the last code below the zero crossing, which can be
    // one below the code of least |pedestal + step * (code - 16)|. A case fails when
    // the found code is more than one from that code, or when its residual exceeds
    // one trim step plus three sigma of the noise averaged over the 16 holds of a
    // decision. A pedestal beyond the trim reach by more than that noise term must
    // give the end code, 0 or 31. The driver turns the rule into the lowest and
    // highest accepted codes of each case.
    if (unknown || !found_valid || moved || found < lowest_code || found > highest_code) begin
      failures++;
      $write("failing case %0d: %0s, pedestal %.4f mV, step %.4f mV, best code %0d, accepted %0d to %0d",
             index, corner, pedestal, trim_step, best_code, lowest_code, highest_code);
      if (found_valid) $write(", found %0d", found);
      else             $write(", done never rose within %0d samples", samples);
      if (unknown) $write(", trim or done unknown");
      if (moved)   $write(", code or done moved after done");
      $display("");
    end
  endtask

  // RUN
  initial begin
    string path;
    int    checked;
    checked = 0;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the stimulus file %0s", path);
    if ($fscanf(file, "%d %d", case_count, samples) != 2 || case_count < 1 || samples < 1)
      $fatal(1, "stimulus file: no case count and sample count on the first line");
    noise = new[samples];
    for (int index = 0; index < case_count; index++) begin
      read_case(index);
      run_case(index);
      checked++;
    end
    if ($fscanf(file, "%s", path) == 1) $fatal(1, "stimulus file: data after the last case");
    $fclose(file);
    $display("logic.cases = %0d", checked);
    $display("logic.failures = %0d", failures);
    $finish(0);
  end

endmodule
