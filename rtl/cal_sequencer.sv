`timescale 1ns/1ps

module cal_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        calibrate,
    output logic        idle,
    input  logic        cmp_request,
    input  logic [35:0] cala_select,
    input  logic [35:0] calb_select,
    output logic        cmp_valid,
    output logic        cmp_diode_larger,
    output logic [35:0] compared,
    output logic [35:0] ca,
    output logic [35:0] cb,
    output logic        cken,
    output logic        cmpclk,
    output logic        cmprst,
    output logic        chop,
    output logic        pd,
    input  logic        q
);

  // Decision timing in cycles of the 100 MHz clock, counted from the edge at which CA, CB and
  // EN select the pair. These are the times of the function bench's pass 3. CHOP is retimed on
  // the falling edge, which puts it at 52.5 and 77.5 cycles.
  localparam int RESET_END = 40;
  localparam int CHOP_ON = 52;
  localparam int CHOP_OFF = 77;
  localparam int LATCH_ON = 90;
  localparam int READ_AT = 93;
  localparam int LATCH_OFF = 96;
  localparam int DECISION = 100;

  // The drivers take D low on a few clock pulses before CKEN falls, and the comparator then
  // rests powered with the driver clock quiet before its first decision. The rest is 1.5 us,
  // not the 0.5 us that the comparator mirror needs, because enabling every cell out of reset
  // kicks VBN by 31 mV and VBC by 0.3 V, and the bias takes about 1.5 us to settle.
  localparam int LATCH_CYCLES = 4;
  localparam int REST_CYCLES = 150;

  typedef enum logic [1:0] {IDLE, PREPARE, WAIT, DECIDE} state_t;

  state_t state;
  logic [7:0] count;
  logic [35:0] select_a;
  logic [35:0] select_b;

  // state and decision count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      select_a <= '0;
      select_b <= '0;
    end else if (!calibrate) begin
      state <= IDLE;
      count <= '0;
      select_a <= '0;
      select_b <= '0;
    end else begin
      count <= count + 8'd1;
      case (state)
        IDLE: begin
          state <= PREPARE;
          count <= '0;
        end
        PREPARE: if (count == 8'(LATCH_CYCLES + REST_CYCLES)) state <= WAIT;

        // The pair of the last decision stays on the lines, with the comparator in reset.
        WAIT: if (cmp_request) begin
          select_a <= cala_select;
          select_b <= calb_select;
          count <= '0;
          state <= DECIDE;
        end

        DECIDE: if (count == 8'(DECISION - 1)) begin
          if (cmp_request) begin
            select_a <= cala_select;
            select_b <= calb_select;
            count <= '0;
          end else begin
            state <= WAIT;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // cells under comparison, for the ranking state of code_map
  assign compared = select_a | select_b;

  // Every output below is registered from the state and count of the cycle before, so each
  // lands on the same edge as code_map's EN, which code_map registers from compared.
  logic deciding;
  logic clock_on;
  logic chop_early;
  assign deciding = (state == DECIDE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ca <= '0;
      cb <= '0;
      cmprst <= 1'b1;
      cmpclk <= 1'b0;
      chop_early <= 1'b0;
      pd <= 1'b1;
      idle <= 1'b1;
      clock_on <= 1'b1;
      cmp_valid <= 1'b0;
      cmp_diode_larger <= 1'b0;
    end else begin
      ca <= select_a;
      cb <= select_b;
      cmprst <= !(deciding && count >= 8'(RESET_END));
      cmpclk <= deciding && count >= 8'(LATCH_ON) && count < 8'(LATCH_OFF);
      chop_early <= deciding && count >= 8'(CHOP_ON) && count < 8'(CHOP_OFF);
      pd <= (state == IDLE);
      idle <= (state == IDLE);
      clock_on <= (state == IDLE) || (state == PREPARE && count < 8'(LATCH_CYCLES));

      // Q has settled 30 ns after the latch edge and holds until the next one, so it is taken
      // once at that moment with no synchroniser.
      if (deciding && count == 8'(READ_AT)) cmp_diode_larger <= q;
      cmp_valid <= deciding && count >= 8'(READ_AT) && count < 8'(DECISION - 1);
    end
  end

  // CKEN changes only while CLK is low, because dac_clock gates CLK with a plain AND.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cken <= 1'b1;
      chop <= 1'b0;
    end else begin
      cken <= clock_on;
      chop <= chop_early;
    end
  end

endmodule
