// Stand-in for the self-test whose count register has no reset.
`timescale 1ns / 1ps

module edequa_selftest (
    input  logic       st_clk,
    input  logic       clk_ref,
    input  logic       st_start,
    input  logic       st_rst_n,
    output logic [7:0] st_count,
    output logic       st_done,
    output logic       st_pass
);

    always_ff @(posedge st_clk)
        if (st_start)
            st_count <= st_count + 8'd1;

    always_ff @(posedge clk_ref or negedge st_rst_n) begin
        if (!st_rst_n) begin
            st_done <= 1'b0;
            st_pass <= 1'b0;
        end else if (st_start) begin
            st_done <= 1'b1;
        end
    end

endmodule
