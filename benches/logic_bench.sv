// mosdub control logic bench

`timescale 1ns / 1ps

// Check the control logic in a loop closed by the model
// The checker knows only the ports of mosdub_ctrl and the rule of the
// architecture. Every PHASE_A and PHASE_B flip is held to it:
//   - flips come within 3 ns of a TICKD rise, or with EN falling;
//   - EN low leaves both phases and PRECHARGE at 0;
//   - after EN rises, PRECHARGE comes first, lasts two TICKDs unless it
//     ends on the first TICKD that reads CHARGED, and no phase flips
//     until the TICKD after it ends;
//   - then PHASE_A flips on every TICKD unless VALID and ABOVE are both
//     high, and PHASE_B flips with it when RANGE was high at the TICKD
//     before, and never on its own.
module logic_bench;

    real vin, vref, load, vout;
    logic clk, en, range_high;
    logic [4:0] trim;

    mosdub dut (
        .VIN(vin), .VOUT(vout), .CLK(clk), .VREF(vref), .EN(en),
        .RANGE(range_high), .TRIM(trim), .LOAD(load)
    );

    // Clock at 5 MHz
    initial clk = 1'b0;
    always #100 clk = !clk;

    int errors = 0;
    int flips_checked = 0;
    int decisions_checked = 0;

    // Report an error
    task automatic error(input string message);
        errors++;
        if (errors <= 20) $display("logic: error at %0.1f ns: %s", $realtime, message);
    endtask

    // Ports of the control logic
    wire tickd = dut.tickd;
    wire valid = dut.valid;
    wire above = dut.above;
    wire charged = dut.charged;
    wire phase_a = dut.phase_a;
    wire phase_b = dut.phase_b;
    wire precharge = dut.precharge;

    // Reference state
    // stage 0: disabled, 1: enabled, waiting for PRECHARGE, 2: precharging,
    // 3: pumping from the next TICKD on, 4: pumping.
    int stage = 0;
    int precharge_ticks = 0;
    real last_tickd_ns = -1e9;
    real en_fall_ns = -1e9;
    real en_rise_ns = -1e9;
    logic expect_a, expect_b, range_before, en_before;
    logic saw_flip_a, saw_flip_b;

    // Sample the inputs ahead of each TICKD
    logic valid_in, above_in, charged_in, range_in, en_in, precharge_in;
    always @(posedge tickd) begin
        valid_in = valid;
        above_in = above;
        charged_in = charged;
        range_in = range_high;
        en_in = en;
        precharge_in = precharge;
        last_tickd_ns = $realtime;
        saw_flip_a = 1'b0;
        saw_flip_b = 1'b0;
        #3 check_tickd();
    end

    // Check what one TICKD did
    task automatic check_tickd();
        logic flip_a, flip_b;
        flip_a = saw_flip_a;
        flip_b = saw_flip_b;
        if (!en_in || !en) begin
            stage = 0;
        end else begin
            case (stage)
                0: begin
                    if (flip_a || flip_b) error("a phase flipped on the first TICKD after EN rose");
                    stage = 1;
                    if (precharge) begin
                        stage = 2;
                        precharge_ticks = 1;
                    end
                end
                1: begin
                    if (flip_a || flip_b) error("a phase flipped before the precharge");
                    if (precharge) begin
                        stage = 2;
                        precharge_ticks = 1;
                    end else begin
                        error("PRECHARGE did not rise on the second TICKD after EN");
                    end
                end
                2: begin
                    if (flip_a || flip_b) error("a phase flipped during the precharge");
                    if (precharge) begin
                        precharge_ticks++;
                        if (charged_in) error("PRECHARGE stayed high on a TICKD that read CHARGED");
                        if (precharge_ticks > 2) error("PRECHARGE lasted more than two TICKDs");
                    end else begin
                        // End early only on CHARGED
                        if (!charged_in && precharge_ticks < 2)
                            error("PRECHARGE ended before two TICKDs without reading CHARGED");
                        stage = 4;
                    end
                end
                default: begin
                    decisions_checked++;
                    if (precharge) error("PRECHARGE rose while pumping");
                    if (flip_a != !(valid_in && above_in))
                        error($sformatf("PHASE_A %s with VALID %b and ABOVE %b",
                                        flip_a ? "flipped" : "held", valid_in, above_in));
                    if (flip_b && !flip_a) error("PHASE_B flipped without PHASE_A");
                    if (flip_a && flip_b != range_before)
                        error($sformatf("PHASE_B %s with RANGE %b at the TICKD before",
                                        flip_b ? "flipped" : "held", range_before));
                end
            endcase
        end
        range_before = range_in;
    endtask

    // Check the time of every flip
    always @(phase_a or phase_b) begin
        if ($realtime > 0.0) begin
            flips_checked++;
            if (phase_a !== 1'b0 && phase_a !== 1'b1) error("PHASE_A is unknown");
            if (phase_b !== 1'b0 && phase_b !== 1'b1) error("PHASE_B is unknown");
            if ($realtime - last_tickd_ns <= 3.0) begin
                if (phase_a !== expect_a) saw_flip_a = 1'b1;
                if (phase_b !== expect_b) saw_flip_b = 1'b1;
            end else if (!en && ($realtime - en_fall_ns <= 3.0 || en_fall_ns < en_rise_ns)) begin
                // EN fell in this time step or just before it
                if (phase_a !== 1'b0 || phase_b !== 1'b0) error("EN low set a phase");
            end else begin
                error("a phase flipped away from TICKD and EN");
            end
        end
        expect_a = phase_a;
        expect_b = phase_b;
    end

    // Check the outputs while EN is low
    always @(negedge en) en_fall_ns = $realtime;
    always @(posedge en) en_rise_ns = $realtime;
    always @(posedge tickd) begin
        if (!en && $realtime - en_fall_ns > 3.0) begin
            if (phase_a !== 1'b0 || phase_b !== 1'b0 || precharge !== 1'b0)
                error("EN is low and a phase or PRECHARGE is not 0");
        end
    end

    // Wait, then check that the output regulates
    // The mean of the model's output over whole decisions must lie within
    // 40 mV of 1.800 V, the specification's window.
    task automatic regulates(input string name, input real wait_us, input real window_us);
        real sum, lowest, highest;
        int count;
        #(wait_us * 1e3);
        sum = 0.0;
        count = 0;
        lowest = 10.0;
        highest = -10.0;
        repeat (int'(window_us * 10.0)) begin
            #100;
            sum += vout;
            count++;
            if (vout < lowest) lowest = vout;
            if (vout > highest) highest = vout;
        end
        $display("logic: %s mean %.4f V, %.4f V to %.4f V", name, sum / count, lowest, highest);
        if (sum / count < 1.76 || sum / count > 1.84) error($sformatf("%s: mean output %.4f V", name, sum / count));
    endtask

    // Wait for the output to reach a level
    task automatic reaches(input string name, input real level, input real limit_us);
        real start_ns;
        start_ns = $realtime;
        while (vout < level && $realtime - start_ns < limit_us * 1e3) #100;
        if (vout < level) error($sformatf("%s: the output stayed below %.3f V for %.1f us", name, level, limit_us));
        else $display("logic: %s reached %.3f V in %.2f us", name, level, ($realtime - start_ns) * 1e-3);
    endtask

    // Run the cases
    real lowest_reenable;
    initial begin
        vin = 1.2;
        vref = 0.6;
        load = 0.0;
        trim = 5'd0;
        range_high = 1'b1;
        en = 1'b0;
        expect_a = 1'b0;
        expect_b = 1'b0;
        range_before = 1'b1;
        #1 dut.analog.start(0.0);

        // Start from 0 V with no valid decision
        $display("logic: start from 0 V");
        #999 en = 1'b1;
        reaches("start", 1.75, 30.0);
        regulates("no load, high range", 10.0, 10.0);

        // Load the output in each range
        $display("logic: full load, high range");
        load = 150e-6;
        regulates("150 uA, high range", 10.0, 10.0);
        $display("logic: RANGE changes under load");
        load = 20e-6;
        #2000 range_high = 1'b0;
        regulates("20 uA, low range", 20.0, 10.0);
        #(1237) range_high = 1'b1;
        #(1550) range_high = 1'b0;
        #(3000) range_high = 1'b1;
        load = 150e-6;
        regulates("150 uA, back to the high range", 10.0, 10.0);

        // Leave decisions unresolved
        // The comparator cannot resolve for 20 strobes, so every one reads
        // as pump.
        $display("logic: unresolved decisions");
        force dut.valid = 1'b0;
        #2000 release dut.valid;
        regulates("after unresolved decisions", 10.0, 10.0);

        // Disable at every point of a clock period
        // EN falls at 13 offsets across a TICKD period, some while a phase
        // is 1, and rises again 2 us later with the output charged.
        $display("logic: EN low and re-enable");
        lowest_reenable = 10.0;
        for (int offset = 0; offset < 13; offset++) begin
            @(posedge tickd);
            #(offset * 7.9 + 0.5) en = 1'b0;
            #2000 en = 1'b1;
            repeat (40) begin
                #100;
                if (vout < lowest_reenable) lowest_reenable = vout;
            end
        end
        $display("logic: lowest output after re-enable %.4f V", lowest_reenable);
        if (lowest_reenable < 1.70) error("the output fell below 1.70 V after a re-enable");
        regulates("after re-enables", 5.0, 10.0);

        // Lose the reference
        // With VREF at 0 V every valid decision reads ABOVE, so the output
        // falls to where the comparator stops resolving and is held there.
        $display("logic: missing reference");
        vref = 0.0;
        #30000;
        $display("logic: output %.4f V without a reference", vout);
        if (vout > 1.95) error("the output rose without a reference");
        if (vout < 1.2) error("the output collapsed without a reference");
        vref = 0.6;
        reaches("reference back", 1.78, 30.0);
        regulates("reference back", 10.0, 10.0);

        // Start without a reference
        $display("logic: start from 0 V without a reference");
        en = 1'b0;
        #1000 dut.analog.start(0.0);
        vref = 0.0;
        load = 0.0;
        #1000 en = 1'b1;
        #30000;
        $display("logic: output %.4f V", vout);
        if (vout > 1.95) error("the output rose without a reference");
        vref = 0.6;
        reaches("reference late", 1.78, 30.0);

        // Print the figures
        $display("flips_checked = %0d", flips_checked);
        $display("decisions_checked = %0d", decisions_checked);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
