`timescale 1ns / 1ps

module wake_seq_reset;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic running = 1'b0;
  logic [3:0] alpha = 4'bxxxx;
  logic en_bias, en_amp, clamp, ready, alpha_err;
  logic [11:1] sel;
  int unknowns = 0;

  wake_seq dut (.*);

  always #10 clk = running & ~clk;

  task automatic count(input string when);
    logic [15:0] outputs;
    outputs = {en_bias, en_amp, clamp, ready, alpha_err, sel};
    for (int i = 0; i < 16; i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("unknown output bit %0d %s at %t", i, when, $realtime);
      end
    end
  endtask

  // power-up with the clock still and the code unknown, then the chip reset
  // No clock edge comes before the reset, so a flop that the reset misses
  // stays unknown. The clear is asserted by an edge, as always_ff needs.
  initial begin
    #15 rst_n = 1'b0;
    #1 count("with rst_n low");
    #30 en = 1'b0;
    alpha = 4'd6;
    running = 1'b1;
    #1 count("with rst_n and en low and the clock running");
    #50 rst_n = 1'b1;
    #1 count("after rst_n rises");
    #200 count("with en low and the clock running");
    en = 1'b1;
    #400 count("in a burst");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
