`timescale 1ns/1ps

module logmap_cosim (
  input  logic [0:2]  din,
  output logic [0:16] dout
);

  // ascending ranges because ivlng maps the leftmost declared bit to the
  // first node of each d_cosim bracket, so node k is din[k] and dout[k]

  logic [7:0] code;

  logmap_sequencer sequencer (
    .clk     (din[0]),
    .en      (din[1]),
    .cmp     (din[2]),
    .az      (dout[0]),
    .az_cmp  (dout[1]),
    .sel_in  (dout[2]),
    .ios_out (dout[3]),
    .pd_n    (dout[4]),
    .boost   (dout[5]),
    .pre     (dout[6]),
    .code    (code),
    .valid   (dout[7]),
    .over    (dout[8])
  );

  for (genvar i = 0; i < 8; i++)
    assign dout[9 + i] = code[i];

endmodule
