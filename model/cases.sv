// mosdub model cases

`timescale 1ns / 1ps

// Run one case of the model
// The case and its conditions come as plusargs, the block-run parameters
// as module parameters (iverilog -P). Figures are printed as name = value.
//   +case=steady     mean, ripple, efficiency and packet interval over a window
//   +case=spectrum   VOUT every 20 ns over the window, into +samples=FILE
//   +case=headroom   current into an output held at +vstart, pumping on
//                    every TICKD because VREF is out of reach
//   +case=startup    time from EN to 1.75 V, with +settle_us=0.2
module mosdub_cases #(
    parameter real PMOS_A_OHM = mosdub_typical::PMOS_A_OHM,
    parameter real NMOS_A_OHM = mosdub_typical::NMOS_A_OHM,
    parameter real PMOS_B_OHM = mosdub_typical::PMOS_B_OHM,
    parameter real NMOS_B_OHM = mosdub_typical::NMOS_B_OHM,
    parameter real FLY_A_F = mosdub_typical::FLY_A_F,
    parameter real FLY_B_F = mosdub_typical::FLY_B_F,
    parameter real TOP_RATIO = mosdub_typical::TOP_RATIO,
    parameter real BOTTOM_RATIO = mosdub_typical::BOTTOM_RATIO,
    parameter real OFFSET_V = mosdub_typical::OFFSET_V
);

    real vin, vref, load, vout, vstart;
    real settle_us, window_us;
    logic clk, en, range_high;
    logic [4:0] trim;
    int code, range_value;
    string name, samples;

    mosdub #(
        .PMOS_A_OHM(PMOS_A_OHM), .NMOS_A_OHM(NMOS_A_OHM),
        .PMOS_B_OHM(PMOS_B_OHM), .NMOS_B_OHM(NMOS_B_OHM),
        .FLY_A_F(FLY_A_F), .FLY_B_F(FLY_B_F),
        .TOP_RATIO(TOP_RATIO), .BOTTOM_RATIO(BOTTOM_RATIO),
        .OFFSET_V(OFFSET_V)
    ) dut (
        .VIN(vin), .VOUT(vout), .CLK(clk), .VREF(vref), .EN(en),
        .RANGE(range_high), .TRIM(trim), .LOAD(load)
    );

    // Clock at 5 MHz
    initial clk = 1'b0;
    always #100 clk = !clk;

    // Read a real plusarg, with a default
    function automatic real setting(input string key, input real default_value);
        real value;
        if ($value$plusargs({key, "=%f"}, value)) return value;
        return default_value;
    endfunction

    // Fail the run
    task automatic fail(input string message);
        $display("model: %s", message);
        $fatal(1);
    endtask

    // Wait for a packet of segment A
    task automatic next_packet(input real limit_ns);
        fork : wait_packet
            @(dut.phase_a) disable wait_packet;
            #(limit_ns) fail("no packet within the window");
        join
    endtask

    real first_ns, last_ns, first_v, last_v;
    real start_charge, start_integral;
    int intervals, channel;

    initial begin
        // Read the case
        if (!$value$plusargs("case=%s", name)) fail("no +case");
        vin = setting("vin", 1.2);
        vref = setting("vref", 0.6);
        load = setting("load", 150e-6);
        vstart = setting("vstart", 1.80);
        settle_us = setting("settle_us", 20.0);
        window_us = setting("window_us", 100.0);
        if (!$value$plusargs("range=%d", range_value)) range_value = 1;
        if (!$value$plusargs("code=%d", code)) code = 0;
        if (code < -16 || code > 15) fail("code out of range");
        trim = code[4:0];
        range_high = range_value != 0;
        en = 1'b0;

        // Start near steady state and enable at 200 ns
        #1 dut.analog.start(vstart);
        #199 en = 1'b1;
        #(settle_us * 1e3 - 200.0);

        if (name == "startup") begin
            // Time the output to 1.75 V
            while ($realtime < 200.0 + window_us * 1e3) begin
                #10 dut.analog.advance();
                if (dut.analog.capacitor >= 1.75) begin
                    $display("time_us = %.4f", ($realtime - 200.0) * 1e-3);
                    $finish;
                end
            end
            fail("the output did not reach 1.75 V within the window");
        end

        if (name == "spectrum") begin
            // Sample the output every 20 ns
            if (!$value$plusargs("samples=%s", samples)) fail("no +samples file");
            channel = $fopen(samples, "w");
            if (channel == 0) fail("cannot write the samples file");
            repeat (int'(window_us * 50.0)) begin
                dut.analog.advance();
                $fdisplay(channel, "%.12e", dut.analog.capacitor);
                #20;
            end
            $fclose(channel);
            $display("samples = %0d", int'(window_us * 50.0));
            $display("step_ns = 20");
            $finish;
        end
        if (name == "headroom") begin
            // Hold the output and count the delivered charge
            dut.analog.advance();
            dut.analog.held_v = vstart;
            dut.analog.held = 1'b1;
            dut.analog.clear();
            #(window_us * 1e3);
            dut.analog.advance();
            $display("current_ua = %.4f", 1e6 * dut.analog.held_charge / (window_us * 1e-6));
            $display("input_ua = %.4f", 1e6 * dut.analog.input_charge / (window_us * 1e-6));
            $finish;
        end
        if (name != "steady") fail({"unknown case ", name});

        // Open the window on a packet
        next_packet(window_us * 1e3);
        dut.analog.advance();
        first_ns = $realtime;
        first_v = dut.analog.capacitor;
        start_charge = dut.analog.input_charge;
        start_integral = dut.analog.output_integral;
        dut.analog.lowest = first_v;
        dut.analog.highest = first_v;
        intervals = 0;

        // Close it on the first packet after the window
        do begin
            next_packet(window_us * 1e3);
            dut.analog.advance();
            intervals++;
        end while ($realtime - first_ns < window_us * 1e3);
        last_ns = $realtime;
        last_v = dut.analog.capacitor;

        // Print the figures
        begin
            real span, mean, stored, efficiency;
            span = (last_ns - first_ns) * 1e-9;
            mean = (dut.analog.output_integral - start_integral) / span;
            stored = 0.5 * dut.analog.OUTPUT_F * (last_v * last_v - first_v * first_v);
            $display("packets = %0d", intervals);
            $display("interval_us = %.6f", span / intervals * 1e6);
            $display("share = %.6f", intervals * 100e-9 / span);
            $display("mean_v = %.6f", mean);
            $display("ripple_mv = %.4f", 1e3 * (dut.analog.highest - dut.analog.lowest));
            if (load > 0.0) begin
                efficiency = (load * mean * span + stored) / (vin * (dut.analog.input_charge - start_charge));
                $display("efficiency_pct = %.4f", 100.0 * efficiency);
            end
        end
        $finish;
    end

endmodule
