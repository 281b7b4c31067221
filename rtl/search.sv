// Offset calibration search. It runs after power-up and again each time hold
// falls. The reset state already applies the MSB trial with the comparator
// enabled, so the first edge after the reset synchroniser releases decides bit 9. Each rising clk edge keeps the trial bit when cmp is 1,
// clears it otherwise and sets the next lower bit as the new trial. After bit 0,
// done and the half-LSB leg rise, the comparator is powered down and the code
// is held until the next reset.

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

  localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

  function automatic logic [14:0] thermometer(input logic [3:0] value);
    for (int k = 0; k < 15; k++)
      thermometer[k] = value > k;
  endfunction

  // reset synchroniser
  logic       reset_level;
  logic [1:0] sync;
  logic       search_rst_n;

  // hold joins rst_n here, so a calibration after hold starts exactly as at
  // power-up. d_cosim drives rst_n low before the processes start, so Icarus
  // sees no negedge and would leave the flops unknown until a clk edge.
  // always_comb runs once at time zero and turns the low level into an event.
  always_comb reset_level = rst_n & ~hold;

  always_ff @(posedge clk or negedge reset_level)
    if (!reset_level)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign search_rst_n = sync[1];

  // search registers
  logic [9:0] trial;
  logic [9:0] code_next;

  assign code_next = (cmp ? code : code & ~trial) | (trial >> 1);

  always_ff @(posedge clk or negedge search_rst_n)
    if (!search_rst_n) begin
      code  <= MSB_TRIAL;
      trial <= MSB_TRIAL;
      therm <= thermometer(MSB_TRIAL[9:6]);
      half  <= 1'b0;
      en    <= 1'b1;
      done  <= 1'b0;
    end else if (!done) begin
      code  <= code_next;
      trial <= trial >> 1;
      therm <= thermometer(code_next[9:6]);
      if (trial[0]) begin
        half <= 1'b1;
        en   <= 1'b0;
        done <= 1'b1;
      end
    end

  assign bin = code[5:0];

endmodule
