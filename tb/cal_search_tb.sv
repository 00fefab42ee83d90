`timescale 1ns/1ps

module cal_search_tb;

  localparam int DECISIONS = 1024;
  localparam int CYCLE_LIMIT = 200000;
  localparam int START_HOLD_CYCLES = 300;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         start = 1'b0;
  logic         busy;
  logic         done;
  logic [35:0]  cala_select;
  logic [35:0]  calb_select;
  logic         cmp_request;
  logic         cmp_valid = 1'b0;
  logic         cmp_diode_larger = 1'b0;
  logic [107:0] group_map;

  cal_search dut (
      .clk, .rst_n, .start, .busy, .done, .cala_select, .calb_select,
      .cmp_request, .cmp_valid, .cmp_diode_larger, .group_map
  );

  always #5 clk = ~clk;

  logic [79:0]  transcript [DECISIONS];
  logic [107:0] expected [1];

  int cases = 0;
  int failures = 0;
  bit show_map = 0;
  string case_dir;
  string case_list;
  string message;

  function automatic bit file_exists(string path);
    int handle;
    handle = $fopen(path, "r");
    if (handle == 0) return 0;
    $fclose(handle);
    return 1;
  endfunction

  `include "read_transcript.svh"

  // transcript and, where written, the map the model found
  task automatic load(input string name, output int length, output bit check_map,
                      output logic [107:0] map_word, output string error);
    string map_file;
    map_file = {case_dir, "/", name, ".map"};
    map_word = 'x;
    read_transcript({case_dir, "/", name, ".dec"}, length, error);
    if (error != "") return;
    check_map = file_exists(map_file);
    if (check_map) begin
      expected[0] = 'x;
      $readmemh(map_file, expected);
      map_word = expected[0];
      if ($isunknown(map_word)) error = {"unreadable map ", map_file};
    end
  endtask

  // A decision's latency is one to eight cycles, varied by case and index.
  function automatic int latency(int case_index, int decision);
    return 1 + ((decision * 5 + case_index * 3 + decision / 7) % 8);
  endfunction

  // Replays one search from its start. The answer stays valid for hold cycles, and the next
  // answer comes only after valid has fallen. group_map must keep held_map until done rises,
  // because the search builds its map in a working copy.
  task automatic replay(input int case_index, input int length, input int hold, input bit start_held,
                        input logic [107:0] held_map, output string error);
    int decision;
    int wait_cycles;
    int valid_left;
    int cycles;
    bit pending;
    bit answered;
    logic [35:0] want_cala;
    logic [35:0] want_calb;

    error = "";
    start = 1'b1;
    @(negedge clk);
    if (!start_held) start = 1'b0;

    decision = 0;
    pending = 0;
    answered = 0;
    wait_cycles = 0;
    valid_left = 0;
    for (cycles = 0; cycles < CYCLE_LIMIT && done !== 1'b1; cycles++) begin
      if (answered) begin
        answered = 0;
        if (cmp_request !== 1'b0) begin
          $sformat(error, "decision %0d: request still high after its answer", decision - 1);
          return;
        end
      end
      if (valid_left > 0) begin
        valid_left--;
        if (valid_left == 0) cmp_valid = 1'b0;
      end

      // Icarus can report a known concatenation as unknown, so test each output.
      if ($isunknown(busy) || $isunknown(done) || $isunknown(cmp_request)
          || $isunknown(cala_select) || $isunknown(calb_select) || $isunknown(group_map)) begin
        $sformat(error, "unknown output at decision %0d", decision);
        return;
      end
      if (!busy) begin
        $sformat(error, "busy low before done at decision %0d", decision);
        return;
      end
      if (group_map !== held_map) begin
        $sformat(error, "map moved to %h during the search at decision %0d", group_map, decision);
        return;
      end

      if (pending) begin
        if (!cmp_request || cala_select !== want_cala || calb_select !== want_calb) begin
          $sformat(error, "decision %0d: request or selects changed before the answer", decision);
          return;
        end
        if (wait_cycles == 0) begin
          if (cmp_valid) begin
            $sformat(error, "decision %0d: answer due while the last one is still valid", decision);
            return;
          end
          cmp_valid = 1'b1;
          cmp_diode_larger = transcript[decision][4];
          valid_left = hold;
          answered = 1;
          pending = 0;
          decision++;
        end else begin
          wait_cycles--;
        end
      end else if (cmp_request) begin
        if (decision >= length) begin
          $sformat(error, "request %0d beyond the %0d decisions of the transcript", decision, length);
          return;
        end
        want_cala = transcript[decision][79:44];
        want_calb = transcript[decision][43:8];
        if (cala_select !== want_cala || calb_select !== want_calb) begin
          $sformat(error, "decision %0d: cala %h calb %h, transcript cala %h calb %h",
                   decision, cala_select, calb_select, want_cala, want_calb);
          return;
        end
        pending = 1;
        wait_cycles = latency(case_index, decision) - 1 + hold;
      end

      @(negedge clk);
    end
    cmp_valid = 1'b0;

    // final checks
    if (done !== 1'b1) begin
      $sformat(error, "no done after %0d cycles, at decision %0d", CYCLE_LIMIT, decision);
      return;
    end
    if (busy) begin
      error = "busy high with done";
      return;
    end
    if (decision != length) begin
      $sformat(error, "done after %0d of %0d decisions", decision, length);
      return;
    end

    // a start held high runs one search only
    if (start_held) begin
      logic [107:0] final_map;
      final_map = group_map;
      repeat (START_HOLD_CYCLES) begin
        @(negedge clk);
        if (cmp_request !== 1'b0 || busy !== 1'b0 || done !== 1'b1 || group_map !== final_map) begin
          error = "the search restarted with start held high";
          return;
        end
      end
      start = 1'b0;
      @(negedge clk);
    end
  endtask

  // Each case is a line: name, transcript, cycles valid is held, start held (1) or pulsed (0),
  // and a transcript searched first without a reset between, or a dash.
  task automatic run_case(input int case_index, input string case_name, input string source,
                          input int hold, input bit start_held, input string previous,
                          output string error);
    int length;
    int previous_length;
    bit check_map;
    bit previous_check;
    logic [107:0] map_word;
    logic [107:0] previous_map;

    error = "";

    // reset
    start = 1'b0;
    cmp_valid = 1'b0;
    cmp_diode_larger = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if (busy !== 1'b0 || done !== 1'b0 || cmp_request !== 1'b0 || group_map !== '0) begin
      error = "outputs not idle after reset";
      return;
    end

    // an earlier search, whose map must hold through this one
    previous_map = '0;
    if (previous != "-") begin
      load(previous, previous_length, previous_check, previous_map, error);
      if (error == "" && !previous_check) error = {"no map for ", previous};
      if (error != "") return;
      replay(case_index, previous_length, 1, 0, '0, error);
      if (error != "") begin
        error = {"first search: ", error};
        return;
      end
      repeat (2) @(negedge clk);
    end

    load(source, length, check_map, map_word, error);
    if (error != "") return;
    replay(case_index, length, hold, start_held, previous_map, error);
    if (error != "") return;
    if (show_map) $display("map %s %h", case_name, group_map);
    if (check_map && group_map !== map_word) $sformat(error, "map %h, expected %h", group_map, map_word);
  endtask

  initial begin
    int list;
    int hold;
    int start_held;
    string name;
    string source;
    string previous;
    if (!$value$plusargs("case_dir=%s", case_dir) || !$value$plusargs("case_list=%s", case_list)) begin
      $display("error: give +case_dir and +case_list");
      $fatal(1);
    end
    show_map = $test$plusargs("show_map");
    list = $fopen(case_list, "r");
    if (list == 0) begin
      $display("error: cannot open %s", case_list);
      $fatal(1);
    end

    while ($fscanf(list, "%s %s %d %d %s", name, source, hold, start_held, previous) == 5) begin
      run_case(cases, name, source, hold, start_held != 0, previous, message);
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
    $finish;
  end

endmodule


module code_map_tb;

  logic         clk = 1'b0;
  logic [9:0]   code = '0;
  logic [107:0] group_map = '0;
  logic [35:0]  d;
  logic [35:0]  en;
  logic [4:0]   lsb;

  logic         rst_n = 1'b1;

  code_map dut (.clk, .rst_n, .code, .group_map, .d, .en, .lsb);

  always #5 clk = ~clk;

  int cases = 0;
  int failures = 0;
  string vector_file;
  string name;

  initial begin
    int vectors;
    int errors;
    int count;
    logic [107:0] map_word;
    logic [9:0]   code_word;
    logic [35:0]  want_d;
    logic [35:0]  want_en;
    logic [4:0]   want_lsb;
    logic [35:0]  held_d;
    logic [35:0]  held_en;
    logic [4:0]   held_lsb;
    bit           have_held;
    string        first_error;

    if (!$value$plusargs("vectors=%s", vector_file)) begin
      $display("error: give +vectors");
      $fatal(1);
    end
    vectors = $fopen(vector_file, "r");
    if (vectors == 0) begin
      $display("error: cannot open %s", vector_file);
      $fatal(1);
    end

    // one case a map, followed by its codes and expected outputs
    while ($fscanf(vectors, "%s %h %d", name, map_word, count) == 3) begin
      errors = 0;
      have_held = 0;
      for (int k = 0; k < count; k++) begin
        if ($fscanf(vectors, "%h %h %h %h", code_word, want_d, want_en, want_lsb) != 4) begin
          $display("error: vector file %s cut short in %s", vector_file, name);
          $fatal(1);
        end
        @(negedge clk);
        code = code_word;
        group_map = map_word;

        // outputs change only on the rising edge
        #2;
        if (have_held && (d !== held_d || en !== held_en || lsb !== held_lsb)) begin
          if (errors == 0) $sformat(first_error, "outputs moved before the clock edge at code %h", code_word);
          errors++;
        end

        @(negedge clk);
        if (d !== want_d || en !== want_en || lsb !== want_lsb) begin
          if (errors == 0)
            $sformat(first_error, "code %h gives d %h en %h lsb %h, expected d %h en %h lsb %h",
                     code_word, d, en, lsb, want_d, want_en, want_lsb);
          errors++;
        end
        held_d = d;
        held_en = en;
        held_lsb = lsb;
        have_held = 1;
      end
      cases++;
      if (errors != 0) begin
        failures++;
        $display("failed %s: %0d of %0d vectors wrong, first %s", name, errors, count, first_error);
      end
    end
    $fclose(vectors);

    // The reset clears the registers at once and holds them clear across clock edges.
    @(negedge clk);
    code = 10'h3ff;
    group_map = {36{3'd5}};
    @(negedge clk);
    #2 rst_n = 1'b0;
    #1 errors = (d !== '0 || en !== '0 || lsb !== '0);
    repeat (2) @(negedge clk);
    if (d !== '0 || en !== '0 || lsb !== '0) errors++;
    rst_n = 1'b1;
    @(negedge clk);
    if (d !== {36{1'b1}} || en !== {36{1'b1}} || lsb !== 5'h1f) errors++;
    cases++;
    if (errors != 0) begin
      failures++;
      $display("failed code_map_reset: outputs not cleared by the reset or not restored after it");
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
