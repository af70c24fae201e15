// ---------------------------------------------------------------------------
// readout_cosim.sv    readout behind one ngspice d_cosim port pair
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module readout_cosim #(
    parameter int READY_CAPTURES = 5
) (
    input  logic [21:0] in_bits,
    output logic [13:0] out_bits
);

    logic        supply_ok;
    logic        capture;
    logic        rst_n;
    logic [8:0]  phase_word;
    logic [6:0]  count;
    logic        half;
    logic        overflow;
    logic        started;
    logic [11:0] code;
    logic        valid;
    logic        ready;

    // known levels
    // The bridges report a level between in_low and in_high as unknown, and both
    // 0 to x and x to 1 are rising edges in Verilog, so a slow capture edge counted
    // twice. Each input keeps its last known level instead.
    logic [21:0] known_bits = '0;

    always @(in_bits)
        for (int i = 0; i < 22; i++)
            if (in_bits[i] === 1'b0 || in_bits[i] === 1'b1) known_bits[i] = in_bits[i];

    // ngspice lists the first node of a vector as its top bit
    assign {supply_ok, capture, rst_n, phase_word, count, half, overflow, started} = known_bits;
    assign out_bits = {code, valid, ready};

    // switched supply
    // The flip-flops of the switched logic come up in an unknown state. Each power-up
    // sets them to the worst one (ready and valid high, the count full) with a random
    // code; a reset held low through the ramp then clears them through the design's
    // own reset branch, as it would on silicon, which the short bump makes happen
    // here (a level held low raises no new edge in simulation).
    int   seed = 7;
    logic bump = 1'b0;

    readout #(.READY_CAPTURES(READY_CAPTURES)) dut (
        .capture    (capture),
        .rst_n      (rst_n | bump),
        .phase_word (phase_word),
        .count      (count),
        .half       (half),
        .overflow   (overflow),
        .started    (started),
        .code       (code),
        .valid      (valid),
        .ready      (ready)
    );

    always @(posedge supply_ok) begin
        dut.captures = '1;
        dut.ready    = 1'b1;
        dut.code     = 12'($urandom(seed));
        dut.valid    = 1'b1;
        if (!rst_n) begin
            bump = 1'b1;
            #0.001 bump = 1'b0;
        end
    end

endmodule
