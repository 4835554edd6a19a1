// mosdub_ctrl testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int RANDOM_CYCLES = 3000;

    logic TICKD = 1'b0;
    logic EN;
    logic RANGE = 1'b0;
    logic VALID = 1'b0;
    logic ABOVE = 1'b0;
    logic PHASE_A;
    logic PHASE_B;
    logic PRECHARGE;

    int passes = 0;
    int failures = 0;
    int seed = 20240611;

    mosdub_ctrl dut (.*);

    // Reference model state
    logic model_en_meta, model_en_sync;
    logic model_range_meta, model_range_sync;
    int   model_state;
    int   model_count;
    logic model_a, model_b, model_precharge;

    localparam int IDLE = 0;
    localparam int PRECHARGING = 1;
    localparam int PUMPING = 2;
    localparam int WAITING = 3;

    // Clear the model with enable
    task automatic model_clear_all();
        model_en_meta = 1'b0;
        model_en_sync = 1'b0;
        model_clear();
    endtask

    task automatic model_clear();
        model_range_meta = 1'b0;
        model_range_sync = 1'b0;
        model_state = IDLE;
        model_count = 0;
        model_a = 1'b0;
        model_b = 1'b0;
        model_precharge = 1'b0;
    endtask

    // Step the model on a TICKD edge
    task automatic model_step();
        logic was_synced;
        logic flip;
        if (!EN) return;
        was_synced = model_en_sync;
        model_en_sync = model_en_meta;
        model_en_meta = 1'b1;
        if (!was_synced) return;
        flip = (model_state == PUMPING) && !(VALID && ABOVE);
        if (flip) begin
            model_a = !model_a;
            if (model_range_sync) model_b = !model_b;
        end
        model_range_sync = model_range_meta;
        model_range_meta = RANGE;
        case (model_state)
            IDLE: begin
                model_state = VALID ? PUMPING : WAITING;
            end
            WAITING: begin
                model_state = VALID ? PUMPING : PRECHARGING;
                model_count = 1;
            end
            PRECHARGING: begin
                if (VALID || model_count == 8) model_state = PUMPING;
                else model_count++;
            end
            default: ;
        endcase
        model_precharge = (model_state == PRECHARGING);
    endtask

    always @(negedge EN) model_clear_all();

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
    int precharge_ticks;
    int flips_a;
    int flips_b;

    task automatic measure(int count);
        logic last_a, last_b;
        precharge_ticks = 0;
        flips_a = 0;
        flips_b = 0;
        repeat (count) begin
            last_a = PHASE_A;
            last_b = PHASE_B;
            tick("measure");
            if (PRECHARGE) precharge_ticks++;
            if (PHASE_A != last_a) flips_a++;
            if (PHASE_B != last_b) flips_b++;
        end
    endtask

    initial begin
        model_clear_all();

        // Check reset with unknown inputs
        // Drive EN low after time zero, so that its edge reaches the flops.
        $display("ctrl_tb: reset");
        RANGE = 1'bx;
        VALID = 1'bx;
        ABOVE = 1'bx;
        #1;
        EN = 1'b0;
        #1;
        check("reset");
        ticks(3, "reset");
        RANGE = 1'b1;
        VALID = 1'b0;
        ABOVE = 1'b0;

        // Start from a discharged output
        $display("ctrl_tb: start with VALID low");
        #300;
        EN = 1'b1;
        measure(13);
        expect_equal("precharge length", precharge_ticks, 8);
        expect_equal("no flips during precharge", flips_a, 1);
        ticks(4);

        // Pump in the high range
        $display("ctrl_tb: pump with RANGE high");
        measure(6);
        expect_equal("PHASE_A flips", flips_a, 6);
        expect_equal("PHASE_B flips", flips_b, 6);
        expect_equal("PHASE_B with PHASE_A", int'(PHASE_A == PHASE_B), 1);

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

        // Freeze segment B in the low range
        $display("ctrl_tb: pump with RANGE low");
        RANGE = 1'b0;
        VALID = 1'b0;
        ticks(2);
        measure(6);
        expect_equal("PHASE_A flips, low range", flips_a, 6);
        expect_equal("PHASE_B frozen", flips_b, 0);

        // Disable asynchronously
        $display("ctrl_tb: disable");
        #20;
        EN = 1'b0;
        #1;
        expect_equal("phases cleared", int'({PHASE_A, PHASE_B, PRECHARGE}), 0);
        check("disable");
        measure(4);
        expect_equal("no flips while disabled", flips_a + flips_b + precharge_ticks, 0);

        // Re-enable with a charged output
        $display("ctrl_tb: re-enable with VALID high");
        RANGE = 1'b1;
        VALID = 1'b1;
        ABOVE = 1'b0;
        EN = 1'b1;
        measure(10);
        expect_equal("no precharge on re-enable", precharge_ticks, 0);
        expect_equal("pumping after re-enable", int'(flips_a > 4), 1);

        // Re-enable with one unresolved decision
        $display("ctrl_tb: re-enable with one VALID low");
        EN = 1'b0;
        VALID = 1'b0;
        ticks(2);
        EN = 1'b1;
        ticks(2);
        measure(1);
        VALID = 1'b1;
        measure(6);
        expect_equal("no precharge after one VALID low", precharge_ticks, 0);

        // End the precharge early
        $display("ctrl_tb: precharge ended by VALID");
        EN = 1'b0;
        VALID = 1'b0;
        ticks(2);
        EN = 1'b1;
        measure(5);
        expect_equal("precharge before VALID", precharge_ticks, 2);
        VALID = 1'b1;
        measure(4);
        expect_equal("precharge after VALID", precharge_ticks, 0);

        // Compare with the model under random inputs
        $display("ctrl_tb: %0d random cycles", RANDOM_CYCLES);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if ($urandom(seed) % 97 == 0) EN = !EN;
            if ($urandom(seed) % 23 == 0) RANGE = !RANGE;
            VALID = ($urandom(seed) % 4) != 0;
            ABOVE = $urandom(seed) % 2;
            tick("random");
        end

        $display("ctrl_tb: %0d PASS, %0d FAIL", passes, failures);
        if (failures > 0) $fatal(1, "ctrl_tb: FAILED");
        $finish;
    end

endmodule
