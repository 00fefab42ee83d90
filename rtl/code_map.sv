`timescale 1ns/1ps

module code_map (
    input  logic         clk,
    input  logic [9:0]   code,
    input  logic [107:0] group_map,
    output logic [35:0]  d,
    output logic [35:0]  en,
    output logic [4:0]   lsb
);

  // group g (1 to 5) follows code bit 4+g, anything else is off
  always_ff @(posedge clk) begin
    for (int index = 0; index < 36; index++) begin
      logic [2:0] group;
      group = group_map[3*index +: 3];
      en[index] <= (group >= 3'd1) && (group <= 3'd5);
      d[index] <= (group >= 3'd1) && (group <= 3'd5) && code[4 + group];
    end
    lsb <= code[4:0];
  end

endmodule
