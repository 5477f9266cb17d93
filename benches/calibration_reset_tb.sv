`timescale 1ns / 1ps

module calibration_reset_tb;

  `include "calibration_harness.svh"

  // A bit counts once if it is unknown in reset or after release
  logic [5:0] unknown_bits = '0;

  task automatic sample_outputs;
    for (int i = 0; i < 5; i++) unknown_bits[i] |= $isunknown(trim[i]);
    unknown_bits[5] |= $isunknown(done);
  endtask

  initial begin
    repeat (4) @(posedge clock);
    #1 sample_outputs();
    @(negedge clock) reset_n = 1'b1;
    repeat (4) @(posedge clock);
    #1 sample_outputs();
    $display("reset.unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
