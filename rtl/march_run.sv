// ----------------------------------------------------------------------------
// march_run.sv  full March C- on the model at one trim code
// ----------------------------------------------------------------------------

module march_run;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD_NS    = 10.0;
    localparam int  WORDS        = 32;
    localparam int  READS        = 5 * WORDS;
    localparam int  WRITES       = 5 * WORDS;
    localparam int  CYCLE_LIMIT  = READS + WRITES + 40;
    localparam int  RESET_CYCLES = 2;

    logic       clk   = 1'b0;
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

    initial begin
        int code;
        if (!$value$plusargs("sram_code=%d", code))
            $fatal(1, "march_run: no +sram_code=N");
        if (code < 0 || code > 7)
            $fatal(1, "march_run: code %0d is outside trim[2:0]", code);
        trim = code[2:0];
    end

    // ========================================================================
    // Reference memory and read check
    // ========================================================================
    // The macro samples its pins at an edge and the read's q is due before
    // the next, so each read is checked one edge after it was sampled.

    logic [7:0] reference [WORDS];
    logic [7:0] expected;
    logic       pending = 1'b0;
    int         reads = 0;
    int         writes = 0;
    int         failures = 0;

    always @(posedge clk) begin
        if (pending) begin
            if (q !== expected)
                failures++;
            pending = 1'b0;
        end
        if (rst_n && ce === 1'b1) begin
            if ($isunknown(we) || $isunknown(addr))
                $fatal(1, "march_run: unknown access from the controller");
            if (we) begin
                if ($isunknown(din))
                    $fatal(1, "march_run: unknown write data");
                reference[addr] = din;
                writes++;
            end else begin
                if ($isunknown(reference[addr]))
                    $fatal(1, "march_run: read of word %0d before any write", addr);
                expected = reference[addr];
                pending  = 1'b1;
                reads++;
            end
        end else if (rst_n && ce !== 1'b0) begin
            $fatal(1, "march_run: chip enable unknown");
        end
    end

    // ========================================================================
    // Sequence
    // ========================================================================
    // Stimulus changes on the falling edge, away from the sampling edge.

    // Reset is asserted after time 0, so that the controller sees its edge
    // before the first clock.
    initial begin : run
        int cycles;

        #1 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            $display("march_done = 0");
            $fatal(1, "march_run: no done within %0d cycles", CYCLE_LIMIT);
        end

        // the last read is checked at the edge that raised done
        if (pending)
            $fatal(1, "march_run: a read was left unchecked");
        if (reads != READS || writes != WRITES)
            $fatal(1, "march_run: %0d reads and %0d writes, not %0d and %0d",
                   reads, writes, READS, WRITES);
        if (fail !== (failures > 0))
            $fatal(1, "march_run: controller fail is %b with %0d failing reads", fail, failures);

        // A read that destroys its cell returns good data and leaves the
        // word unknown, so later reads can fail that the model never flagged.
        if (macro.snm_mv[trim] > 0.0 ? macro.failed_reads != failures
                                     : macro.failed_reads > failures)
            $fatal(1, "march_run: the model flagged %0d failed reads, the check found %0d",
                   macro.failed_reads, failures);

        $display("march_reads = %0d", reads);
        $display("march_failures = %0d", failures);
        $display("march_done = 1");
        $finish;
    end

endmodule
