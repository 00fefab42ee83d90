`timescale 1ns/1ps

module dac_digital_power_tb;

  localparam int CELLS = 36;
  localparam int CALIBRATION_LIMIT = 100000;
  localparam int SETTLE_CYCLES = 16;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        BYPASS = 1'b0;
  logic        Q = 1'b0;
  logic [9:0]  CODE = '0;
  logic        READY;
  logic [35:0] D;
  logic [35:0] EN;
  logic [4:0]  L;
  logic [35:0] CA;
  logic [35:0] CB;
  logic        CKEN;
  logic        CMPCLK;
  logic        CMPRST;
  logic        CHOP;
  logic        PD;

  dac_digital dut (
      .CLK, .RST_N, .CODE, .BYPASS, .READY, .Q, .D, .EN, .L, .CA, .CB,
      .CKEN, .CMPCLK, .CMPRST, .CHOP, .PD
  );

  always #5 CLK = ~CLK;

  // comparator on fixed cell currents
  // The spread only has to give the search distinct answers, so it is a fixed pattern of a few
  // tenths of a percent and not a mismatch draw.
  real current [CELLS];
  real side_a;
  real side_b;

  always @* begin
    side_a = 0.0;
    side_b = 0.0;
    for (int index = 0; index < CELLS; index++) begin
      if (CA[index] === 1'b1) side_a += current[index];
      if (CB[index] === 1'b1) side_b += current[index];
    end
  end

  always @(posedge CMPCLK) Q <= side_a > side_b;

  int cycles;
  int window;
  int errors = 0;

  initial begin
    if (!$value$plusargs("window=%d", window) || window < 2) begin
      $display("error: give +window with at least two cycles");
      $fatal(1);
    end
    for (int index = 0; index < CELLS; index++) current[index] = 64.0 + 0.05 * ((index * 7) % 13 - 6);

    // reset and calibration
    repeat (4) @(posedge CLK);
    #1 RST_N = 1'b1;
    for (cycles = 0; cycles < CALIBRATION_LIMIT && READY !== 1'b1; cycles++) @(posedge CLK);
    if (READY !== 1'b1) begin
      $display("error: READY did not rise within %0d cycles", CALIBRATION_LIMIT);
      $fatal(1);
    end
    $display("calibration_cycles = %0d", cycles);
    repeat (SETTLE_CYCLES) @(posedge CLK);

    // conversion window
    // Every code bit toggles each cycle, launched just after the rising edge as in the power deck.
    // The record starts here and the run ends with it, so the activity is that of conversion alone.
    $dumpfile("conversion.vcd");
    $dumpvars(0, dut);
    for (int cycle = 0; cycle < window; cycle++) begin
      #0.3 CODE = (cycle % 2 == 0) ? 10'd1023 : 10'd0;
      @(posedge CLK);

      // outputs of the code just taken, every enabled cell following it
      #0.2;
      if (READY !== 1'b1 || $countones(EN) != 31 || D !== (CODE[9] ? EN : 36'd0) || L !== CODE[4:0])
        errors++;
    end
    $display("window_cycles = %0d", window);
    $display("conversion_errors = %0d", errors);
    $finish;
  end

endmodule
