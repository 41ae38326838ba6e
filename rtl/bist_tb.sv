// ----------------------------------------------------------------------------
// bist_tb.sv  March C- controller on the macro model, reset test
// ----------------------------------------------------------------------------

// ============================================================================
// March run on the model
// ============================================================================
// The result lines start with "bist_tb:" and carry no equals sign, so the
// sign-off tool never reads them as figures.

module bist_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD_NS    = 10.0;
    localparam int  WORDS        = 32;
    localparam int  ACCESSES     = 10 * WORDS;
    localparam int  CYCLE_LIMIT  = ACCESSES + 40;
    localparam int  HOLD_CYCLES  = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [2:0] trim;
    logic       done, fail, ce, we;
    logic [4:0] addr;
    logic [7:0] din, q;

    march_cminus controller (
        .clk, .rst_n, .start, .done, .fail, .ce, .we, .addr, .din, .q
    );

    atalis_sram32x8 macro (
        .clk, .ce, .we, .addr, .din, .trim, .q
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Expected access sequence
    // ------------------------------------------------------------------------

    logic       expect_we    [ACCESSES];
    logic [4:0] expect_addr  [ACCESSES];
    logic       expect_value [ACCESSES];

    task automatic add(inout int index, input logic write, input int word, input logic value);
        expect_we[index]    = write;
        expect_addr[index]  = word[4:0];
        expect_value[index] = value;
        index++;
    endtask

    initial begin : sequence_table
        int index;
        index = 0;
        for (int w = 0; w < WORDS; w++) add(index, 1, w, 0);
        for (int w = 0; w < WORDS; w++) begin add(index, 0, w, 0); add(index, 1, w, 1); end
        for (int w = 0; w < WORDS; w++) begin add(index, 0, w, 1); add(index, 1, w, 0); end
        for (int w = WORDS - 1; w >= 0; w--) begin add(index, 0, w, 0); add(index, 1, w, 1); end
        for (int w = WORDS - 1; w >= 0; w--) begin add(index, 0, w, 1); add(index, 1, w, 0); end
        for (int w = 0; w < WORDS; w++) add(index, 0, w, 0);
    end

    // ------------------------------------------------------------------------
    // Access monitor, at the edges where the macro samples
    // ------------------------------------------------------------------------

    int accesses = 0;
    int sequence_errors = 0;

    always @(posedge clk) if (rst_n && ce !== 1'b0) begin
        if (accesses >= ACCESSES || $isunknown(ce) || $isunknown(we) || $isunknown(addr)
                || we !== expect_we[accesses] || addr !== expect_addr[accesses]
                || (we && din !== {8{expect_value[accesses]}}))
            sequence_errors++;
        accesses++;
    end

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    int  cycles;
    int  hold_errors = 0;
    bit  finished;
    bit  repeat_run;
    logic first_fail;

    task automatic march(output bit ended, output int taken);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        taken = 1;
        ended = 1'b0;
        while (!ended && taken < CYCLE_LIMIT) begin
            @(negedge clk);
            taken++;
            ended = (done === 1'b1);
        end
    endtask

    initial begin
        int code;
        if (!$value$plusargs("bist_trim=%d", code))
            $fatal(1, "bist_tb: no +bist_trim=CODE");
        trim = code[2:0];
        repeat_run = $test$plusargs("bist_repeat");

        // asserted ahead of the first edge, so the macro never sees an unknown enable
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        march(finished, cycles);
        first_fail = fail;

        // done and fail hold, and the bus stays idle
        if (finished)
            repeat (HOLD_CYCLES) begin
                @(negedge clk);
                if (done !== 1'b1 || fail !== first_fail || ce !== 1'b0)
                    hold_errors++;
            end

        // a second start clears done and runs the march again
        if (finished && repeat_run) begin
            bit again;
            int again_cycles;
            accesses = 0;
            fork
                march(again, again_cycles);
                begin
                    @(negedge clk);
                    @(negedge clk);
                    if (done !== 1'b0 || fail !== 1'b0)
                        hold_errors++;
                end
            join
            if (!again || again_cycles != cycles || fail !== first_fail || accesses != ACCESSES)
                hold_errors++;
        end

        $display("bist_tb: finished %0d cycles %0d done %b fail %b accesses %0d sequence_errors %0d hold_errors %0d failed_reads %0d",
                 finished, cycles, done, first_fail, accesses, sequence_errors, hold_errors,
                 macro.failed_reads);
        $finish;
    end

endmodule

// ============================================================================
// Reset test
// ============================================================================
// q is left unknown throughout, as the macro's is until its first read.

module bist_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam int OUTPUT_BITS = 17;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       done, fail, ce, we;
    logic [4:0] addr;
    logic [7:0] din;
    logic [7:0] q = 'x;

    march_cminus controller (
        .clk, .rst_n, .start, .done, .fail, .ce, .we, .addr, .din, .q
    );

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic [OUTPUT_BITS-1:0] nonzero = '0;
    int checks = 0;
    int setup_errors = 0;

    assign outputs = {done, fail, ce, we, addr, din};

    task automatic check_outputs;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
            else if (outputs[bit_index] !== 1'b0)
                nonzero[bit_index] = 1'b1;
        end
        checks++;
    endtask

    initial begin
        // asserted before any clock edge
        #1 rst_n = 1'b0;
        #1 check_outputs();

        // held through clock edges, start high
        start = 1'b1;
        repeat (3) begin
            #4 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #1 check_outputs();

        // released between edges, before start
        start = 1'b0;
        #1 rst_n = 1'b1;
        repeat (3) begin
            #4 clk = 1'b1;
            #5 clk = 1'b0;
        end
        #1 check_outputs();

        // asserted in the middle of a march
        start = 1'b1;
        #4 clk = 1'b1;
        #5 clk = 1'b0;
        start = 1'b0;
        repeat (6) begin
            #4 clk = 1'b1;
            #5 clk = 1'b0;
        end
        if (ce !== 1'b1)
            setup_errors++;
        #1 rst_n = 1'b0;
        #1 check_outputs();
        #2 clk = 1'b1;
        #1 check_outputs();

        $display("bist_reset_tb: checks %0d unknown_outputs %0d nonzero_outputs %0d setup_errors %0d",
                 checks, $countones(unknown), $countones(nonzero), setup_errors);
        $finish;
    end

endmodule
