`timescale 1ns/1ps

module dac_digital (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  CODE,
    input  logic        BYPASS,
    output logic        READY,
    input  logic        Q,
    output logic [35:0] D,
    output logic [35:0] EN,
    output logic [4:0]  L,
    output logic [35:0] CA,
    output logic [35:0] CB,
    output logic        CKEN,
    output logic        CMPCLK,
    output logic        CMPRST,
    output logic        CHOP,
    output logic        PD
);

  localparam int CELLS = 36;
  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] G16 = 3'd5;

  // drawn common-centroid order: G16 cells 0 to 15, G8 16 to 23, G4 24 to 27, G2 28 and 29,
  // G1 cell 30, and the spares 31 to 35 off
  localparam logic [107:0] FIXED_MAP = {
      {5{3'd0}}, 3'd1, {2{3'd2}}, {4{3'd3}}, {8{3'd4}}, {16{3'd5}}};

  typedef enum logic [1:0] {START, CALIBRATE, RELEASE, CONVERT} mode_t;

  // reset asserted at once and released on the clock
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_n = reset_sync[1];

  // BYPASS through two flip-flops, valid by the time the reset is released
  logic [1:0] bypass_sync;
  logic       bypass;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) bypass_sync <= '0;
    else bypass_sync <= {bypass_sync[0], BYPASS};
  end
  assign bypass = bypass_sync[1];

  // calibration clock
  // cal_search and cal_sequencer hold still while codes are converted, so the kit's integrated
  // clock gate stops their clock in CONVERT. Their 999 flip-flops and the clock tree behind the
  // gate would otherwise draw about 7 mW in conversion.
  mode_t mode;
  logic  calibration_clock;

  sky130_fd_sc_hd__dlclkp_1 calibration_gate (
      .CLK(CLK), .GATE(mode != CONVERT), .GCLK(calibration_clock)
  );

  // search and comparator sequence
  logic         start;
  logic         search_busy;
  logic         search_done;
  logic [35:0]  cala_select;
  logic [35:0]  calb_select;
  logic         cmp_request;
  logic         cmp_valid;
  logic         cmp_diode_larger;
  logic [107:0] search_map;
  logic         sequencer_idle;
  logic [35:0]  compared;

  cal_search search (
      .clk(calibration_clock), .rst_n, .start, .busy(search_busy), .done(search_done),
      .cala_select, .calb_select, .cmp_request, .cmp_valid, .cmp_diode_larger,
      .group_map(search_map)
  );

  cal_sequencer sequencer (
      .clk(calibration_clock), .rst_n, .calibrate(mode == CALIBRATE), .idle(sequencer_idle),
      .cmp_request, .cala_select, .calb_select, .cmp_valid, .cmp_diode_larger, .compared,
      .ca(CA), .cb(CB), .cken(CKEN), .cmpclk(CMPCLK), .cmprst(CMPRST), .chop(CHOP), .pd(PD),
      .q(Q)
  );

  // Calibration runs after every reset release with BYPASS low, and again when BYPASS falls
  // while no calibrated map is held. A calibration once started runs to its end. READY waits in
  // RELEASE until the sequencer has let go of the lines and restarted the driver clock.
  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      mode <= START;
      start <= 1'b0;
      READY <= 1'b0;
    end else begin
      start <= 1'b0;
      case (mode)
        START: if (bypass) begin
          mode <= CONVERT;
          READY <= 1'b1;
        end else begin
          mode <= CALIBRATE;
          start <= 1'b1;
        end

        CALIBRATE: if (search_done) mode <= RELEASE;

        RELEASE: if (sequencer_idle) begin
          mode <= CONVERT;
          READY <= 1'b1;
        end

        CONVERT: if (!bypass && !search_done) begin
          mode <= CALIBRATE;
          start <= 1'b1;
          READY <= 1'b0;
        end

        default: mode <= START;
      endcase
    end
  end

  // ranking state: every cell not under comparison enabled with D low
  logic [107:0] ranking_map;

  always_comb begin
    for (int index = 0; index < CELLS; index++)
      ranking_map[3*index +: 3] = compared[index] ? OFF : G16;
  end

  // codes are converted only in CONVERT, through the fixed map until a calibrated one is held
  logic [107:0] map;
  logic [9:0]   code;
  assign map = (mode != CONVERT) ? ranking_map : (bypass || !search_done) ? FIXED_MAP : search_map;
  assign code = (mode == CONVERT) ? CODE : 10'd0;

  code_map conversion (
      .clk(CLK), .rst_n, .code, .group_map(map), .d(D), .en(EN), .lsb(L)
  );

endmodule
