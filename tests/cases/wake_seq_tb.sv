`timescale 1ns / 1ps

module wake_seq_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic [3:0] alpha = 4'd6;
  logic en_bias, en_amp, clamp, ready, alpha_err;
  logic [11:1] sel;
  int failures = 0;
  int edges = 0;

  wake_seq dut (.*);

  always #10 clk = ~clk;
  always @(posedge clk) edges++;

  always @(posedge dut.gclk) begin
    if (!en) begin
      failures++;
      $display("FAIL gated clock edge with en low at %t", $realtime);
    end
  end

  task automatic check(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s at %t: %b, expected %b", what, $realtime, seen, wanted);
    end
  endtask

  task automatic check_off(input string what);
    check({what, ": off"}, {en_bias, en_amp, clamp, ready, alpha_err, sel}, {5'b00100, 11'd0});
  endtask

  // edge counts from en rising to each output change
  task automatic burst(input logic [3:0] pins, input int code, input int settle, input logic error);
    int start, bias_edge, amp_edge, release_edge, ready_edge;
    alpha = pins;
    #3 en = 1'b1;
    start = edges;
    @(posedge en_bias) bias_edge = edges - start;
    check("sel", sel, 16'(11'd1 << (code - 1)));
    check("alpha_err", alpha_err, 16'(error));
    alpha = 4'd2;
    @(posedge en_amp) amp_edge = edges - start;
    @(negedge clamp) release_edge = edges - start;
    @(posedge ready) ready_edge = edges - start;
    check("bias edge", bias_edge, 4);
    check("amp edge", amp_edge, 4 + 30);
    check("release edge", release_edge, 4 + 30 + 10);
    check("ready edge", ready_edge, 4 + 30 + 10 + settle);
    check("sel held", sel, 16'(11'd1 << (code - 1)));
    check("outputs in ready", {en_bias, en_amp, clamp}, 3'b110);

    // en falling clears at once, between clock edges
    @(posedge clk) #4 en = 1'b0;
    #0.1 check_off("after en low");
    #100 check_off("held off");
  endtask

  initial begin
    int start;

    // reset leaves no unknown output
    // The clear is asserted by an edge, because an always_ff with an
    // asynchronous clear does not see a level that is low from time zero.
    $timeformat(-9, 1, " ns", 10);
    #0.5 rst_n = 1'b0;
    #0.1 en = 1'b0;
    #0.4 check_off("in reset");
    #40 rst_n = 1'b1;
    #1 check_off("after reset");

    burst(4'd6, 6, 10, 1'b0);
    burst(4'd13, 6, 10, 1'b1);
    burst(4'd0, 6, 10, 1'b1);
    burst(4'd1, 1, 60, 1'b0);
    burst(4'd11, 11, 8, 1'b0);

    // alpha moving after the first sample holds LATCH one cycle longer
    alpha = 4'd3;
    #3 en = 1'b1;
    start = edges;
    wait (edges - start == 3) #2 alpha = 4'd5;
    @(posedge en_bias) check("moving alpha edge", edges - start, 5);
    check("moving alpha sel", sel, 16'(11'd1 << 4));
    #5 en = 1'b0;
    #100;

    // alpha moving from 0110 to 1001 with its bits a cycle apart (through
    // 0111 and 0001), at every offset around LATCH, is latched as one code or
    // the other and never as a mix of their bits
    for (int offset = 0; offset < 8; offset++) begin
      alpha = 4'd6;
      #3 en = 1'b1;
      start = edges;
      wait (edges - start == offset) #7 alpha[0] = 1'b1;
      #20 alpha[2:1] = 2'b00;
      #20 alpha[3] = 1'b1;
      wait (en_bias === 1'b1);
      if (sel !== 11'd1 << 5 && sel !== 11'd1 << 8) begin
        failures++;
        $display("FAIL alpha change at offset %0d latched sel %b", offset, sel);
      end
      check("alpha change alpha_err", alpha_err, 16'(1'b0));
      #5 en = 1'b0;
      #100;
    end

    // rst_n low in ready
    alpha = 4'd6;
    en = 1'b1;
    @(posedge ready) #5 rst_n = 1'b0;
    #0.1 check_off("after rst_n low");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "wake_seq_tb failed");
    $finish;
  end

  initial begin
    #30000 $fatal(1, "wake_seq_tb timed out");
  end

endmodule
