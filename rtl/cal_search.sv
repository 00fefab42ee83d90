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
  typedef enum logic [1:0] {READY, FIRST, SWAP, SECOND} phase_t;

  state_t state;
  phase_t phase;

  // ranked items of the current level, lowest first
  logic [5:0] order [CELLS];

  // Each cell carries its item at the current level and a generation bit,
  // so a cell already moved by a fold is not matched again in that fold.
  logic [4:0] tag [CELLS];

  logic [2:0] level;
  logic [5:0] items;
  logic [5:0] item;
  logic [5:0] low;
  logic [5:0] high;
  logic [2:0] trim_low;
  logic [2:0] trim_high;
  logic [4:0] position;
  logic       first_larger;

  // binary search step
  logic [5:0] middle;
  assign middle = 6'((7'(low) + 7'(high)) >> 1);

  // fold geometry
  logic [5:0] fold_size;
  logic [4:0] fold_middle;
  logic [3:0] fold_index;
  assign fold_size = (level == 3'd0) ? 6'(KEPT) : items;
  assign fold_middle = 5'(fold_size >> 1);
  assign fold_index = (position < fold_middle) ? 4'(position) : 4'(fold_size - 6'd1 - 6'(position));

  // operands of the comparison or of the fold
  logic [5:0]  read_index;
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
    read_index = middle;
    if (state == TRIM) read_index = 6'(trim_low);
    if (state == FOLD) read_index = 6'(position) + ((level == 3'd0) ? 6'(trim_low) : 6'd0);

    item_a = order[read_index];
    item_a_second = order[6'(CELLS - 1) - 6'(trim_high)];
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
  assign compare_finished = (phase == SECOND) && cmp_valid;
  assign greater = first_larger && !cmp_diode_larger;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= READY;
      cmp_request <= 1'b0;
      cala_select <= '0;
      calb_select <= '0;
      first_larger <= 1'b0;
    end else begin
      case (phase)
        READY: if (compare_needed) begin
          cala_select <= mask_a;
          calb_select <= mask_b;
          cmp_request <= 1'b1;
          phase <= FIRST;
        end
        FIRST: if (cmp_valid) begin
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
        SECOND: if (cmp_valid) begin
          cmp_request <= 1'b0;
          cala_select <= '0;
          calb_select <= '0;
          phase <= READY;
        end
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
      group_map <= '0;
      for (int k = 0; k < CELLS; k++) begin
        order[k] <= '0;
        tag[k] <= {1'b0, NO_ITEM};
      end
    end else begin
      case (state)
        IDLE: if (start) begin
          busy <= 1'b1;
          done <= 1'b0;
          level <= '0;
          items <= 6'(CELLS);
          item <= 6'd1;
          low <= '0;
          high <= 6'd1;
          trim_low <= '0;
          trim_high <= '0;
          group_map <= '0;
          order[0] <= '0;
          for (int k = 0; k < CELLS; k++) tag[k] <= {1'b0, NO_ITEM};
          state <= RANK;
        end

        RANK: if (item == items) begin
          position <= '0;
          if (level == 3'd0) state <= TRIM;
          else state <= FOLD;
        end else if (compare_finished) begin
          if (greater) high <= middle;
          else low <= middle + 6'd1;
        end else if (phase == READY && low == high) begin
          if (low == 6'd0) order[0] <= item;
          for (int k = 1; k < CELLS; k++) begin
            if (6'(k) == low) order[k] <= item;
            else if (6'(k) > low && 6'(k) <= item) order[k] <= order[k - 1];
          end
          item <= item + 6'd1;
          low <= '0;
          high <= item + 6'd1;
        end

        TRIM: if (3'(trim_low + trim_high) == 3'(TRIMS)) begin
          state <= FOLD;
        end else if (compare_finished) begin
          if (greater) trim_high <= trim_high + 3'd1;
          else trim_low <= trim_low + 3'd1;
        end

        FOLD: begin
          for (int index = 0; index < CELLS; index++) begin
            if (mask_a[index]) begin
              if (position == fold_middle) begin
                group_map[3*index +: 3] <= level + 3'd1;
                tag[index] <= {~level[0], NO_ITEM};
              end else begin
                tag[index] <= {~level[0], fold_index};
              end
            end
          end
          position <= position + 5'd1;
          if (6'(position) == fold_size - 6'd1) begin
            level <= level + 3'd1;
            items <= fold_size >> 1;
            item <= 6'd1;
            low <= '0;
            high <= 6'd1;
            order[0] <= '0;
            if (fold_size == 6'd1) state <= FINISH;
            else state <= RANK;
          end
        end

        FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
