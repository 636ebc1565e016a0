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

  // Capture address and write at the clock edge
  always_ff @(posedge clk) begin
    row_q <= row;
    col_q <= col;
    wr_q  <= ce & we;
  end

  // Capture data on writes and idle cycles
  // A read keeps the last data, so din_q and its crossing stay still. An idle
  // cycle still loads it, so that one clock with ce low defines every output.
  always_ff @(posedge clk) begin
    if (we || !ce) din_q <= din;
  end

endmodule
