// Reset test of the self-test logic: no output may be unknown from the first reset on.
`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam int MAX_RING_CYCLES = 3000;

    logic       st_clk   = 1'b0;
    logic       clk_ref  = 1'b0;
    logic       st_start = 1'b0;
    logic       st_rst_n = 1'b1;
    logic       st_guard = 1'b0;
    logic [7:0] st_count;
    logic       st_done;
    logic       st_pass;

    logic [9:0] outputs;
    logic [9:0] unknown_bits = '0;  // outputs seen as x or z
    int         not_cleared  = 0;
    int         samples      = 0;
    bit         checking     = 1'b0;

    edequa_selftest dut (.*);

    assign outputs = {st_pass, st_done, st_count};

    // CLOCKS
    always #1.0  st_clk  = ~st_clk;
    always #25.0 clk_ref = ~clk_ref;

    // OUTPUT CHECK
    // Every edge of st_clk and every change of an output is a sample.
    always @(st_clk or outputs) begin
        if (checking) begin
            samples++;
            for (int bit_index = 0; bit_index < 10; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown_bits[bit_index] = 1'b1;
        end
    end

    task automatic check_cleared(input string when);
        if (st_count !== 8'd0 || st_done !== 1'b0 || st_pass !== 1'b0) begin
            not_cleared++;
            $display("outputs not cleared %s: count=%b done=%b pass=%b",
                     when, st_count, st_done, st_pass);
        end
    endtask

    // SEQUENCE
    initial begin
        int cycles;
        bit finished;

        // Reset falls after time zero so the flops see an edge.
        #3.3 st_rst_n = 1'b0;
        #0.1 checking = 1'b1;
        check_cleared("in reset");
        #20.0 st_rst_n = 1'b1;
        check_cleared("after reset");

        #200.0 check_cleared("in mission mode");

        // Reset in the middle of the counting gate
        st_start = 1'b1;
        #600.0 st_rst_n = 1'b0;
        #0.1 check_cleared("in reset during a run");
        st_start = 1'b0;
        #20.0 st_rst_n = 1'b1;
        #100.0 check_cleared("after reset during a run");

        // Whole run
        st_start = 1'b1;
        cycles = 0;
        while (st_done !== 1'b1 && cycles < MAX_RING_CYCLES) begin
            @(posedge st_clk);
            cycles++;
        end
        finished = (st_done === 1'b1);
        if (!finished)
            $display("st_done never rose within %0d ring cycles", MAX_RING_CYCLES);
        $display("run: count=%0d pass=%b after %0d ring cycles", st_count, st_pass, cycles);

        #100.0 st_rst_n = 1'b0;
        #0.1 check_cleared("in second reset");
        st_start = 1'b0;
        #20.0 st_rst_n = 1'b1;
        #100.0 check_cleared("after second reset");

        $display("samples=%0d unknown_outputs=%0d not_cleared=%0d finished=%0d",
                 samples, $countones(unknown_bits), not_cleared, finished);
        if (!finished || samples == 0 || unknown_bits != 0 || not_cleared != 0)
            $display("reset test FAIL");
        else
            $display("reset test PASS");
        $finish;
    end

endmodule
