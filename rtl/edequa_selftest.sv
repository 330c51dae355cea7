// Ring frequency self-test against the reference clock.
`timescale 1ns / 1ps

module edequa_selftest #(
    // A guarded part only has to show a running ring. 8 counts is 40 MHz, under half
    // the guarded ring at 0.9 V slow, 27 C (86 MHz on the drawn core).
    parameter logic [7:0] GUARDED_COUNT_MIN = 8'd8
) (
    input  logic       st_clk,    // ph0 after its tap cell
    input  logic       clk_ref,   // 20 MHz bench reference
    input  logic       st_start,
    input  logic       st_rst_n,
    input  logic       st_guard,  // guard pin, selects the guarded verdict
    output logic [7:0] st_count,
    output logic       st_done,
    output logic       st_pass
);

    localparam int          SETTLE_CYCLES   = 20;
    localparam int          GATE_PERIODS    = 16;
    localparam int          TIMEOUT_PERIODS = 48;
    localparam logic [7:0]  COUNT_MIN       = 8'd95;
    localparam logic [7:0]  COUNT_MAX       = 8'd105;

    // RING CLOCK GATE

    // st_start is asynchronous to st_clk, so the latch can resolve late on the
    // first ring cycle. The settle count below absorbs that cycle together with
    // the ring start-up.
    // A watchdog end closes the gate too. A slow ring can still have the counting
    // gate open in the ring domain then, and the count must not move after st_done.
    logic enable_latched;
    logic ring_clock;
    logic timed_out;  // clk_ref domain

    always_latch begin
        if (!st_rst_n)
            enable_latched <= 1'b0;
        else if (!st_clk)
            enable_latched <= st_start && !timed_out;
    end

    assign ring_clock = st_clk & enable_latched;

    // PRESCALER
    // The prescaler and the clock gate are the only logic at the ring rate. At 0.9 V on
    // slow devices a ring period leaves room for little more than a flop and one gate, so
    // the prescaler is a two-stage Johnson counter and the settle count runs on its output.
    // The reset state 11 puts the rising edges of the divided clock on every fourth ring
    // cycle, the 20th included.
    logic [1:0] prescale;
    logic       count_clock;  // st_clk / 4

    always_ff @(posedge ring_clock or negedge st_rst_n) begin
        if (!st_rst_n)
            prescale <= 2'b11;
        else
            prescale <= {prescale[0], ~prescale[1]};
    end

    assign count_clock = prescale[1];

    // SETTLE COUNT
    localparam int SETTLE_COUNTS = SETTLE_CYCLES / 4;

    logic [2:0] settle_count;
    logic       settled;

    always_ff @(posedge count_clock or negedge st_rst_n) begin
        if (!st_rst_n) begin
            settle_count <= '0;
            settled      <= 1'b0;
        end else if (!settled) begin
            settle_count <= settle_count + 3'd1;
            if (settle_count == 3'(SETTLE_COUNTS - 1))
                settled <= 1'b1;
        end
    end

    // COUNTER
    logic       gate;            // clk_ref domain
    logic [1:0] gate_sync;
    logic [7:0] count;

    always_ff @(posedge count_clock or negedge st_rst_n) begin
        if (!st_rst_n) begin
            gate_sync <= '0;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1] && count != 8'hff)
                count <= count + 8'd1;
        end
    end

    assign st_count = count;

    // REFERENCE DOMAIN SYNCHRONISERS
    logic [1:0] start_sync;
    logic [1:0] settled_sync;
    logic [1:0] gate_return;
    logic [1:0] guard_sync;

    always_ff @(posedge clk_ref or negedge st_rst_n) begin
        if (!st_rst_n) begin
            start_sync   <= '0;
            settled_sync <= '0;
            gate_return  <= '0;
            guard_sync   <= '0;
        end else begin
            start_sync   <= {start_sync[0], st_start};
            settled_sync <= {settled_sync[0], settled};
            gate_return  <= {gate_return[0], gate_sync[1]};
            guard_sync   <= {guard_sync[0], st_guard};
        end
    end

    // GATE CONTROL
    typedef enum logic [1:0] {
        IDLE,
        OPEN,
        DRAIN,
        FINISHED
    } state_t;

    state_t     state;
    logic [3:0] period_count;
    logic [5:0] watchdog;
    logic       in_range;

    // The count is read here only after the returned gate has been low for a
    // full reference period, so the bus is static and needs no synchroniser.
    // The guard step slows a healthy ring well below the trimmed window, so a
    // guarded run is judged only on a running ring.
    assign in_range = guard_sync[1] ? (count >= GUARDED_COUNT_MIN)
                                    : (count >= COUNT_MIN) && (count <= COUNT_MAX);

    always_ff @(posedge clk_ref or negedge st_rst_n) begin
        if (!st_rst_n) begin
            state        <= IDLE;
            period_count <= '0;
            watchdog     <= '0;
            gate         <= 1'b0;
            timed_out    <= 1'b0;
            st_done      <= 1'b0;
            st_pass      <= 1'b0;
        end else begin
            if (start_sync[1] && state != FINISHED)
                watchdog <= watchdog + 6'd1;

            case (state)
                IDLE:
                    if (settled_sync[1]) begin
                        gate         <= 1'b1;
                        period_count <= '0;
                        state        <= OPEN;
                    end
                OPEN: begin
                    period_count <= period_count + 4'd1;
                    if (period_count == 4'(GATE_PERIODS - 1)) begin
                        gate  <= 1'b0;
                        state <= DRAIN;
                    end
                end
                DRAIN:
                    if (!gate_return[1]) begin
                        st_done <= 1'b1;
                        st_pass <= in_range;
                        state   <= FINISHED;
                    end
                FINISHED: ;
            endcase

            // A stopped ring never settles or never returns the gate. The run
            // is then ended as a failure so the tester is not left waiting.
            if (state != FINISHED && watchdog == 6'(TIMEOUT_PERIODS - 1)) begin
                gate      <= 1'b0;
                timed_out <= 1'b1;
                st_done   <= 1'b1;
                st_pass   <= 1'b0;
                state     <= FINISHED;
            end
        end
    end

endmodule
