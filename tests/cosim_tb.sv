// ---------------------------------------------------------------------------
// cosim_tb.sv    power-up model of the readout wrapper
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module cosim_tb;

    logic [21:0] in_bits = '0;
    logic [13:0] out_bits;
    int failures = 0;

    localparam int READY = 5;

    readout_cosim #(.READY_CAPTURES(READY)) dut (.in_bits(in_bits), .out_bits(out_bits));

    // bit positions of the input vector
    localparam int SUPPLY = 21, CAPTURE = 20, RESET_N = 19, STARTED = 0;

    task automatic capture_once();
        #5 in_bits[CAPTURE] = 1'b1;
        #5 in_bits[CAPTURE] = 1'b0;
    endtask

    initial begin
        // power-up with reset held: the count starts at zero
        #10 in_bits[SUPPLY] = 1'b1;
        #1;
        if (dut.dut.captures !== 4'd0 || dut.dut.ready !== 1'b0) begin
            failures++;
            $display("FAIL held reset: count %0d ready %b after power-up", dut.dut.captures, dut.dut.ready);
        end
        #10 in_bits[RESET_N] = 1'b1;
        in_bits[STARTED] = 1'b1;
        for (int k = 1; k <= READY; k++) begin
            capture_once();
            if (out_bits[0] !== (k == READY)) begin
                failures++;
                $display("FAIL held reset: ready %b at capture %0d", out_bits[0], k);
            end
        end

        // capture edges through the bridges' unknown band count once
        in_bits[SUPPLY] = 1'b0;
        in_bits[RESET_N] = 1'b0;
        #10 in_bits[SUPPLY] = 1'bx;
        #1 in_bits[SUPPLY] = 1'b1;
        #10 in_bits[RESET_N] = 1'bx;
        #1 in_bits[RESET_N] = 1'b1;
        for (int k = 1; k <= READY; k++) begin
            #5 in_bits[CAPTURE] = 1'bx;
            #0.05 in_bits[CAPTURE] = 1'b1;
            #5 in_bits[CAPTURE] = 1'bx;
            #0.05 in_bits[CAPTURE] = 1'b0;
            if (out_bits[0] !== (k == READY)) begin
                failures++;
                $display("FAIL unknown band: ready %b at capture %0d", out_bits[0], k);
            end
        end

        // power-up without reset: the worst state stays, ready is already high
        in_bits[SUPPLY] = 1'b0;
        #10 in_bits[SUPPLY] = 1'b1;
        #1;
        if (out_bits[0] !== 1'b1) begin
            failures++;
            $display("FAIL open reset: the power-up state was not applied");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
