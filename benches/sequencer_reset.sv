// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [1:0] gain = 2'bxx;
  logic rst, shr, shs, smp, busy, en_cf1, en_cf2;
  int unknown_outputs = 0;
  int checks = 0;

  kc_sequencer dut (.clk, .rst_n, .start, .gain, .rst, .shr, .shs, .smp, .busy, .en_cf1, .en_cf2);

  always #25 clk = ~clk;

  // Count every output that is not 0 or 1
  task automatic sample(input string when);
    logic [6:0] outputs;
    outputs = {rst, shr, shs, smp, busy, en_cf1, en_cf2};
    checks++;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d (%b) %s at %0t", bit_index, outputs, when, $time);
      end
    end
  endtask

  initial begin
    // Power up with every input unknown, then assert reset between clock edges. The gain code
    // stays unknown until a row is started, since only start samples it.
    #60 rst_n = 1'b0;
    #1 sample("just after reset asserted");

    // Hold reset over clock edges while start is still unknown
    repeat (4) @(negedge clk) sample("in reset, start unknown");

    // Release reset with start low, then run one row and a little of the next
    start = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(negedge clk) sample("idle after reset");
    gain = 2'b01;
    start = 1'b1;
    repeat (120) @(negedge clk) sample("running");

    // Assert reset in the middle of a row
    #7 rst_n = 1'b0;
    #1 sample("just after reset in a row");
    repeat (3) @(negedge clk) sample("in reset again");

    $display("checked %0d samples", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
