`timescale 1ns / 1ps

// vlnggen reorders separate ports, so the pins travel as one vector each way
module wake_seq_cosim (
  input  wire [6:0]  din,
  output wire [15:0] dout
);

  wake_seq sequencer (
    .clk       (din[6]),
    .rst_n     (din[5]),
    .en        (din[4]),
    .alpha     (din[3:0]),
    .en_bias   (dout[15]),
    .en_amp    (dout[14]),
    .clamp     (dout[13]),
    .ready     (dout[12]),
    .alpha_err (dout[11]),
    .sel       (dout[10:0])
  );

endmodule
