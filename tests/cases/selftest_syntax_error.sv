// Stand-in for the self-test with a missing semicolon.
`timescale 1ns / 1ps

module edequa_selftest (
    input  logic       st_clk,
    output logic [7:0] st_count
);

    assign st_count = 8'd0
endmodule
