// mosdub control logic reset test

`timescale 1ns / 1ps

// Count unknown outputs after reset
// The logic powers up with EN low and every other input unknown. Its
// outputs must be known once EN has been low for 1 ns, at each of five
// TICKDs with EN low, and at each of twenty TICKDs after EN rises with
// known inputs.
module logic_reset;

    logic TICKD, EN, RANGE, VALID, ABOVE, CHARGED;
    wire PHASE_A, PHASE_B, PRECHARGE;

    mosdub_ctrl dut (.*);

    int unknown_outputs = 0;
    int samples = 0;

    // Count the unknown output bits
    task automatic sample(input string when);
        int count;
        count = $isunknown(PHASE_A) + $isunknown(PHASE_B) + $isunknown(PRECHARGE);
        samples++;
        if (count) $display("logic_reset: %0d unknown outputs %s (PHASE_A %b, PHASE_B %b, PRECHARGE %b)",
                            count, when, PHASE_A, PHASE_B, PRECHARGE);
        unknown_outputs += count;
    endtask

    // Pulse TICKD
    task automatic tick();
        #42 TICKD = 1'b1;
        #8 TICKD = 1'b0;
        #50;
    endtask

    initial begin
        TICKD = 1'bx;
        EN = 1'bx;
        RANGE = 1'bx;
        VALID = 1'bx;
        ABOVE = 1'bx;
        CHARGED = 1'bx;

        // Hold EN low with unknown inputs
        #5 EN = 1'b0;
        #1 sample("1 ns after EN fell");
        TICKD = 1'b0;
        repeat (5) begin
            tick();
            sample("with EN low");
        end

        // Enable with known inputs
        RANGE = 1'b1;
        VALID = 1'b0;
        ABOVE = 1'b0;
        CHARGED = 1'b0;
        EN = 1'b1;
        repeat (20) begin
            tick();
            sample("after EN rose");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
