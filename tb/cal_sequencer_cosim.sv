`timescale 1ps/1ps

// d_cosim holds every output at zero through the operating point, so CKEN, CMPRST and PD leave
// inverted and the bench inverts them back, which starts the converter in the reset state of the
// logic. Icarus drops the bits of a port above 32, so the 36-bit buses leave in halves.
module cal_sequencer_cosim (
    input  logic        q,
    output logic [17:0] ca_high,
    output logic [17:0] ca_low,
    output logic [17:0] cb_high,
    output logic [17:0] cb_low,
    output logic [17:0] en_high,
    output logic [17:0] en_low,
    output logic [17:0] d_high,
    output logic [17:0] d_low,
    output logic [4:0]  lsb,
    output logic        clock_pin,
    output logic        cken_inverted,
    output logic        cmpclk,
    output logic        cmprst_inverted,
    output logic        chop,
    output logic        pd_inverted
);

  localparam int CELLS = 36;
  localparam int MOST_REQUESTS = 64;
  localparam longint HALF_PERIOD = 5000;
  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] G16 = 3'd5;

  // clock and reset
  // The reset falls after the other processes of time zero have started, so that the
  // asynchronous resets see its edge, and rises before the first clock edge, which starts the
  // calibration.
  logic clk = 1'b0;
  logic rst_n = 1'b1;

  always #HALF_PERIOD clk = ~clk;

  initial begin
    #0 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
  end

  // requests, one comparison a line as two hexadecimal masks, CALA first
  logic [35:0] request_a [MOST_REQUESTS];
  logic [35:0] request_b [MOST_REQUESTS];
  int requests = 0;
  int record;

  initial begin
    int file;
    logic [35:0] mask_a;
    logic [35:0] mask_b;
    file = $fopen("requests.txt", "r");
    if (file == 0) $display("error: cal_sequencer_cosim finds no requests.txt");
    else begin
      while (requests < MOST_REQUESTS && $fscanf(file, "%h %h\n", mask_a, mask_b) == 2) begin
        request_a[requests] = mask_a;
        request_b[requests] = mask_b;
        requests++;
      end
      if (!$feof(file)) $display("error: cal_sequencer_cosim cannot read all of requests.txt");
      $fclose(file);
    end
    record = $fopen("sequencer.txt", "w");
  end

  // sequencer
  logic        cmp_request;
  logic [35:0] cala_select;
  logic [35:0] calb_select;
  logic        cmp_valid;
  logic        cmp_diode_larger;
  logic [35:0] compared;
  logic [35:0] ca;
  logic [35:0] cb;
  logic        cken;
  logic        cmprst;
  logic        pd;
  logic        idle;

  cal_sequencer sequencer (
      .clk, .rst_n, .calibrate(1'b1), .idle, .cmp_request, .cala_select, .calb_select, .cmp_valid,
      .cmp_diode_larger, .compared, .ca, .cb, .cken, .cmpclk, .cmprst, .chop, .pd, .q
  );

  // ranking state through code_map, as in dac_digital
  logic [107:0] ranking_map;
  logic [35:0]  d;
  logic [35:0]  en;

  always_comb begin
    for (int index = 0; index < CELLS; index++)
      ranking_map[3*index +: 3] = compared[index] ? OFF : G16;
  end

  code_map conversion (
      .clk, .rst_n, .code(10'd0), .group_map(ranking_map), .d, .en, .lsb
  );

  // Requests in turn, the first raised at once and each next one as soon as the answer before it
  // is valid, as cal_search does. The sequencer takes the first once it has rested.
  int   next;
  logic valid_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_request <= 1'b0;
      cala_select <= '0;
      calb_select <= '0;
      next <= 0;
      valid_previous <= 1'b0;
    end else begin
      valid_previous <= cmp_valid;
      if (next == 0 && requests > 0) begin
        cala_select <= request_a[0];
        calb_select <= request_b[0];
        cmp_request <= 1'b1;
        next <= 1;
      end else if (cmp_valid && !valid_previous) begin
        if (next < requests) begin
          cala_select <= request_a[next];
          calb_select <= request_b[next];
          next <= next + 1;
        end else begin
          cmp_request <= 1'b0;
        end
      end
    end
  end

  // pins
  assign ca_high = ca[35:18];
  assign ca_low = ca[17:0];
  assign cb_high = cb[35:18];
  assign cb_low = cb[17:0];
  assign en_high = en[35:18];
  assign en_low = en[17:0];
  assign d_high = d[35:18];
  assign d_low = d[17:0];
  assign cken_inverted = !cken;
  assign cmprst_inverted = !cmprst;
  assign pd_inverted = !pd;

  // dac_clock gates CLK with CKEN in a plain AND, so the clock pin pulses only while CKEN is high
  assign clock_pin = clk && cken;

  // record, written a picosecond after each clock edge once the registers have moved
  logic        clock_seen = 1'b0;
  logic        latch_seen = 1'b0;
  logic        reset_seen = 1'b1;
  logic        valid_seen = 1'b0;
  logic [71:0] pair_seen = '0;

  always @(clk) begin
    #1;
    if (clock_pin !== clock_seen) $fdisplay(record, "clock %0d %b", $time - 1, clock_pin);
    if ({ca, cb} !== pair_seen) $fdisplay(record, "select %0d %h %h", $time - 1, ca, cb);
    if (cmprst !== reset_seen) $fdisplay(record, "reset %0d %b", $time - 1, cmprst);
    if (cmpclk !== latch_seen) $fdisplay(record, "latch %0d %b", $time - 1, cmpclk);
    if (cmp_valid && !valid_seen)
      $fdisplay(record, "answer %0d %h %h %b", $time - 1, ca, cb, cmp_diode_larger);
    $fflush(record);
    clock_seen = clock_pin;
    pair_seen = {ca, cb};
    reset_seen = cmprst;
    latch_seen = cmpclk;
    valid_seen = cmp_valid;
  end

endmodule
