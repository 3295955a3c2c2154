`timescale 1ns / 1ps

module schkomp_model_tb;

  parameter real omega1 = 7.3e7;
  parameter real omega2 = 9.7e8;
  parameter real gain1 = 77.0;
  parameter real gain2 = 150.0;
  parameter real pole1 = 1.2e9;
  parameter real zero1 = 3.5e8;
  parameter real pole2 = 4.7e8;
  parameter real zero2 = 7.1e8;
  parameter real slew1 = 2.0e7;
  parameter real slew2 = 2.0e8;
  parameter real pole_sum = 2.6e9;
  parameter real pole_tap = 2.7e9;
  parameter real rclamp_over_rin = 0.14;
  parameter real bias_start = 40e-9;
  parameter real kick1 = 0.0;
  parameter real kick2 = 0.0;
  parameter real droop2 = 0.0;
  parameter real droop_tau = 150e-9;
  parameter real vref_level = 0.35;

  // samples every 0.1 ns
  localparam real SAMPLE = 0.1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [3:0] alpha = 4'd0;
  logic en_bias, en_amp, clamp, ready, alpha_err, sel_err;
  logic [11:1] sel;

  logic direct = 1'b1;
  logic direct_en_bias = 1'b0, direct_en_amp = 1'b0, direct_clamp = 1'b1;
  logic [11:1] direct_sel = '0;
  logic seq_en_bias, seq_en_amp, seq_clamp;
  logic [11:1] seq_sel;

  real vin, vref, vout;
  string mode, out;
  int code, file;
  real stop;

  wake_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .alpha(alpha),
    .en_bias(seq_en_bias), .en_amp(seq_en_amp), .clamp(seq_clamp), .sel(seq_sel),
    .ready(ready), .alpha_err(alpha_err)
  );

  assign en_bias = direct ? direct_en_bias : seq_en_bias;
  assign en_amp = direct ? direct_en_amp : seq_en_amp;
  assign clamp = direct ? direct_clamp : seq_clamp;
  assign sel = direct ? direct_sel : seq_sel;

  schkomp_model #(
    .omega1(omega1), .omega2(omega2), .gain1(gain1), .gain2(gain2),
    .pole1(pole1), .zero1(zero1), .pole2(pole2), .zero2(zero2), .slew1(slew1), .slew2(slew2),
    .pole_sum(pole_sum), .pole_tap(pole_tap), .rclamp_over_rin(rclamp_over_rin),
    .bias_start(bias_start), .kick1(kick1), .kick2(kick2), .droop2(droop2),
    .droop_tau(droop_tau)
  ) dut (
    .en_bias(en_bias), .en_amp(en_amp), .clamp(clamp), .sel(sel),
    .vin(vin), .vref(vref), .vout(vout), .sel_err(sel_err)
  );

  // 50 MHz, first rising edge at 10 ns as in the wake bench
  always #10 clk = ~clk;

  task automatic ramp(input real level, input real duration);
    real start = vin;
    for (int i = 1; i <= 10; i++) begin
      #(duration / 10.0);
      vin = start + (level - start) * i / 10.0;
    end
  endtask

  always #(SAMPLE) if (file != 0)
    $fwrite(file, "%.4f %.9e %.9e %0d %0d %0d %0d\n", $realtime, vin, vout, en, clamp,
            direct ? 1'b0 : ready, sel_err && en_amp);

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("code=%d", code)
        || !$value$plusargs("out=%s", out)) begin
      $fatal(1, "+mode, +code and +out are needed");
    end
    file = 0;
    vref = vref_level;
    vin = vref;

    // 1 mV input step at mid-swing
    if (mode == "ac") begin
      // ac and step start from running amplifiers, without the kick of an enable
      dut.running = 1'b1;
      direct_sel = 11'd1 << (code - 1);
      direct_en_bias = 1'b1;
      direct_en_amp = 1'b1;
      direct_clamp = 1'b0;
      vin = vref - 0.0625 * 1.02;
      #1500 file = $fopen(out, "w");
      #100 vin = vin - 1e-3;
      #4000 ;
    // 0.5 V output step up at 1 us and down at 2.5 us
    end else if (mode == "step") begin
      dut.running = 1'b1;
      direct_sel = 11'd1 << (code - 1);
      direct_en_bias = 1'b1;
      direct_en_amp = 1'b1;
      direct_clamp = 1'b0;
      file = $fopen(out, "w");
      #1000 ramp(vref - 0.125 * 1.02, 1.0);
      #1499 ramp(vref, 1.0);
      #1499 ;
    // the sequencer wakes the model from power-down, output stepping to 0.85 V
    end else if (mode == "wake") begin
      direct = 1'b0;
      alpha = 4'(code);
      // the wake bench's source is 0.125 V below vref, 50 ohm ahead of rin
      vin = vref - 0.125 * 2500.0 / 2550.0;
      file = $fopen(out, "w");
      #100 en = 1'b1;
      // the slowest code is ready near 2.1 us
      #3400 ;
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    if (file == 0) begin
      $fatal(1, "%s could not be written", out);
    end
    $fclose(file);
    file = 0;
    $display("r = %.6f", dut.r);
    $finish;
  end

endmodule
