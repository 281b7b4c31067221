// Self-checking testbench of the calibration search around a model of the loop

`timescale 1ns / 1ps

module search_tb;

  localparam real PERIOD = 100_000.0;
  localparam real GAIN = 100.0;
  localparam real VREF = 2.5;
  localparam real OFFSET = 0.7e-3;
  localparam real CMP_DELAY = 1_000.0;
  localparam real SETTLE = 2_000.0;
  localparam int  RELEASE_TO_DONE = 12;
  localparam int  REPORT_LIMIT = 20;
  localparam logic [9:0] MSB_TRIAL = 10'd512;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        hold = 1'b0;
  logic        cmp = 1'b0;
  logic [14:0] therm;
  logic [5:0]  bin;
  logic        half;
  logic        en;
  logic        done;
  logic [9:0]  code;

  search dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // loop model
  real vin = 0.0;
  int  seed = 1;

  function automatic int legs_on(input logic [14:0] legs);
    legs_on = 0;
    for (int k = 0; k < 15; k++)
      legs_on += legs[k];
  endfunction

  function automatic real dac_level(input int units, input logic h);
    dac_level = VREF * (2.0 * units - 1023.0 + h) / 1024.0;
  endfunction

  // A disabled comparator is left toggling, so a search that still listened
  // to it after done would move the code.
  always @(negedge clk)
    if (en === 1'b1)
      cmp <= #(CMP_DELAY) GAIN * (vin + OFFSET) > dac_level(64 * legs_on(therm) + bin, half);
    else
      cmp <= #(CMP_DELAY) $random(seed);

  // expected results
  int failures = 0;
  int cases = 0;
  bit reached [1024];

  function automatic int final_code(input real drive);
    final_code = 0;
    for (int d = 1; d < 1024; d++)
      if (drive > dac_level(d, 1'b0))
        final_code++;
  endfunction

  // trial after k decisions: the bits decided so far and the next trial bit
  function automatic logic [9:0] trial_code(input logic [9:0] result, input int k);
    if (k >= 10)
      return result;
    return (result & ~((10'd1 << (10 - k)) - 10'd1)) | (10'd1 << (9 - k));
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] value);
    for (int k = 0; k < 15; k++)
      thermometer[k] = value > k;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0t ns: %s", $time, what);
  endtask

  task automatic check_outputs(input logic [9:0] want_code, input logic want_done, input string step);
    if (code !== want_code)
      fail($sformatf("%s: code %0d, expected %0d", step, code, want_code));
    if (therm !== thermometer(code[9:6]) || bin !== code[5:0])
      fail($sformatf("%s: DAC inputs therm %b bin %b disagree with code %0d", step, therm, bin, code));
    if (done !== want_done || half !== want_done || en !== !want_done)
      fail($sformatf("%s: done %b half %b en %b, expected done %b", step, done, half, en, want_done));
  endtask

  // restarts

  task automatic enter_reset(input bit by_hold);
    #(PERIOD / 10);
    if (by_hold)
      hold = 1'b1;
    else
      rst_n = 1'b0;
    #(SETTLE);
    check_outputs(MSB_TRIAL, 1'b0, by_hold ? "hold asserted" : "rst_n asserted");
  endtask

  task automatic release_reset;
    rst_n = 1'b1;
    hold = 1'b0;
  endtask

  // one calibration from reset to done and a few periods beyond
  task automatic calibrate(input real drive, input bit by_hold);
    logic [9:0] result;
    int periods;
    int decisions;
    int done_at;

    vin = drive / GAIN - OFFSET;
    result = final_code(drive);
    enter_reset(by_hold);
    repeat (2) @(posedge clk);

    // release with clk high, a quarter period after the rising edge
    #(PERIOD / 4);
    release_reset();

    done_at = 0;
    for (periods = 1; periods <= RELEASE_TO_DONE + 3; periods++) begin
      @(posedge clk);
      #(SETTLE);
      decisions = periods - 2 < 0 ? 0 : periods - 2;
      check_outputs(trial_code(result, decisions), decisions >= 10, $sformatf("code %0d, period %0d", result, periods));
      if (done === 1'b1 && done_at == 0)
        done_at = periods;
    end

    if (done_at != RELEASE_TO_DONE)
      fail($sformatf("code %0d: done %0d periods after release, expected %0d", result, done_at, RELEASE_TO_DONE));
    if (code === result && done === 1'b1)
      reached[result] = 1'b1;
    cases++;
  endtask

  // a search cut short by a restart after a given number of periods
  task automatic interrupt(input real drive, input int periods, input bit by_hold);
    vin = drive / GAIN - OFFSET;
    enter_reset(by_hold);
    @(posedge clk);
    #(PERIOD / 4);
    release_reset();
    repeat (periods) @(posedge clk);
    if (done === 1'b1)
      fail("search done before it was interrupted");
  endtask

  initial begin
    int restart;
    real threshold;

    rst_n = 1'b0;
    #(PERIOD);
    release_reset();

    // every final code, drive in the middle of its bin
    for (int d = 0; d < 1024; d++) begin
      restart++;
      if (d % 7 == 3)
        interrupt(dac_level(1023 - d, 1'b1), 3 + d % 9, d % 2);
      calibrate(dac_level(d, 1'b1), restart % 2);
    end

    // just either side of a threshold
    for (int d = 1; d < 1024; d += 31) begin
      threshold = dac_level(d, 1'b0);
      calibrate(threshold + 1e-6, 1'b0);
      calibrate(threshold - 1e-6, 1'b1);
    end

    // beyond the span, and a restart during a calibration's last period
    calibrate(3.0, 1'b0);
    calibrate(-3.0, 1'b1);
    interrupt(0.0, 11, 1'b0);
    calibrate(0.4, 1'b0);

    for (int d = 0; d < 1024; d++)
      if (!reached[d])
        fail($sformatf("final code %0d never reached", d));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
