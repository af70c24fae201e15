// ---------------------------------------------------------------------------
// readout_tb.sv    self-checking testbench of the readout
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_tb;

    localparam logic [8:0] ODD_NODES = 9'b010101010;

    logic        capture = 1'b0;
    logic        rst_n   = 1'b0;
    logic [8:0]  phase_word;
    logic [6:0]  count;
    logic        half;
    logic        overflow;
    logic        started;
    logic [11:0] code;
    logic        valid;
    logic        ready;

    int failures = 0;

    // ready on the fifth capture, as the readout is built
    localparam int READY = 5;

    readout #(.READY_CAPTURES(READY)) dut (.*);

    // ring state after a given number of LSB
    function automatic logic [8:0] word_at(int lsb);
        int phase;
        logic [8:0] aligned;
        phase = lsb % 18;
        if (phase <= 9) aligned = 9'((1 << phase) - 1);
        else            aligned = ~9'((1 << (phase - 9)) - 1);
        return aligned ^ ODD_NODES;
    endfunction

    // edges of n0 since the start in phase 14
    localparam int START = 14;

    function automatic int rises_at(int lsb);
        return (lsb + 17) / 18 - 1;
    endfunction

    function automatic int falls_at(int lsb);
        return (lsb + 8) / 18 - 1;
    endfunction

    task automatic convert(input logic [8:0] word, input int periods, input logic half_bit,
                           input logic was_started, input logic overflowed);
        phase_word = word;
        count      = 7'(periods);
        half       = half_bit;
        started    = was_started;
        overflow   = overflowed;
        #5 capture = 1'b1;
        #5 capture = 1'b0;
    endtask

    task automatic expect_code(input string name, input int lsb, input logic expect_valid);
        if (valid !== expect_valid || (expect_valid && code !== 12'(lsb - START))) begin
            failures++;
            $display("FAIL %s: lsb %0d gave code %0d valid %b", name, lsb, code, valid);
        end
    endtask

    initial begin
        convert(word_at(START), 0, 1'b0, 1'b1, 1'b0);
        if ((^{code, valid, ready}) === 1'bx) begin
            failures++;
            $display("FAIL reset: outputs unknown in reset (code %b valid %b ready %b)", code, valid, ready);
        end
        #10 rst_n = 1'b1;

        // ready on the last of READY captures, never valid before
        for (int k = 1; k <= READY; k++) begin
            convert(word_at(100), rises_at(100), 1'(falls_at(100)), 1'b1, 1'b0);
            if (valid !== 1'b0) begin
                failures++;
                $display("FAIL ready: valid before ready at capture %0d", k);
            end
            if (ready !== (k == READY)) begin
                failures++;
                $display("FAIL ready: ready %b at capture %0d", ready, k);
            end
        end

        // every code of the range with a consistent count
        for (int lsb = START; lsb <= 2304; lsb++) begin
            convert(word_at(lsb), rises_at(lsb), 1'(falls_at(lsb)), 1'b1, 1'b0);
            expect_code("range", lsb, 1'b1);
        end

        // counter one period off near the rising edge of n0
        for (int lsb = 18; lsb <= 2200; lsb += 18) begin
            convert(word_at(lsb), rises_at(lsb) + 1, 1'(falls_at(lsb)), 1'b1, 1'b0);
            expect_code("early count", lsb, 1'b1);
            convert(word_at(lsb + 1), rises_at(lsb + 1) - 1, 1'(falls_at(lsb + 1)), 1'b1, 1'b0);
            expect_code("late count", lsb + 1, 1'b1);
            convert(word_at(lsb + 2), rises_at(lsb + 2) - 1, 1'(falls_at(lsb + 2)), 1'b1, 1'b0);
            expect_code("late count", lsb + 2, 1'b1);
        end

        // adjacent bits swapped across the wavefront
        for (int lsb = 40; lsb < 58; lsb++) begin
            int front;
            logic [8:0] word;
            front = (lsb % 18 <= 9) ? lsb % 18 : lsb % 18 - 9;
            word = word_at(lsb);
            if (front < 2 || front > 7) continue;
            word[front - 1] = ~word[front - 1];
            word[front]     = ~word[front];
            convert(word, rises_at(lsb), 1'(falls_at(lsb)), 1'b1, 1'b0);
            expect_code("bubble", lsb, 1'b1);
        end

        // no hit, ring behind its start, overflow
        convert(word_at(START), 0, 1'b0, 1'b0, 1'b0);
        expect_code("empty period", START, 1'b0);
        convert(word_at(START - 4), 0, 1'b0, 1'b1, 1'b0);
        expect_code("behind start", START - 4, 1'b0);
        convert(word_at(500), rises_at(500), 1'(falls_at(500)), 1'b0, 1'b0);
        expect_code("hit in dead time", 500, 1'b0);
        convert(word_at(300), rises_at(300), 1'(falls_at(300)), 1'b1, 1'b1);
        expect_code("overflow", 300, 1'b0);
        convert(word_at(300), rises_at(300), 1'(falls_at(300)), 1'b1, 1'b0);
        expect_code("after overflow", 300, 1'b1);

        // reset clears ready
        rst_n = 1'b0;
        #1;
        if (ready !== 1'b0 || valid !== 1'b0) begin
            failures++;
            $display("FAIL reset: ready %b valid %b in reset", ready, valid);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
