// Access controller registers
`timescale 1ns / 1ps

module ctrl (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [3:0] row,
    input  logic [1:0] col,
    input  logic [3:0] din,
    output logic [3:0] row_q,
    output logic [1:0] col_q,
    output logic [3:0] din_q,
    output logic       wr_q
);

  // Capture address, data and write at the clock edge
  always_ff @(posedge clk) begin
    row_q <= row;
    col_q <= col;
    din_q <= din;
    wr_q  <= ce & we;
  end

endmodule
