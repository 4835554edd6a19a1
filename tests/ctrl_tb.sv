// mosdub_ctrl testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int RANDOM_CYCLES = 3000;

    logic TICKD = 1'b0;
    logic EN;
    logic RANGE = 1'b0;
    logic VALID = 1'b0;
    logic ABOVE = 1'b0;
    logic CHARGED = 1'b0;
    logic PHASE_A;
    logic PHASE_B;
    logic PRECHARGE;

    int passes = 0;
    int failures = 0;
    int seed = 20240611;

    mosdub_ctrl dut (.*);

    // Reference model state
    logic model_en_sync;
    logic model_range_sync;
    int   model_count;
    logic model_precharge;
    logic model_a, model_b;

    // Clear the flops that EN resets
    task automatic model_disable();
        model_en_sync = 1'b0;
        model_precharge = 1'b0;
        model_a = 1'b0;
        model_b = 1'b0;
    endtask

    // Step the model on a TICKD edge
    // Every flop takes its next state from the present ones, as in hardware.
    task automatic model_step();
        logic next_precharge, toggle, charged;
        int next_count;
        charged = model_precharge && CHARGED;
        if (!model_en_sync) next_count = 0;
        else if (model_count == 3 || charged) next_count = 3;
        else next_count = model_count + 1;
        next_precharge = model_count != 3 && !charged && model_count != 2;
        toggle = model_count == 3 && !(VALID && ABOVE);
        if (model_en_sync) begin
            model_precharge = next_precharge;
            if (toggle) model_a = !model_a;
            if (toggle && model_range_sync) model_b = !model_b;
        end
        model_count = next_count;
        model_range_sync = RANGE;
        model_en_sync = EN;
    endtask

    always @(negedge EN) model_disable();

    // Compare outputs with the model
    task automatic check(string label);
        if ((^{PHASE_A, PHASE_B, PRECHARGE}) === 1'bx) begin
            failures++;
            $display("FAIL %s at %0t: unknown output %b%b%b", label, $time, PHASE_A, PHASE_B, PRECHARGE);
        end else if ({PHASE_A, PHASE_B, PRECHARGE} !== {model_a, model_b, model_precharge}) begin
            failures++;
            $display("FAIL %s at %0t: got A=%b B=%b P=%b, expected A=%b B=%b P=%b", label, $time,
                     PHASE_A, PHASE_B, PRECHARGE, model_a, model_b, model_precharge);
        end else begin
            passes++;
        end
    endtask

    task automatic expect_equal(string label, int got, int expected);
        if (got == expected) begin
            passes++;
        end else begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", label, got, expected);
        end
    endtask

    // Generate one TICKD pulse and check after it
    task automatic tick(string label = "tick");
        #42;
        TICKD = 1'b1;
        model_step();
        #2;
        check(label);
        #6;
        TICKD = 1'b0;
        #50;
    endtask

    task automatic ticks(int count, string label = "tick");
        repeat (count) tick(label);
    endtask

    // Count precharge and phase flips over a span
    // first_flip is the tick of the first PHASE_A flip, and precharge_end
    // the tick at which PRECHARGE was last seen high, counted from 1.
    int precharge_ticks;
    int flips_a;
    int flips_b;
    int first_flip;
    int precharge_end;

    task automatic measure(int count);
        logic last_a, last_b;
        precharge_ticks = 0;
        flips_a = 0;
        flips_b = 0;
        first_flip = 0;
        precharge_end = 0;
        for (int index = 1; index <= count; index++) begin
            last_a = PHASE_A;
            last_b = PHASE_B;
            tick("measure");
            if (PRECHARGE) begin
                precharge_ticks++;
                precharge_end = index;
            end
            if (PHASE_A != last_a) begin
                flips_a++;
                if (first_flip == 0) first_flip = index;
            end
            if (PHASE_B != last_b) flips_b++;
        end
    endtask

    // Leave the regulator disabled for a few TICKDs
    task automatic disable_for(int count);
        EN = 1'b0;
        #1;
        check("disable");
        ticks(count, "disabled");
    endtask

    initial begin
        model_disable();
        model_count = 0;
        model_range_sync = 1'b0;

        // Check reset with unknown inputs
        // Drive EN low after time zero, so that its edge reaches the flops.
        $display("ctrl_tb: reset with unknown inputs");
        RANGE = 1'bx;
        VALID = 1'bx;
        ABOVE = 1'bx;
        CHARGED = 1'bx;
        #1;
        EN = 1'b0;
        #1;
        check("reset");
        ticks(3, "reset");
        RANGE = 1'b1;
        VALID = 1'b0;
        ABOVE = 1'b0;
        CHARGED = 1'b0;
        tick("reset");

        // Start from 0 V with no valid decision
        // The detector never fires, so the backstop ends the precharge.
        $display("ctrl_tb: start with no valid decision and no CHARGED");
        EN = 1'b1;
        measure(8);
        expect_equal("precharge by the backstop", precharge_ticks, 2);
        expect_equal("first flip one TICKD after the precharge", first_flip, precharge_end + 2);
        expect_equal("pump on every unresolved decision", flips_a, 8 - first_flip + 1);
        expect_equal("segment B with segment A", flips_b, flips_a);

        // Start from 0 V, precharge ended by the detector
        $display("ctrl_tb: start with the precharge ended by CHARGED");
        disable_for(2);
        EN = 1'b1;
        tick("enable");
        tick("first precharge");
        expect_equal("precharge on", int'(PRECHARGE), 1);
        CHARGED = 1'b1;
        measure(4);
        expect_equal("precharge ended by CHARGED", precharge_ticks, 0);
        expect_equal("first flip after CHARGED", first_flip, 2);
        CHARGED = 1'b0;

        // Hold on a valid ABOVE
        $display("ctrl_tb: hold with VALID and ABOVE high");
        VALID = 1'b1;
        ABOVE = 1'b1;
        measure(5);
        expect_equal("PHASE_A held", flips_a, 0);
        expect_equal("PHASE_B held", flips_b, 0);

        // Pump on a valid BELOW
        VALID = 1'b1;
        ABOVE = 1'b0;
        measure(3);
        expect_equal("PHASE_A on BELOW", flips_a, 3);
        expect_equal("PHASE_B on BELOW", flips_b, 3);

        // Pump on an unresolved decision
        VALID = 1'b0;
        ABOVE = 1'b1;
        measure(2);
        expect_equal("PHASE_A on an unresolved decision", flips_a, 2);

        // Change the range under load
        // RANGE is sampled on one TICKD and acts on the next.
        $display("ctrl_tb: RANGE low then high while pumping");
        VALID = 1'b1;
        ABOVE = 1'b0;
        RANGE = 1'b0;
        measure(1);
        expect_equal("PHASE_B flips once more after RANGE falls", flips_b, 1);
        measure(6);
        expect_equal("PHASE_A flips, low range", flips_a, 6);
        expect_equal("PHASE_B frozen", flips_b, 0);
        RANGE = 1'b1;
        measure(1);
        expect_equal("PHASE_B waits one TICKD after RANGE rises", flips_b, 0);
        measure(4);
        expect_equal("PHASE_B flips again", flips_b, 4);

        // Disable with a phase high
        // EN low moves at most one packet a segment and leaves both at 0.
        $display("ctrl_tb: disable with a phase high");
        if (!PHASE_A) tick("align");
        expect_equal("PHASE_A high", int'(PHASE_A), 1);
        #20;
        EN = 1'b0;
        #1;
        expect_equal("phases cleared", int'({PHASE_A, PHASE_B, PRECHARGE}), 0);
        check("disable");
        measure(4);
        expect_equal("no flips while disabled", flips_a + flips_b + precharge_ticks, 0);

        // Re-enable with the output charged
        // The detector sees VOUT above VIN at once, so the precharge lasts
        // one TICKD with the switch held off by the block.
        $display("ctrl_tb: re-enable with the output charged");
        VALID = 1'b1;
        ABOVE = 1'b1;
        CHARGED = 1'b1;
        EN = 1'b1;
        measure(6);
        expect_equal("one precharge TICKD on re-enable", precharge_ticks, 1);
        expect_equal("no packet above the threshold", flips_a, 0);
        ABOVE = 1'b0;
        measure(2);
        expect_equal("pump when the output falls", flips_a, 2);

        // Run without a reference
        // With VREF missing the comparator reads ABOVE on every decision, so
        // the pump stops and the output falls. Nothing in ctrl may lock up.
        $display("ctrl_tb: missing reference");
        VALID = 1'b1;
        ABOVE = 1'b1;
        measure(4);
        expect_equal("held with the reference missing", flips_a, 0);
        ABOVE = 1'b0;
        measure(1);
        expect_equal("pumps again once the reference returns", flips_a, 1);
        CHARGED = 1'b0;

        // Compare with the model under random inputs
        $display("ctrl_tb: %0d random cycles", RANDOM_CYCLES);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if ($urandom(seed) % 97 == 0) EN = !EN;
            if ($urandom(seed) % 23 == 0) RANGE = !RANGE;
            VALID = ($urandom(seed) % 4) != 0;
            ABOVE = $urandom(seed) % 2;
            CHARGED = ($urandom(seed) % 3) == 0;
            tick("random");
        end

        $display("ctrl_tb: %0d passed, %0d failed", passes, failures);
        if (failures > 0) $fatal(1, "ctrl_tb: FAILED");
        $finish;
    end

endmodule
