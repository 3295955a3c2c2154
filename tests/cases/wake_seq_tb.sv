`timescale 1ns / 1ps

module wake_seq_tb;

  // expected tap, alpha_err and settling count of every code
  `include "wake_seq_expected.svh"

  // state table of the datasheet, in clock edges after en rises: two
  // synchroniser edges, then LATCH for the two equal samples
  localparam int BIAS_CYCLES = 3;
  localparam int AMP_CYCLES = 20;
  localparam int BIAS_EDGE = 4;
  localparam int AMP_EDGE = BIAS_EDGE + BIAS_CYCLES;
  localparam int RELEASE_EDGE = AMP_EDGE + AMP_CYCLES;

  // {en_bias, en_amp, clamp, ready, alpha_err, sel}
  localparam logic [15:0] OFF_OUTPUTS = {5'b00100, 11'd0};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [3:0] alpha = 4'd6;
  logic en_bias, en_amp, clamp, ready, alpha_err;
  logic [11:1] sel;
  int failures = 0;

  wake_seq dut (.*);

  always #10 clk = ~clk;

  always @(posedge dut.gclk) begin
    if (!en) begin
      failures++;
      $display("FAIL gated clock edge with en low at %t", $realtime);
    end
  end

  function automatic logic [15:0] outputs();
    return {en_bias, en_amp, clamp, ready, alpha_err, sel};
  endfunction

  task automatic check(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s at %t: %b, expected %b", what, $realtime, seen, wanted);
    end
  endtask

  task automatic check_count(input string what, input int first, input int second, input int wanted);
    if (first < 0 || second < 0) begin
      failures++;
      $display("FAIL %s at %t: an edge was not seen, expected %0d", what, $realtime, wanted);
    end else if (second - first != wanted) begin
      failures++;
      $display("FAIL %s at %t: %0d, expected %0d", what, $realtime, second - first, wanted);
    end
  endtask

  task automatic check_off(input string what);
    check({what, ": outputs of OFF"}, outputs(), OFF_OUTPUTS);
  endtask

  function automatic logic [15:0] wanted(input int edges, input logic [3:0] code);
    logic [3:0] enables;
    if (edges < BIAS_EDGE) return OFF_OUTPUTS;
    if (edges < AMP_EDGE) enables = 4'b1010;
    else if (edges < RELEASE_EDGE) enables = 4'b1110;
    else if (edges < RELEASE_EDGE + expected_settle(code)) enables = 4'b1100;
    else enables = 4'b1101;
    return {enables, expected_alpha_err(code), expected_sel(code)};
  endfunction

  // Follows a burst that started 3 ns after a clock edge with alpha at code,
  // checking the outputs after every edge. With stop_edge set, en or rst_n falls 4 ns after that
  // edge, and OFF must follow at once; otherwise the burst runs to READY and
  // ends with en falling.
  task automatic follow(input logic [3:0] code, input int stop_edge, input bit stop_by_reset,
                        input string name);
    int settle, last;
    int bias_edge, amp_edge, release_edge, ready_edge;
    settle = expected_settle(code);
    last = stop_edge > 0 ? stop_edge : RELEASE_EDGE + settle + 3;
    bias_edge = -1;
    amp_edge = -1;
    release_edge = -1;
    ready_edge = -1;

    for (int edges = 1; edges <= last; edges++) begin
      @(posedge clk) #2;
      check($sformatf("%s edge %0d", name, edges), outputs(), wanted(edges, code));
      if (en_bias === 1'b1 && bias_edge < 0) bias_edge = edges;
      if (en_amp === 1'b1 && amp_edge < 0) amp_edge = edges;
      if (clamp === 1'b0 && release_edge < 0) release_edge = edges;
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;

      // pins moving in a burst take effect at the next burst
      if (edges == BIAS_EDGE) alpha = ~code;
    end

    if (stop_edge == 0) begin
      check_count({name, " edges to en_bias"}, 0, bias_edge, BIAS_EDGE);
      check_count({name, " BIAS cycles"}, bias_edge, amp_edge, BIAS_CYCLES);
      check_count({name, " AMP cycles"}, amp_edge, release_edge, AMP_CYCLES);
      check_count({name, " SETTLE cycles"}, release_edge, ready_edge, settle);
    end

    #2;
    if (stop_by_reset) rst_n = 1'b0;
    else en = 1'b0;
    #0.1 check_off({name, " at once"});
    repeat (5) @(posedge clk);
    #2 check_off({name, " held"});
  endtask

  task automatic burst(input logic [3:0] code, input int stop_edge = 0,
                       input bit stop_by_reset = 1'b0);
    string name;
    name = $sformatf("code %0d", code);
    if (stop_edge > 0)
      name = $sformatf("%s, %s low after edge %0d", name, stop_by_reset ? "rst_n" : "en", stop_edge);
    alpha = code;
    @(posedge clk) #3 en = 1'b1;
    follow(code, stop_edge, stop_by_reset, name);
  endtask

  // alpha driven to first_code before en rises and to second_code after the
  // edge change_edge, the outputs sampled until en_bias rises
  task automatic latch_sel(input logic [3:0] first_code, input logic [3:0] second_code,
                           input int change_edge, output logic [11:1] latched,
                           output logic latched_err, output int edges);
    alpha = first_code;
    @(posedge clk) #3 en = 1'b1;
    latched = 'x;
    latched_err = 1'bx;
    for (edges = 1; edges <= 12; edges++) begin
      @(posedge clk) #2;
      if (edges == change_edge) alpha = second_code;
      if (en_bias === 1'b1) begin
        latched = sel;
        latched_err = alpha_err;
        break;
      end
      check($sformatf("LATCH from code %0d to %0d edge %0d", first_code, second_code, edges),
            outputs(), OFF_OUTPUTS);
    end
    #2 en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    logic [11:1] latched;
    logic latched_err;
    int edges;
    int stops [5];
    $timeformat(-9, 1, " ns", 10);

    // power-up with rst_n and en low, then the reset released
    #1 check_off("power-up in reset");
    #40 rst_n = 1'b1;
    #1 check_off("after reset");

    for (int code = 0; code < 16; code++) burst(4'(code));

    // en or rst_n falling in OFF (synchroniser), LATCH, BIAS, AMP and SETTLE,
    // each followed by a whole burst; after rst_n falls, the burst starts from
    // its release with en still high
    stops = '{1, BIAS_EDGE - 1, BIAS_EDGE + 15, AMP_EDGE + 5, RELEASE_EDGE + expected_settle(4'd1) / 2};
    foreach (stops[i]) begin
      burst(4'd1, stops[i]);
      burst(4'd9);
      burst(4'd1, stops[i], 1'b1);
      alpha = 4'd1;
      @(posedge clk) #3 rst_n = 1'b1;
      follow(4'd1, 0, 1'b0, "code 1 from the release of rst_n");
    end

    // rst_n falling in READY
    burst(4'd11, RELEASE_EDGE + expected_settle(4'd11) + 2, 1'b1);
    en = 1'b0;
    #5 rst_n = 1'b1;

    // alpha moving after the first sample holds LATCH one cycle longer, and
    // the tap is that of the agreed code
    latch_sel(4'd3, 4'd5, BIAS_EDGE - 1, latched, latched_err, edges);
    check_count("moving alpha edges to en_bias", 0, edges, BIAS_EDGE + 1);
    check("moving alpha sel", 16'(latched), 16'(expected_sel(4'd5)));
    check("moving alpha alpha_err", 16'(latched_err), 16'(expected_alpha_err(4'd5)));

    // an invalid code replaced by a valid one in LATCH
    latch_sel(4'd13, 4'd2, BIAS_EDGE - 1, latched, latched_err, edges);
    check("invalid to valid sel", 16'(latched), 16'(expected_sel(4'd2)));
    check("invalid to valid alpha_err", 16'(latched_err), 16'(expected_alpha_err(4'd2)));

    // alpha moving from 0110 to 1001 with its bits a cycle apart (through
    // 0111 and 0001), at every offset around LATCH, is latched as one code or
    // the other and never as a mix of their bits
    for (int offset = 0; offset < 8; offset++) begin
      alpha = 4'd6;
      @(posedge clk) #3 en = 1'b1;
      fork
        begin
          repeat (offset) @(posedge clk);
          #7 alpha[0] = 1'b1;
          #20 alpha[2:1] = 2'b00;
          #20 alpha[3] = 1'b1;
        end
        for (edges = 1; edges <= 16 && en_bias !== 1'b1; edges++) @(posedge clk) #2;
      join
      if (sel !== expected_sel(4'd6) && sel !== expected_sel(4'd9)) begin
        failures++;
        $display("FAIL alpha change at offset %0d latched sel %b", offset, sel);
      end
      check($sformatf("alpha change at offset %0d alpha_err", offset), 16'(alpha_err), 16'(1'b0));
      #2 en = 1'b0;
      repeat (3) @(posedge clk);
    end

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "wake_seq_tb failed");
    $finish;
  end

  initial begin
    #200000;
    failures++;
    $display("FAIL timed out at %t", $realtime);
    $display("failures = %0d", failures);
    $fatal(1, "wake_seq_tb timed out");
  end

endmodule
