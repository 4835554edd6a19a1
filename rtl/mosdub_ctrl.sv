// mosdub pump control

module mosdub_ctrl (
    input  logic TICKD,
    input  logic EN,
    input  logic RANGE,
    input  logic VALID,
    input  logic ABOVE,
    output logic PHASE_A,
    output logic PHASE_B,
    output logic PRECHARGE
);

    localparam int unsigned PRECHARGE_TICKS = 8;

    logic       en_meta;
    logic       en_sync;
    logic       range_meta;
    logic       range_sync;
    logic       pumping;
    logic       waiting;
    logic [2:0] precharge_count;
    logic       phase_a;
    logic       phase_b;
    logic       precharge;
    logic       toggle;

    // Synchronise enable
    always_ff @(posedge TICKD or negedge EN) begin
        if (!EN) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Synchronise range
    always_ff @(posedge TICKD or negedge en_sync) begin
        if (!en_sync) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= RANGE;
            range_sync <= range_meta;
        end
    end

    // Sequence precharge and pumping
    // A start that sees VALID skips the precharge, because the output is
    // still charged and the comparator has resolved. The precharge starts
    // only after VALID is low on two TICKDs in a row, so one unresolved
    // decision near the threshold never turns the switch on against a
    // charged output. The first phase flip always waits one TICKD after the
    // precharge falls, so the switch is off before any packet arrives.
    always_ff @(posedge TICKD or negedge en_sync) begin
        if (!en_sync) begin
            pumping         <= 1'b0;
            waiting         <= 1'b0;
            precharge       <= 1'b0;
            precharge_count <= '0;
        end else if (!pumping && !precharge) begin
            waiting   <= 1'b1;
            pumping   <= VALID;
            precharge <= !VALID && waiting;
        end else if (precharge) begin
            precharge_count <= precharge_count + 3'd1;
            if (VALID || precharge_count == 3'(PRECHARGE_TICKS - 1)) begin
                precharge <= 1'b0;
                pumping   <= 1'b1;
            end
        end
    end

    // Flip both segments together
    assign toggle = pumping && !(VALID && ABOVE);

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
