// Controller wrapper for d_cosim
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [12:0] in,
    output logic [10:0] out
);

  // Pack ports as clk ce we row[3:0] col[1:0] din[3:0]
  // and row_q[3:0] col_q[1:0] din_q[3:0] wr_q, most significant first
  ctrl core (
      .clk  (in[12]),
      .ce   (in[11]),
      .we   (in[10]),
      .row  (in[9:6]),
      .col  (in[5:4]),
      .din  (in[3:0]),
      .row_q(out[10:7]),
      .col_q(out[6:5]),
      .din_q(out[4:1]),
      .wr_q (out[0])
  );

endmodule
