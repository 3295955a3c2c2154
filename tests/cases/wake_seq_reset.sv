`timescale 1ns / 1ps

module wake_seq_reset;

  localparam int STARTS = 3;
  localparam int SHOWN = 20;

  // power-up cases, one sequencer each
  // 0: rst_n and en low from power-up, the clock running
  // 1: en low from power-up, then a reset given while en is still low
  // 2: en high from power-up with the clock still, then the chip reset
  logic clk = 1'b0;
  logic running = 1'b1;
  logic still_clk = 1'b0;
  logic still_running = 1'b0;
  logic [STARTS-1:0] rst_n = 3'b110;
  logic [STARTS-1:0] en = 3'b100;
  logic [3:0] alpha = 4'bxxxx;
  logic [STARTS-1:0] en_bias, en_amp, clamp, ready, alpha_err;
  logic [11:1] sel [STARTS];
  logic [STARTS-1:0] watched = 3'b011;
  int unknowns = 0;

  always #10 clk = running & ~clk;
  always #10 still_clk = still_running & ~still_clk;

  wake_seq low_start (.clk(clk), .rst_n(rst_n[0]), .en(en[0]), .alpha(alpha),
                      .en_bias(en_bias[0]), .en_amp(en_amp[0]), .clamp(clamp[0]),
                      .sel(sel[0]), .ready(ready[0]), .alpha_err(alpha_err[0]));

  wake_seq en_low_start (.clk(clk), .rst_n(rst_n[1]), .en(en[1]), .alpha(alpha),
                         .en_bias(en_bias[1]), .en_amp(en_amp[1]), .clamp(clamp[1]),
                         .sel(sel[1]), .ready(ready[1]), .alpha_err(alpha_err[1]));

  wake_seq en_high_start (.clk(still_clk), .rst_n(rst_n[2]), .en(en[2]), .alpha(alpha),
                          .en_bias(en_bias[2]), .en_amp(en_amp[2]), .clamp(clamp[2]),
                          .sel(sel[2]), .ready(ready[2]), .alpha_err(alpha_err[2]));

  function automatic string start_name(input int start);
    case (start)
      0: return "low_start";
      1: return "en_low_start";
      default: return "en_high_start";
    endcase
  endfunction

  // Every output bit of a watched sequencer is counted 5 ns after each
  // clock edge and at the named steps below.
  task automatic count(input string when);
    logic [15:0] outputs;
    for (int start = 0; start < STARTS; start++) begin
      if (!watched[start]) continue;
      outputs = {en_bias[start], en_amp[start], clamp[start], ready[start], alpha_err[start],
                 sel[start]};
      for (int i = 0; i < 16; i++) begin
        if ($isunknown(outputs[i])) begin
          unknowns++;
          if (unknowns <= SHOWN)
            $display("unknown output bit %0d of %s %s, at %t", i, start_name(start), when, $realtime);
        end
      end
    end
  endtask

  always @(posedge clk) #5 count("after a clock edge");

  initial begin
    $timeformat(-9, 1, " ns", 10);

    #1 count("at power-up");
    #50 rst_n[1] = 1'b0;
    rst_n[2] = 1'b0;
    watched[2] = 1'b1;
    #1 count("with rst_n low");

    #30 en[2] = 1'b0;
    alpha = 4'd6;
    still_running = 1'b1;
    #1 count("with rst_n and en low");
    #50 rst_n = '1;
    #1 count("after rst_n rises");
    #200 count("with en low and the clock running");

    en = '1;
    #400 count("in a burst");
    wait (&ready) #25 count("in READY");
    en = '0;
    #1 count("after en falls");
    #100 count("with en low again");

    $display("unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "unknown outputs");
    $finish;
  end

  initial begin
    #20000;
    $display("unknown: READY was never reached at %t", $realtime);
    $fatal(1, "wake_seq_reset timed out");
  end

endmodule
