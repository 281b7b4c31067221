// A search with a missing semicolon, which the logic bench must refuse to run.

`timescale 1ns / 1ps

module search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        cmp,
    output logic [14:0] therm,
    output logic [5:0]  bin,
    output logic        half,
    output logic        en,
    output logic        done,
    output logic [9:0]  code
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 10'd512;
      en   <= 1'b1;
      done <= 1'b0;
    end else begin
      code <= code;
      en   <= ~done;
      done <= hold | cmp | done;
    end

  always_ff @(posedge clk)
    half <= done | half;

  assign therm = {7'b0, 8'hff};
  assign bin = code[5:0]

endmodule
