`timescale 1ns/1ps

module dac_digital_tb;

  localparam int DECISIONS = 1024;
  localparam int VECTORS = 64;
  localparam int CALIBRATION_LIMIT = 100000;
  localparam int CONVERT_CYCLES = 2 * VECTORS;
  localparam int READY_LIMIT = 50;
  localparam int OUTPUT_BITS = 155;

  // decision times in ns from the moment CA and CB select the pair, as in the function bench
  localparam real RESET_END = 400.0;
  localparam real CHOP_ON = 525.0;
  localparam real CHOP_OFF = 775.0;
  localparam real LATCH_AT = 900.0;
  localparam real READ_AT = 930.0;
  localparam real LATCH_END = 960.0;
  localparam real DECISION = 1000.0;
  localparam real REST = 500.0;
  localparam real PERIOD = 10.0;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic [9:0]  CODE;
  logic        BYPASS;
  logic        READY;
  logic        Q;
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

  bit clock_running = 0;
  always #5 if (clock_running) CLK = ~CLK;

  // the active trial: the model's transcript and the expected outputs for each code
  logic [79:0] transcript [DECISIONS];
  int          length;
  logic [9:0]  vector_code [VECTORS];
  logic [35:0] vector_d_calibrated [VECTORS];
  logic [35:0] vector_en_calibrated [VECTORS];
  logic [35:0] vector_d_fixed [VECTORS];
  logic [35:0] vector_en_fixed [VECTORS];
  logic [4:0]  vector_lsb [VECTORS];

  string case_dir;
  string case_list;
  int    cases = 0;
  int    failures = 0;
  int    reset_unknowns = 0;

  // errors of the running case, the first one kept
  bit    checking = 0;
  int    errors;
  string first_error;

  task automatic note(input string text);
    if (errors == 0) $sformat(first_error, "%s at %0.1f ns", text, $realtime);
    errors++;
  endtask

  function automatic bit near(real value, real target);
    return value > target - 0.001 && value < target + 0.001;
  endfunction

  // outputs

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    count = 0;
    if (!$isunknown(READY) && !$isunknown(D) && !$isunknown(EN) && !$isunknown(L) && !$isunknown(CA)
        && !$isunknown(CB) && !$isunknown(CKEN) && !$isunknown(CMPCLK) && !$isunknown(CMPRST)
        && !$isunknown(CHOP) && !$isunknown(PD))
      return 0;
    outputs = {READY, D, EN, L, CA, CB, CKEN, CMPCLK, CMPRST, CHOP, PD};
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  // every cell off, comparator powered down and in reset, driver clock running
  function automatic bit reset_values();
    return READY === 1'b0 && D === '0 && EN === '0 && L === '0 && CA === '0 && CB === '0
        && CKEN === 1'b1 && CMPCLK === 1'b0 && CMPRST === 1'b1 && CHOP === 1'b0 && PD === 1'b1;
  endfunction

  // files

  `include "read_transcript.svh"

  // One code a line: the code, D and EN through the calibrated map, D and EN through the fixed
  // map, and L, as model/transfer.py gives them.
  task automatic read_vectors(input string path, output string error);
    int handle;
    error = "";
    handle = $fopen(path, "r");
    if (handle == 0) begin
      error = {"missing vectors ", path};
      return;
    end
    for (int index = 0; index < VECTORS && error == ""; index++) begin
      if ($fscanf(handle, "%h %h %h %h %h %h", vector_code[index], vector_d_calibrated[index],
                  vector_en_calibrated[index], vector_d_fixed[index], vector_en_fixed[index],
                  vector_lsb[index]) != 6)
        $sformat(error, "vector %0d of %s cut short or garbled", index, path);
    end
    $fclose(handle);
  endtask

  task automatic load(input string trial, output string error);
    read_transcript({case_dir, "/", trial, ".dec"}, length, error);
    if (error == "") read_vectors({case_dir, "/", trial, ".vec"}, error);
  endtask

  // A new code every falling edge, taken from the vectors in turn, during calibration too.
  int code_index = 0;
  always @(negedge CLK) if (checking) begin
    code_index = (code_index + 1) % VECTORS;
    CODE = vector_code[code_index];
  end

  // clock-edge checks

  int          since_release = 0;
  logic [1:0]  bypass_seen = '0;
  bit          have_map = 0;
  int          decision = 0;

  // An edge converts the code it takes when READY was high before it, through the fixed map
  // while BYPASS (two edges late, as the pin's synchroniser sees it) is high or no calibration
  // has ended since the reset. Otherwise the outputs carry the code-0 current with the cells
  // under comparison disabled.
  always @(posedge CLK) begin
    bit   ready_before;
    bit   fixed_before;
    int   taken;
    ready_before = READY;
    fixed_before = bypass_seen[1] || !have_map;
    taken = code_index;
    if (RST_N === 1'b1) begin
      bypass_seen = {bypass_seen[0], BYPASS};
      since_release++;
    end
    #1;
    if (checking) begin
      if (RST_N !== 1'b1 || since_release <= 2) begin
        if (!reset_values()) note("outputs left their reset values during or just after the reset");
      end else begin
        if (unknown_bits() != 0) note($sformatf("%0d unknown output bits", unknown_bits()));
        if (ready_before) begin
          if (fixed_before && (D !== vector_d_fixed[taken] || EN !== vector_en_fixed[taken]))
            note($sformatf("code %h gives D %h EN %h through the fixed map, expected D %h EN %h",
                           vector_code[taken], D, EN, vector_d_fixed[taken], vector_en_fixed[taken]));
          if (!fixed_before && (D !== vector_d_calibrated[taken] || EN !== vector_en_calibrated[taken]))
            note($sformatf("code %h gives D %h EN %h through the calibrated map, expected D %h EN %h",
                           vector_code[taken], D, EN, vector_d_calibrated[taken],
                           vector_en_calibrated[taken]));
          if (L !== vector_lsb[taken])
            note($sformatf("code %h gives L %h, expected %h", vector_code[taken], L, vector_lsb[taken]));
        end else begin
          if (D !== '0 || L !== '0) note($sformatf("D %h L %h before READY, expected code 0", D, L));
          if (EN !== ~(CA | CB))
            note($sformatf("EN %h with CA %h CB %h, expected every cell enabled but those compared",
                           EN, CA, CB));
        end
        if ((CA & CB) !== '0) note($sformatf("a cell on both lines, CA %h CB %h", CA, CB));
        if (READY && (CA !== '0 || CB !== '0 || PD !== 1'b1 || CKEN !== 1'b1 || CMPCLK !== 1'b0
                      || CHOP !== 1'b0 || CMPRST !== 1'b1))
          note("comparator or lines not idle while READY is high");
        if ((CA !== '0 || CB !== '0 || CMPRST === 1'b0 || CMPCLK === 1'b1 || CHOP === 1'b1)
            && (PD !== 1'b0 || CKEN !== 1'b0))
          note("comparator deciding with PD or CKEN high");
      end
    end
  end

  // event times

  realtime select_change = -1.0e9;
  realtime reset_rise = -1.0e9;
  realtime reset_fall = -1.0e9;
  realtime chop_rise = -1.0e9;
  realtime chop_fall = -1.0e9;
  realtime cken_fall = -1.0e9;
  realtime pd_fall = -1.0e9;
  realtime latch_rise = -1.0e9;
  realtime previous_latch = -1.0e9;
  realtime ready_rise = -1.0e9;

  always @(CA or CB) select_change = $realtime;
  always @(posedge CMPRST) reset_rise = $realtime;
  always @(negedge CMPRST) reset_fall = $realtime;
  always @(posedge CHOP) chop_rise = $realtime;
  always @(negedge CHOP) chop_fall = $realtime;
  always @(negedge CKEN) cken_fall = $realtime;
  always @(negedge PD) pd_fall = $realtime;

  // dac_clock gates CLK with a plain AND, so CKEN may move only while CLK is low.
  always @(CKEN) if (checking && RST_N === 1'b1 && CLK !== 1'b0) note("CKEN moved while CLK was high");

  // a reset clears the calibration the bench follows
  always @(negedge RST_N) begin
    since_release = 0;
    bypass_seen = '0;
    have_map = 0;
    decision = 0;
    previous_latch = -1.0e9;
  end

  // READY rises only once every decision of a calibration is made, soon after the last
  always @(posedge READY) if (checking && RST_N === 1'b1) begin
    ready_rise = $realtime;
    if (decision > 0) begin
      if (decision != length) note($sformatf("READY rose after %0d of %0d decisions", decision, length));
      if (ready_rise - latch_rise > READY_LIMIT * PERIOD)
        note($sformatf("READY rose %0.0f ns after the last latch edge", ready_rise - latch_rise));
      have_map = 1;
    end
  end

  // a calibration that starts again when BYPASS falls counts its decisions from zero
  always @(negedge READY) if (checking && RST_N === 1'b1) begin
    decision = 0;
    previous_latch = -1.0e9;
  end

  // Comparator. Each latch edge is checked against the decision timing and against the model's
  // transcript. Q carries the wrong answer except from 25 ns to 35 ns after the latch edge, so
  // a sequencer that reads Q at any moment but 30 ns after the edge loses the search.
  always @(posedge CMPCLK) if (checking && RST_N === 1'b1) begin
    logic answer;
    latch_rise = $realtime;
    if (!near(select_change, latch_rise - LATCH_AT))
      note($sformatf("pair selected %0.1f ns before the latch edge, expected %0.1f",
                     latch_rise - select_change, LATCH_AT));
    if (reset_rise > select_change) note("pair selected outside the reset");
    if (!near(reset_fall, latch_rise - LATCH_AT + RESET_END))
      note($sformatf("reset released %0.1f ns before the latch edge", latch_rise - reset_fall));
    if (!near(chop_rise, latch_rise - LATCH_AT + CHOP_ON) || !near(chop_fall, latch_rise - LATCH_AT + CHOP_OFF))
      note($sformatf("CHOP high from %0.1f ns to %0.1f ns before the latch edge",
                     latch_rise - chop_rise, latch_rise - chop_fall));
    if (PD !== 1'b0 || CKEN !== 1'b0) note("latch edge with PD or CKEN high");
    if (decision == 0) begin
      if (select_change - pd_fall < REST || select_change - cken_fall < REST)
        note($sformatf("first decision %0.1f ns after PD fell and %0.1f ns after CKEN fell",
                       select_change - pd_fall, select_change - cken_fall));
    end else if (latch_rise - previous_latch < DECISION) begin
      note($sformatf("decision %0d only %0.1f ns after the one before", decision, latch_rise - previous_latch));
    end else if (decision % 2 == 1 && !near(latch_rise - previous_latch, DECISION)) begin
      note($sformatf("second order of a comparison %0.1f ns after the first", latch_rise - previous_latch));
    end
    previous_latch = latch_rise;

    answer = 1'b0;
    if (decision >= length) begin
      note($sformatf("latch edge %0d beyond the %0d decisions of the transcript", decision, length));
    end else begin
      if (CA !== transcript[decision][79:44] || CB !== transcript[decision][43:8])
        note($sformatf("decision %0d: CA %h CB %h, transcript CA %h CB %h", decision, CA, CB,
                       transcript[decision][79:44], transcript[decision][43:8]));
      answer = transcript[decision][4];
    end
    decision++;
    Q = ~answer;
    Q <= #(READ_AT - LATCH_AT - 5.0) answer;
    Q <= #(READ_AT - LATCH_AT + 5.0) ~answer;
  end

  always @(negedge CMPCLK) if (checking && RST_N === 1'b1)
    if (!near($realtime - latch_rise, LATCH_END - LATCH_AT))
      note($sformatf("CMPCLK high for %0.1f ns", $realtime - latch_rise));

  // scenario steps

  // RST_N falls between clock edges, and the outputs must clear at once.
  task automatic assert_reset();
    @(negedge CLK);
    #2.3 RST_N = 1'b0;
    #0.5 if (!reset_values()) note("outputs not cleared at once by RST_N");
    repeat (5) @(negedge CLK);
  endtask

  task automatic release_reset(input logic bypass);
    BYPASS = bypass;
    @(negedge CLK);
    #1.7 RST_N = 1'b1;
  endtask

  task automatic set_bypass(input logic bypass);
    @(negedge CLK);
    BYPASS = bypass;
  endtask

  task automatic await_ready(input string where);
    for (int cycle = 0; cycle < CALIBRATION_LIMIT && READY !== 1'b1; cycle++) @(posedge CLK);
    if (READY !== 1'b1) note({"no READY ", where});
  endtask

  task automatic await_decisions(input int count);
    for (int cycle = 0; cycle < CALIBRATION_LIMIT && decision < count; cycle++) @(posedge CLK);
    if (decision < count) note($sformatf("only %0d of %0d decisions made", decision, count));
  endtask

  task automatic convert(input string where);
    repeat (CONVERT_CYCLES) begin
      @(posedge CLK);
      if (READY !== 1'b1) begin
        note({"READY fell while converting ", where});
        return;
      end
    end
  endtask

  task automatic check_decisions(input int count, input string where);
    if (decision != count) note($sformatf("%0d decisions %s, expected %0d", decision, where, count));
  endtask

  // After each calibration the conversions check the map through every code bit.
  task automatic calibrate(input string where);
    release_reset(1'b0);
    await_ready(where);
    check_decisions(length, where);
    convert(where);
  endtask

  task automatic run_scenario(input string scenario, input string first, input string second,
                              input int count, input real delay, output string error);
    error = "";
    load(first, error);
    if (error != "") return;
    RST_N = 1'b0;
    BYPASS = 1'b0;
    repeat (3) @(negedge CLK);
    checking = 1;
    errors = 0;

    if (scenario == "calibrate") begin
      calibrate("after the first calibration");

    // reset after a given latch edge and delay, then a whole calibration on another trial
    end else if (scenario == "reset_mid_search") begin
      release_reset(1'b0);
      await_decisions(count);
      #(delay) assert_reset();
      load(second, error);
      calibrate("after the reset in the search");

    end else if (scenario == "second_calibration") begin
      calibrate("after the first calibration");
      assert_reset();
      load(second, error);
      calibrate("after the second calibration");

    // Reset released with BYPASS high gives READY on the third edge with no decision. Clearing
    // BYPASS then calibrates, and setting and clearing it afterwards swaps the maps with READY high.
    end else if (scenario == "bypass_at_reset") begin
      release_reset(1'b1);
      repeat (3) @(posedge CLK);
      #1 if (READY !== 1'b1) note("no READY on the third edge after a reset released in bypass");
      convert("through the fixed map");
      check_decisions(0, "in bypass");
      set_bypass(1'b0);
      repeat (3) @(posedge CLK);
      #1 if (READY !== 1'b0) note("READY still high on the third edge after BYPASS fell with no map");
      await_ready("after BYPASS fell");
      check_decisions(length, "after BYPASS fell");
      convert("after BYPASS fell");
      set_bypass(1'b1);
      convert("with BYPASS set again");
      set_bypass(1'b0);
      convert("with BYPASS cleared again");
      check_decisions(length, "after BYPASS was set and cleared");

    // BYPASS set during a calibration lets it end, and READY comes with the fixed map.
    end else if (scenario == "bypass_during_calibration") begin
      release_reset(1'b0);
      await_decisions(count);
      set_bypass(1'b1);
      await_ready("with BYPASS set during the calibration");
      check_decisions(length, "with BYPASS set during the calibration");
      convert("with BYPASS set during the calibration");
      set_bypass(1'b0);
      convert("with BYPASS cleared after the calibration");
      check_decisions(length, "after BYPASS was cleared");

    end else begin
      error = {"unknown scenario ", scenario};
    end

    checking = 0;
    if (error == "" && errors != 0) $sformat(error, "%s (%0d errors)", first_error, errors);
  endtask

  // Reset test: the outputs must be known and at their reset values with RST_N low and CLK
  // stopped, both from power-up and after a run, whatever the inputs hold.
  task automatic reset_test(input string name, input bit after_run);
    int unknown;
    bit started;
    clock_running = 0;
    CLK = 1'b0;
    if (after_run) begin
      RST_N = 1'b1;
      BYPASS = 1'b0;
      CODE = 10'h155;
      Q = 1'b0;
      #1.7 clock_running = 1;
      repeat (200) @(posedge CLK);
      @(negedge CLK);
      clock_running = 0;
    end
    started = !after_run || (PD === 1'b0 && CKEN === 1'b0 && CA !== '0);
    CODE = 'x;
    BYPASS = 1'bx;
    Q = 1'bx;
    #3 RST_N = 1'b0;
    #20 unknown = unknown_bits();
    reset_unknowns += unknown;
    cases++;
    if (!started) begin
      failures++;
      $display("failed %s: the run before the reset reached no decision", name);
    end else if (unknown != 0 || !reset_values()) begin
      failures++;
      $display("failed %s: %0d unknown output bits, READY %b D %h EN %h L %h CA %h CB %h CKEN %b CMPCLK %b CMPRST %b CHOP %b PD %b",
               name, unknown, READY, D, EN, L, CA, CB, CKEN, CMPCLK, CMPRST, CHOP, PD);
    end
  endtask

  initial begin
    int list;
    int count;
    real delay;
    string name;
    string scenario;
    string first;
    string second;
    string message;

    if (!$value$plusargs("case_dir=%s", case_dir) || !$value$plusargs("case_list=%s", case_list)) begin
      $display("error: give +case_dir and +case_list");
      $fatal(1);
    end

    // RST_N starts unknown, as at power-up, and falls
    reset_test("reset_power_up", 0);
    reset_test("reset_after_run", 1);

    BYPASS = 1'b0;
    Q = 1'b0;
    CODE = '0;
    #1.3 clock_running = 1;

    list = $fopen(case_list, "r");
    if (list == 0) begin
      $display("error: cannot open %s", case_list);
      $fatal(1);
    end

    // Each case is a line: name, scenario, first trial, second trial or a dash, the latch edges
    // before the reset or BYPASS, and the delay in ns after that edge.
    while ($fscanf(list, "%s %s %s %s %d %f", name, scenario, first, second, count, delay) == 6) begin
      run_scenario(scenario, first, second, count, delay, message);
      cases++;
      if (message != "") begin
        failures++;
        $display("failed %s: %s", name, message);
      end
    end
    if (!$feof(list)) begin
      $display("error: garbled line in %s", case_list);
      $fatal(1);
    end
    $fclose(list);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
