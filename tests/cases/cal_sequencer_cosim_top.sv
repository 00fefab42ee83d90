`timescale 1ps/1ps

// The pass 3 wrapper alone in Icarus. Q says the CALA mask, read as a number, is the larger, and
// each rising latch edge prints the pins the comparator decides with.
module cal_sequencer_cosim_top;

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

  initial #6000000 $finish;

endmodule
