// ---------------------------------------------------------------------------
// readout.sv    capture word to conversion code, valid and ready
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module readout #(
    parameter int READY_CAPTURES = 5
) (
    input  logic        capture,
    input  logic        rst_n,
    input  logic [8:0]  phase_word,
    input  logic [6:0]  count,
    input  logic        half,
    input  logic        overflow,
    input  logic        started,
    output logic [11:0] code,
    output logic        valid,
    output logic        ready
);

    // phase decode
    // Odd nodes are inverted so that the ring's state just before n0 rises
    // reads all zeros; the population count then gives the phase and
    // tolerates a single bubble. The ring parks in phase 14.
    localparam logic [8:0] ODD_NODES = 9'b010101010;

    logic [8:0] aligned;
    logic [3:0] ones;
    logic [4:0] phase;

    assign aligned = phase_word ^ ODD_NODES;

    function automatic logic [3:0] popcount(input logic [8:0] bits);
        popcount = '0;
        for (int i = 0; i < 9; i++) popcount = popcount + 4'(bits[i]);
    endfunction

    assign ones = popcount(aligned);

    assign phase = aligned[0]   ? 5'(ones) :
                   (ones == '0) ? 5'd18    : 5'd18 - 5'(ones);

    // count correction
    // Near the rising edge of n0 the counter and the latches can disagree by one
    // period. The half bit toggled half a period earlier, so there it decides:
    // for phases 1 to 9 the count is odd against it, otherwise even.
    logic       near_rise;
    logic       expect_odd;
    logic       mismatch;
    logic [7:0] periods;

    assign near_rise  = (phase <= 5'd3) || (phase >= 5'd15);
    assign expect_odd = (phase <= 5'd9);

    assign mismatch = near_rise && ((count[0] ^ half) != expect_odd);
    assign periods  = !mismatch  ? {1'b0, count}        :
                      expect_odd ? {1'b0, count} + 8'd1 : {1'b0, count} - 8'd1;

    // code and flags
    logic [12:0] raw_code;
    logic [3:0]  captures;

    // The ring starts in phase 14, four phases before the first rise of n0, and
    // the start is taken off, so a hit right at the stop edge reads 0. A ring
    // found behind its start wraps to the top bit and reads invalid.
    assign raw_code = 13'(periods) * 13'd18 + 13'(phase) - 13'd14;

    always_ff @(posedge capture or negedge rst_n) begin
        if (!rst_n) begin
            captures <= '0;
            ready    <= 1'b0;
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            if (!ready) captures <= captures + 4'd1;
            if (captures >= 4'(READY_CAPTURES - 1)) ready <= 1'b1;
            code  <= raw_code[12] ? 12'hfff : raw_code[11:0];
            valid <= ready && started && !overflow && !raw_code[12];
        end
    end

endmodule
