// mosdub real-number model

`timescale 1ns / 1ps

// Block runs at tt
// The parameters' defaults, from the model bench at tt and 1.2 V with the
// extracted pump (make model-records, 2026-12-25).
package mosdub_typical;
    localparam real PMOS_A_OHM = 1476.0;
    localparam real NMOS_A_OHM = 654.6;
    localparam real PMOS_B_OHM = 369.0;
    localparam real NMOS_B_OHM = 163.7;
    localparam real FLY_A_F = 16.76e-12;
    localparam real FLY_B_F = 67.03e-12;
    localparam real TOP_RATIO = 0.01078;
    localparam real BOTTOM_RATIO = 0.00982;
    localparam real OFFSET_V = 0.058e-3;
endpackage

// Analog part of the regulator
// The doubler, its drivers, the divider, the comparator and the precharge,
// in real numbers. The state advances at every event (a strobe, a TICKD, a
// phase flip) by exact exponentials over sub-steps, so a flying node
// relaxes towards VOUT through its output switch while its plate is high
// and towards VIN through its recharge switch while its plate is low.
module mosdub_analog #(
    // Output switch and recharge switch of each segment, from DC runs of
    // the drawn core devices at the corner (ohm)
    parameter real PMOS_A_OHM = mosdub_typical::PMOS_A_OHM,
    parameter real NMOS_A_OHM = mosdub_typical::NMOS_A_OHM,
    parameter real PMOS_B_OHM = mosdub_typical::PMOS_B_OHM,
    parameter real NMOS_B_OHM = mosdub_typical::NMOS_B_OHM,
    // Flying capacitance a side, from the extracted pump (F)
    parameter real FLY_A_F = mosdub_typical::FLY_A_F,
    parameter real FLY_B_F = mosdub_typical::FLY_B_F,
    // Parasitic ratios of the flying capacitors, from the extracted pump
    parameter real TOP_RATIO = mosdub_typical::TOP_RATIO,
    parameter real BOTTOM_RATIO = mosdub_typical::BOTTOM_RATIO,
    // Comparator offset at its input, from the comparator block (V)
    parameter real OFFSET_V = mosdub_typical::OFFSET_V,
    // Sub-step of the exponentials (ns)
    parameter real STEP_NS = 2.0
) (
    input  real        vin,
    input  real        vref,
    input  real        load,
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic       phase_a,
    input  logic       phase_b,
    input  logic       precharge,
    output logic       tick,
    output logic       tickd,
    output logic       valid,
    output logic       above,
    output logic       charged,
    output real        vout
);

    // Design values
    // The ESR of the output capacitor drops 0.1 ohm times the packet
    // current, under 0.1 mV, and is left out. The divider has 76 units
    // below the tap and 152.5 above it at code 0, so the thresholds of codes
    // -1 and 0 straddle 1.800 V. A unit is res_high_po_1p41 by 150 um,
    // 34.9 kohm at tt, so the string draws about 0.23 uA at code 0. The
    // comparator resolves only from about
    // 1.3 V on VOUT. The precharge path is the cell's 10 ohm and about as
    // much in the switch, and the detector trips a few tens of millivolts
    // below VIN. TICK is 7.7 ns wide and TICKD follows it by 14.5 ns, as
    // drawn in the drivers.
    localparam real OUTPUT_F = 4.7e-9;
    localparam real UNIT_OHM = 34.9e3;
    localparam real UNITS_BELOW = 76.0;
    localparam real UNITS_ABOVE = 152.5;
    localparam real VALID_MIN_V = 1.3;
    localparam real PRECHARGE_OHM = 20.0;
    localparam real CHARGED_MARGIN_V = 0.03;
    localparam real TICK_NS = 7.7;
    localparam real TICKD_NS = 14.5;
    localparam real RESOLVE_NS = 2.0;

    // Node capacitances
    localparam real NODE_A_F = FLY_A_F * (1.0 + TOP_RATIO);
    localparam real NODE_B_F = FLY_B_F * (1.0 + TOP_RATIO);

    // State
    // fly[0] and fly[1] are the two sides of segment A, fly[2] and fly[3]
    // those of segment B. Side 1 has its plate high while the phase is 1.
    real capacitor;
    real fly [0:3];
    real last_ns;
    logic plate [0:3];

    // Accumulators for the benches
    real input_charge;
    real output_integral;
    real lowest;
    real highest;
    int packets;

    // Output held by a source, for the headroom case
    // While held is set, the output stays at held_v and the charge that the
    // pump delivers into it is counted in held_charge.
    logic held;
    real held_v;
    real held_charge;

    // Divider ratio of a code
    function automatic real ratio(input logic [4:0] code);
        real units;
        units = UNITS_ABOVE + $signed(code);
        return UNITS_BELOW / (UNITS_BELOW + units);
    endfunction

    // Relax a delivering node towards the output
    // The output switch conducts only while the node is above the output.
    function automatic real towards_output(input real node, input real out,
                                           input real ohm, input real farad, input real dt);
        if (node <= out) return node;
        return out + (node - out) * $exp(-dt / (ohm * farad));
    endfunction

    // Relax a recharging node towards the input
    function automatic real towards_input(input real node, input real supply,
                                          input real ohm, input real farad, input real dt);
        if (node >= supply) return node;
        return supply - (supply - node) * $exp(-dt / (ohm * farad));
    endfunction

    // Advance the state to now
    task automatic advance();
        real now_ns, dt, out, q, delivered, divider, farad, next;
        int side;
        now_ns = $realtime;
        while (last_ns < now_ns) begin
            dt = ((now_ns - last_ns) < STEP_NS ? (now_ns - last_ns) : STEP_NS) * 1e-9;
            out = capacitor;
            delivered = 0.0;

            // Move each flying node
            for (side = 0; side < 4; side++) begin
                farad = side < 2 ? NODE_A_F : NODE_B_F;
                if (plate[side]) begin
                    next = towards_output(fly[side], out, side < 2 ? PMOS_A_OHM : PMOS_B_OHM, farad, dt);
                    q = farad * (fly[side] - next);
                    delivered += q;
                    input_charge += q / (1.0 + TOP_RATIO);
                end else begin
                    next = towards_input(fly[side], vin, side < 2 ? NMOS_A_OHM : NMOS_B_OHM, farad, dt);
                    input_charge += farad * (next - fly[side]);
                end
                fly[side] = next;
            end

            // Precharge the output from the input
            if (precharge && out < vin) begin
                q = OUTPUT_F * (vin - out) * (1.0 - $exp(-dt / (PRECHARGE_OHM * OUTPUT_F)));
                delivered += q;
                input_charge += q;
            end

            // Discharge the output into the load and the divider
            divider = out / (UNIT_OHM * (UNITS_BELOW + UNITS_ABOVE));
            capacitor = out + (delivered - (load + divider) * dt) / OUTPUT_F;
            output_integral += 0.5 * (out + capacitor) * dt;
            if (held) begin
                held_charge += delivered;
                capacitor = held_v;
            end
            if (capacitor < lowest) lowest = capacitor;
            if (capacitor > highest) highest = capacitor;
            last_ns += dt * 1e9;
        end
        vout = capacitor;
        charged = precharge && capacitor > vin - CHARGED_MARGIN_V;
    endtask

    // Flip the plates of a segment
    // The rising plate lifts its node by the capacitive divider of the
    // flying and top-plate capacitors, and the driver pays for the charge
    // that the top-plate and bottom-plate parasitics take.
    task automatic flip(input int first, input logic level);
        real flying, node;
        int side;
        flying = first < 2 ? FLY_A_F : FLY_B_F;
        node = first < 2 ? NODE_A_F : NODE_B_F;
        for (side = first; side < first + 2; side++) begin
            if (plate[side] == (side == first ? level : !level)) continue;
            plate[side] = !plate[side];
            if (plate[side]) begin
                fly[side] += vin * flying / node;
                input_charge += vin * flying * (1.0 - flying / node) + vin * BOTTOM_RATIO * flying;
            end else begin
                fly[side] -= vin * flying / node;
            end
        end
    endtask

    // Set the output and the flying nodes
    // A bench starts the model near its steady state, with every
    // recharging node at VIN and every delivering node at the output.
    task automatic start(input real output_v);
        int side;
        last_ns = $realtime;
        capacitor = output_v;
        vout = output_v;
        for (side = 0; side < 4; side++)
            fly[side] = plate[side] ? output_v : vin;
    endtask

    // Clear the accumulators
    task automatic clear();
        input_charge = 0.0;
        output_integral = 0.0;
        lowest = 1e9;
        highest = -1e9;
        packets = 0;
        held_charge = 0.0;
    endtask

    initial begin
        tick = 1'b0;
        tickd = 1'b0;
        valid = 1'b0;
        above = 1'b0;
        charged = 1'b0;
        plate[0] = 1'b0;
        plate[1] = 1'b1;
        plate[2] = 1'b0;
        plate[3] = 1'b1;
        last_ns = 0.0;
        held = 1'b0;
        held_v = 0.0;
        capacitor = 0.0;
        vout = 0.0;
        for (int side = 0; side < 4; side++) fly[side] = 0.0;
        clear();
    end

    // Strobe the comparator on every CLK edge
    // VALID clears with the strobe and sets once the latch resolves, which
    // it can only do with VOUT above VALID_MIN_V. ABOVE holds until then.
    always @(clk) begin
        real sampled;
        advance();
        sampled = capacitor;
        tick = 1'b1;
        valid = 1'b0;
        #(RESOLVE_NS);
        if (sampled >= VALID_MIN_V) begin
            above = sampled * ratio(trim) > vref + OFFSET_V;
            valid = 1'b1;
        end
        #(TICK_NS - RESOLVE_NS) tick = 1'b0;
    end

    // Delay the strobe to TICKD
    always @(clk) begin
        #(TICKD_NS) advance();
        tickd = 1'b1;
        #(8.0) tickd = 1'b0;
    end

    // Flip segment A
    always @(phase_a) begin
        advance();
        if (phase_a !== 1'bx) begin
            flip(0, phase_a);
            packets++;
        end
    end

    // Flip segment B
    always @(phase_b) begin
        advance();
        if (phase_b !== 1'bx) flip(2, phase_b);
    end

    // Follow the precharge
    always @(precharge) advance();

endmodule

// Regulator
// The view for logic simulation of a chip: the analog part in real numbers
// and the control logic as its RTL. load is the current that the chip draws
// from VOUT, in amperes.
module mosdub #(
    parameter real PMOS_A_OHM = mosdub_typical::PMOS_A_OHM,
    parameter real NMOS_A_OHM = mosdub_typical::NMOS_A_OHM,
    parameter real PMOS_B_OHM = mosdub_typical::PMOS_B_OHM,
    parameter real NMOS_B_OHM = mosdub_typical::NMOS_B_OHM,
    parameter real FLY_A_F = mosdub_typical::FLY_A_F,
    parameter real FLY_B_F = mosdub_typical::FLY_B_F,
    parameter real TOP_RATIO = mosdub_typical::TOP_RATIO,
    parameter real BOTTOM_RATIO = mosdub_typical::BOTTOM_RATIO,
    parameter real OFFSET_V = mosdub_typical::OFFSET_V
) (
    input  real        VIN,
    output real        VOUT,
    input  logic       CLK,
    input  real        VREF,
    input  logic       EN,
    input  logic       RANGE,
    input  logic [4:0] TRIM,
    input  real        LOAD
);

    logic tick, tickd, valid, above, charged;
    logic phase_a, phase_b, precharge;

    mosdub_analog #(
        .PMOS_A_OHM(PMOS_A_OHM), .NMOS_A_OHM(NMOS_A_OHM),
        .PMOS_B_OHM(PMOS_B_OHM), .NMOS_B_OHM(NMOS_B_OHM),
        .FLY_A_F(FLY_A_F), .FLY_B_F(FLY_B_F),
        .TOP_RATIO(TOP_RATIO), .BOTTOM_RATIO(BOTTOM_RATIO),
        .OFFSET_V(OFFSET_V)
    ) analog (
        .vin(VIN), .vref(VREF), .load(LOAD), .clk(CLK), .trim(TRIM),
        .phase_a(phase_a), .phase_b(phase_b), .precharge(precharge),
        .tick(tick), .tickd(tickd), .valid(valid), .above(above),
        .charged(charged), .vout(VOUT)
    );

    mosdub_ctrl ctrl (
        .TICKD(tickd), .EN(EN), .RANGE(RANGE), .VALID(valid), .ABOVE(above),
        .CHARGED(charged), .PHASE_A(phase_a), .PHASE_B(phase_b),
        .PRECHARGE(precharge)
    );

endmodule
