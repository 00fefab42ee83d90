`timescale 1ns/1ps

module cal_search (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    output logic         busy,
    output logic         done,
    output logic [35:0]  cala_select,
    output logic [35:0]  calb_select,
    output logic         cmp_request,
    input  logic         cmp_valid,
    input  logic         cmp_diode_larger,
    output logic [107:0] group_map
);

  localparam int CELLS = 36;
  localparam int TRIMS = 5;
  localparam int KEPT = CELLS - TRIMS;
  localparam logic [3:0] NO_ITEM = 4'hf;

  typedef enum logic [2:0] {IDLE, RANK, TRIM, FOLD, FINISH} state_t;
  typedef enum logic [2:0] {READY, READ, LOAD, FIRST, SWAP, SECOND} phase_t;

  state_t state;
  phase_t phase;

  // rising edges of start and of the answer
  // A level held high would restart the search or answer both orders of a comparison.
  logic start_previous;
  logic valid_previous;
  logic start_rise;
  logic valid_rise;
  assign start_rise = start && !start_previous;
  assign valid_rise = cmp_valid && !valid_previous;

  // ranked items of the current level, lowest first
  logic [5:0] order [CELLS];

  // Each cell carries its item at the current level and a generation bit,
  // so a cell already moved by a fold is not matched again in that fold.
  logic [4:0] tag [CELLS];

  // map under construction, loaded into group_map when the search ends
  logic [107:0] work_map;

  logic [2:0] level;
  logic [5:0] items;
  logic [5:0] item;
  logic [5:0] low;
  logic [5:0] high;
  logic [2:0] trim_low;
  logic [2:0] trim_high;
  logic [4:0] position;
  logic [5:0] fold_address;
  logic       fold_loaded;
  logic       first_larger;

  // binary search step, registered before it addresses order
  logic [5:0] middle;
  logic [5:0] middle_held;
  assign middle = 6'((7'(low) + 7'(high)) >> 1);

  // insertion, one cycle after the place is found, from masks registered every cycle
  logic              inserting;
  logic [CELLS-1:0]  place;
  logic [CELLS-1:0]  shift;
  logic [CELLS-1:0]  place_next;
  logic [CELLS-1:0]  shift_next;

  for (genvar k = 0; k < CELLS; k++) begin : positions
    assign place_next[k] = (6'(k) == low);
    assign shift_next[k] = (6'(k) > low);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      place <= '0;
      shift <= '0;
    end else begin
      place <= place_next;
      shift <= shift_next;
    end
  end

  // fold geometry
  logic [5:0] fold_size;
  logic [4:0] fold_middle;
  logic [3:0] fold_index;
  assign fold_size = (level == 3'd0) ? 6'(KEPT) : items;
  assign fold_middle = 5'(fold_size >> 1);
  assign fold_index = (position < fold_middle) ? 4'(position) : 4'(fold_size - 6'd1 - 6'(position));

  // order read, registered
  // A 36-to-1 read of order feeding 36 tag comparators in one cycle misses 100 MHz at the slow
  // corner, so the read is addressed by registers alone and lands in a register of its own.
  logic [5:0] read_index;
  logic [5:0] operand_a;
  logic [5:0] operand_a_second;

  always_comb begin
    read_index = middle_held;
    if (state == TRIM) read_index = 6'(trim_low);
    if (state == FOLD) read_index = fold_address;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      operand_a <= '0;
      operand_a_second <= '0;
      middle_held <= '0;
    end else begin
      operand_a <= order[read_index];
      operand_a_second <= order[6'(CELLS - 1) - 6'(trim_high)];
      middle_held <= middle;
    end
  end

  // operands of the comparison or of the fold
  logic [5:0]  item_a;
  logic [5:0]  item_a_second;
  logic [5:0]  item_b;
  logic [5:0]  item_b_second;
  logic        pairs;
  logic [4:0]  tag_a;
  logic [4:0]  tag_b;
  logic [35:0] mask_a;
  logic [35:0] mask_b;

  assign tag_a = {level[0], item_a[3:0]};
  assign tag_b = {level[0], item_b[3:0]};

  always_comb begin
    item_a = operand_a;
    item_a_second = operand_a_second;
    item_b = item;
    item_b_second = order[CELLS / 2];
    pairs = (state == TRIM);
    if (pairs) item_b = order[CELLS / 2 - 1];

    for (int index = 0; index < CELLS; index++) begin
      if (level == 3'd0) begin
        mask_a[index] = (item_a == 6'(index)) || (pairs && item_a_second == 6'(index));
        mask_b[index] = (item_b == 6'(index)) || (pairs && item_b_second == 6'(index));
      end else begin
        mask_a[index] = (tag[index] == tag_a);
        mask_b[index] = (tag[index] == tag_b);
      end
    end
  end

  // comparison in both orders
  logic compare_needed;
  logic compare_finished;
  logic greater;
  assign compare_needed = (state == RANK && item != items && low < high)
                       || (state == TRIM && 3'(trim_low + trim_high) != 3'(TRIMS));
  assign compare_finished = (phase == SECOND) && valid_rise;
  assign greater = first_larger && !cmp_diode_larger;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_previous <= 1'b0;
      valid_previous <= 1'b0;
    end else begin
      start_previous <= start;
      valid_previous <= cmp_valid;
    end
  end

  // Each level ranks from an empty order, item 0 going in first with no comparison, so the
  // insertion is the only writer of order. Positions above the last item hold nothing yet, so
  // the shift need not stop at it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < CELLS; k++) order[k] <= '0;
    end else if (inserting) begin
      if (place[0]) order[0] <= item;
      for (int k = 1; k < CELLS; k++) begin
        if (place[k]) order[k] <= item;
        else if (shift[k]) order[k] <= order[k - 1];
      end
    end
  end

  // The step is registered in READY and the operands in READ, for LOAD.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= READY;
      cmp_request <= 1'b0;
      cala_select <= '0;
      calb_select <= '0;
      first_larger <= 1'b0;
    end else begin
      case (phase)
        READY: if (compare_needed) phase <= READ;
        READ: phase <= LOAD;
        LOAD: begin
          cala_select <= mask_a;
          calb_select <= mask_b;
          cmp_request <= 1'b1;
          phase <= FIRST;
        end
        FIRST: if (valid_rise) begin
          first_larger <= cmp_diode_larger;
          cmp_request <= 1'b0;
          cala_select <= '0;
          calb_select <= '0;
          phase <= SWAP;
        end
        SWAP: begin
          cala_select <= mask_b;
          calb_select <= mask_a;
          cmp_request <= 1'b1;
          phase <= SECOND;
        end
        SECOND: if (valid_rise) begin
          cmp_request <= 1'b0;
          cala_select <= '0;
          calb_select <= '0;
          phase <= READY;
        end
        default: phase <= READY;
      endcase
    end
  end

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      level <= '0;
      items <= '0;
      item <= '0;
      low <= '0;
      high <= '0;
      trim_low <= '0;
      trim_high <= '0;
      position <= '0;
      fold_address <= '0;
      inserting <= 1'b0;
      fold_loaded <= 1'b0;
      work_map <= '0;
      group_map <= '0;
      for (int k = 0; k < CELLS; k++) tag[k] <= {1'b0, NO_ITEM};
    end else begin
      case (state)
        IDLE: if (start_rise) begin
          busy <= 1'b1;
          done <= 1'b0;
          level <= '0;
          items <= 6'(CELLS);
          item <= '0;
          low <= '0;
          high <= '0;
          trim_low <= '0;
          trim_high <= '0;
          work_map <= '0;
          for (int k = 0; k < CELLS; k++) tag[k] <= {1'b0, NO_ITEM};
          state <= RANK;
        end

        RANK: if (inserting) begin
          inserting <= 1'b0;
          item <= item + 6'd1;
          low <= '0;
          high <= item + 6'd1;
        end else if (item == items) begin
          position <= '0;
          fold_address <= '0;
          fold_loaded <= 1'b0;
          if (level == 3'd0) state <= TRIM;
          else state <= FOLD;
        end else if (compare_finished) begin
          if (greater) high <= middle_held;
          else low <= middle_held + 6'd1;
        end else if (phase == READY && low == high) begin
          inserting <= 1'b1;
        end

        // the first fold starts at the lowest kept cell
        TRIM: if (3'(trim_low + trim_high) == 3'(TRIMS)) begin
          fold_address <= 6'(trim_low);
          state <= FOLD;
        end else if (compare_finished) begin
          if (greater) trim_high <= trim_high + 3'd1;
          else trim_low <= trim_low + 3'd1;
        end

        // two cycles a position, the first reads order and the second moves the cells
        FOLD: if (!fold_loaded) begin
          fold_loaded <= 1'b1;
        end else begin
          fold_loaded <= 1'b0;
          for (int index = 0; index < CELLS; index++) begin
            if (mask_a[index]) begin
              if (position == fold_middle) begin
                work_map[3*index +: 3] <= level + 3'd1;
                tag[index] <= {~level[0], NO_ITEM};
              end else begin
                tag[index] <= {~level[0], fold_index};
              end
            end
          end
          position <= position + 5'd1;
          fold_address <= fold_address + 6'd1;
          if (6'(position) == fold_size - 6'd1) begin
            level <= level + 3'd1;
            items <= fold_size >> 1;
            item <= '0;
            low <= '0;
            high <= '0;
            if (fold_size == 6'd1) state <= FINISH;
            else state <= RANK;
          end
        end

        FINISH: begin
          group_map <= work_map;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
