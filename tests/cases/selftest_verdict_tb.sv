// Self-test verdict at one ring clock and guard level, given as plusargs.
`timescale 1ns / 1ps

module selftest_verdict_tb;

    localparam real TIMEOUT_NS = 4000.0;

    logic       st_clk   = 1'b0;
    logic       clk_ref  = 1'b0;
    logic       st_start = 1'b0;
    logic       st_rst_n = 1'b1;
    logic       st_guard = 1'b0;
    logic [7:0] st_count;
    logic       st_done;
    logic       st_pass;

    real half_period_ns;  // 0 holds the ring clock still
    int  guard_level;

    edequa_selftest dut (.*);

    // CLOCKS
    always #25.0 clk_ref = ~clk_ref;

    initial begin
        if (!$value$plusargs("half_period_ns=%f", half_period_ns))
            $fatal(1, "no +half_period_ns");
        // The ring clock starts 0.37 ns late so that its edges never meet clk_ref edges.
        if (half_period_ns > 0.0) begin
            #0.37;
            forever #(half_period_ns) st_clk = ~st_clk;
        end
    end

    // SEQUENCE
    initial begin
        if (!$value$plusargs("guard=%d", guard_level))
            $fatal(1, "no +guard");
        #3.3 st_rst_n = 1'b0;
        #20.0 st_rst_n = 1'b1;
        st_guard = (guard_level != 0);
        #20.0 st_start = 1'b1;

        fork
            wait (st_done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        #100.0;
        $display("done=%b count=%0d pass=%b at %0.1f ns", st_done, st_count, st_pass, $realtime);
        $finish;
    end

endmodule
