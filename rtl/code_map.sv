`timescale 1ns/1ps

module code_map (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [9:0]   code,
    input  logic [107:0] group_map,
    output logic [35:0]  d,
    output logic [35:0]  en,
    output logic [4:0]   lsb
);

  // group g (1 to 5) follows code bit 4+g, anything else is off
  logic [35:0] d_next;
  logic [35:0] en_next;

  for (genvar index = 0; index < 36; index++) begin : cells
    logic [2:0] group;
    assign group = group_map[3*index +: 3];
    assign en_next[index] = (group >= 3'd1) && (group <= 3'd5);
    assign d_next[index] = en_next[index] && code[4 + group];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d <= '0;
      en <= '0;
      lsb <= '0;
    end else begin
      d <= d_next;
      en <= en_next;
      lsb <= code[4:0];
    end
  end

endmodule
