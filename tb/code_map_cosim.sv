`timescale 1ns/1ps

// ngspice's d_cosim with Icarus loses bits above 32 in a port and lists each
// port most significant bit first, so the map and the outputs travel in slices.
module code_map_cosim (
    input  logic        clk,
    input  logic [9:0]  code,
    input  logic [26:0] map_slice3,
    input  logic [26:0] map_slice2,
    input  logic [26:0] map_slice1,
    input  logic [26:0] map_slice0,
    output logic [4:0]  lsb,
    output logic [17:0] enable_high,
    output logic [17:0] enable_low,
    output logic [17:0] data_high,
    output logic [17:0] data_low
);

  code_map core (
      .clk(clk),
      .code(code),
      .group_map({map_slice3, map_slice2, map_slice1, map_slice0}),
      .d({data_high, data_low}),
      .en({enable_high, enable_low}),
      .lsb(lsb)
  );

endmodule
