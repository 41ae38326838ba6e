// ----------------------------------------------------------------------------
// march_cminus.sv  March C- self-test controller for atalis_sram32x8
// ----------------------------------------------------------------------------

module march_cminus (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       done,
    output logic       fail,
    output logic       ce,
    output logic       we,
    output logic [4:0] addr,
    output logic [7:0] din,
    input  logic [7:0] q
);

    // ========================================================================
    // State
    // ========================================================================

    typedef enum logic [1:0] {
        IDLE,
        MARCH,
        DRAIN
    } state_t;

    state_t     state;
    logic [2:0] element;
    logic       phase;
    logic       data;
    logic       check;
    logic       expected;

    // ========================================================================
    // Next access
    // ========================================================================
    // Elements: 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1),
    // 4 down(r1,w0), 5 up(r0). Phase 0 is an element's first operation.

    logic       descending;
    logic       last_operation;
    logic       last_address;
    logic       turn;
    logic [2:0] next_element;
    logic       next_phase;
    logic [4:0] next_address;

    always_comb begin
        descending     = (element == 3'd3) || (element == 3'd4);
        last_operation = (element == 3'd0) || (element == 3'd5) || phase;
        last_address   = descending ? (addr == 5'd0) : (addr == 5'd31);

        // Between two elements of one direction the address wraps around.
        // Where the sweep reverses, after elements 2 and 4, it stays.
        turn = (element == 3'd2) || (element == 3'd4);

        next_element = element;
        next_phase   = 1'b0;
        next_address = addr;
        if (!last_operation) begin
            next_phase = 1'b1;
        end else if (!last_address) begin
            next_address = descending ? addr - 5'd1 : addr + 5'd1;
        end else begin
            next_element = element + 3'd1;
            if (!turn)
                next_address = descending ? addr - 5'd1 : addr + 5'd1;
        end
    end

    // write at phase 1 and throughout element 0; reads expect 1 in elements 2 and 4
    function automatic logic writes(input logic [2:0] at_element, input logic at_phase);
        return (at_element == 3'd0) || at_phase;
    endfunction

    function automatic logic value(input logic [2:0] at_element, input logic at_phase);
        return at_phase ? ((at_element == 3'd1) || (at_element == 3'd3))
                        : ((at_element == 3'd2) || (at_element == 3'd4));
    endfunction

    // ========================================================================
    // Sequencer
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            element <= 3'd0;
            phase   <= 1'b0;
            addr    <= 5'd0;
            ce      <= 1'b0;
            we      <= 1'b0;
            data    <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state   <= MARCH;
                    element <= 3'd0;
                    phase   <= 1'b0;
                    addr    <= 5'd0;
                    ce      <= 1'b1;
                    we      <= 1'b1;
                    data    <= 1'b0;
                    done    <= 1'b0;
                end

                MARCH: if (element == 3'd5 && last_address) begin
                    state <= DRAIN;
                    ce    <= 1'b0;
                    we    <= 1'b0;
                end else begin
                    element <= next_element;
                    phase   <= next_phase;
                    addr    <= next_address;
                    we      <= writes(next_element, next_phase);
                    data    <= value(next_element, next_phase);
                end

                // the last read is compared at this edge
                DRAIN: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign din = {8{data}};

    // ========================================================================
    // Compare
    // ========================================================================
    // A read sampled by the macro at one edge is compared at the next. Data
    // holds the expected value during a read, since the macro ignores din.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check    <= 1'b0;
            expected <= 1'b0;
            fail     <= 1'b0;
        end else begin
            check    <= ce && !we;
            expected <= data;

            // An X or Z on q makes the equality unknown, which takes the
            // else branch, so an unknown read counts as a mismatch.
            if (state == IDLE && start)
                fail <= 1'b0;
            else if (check) begin
                if (q == {8{expected}})
                    fail <= fail;
                else
                    fail <= 1'b1;
            end
        end
    end

endmodule
