// Reset test of the calibration search: no output may stay unknown after reset

`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 100_000.0;
  localparam real SETTLE = 2_000.0;

  int unknown_outputs = 0;
  int checks = 0;

  // scenarios: clock stopped low, clock stopped high, rst_n low from time zero
  // with the clock running, rst_n and hold asserted with the clock running
  localparam int SCENARIOS = 5;

  logic clk [SCENARIOS];
  logic rst_n [SCENARIOS];
  logic hold [SCENARIOS];
  logic cmp [SCENARIOS];

  logic [14:0] therm [SCENARIOS];
  logic [5:0]  bin [SCENARIOS];
  logic        half [SCENARIOS];
  logic        en [SCENARIOS];
  logic        done [SCENARIOS];
  logic [9:0]  code [SCENARIOS];

  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    search dut (
        .clk(clk[s]), .rst_n(rst_n[s]), .hold(hold[s]), .cmp(cmp[s]),
        .therm(therm[s]), .bin(bin[s]), .half(half[s]), .en(en[s]),
        .done(done[s]), .code(code[s]));
  end

  task automatic check(input int s, input string step);
    string unknown = "";
    if (^therm[s] === 1'bx) unknown = {unknown, " therm"};
    if (^bin[s] === 1'bx) unknown = {unknown, " bin"};
    if (^half[s] === 1'bx) unknown = {unknown, " half"};
    if (^en[s] === 1'bx) unknown = {unknown, " en"};
    if (^done[s] === 1'bx) unknown = {unknown, " done"};
    if (^code[s] === 1'bx) unknown = {unknown, " code"};
    checks++;
    if (unknown != "") begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns, scenario %0d, %s:%s", $time, s, step, unknown);
    end
  endtask

  // clocks: 0 and 1 stay stopped, 2 to 4 run
  initial begin
    clk[0] = 1'b0;
    clk[1] = 1'b1;
    clk[2] = 1'b0;
    clk[3] = 1'b0;
    clk[4] = 1'b0;
    forever begin
      #(PERIOD / 2);
      for (int s = 2; s < SCENARIOS; s++)
        clk[s] = ~clk[s];
    end
  end

  // The comparator stays unknown until reset has been checked, so nothing
  // known reaches the flops ahead of the reset.
  initial begin
    for (int s = 0; s < SCENARIOS; s++) begin
      rst_n[s] = s == 2 ? 1'b0 : 1'b1;
      hold[s] = 1'b0;
      cmp[s] = 1'bx;
    end

    // several edges with the flops unknown and no reset
    #(3.3 * PERIOD);

    rst_n[0] = 1'b0;
    rst_n[1] = 1'b0;
    rst_n[3] = 1'b0;
    hold[4] = 1'b1;
    #(SETTLE);
    for (int s = 0; s < SCENARIOS; s++)
      check(s, "reset asserted");

    // reset held over clock edges, where they run
    #(2 * PERIOD);
    for (int s = 0; s < SCENARIOS; s++)
      check(s, "reset held");

    // a whole search after release, cmp now known
    for (int s = 0; s < SCENARIOS; s++) begin
      cmp[s] = s % 2;
      rst_n[s] = 1'b1;
      hold[s] = 1'b0;
    end
    for (int p = 0; p < 14; p++) begin
      #(PERIOD);
      for (int s = 2; s < SCENARIOS; s++)
        check(s, $sformatf("period %0d after release", p + 1));
    end

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
