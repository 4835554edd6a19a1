// mosdub pump control

module mosdub_ctrl (
    input  logic TICKD,
    input  logic EN,
    input  logic RANGE,
    input  logic VALID,
    input  logic ABOVE,
    input  logic CHARGED,
    output logic PHASE_A,
    output logic PHASE_B,
    output logic PRECHARGE
);

    // Backstop of the precharge
    // The count runs 0, 1, 2 and stops at PUMPING, so without a CHARGED the
    // precharge lasts two TICKDs. Each more TICKD of backstop would cost a
    // flop and its logic, and every whole-regulator run simulates them.
    localparam logic [1:0] LAST_PRECHARGE = 2'd2;
    localparam logic [1:0] PUMPING = 2'd3;

    logic       en_sync;
    logic       range_sync;
    logic [1:0] count;
    logic       precharge;
    logic       charged;
    logic       pumping;
    logic       toggle;
    logic       phase_a;
    logic       phase_b;

    // Synchronise enable
    // One stage is enough at this rate. A late en_sync has a whole TICKD
    // period to settle before any flop that it releases is clocked.
    always_ff @(posedge TICKD or negedge EN) begin
        if (!EN) en_sync <= 1'b0;
        else     en_sync <= 1'b1;
    end

    // Sample range
    always_ff @(posedge TICKD) range_sync <= RANGE;

    // Count the precharge
    // The count clears on the TICKD at which en_sync rises, so it needs no
    // reset of its own.
    assign pumping = count == PUMPING;
    assign charged = precharge && CHARGED;

    always_ff @(posedge TICKD) begin
        if (!en_sync)
            count <= '0;
        else if (pumping || charged)
            count <= PUMPING;
        else
            count <= count + 2'd1;
    end

    // Precharge until the output is near VIN
    // CHARGED is read only while PRECHARGE is high, because the detector is
    // off otherwise. A start with the output charged precharges for one
    // TICKD, during which the block keeps its switch off.
    always_ff @(posedge TICKD or negedge en_sync) begin
        if (!en_sync)
            precharge <= 1'b0;
        else
            precharge <= !pumping && !charged && count != LAST_PRECHARGE;
    end

    // Pump by default once the precharge is over
    // The first flip comes one TICKD after PRECHARGE falls, so the switch is
    // off before any packet arrives.
    assign toggle = pumping && !(VALID && ABOVE);

    // Flip both segments together
    always_ff @(posedge TICKD or negedge en_sync) begin
        if (!en_sync) begin
            phase_a <= 1'b0;
            phase_b <= 1'b0;
        end else begin
            if (toggle) phase_a <= !phase_a;
            if (toggle && range_sync) phase_b <= !phase_b;
        end
    end

    // Drive outputs straight from flops
    assign PHASE_A   = phase_a;
    assign PHASE_B   = phase_b;
    assign PRECHARGE = precharge;

endmodule
