`timescale 1ns/1ps

module logmap_cosim (
  input  logic [0:2]  din,
  output logic [0:20] dout
);

  // ascending ranges because ivlng maps the leftmost declared bit to the
  // first node of each d_cosim bracket, so node k is din[k] and dout[k]

  logic [7:0] code;

  logmap_sequencer sequencer (
    .clk        (din[0]),
    .en         (din[1]),
    .cmp        (din[2]),
    .az         (dout[0]),
    .az_cmp     (dout[1]),
    .sel_in     (dout[2]),
    .pd_n       (dout[3]),
    .boost      (dout[4]),
    .pre        (dout[5]),
    .plate_zero (dout[6]),
    .plate_low  (dout[7]),
    .plate_high (dout[8]),
    .plate_ref  (dout[9]),
    .clamp      (dout[10]),
    .code       (code),
    .valid      (dout[11]),
    .over       (dout[12])
  );

  for (genvar i = 0; i < 8; i++)
    assign dout[13 + i] = code[i];

endmodule
