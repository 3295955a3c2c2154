module wake_seq #(
  parameter int BIAS_CYCLES = 3,
  parameter int AMP_CYCLES = 20,
  parameter logic [3:0] DATASHEET_CODE = 4'd6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  alpha,
  output logic        en_bias,
  output logic        en_amp,
  output logic        clamp,
  output logic [11:1] sel,
  output logic        ready,
  output logic        alpha_err
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    LATCH  = 3'd1,
    BIAS   = 3'd2,
    AMP    = 3'd3,
    SETTLE = 3'd4,
    READY  = 3'd5
  } state_t;

  // 20 ns cycles from clamp release to ready, one count a code
  // Each is the slowest settling after the clamp release in the transistor
  // wake sweep over tt, slow_cold and fast_hot, plus 20 % (doc/settling.rst).
  function automatic logic [7:0] settle_cycles(input logic [3:0] code);
    case (code)
      4'd1:    return 8'd40;
      4'd2:    return 8'd21;
      4'd3:    return 8'd15;
      4'd4:    return 8'd12;
      4'd5:    return 8'd9;
      4'd6:    return 8'd8;
      4'd7:    return 8'd7;
      4'd8:    return 8'd8;
      4'd9:    return 8'd8;
      4'd10:   return 8'd8;
      4'd11:   return 8'd7;
      default: return 8'd8;
    endcase
  endfunction

  function automatic logic valid_code(input logic [3:0] pins);
    return pins >= 4'd1 && pins <= 4'd11;
  endfunction

  function automatic logic [3:0] decode(input logic [3:0] pins);
    return valid_code(pins) ? pins : DATASHEET_CODE;
  endfunction

  // clock gate and synchroniser
  // Every flop is cleared while en or rst_n is low. The synchroniser has its
  // input tied high, so only its first stage sees the release of the clear
  // near a clock edge, and every other flop then holds its cleared value.
  logic gclk;
  logic clear_n;
  logic en_meta, en_sync;

  // The clear is an always_comb rather than an assign because always_comb
  // runs once after every always_ff is waiting, so a clear that is low from
  // power-up still reaches the flops as an edge in simulation.
  always_comb clear_n = rst_n & en;

  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(en));

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // sequence
  state_t state, next;
  logic [3:0] sample;
  logic [7:0] count, next_count;
  logic take_sample, agreed;

  always_comb begin
    next = state;
    next_count = count;
    take_sample = 1'b0;
    agreed = 1'b0;
    case (state)
      OFF: begin
        if (en_sync) begin
          next = LATCH;
          take_sample = 1'b1;
        end
      end
      LATCH: begin
        if (alpha == sample) begin
          next = BIAS;
          next_count = 8'(BIAS_CYCLES - 1);
          agreed = 1'b1;
        end else begin
          take_sample = 1'b1;
        end
      end
      BIAS: begin
        if (count == 8'd0) begin
          next = AMP;
          next_count = 8'(AMP_CYCLES - 1);
        end else begin
          next_count = count - 8'd1;
        end
      end
      AMP: begin
        if (count == 8'd0) begin
          next = SETTLE;
          next_count = settle_cycles(decode(sample)) - 8'd1;
        end else begin
          next_count = count - 8'd1;
        end
      end
      SETTLE: begin
        if (count == 8'd0) next = READY;
        else               next_count = count - 8'd1;
      end
      READY: ;
      default: next = OFF;
    endcase
  end

  // state and registered outputs
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      state     <= OFF;
      count     <= 8'd0;
      sample    <= 4'd0;
      sel       <= 11'd0;
      alpha_err <= 1'b0;
      en_bias   <= 1'b0;
      en_amp    <= 1'b0;
      clamp     <= 1'b1;
      ready     <= 1'b0;
    end else begin
      state   <= next;
      count   <= next_count;
      en_bias <= next == BIAS || next == AMP || next == SETTLE || next == READY;
      en_amp  <= next == AMP || next == SETTLE || next == READY;
      clamp   <= !(next == SETTLE || next == READY);
      ready   <= next == READY;
      if (take_sample) sample <= alpha;

      // tap from the agreed code, never from the pins of the same edge
      if (agreed) begin
        sel       <= 11'd1 << (decode(sample) - 4'd1);
        alpha_err <= !valid_code(sample);
      end
    end
  end

endmodule
