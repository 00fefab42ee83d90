`timescale 1ps/1ps

// The pass 3 wrapper alone in Icarus. Q says the CALA mask, read as a number, is the larger, each
// rising latch edge prints the pins the comparator decides with, and each time that any output
// moves is printed. The sequencer's timing does not depend on its answers, so pass 3 moves its
// outputs at the same times.
module cal_sequencer_preview;

  logic        q = 1'b0;
  logic [17:0] ca_high;
  logic [17:0] ca_low;
  logic [17:0] cb_high;
  logic [17:0] cb_low;
  logic [17:0] en_high;
  logic [17:0] en_low;
  logic [17:0] d_high;
  logic [17:0] d_low;
  logic [4:0]  lsb;
  logic        clock_pin;
  logic        cken_inverted;
  logic        cmpclk;
  logic        cmprst_inverted;
  logic        chop;
  logic        pd_inverted;

  cal_sequencer_cosim wrapper (.*);

  // Q settles 10 ns after the latch edge
  always @(posedge cmpclk) q <= #10000 ({ca_high, ca_low} > {cb_high, cb_low});

  always @(posedge cmpclk)
    $display("pins %0d %h %h %h %h %h %b %b %b %b", $time, {ca_high, ca_low}, {cb_high, cb_low},
             {en_high, en_low}, {d_high, d_low}, lsb, cken_inverted, cmprst_inverted, pd_inverted, chop);

  // output edges
  always @(ca_high, ca_low, cb_high, cb_low, en_high, en_low, d_high, d_low, lsb, clock_pin, cken_inverted, cmpclk,
           cmprst_inverted, chop, pd_inverted)
    $display("edge %0d", $time);

  // stop time in picoseconds
  longint stop;

  initial begin
    if (!$value$plusargs("stop=%d", stop)) begin
      $display("error: cal_sequencer_preview needs +stop");
      $finish;
    end
    #(stop) $finish;
  end

endmodule
