`timescale 1ns / 1ps

module sar_ctrl_reference #(
    parameter int FRAME_CYCLES = 14,
    parameter int WAKE_FRAMES = 4,
    parameter int SYNC_STAGES = 2,
    parameter int TRACK_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       cmp,
    output logic       sample,
    output logic       comp_en,
    output logic       eoc,
    output logic       ready,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] dout
);

    localparam int LAST_SLOT = FRAME_CYCLES - 1;
    localparam int HOLD_SLOT = TRACK_CYCLES;

    int released_edges;
    int slot;
    int frames_waited;
    bit converting;
    logic [9:0] decisions;

    function automatic bit held();
        return rst_n !== 1'b1 || pd !== 1'b0;
    endfunction

    task automatic clear();
        released_edges = 0;
        slot = 0;
        frames_waited = 0;
        converting = 0;
        decisions = '0;
        sample = 1'b0;
        comp_en = 1'b0;
        eoc = 1'b0;
        ready = 1'b0;
        up = '0;
        dn = '0;
        dout = '0;
    endtask

    initial clear();

    always @(negedge rst_n or posedge pd) clear();

    // frame sequence on the rising edge
    always @(posedge clk) begin
        if (held()) begin
            clear();
        end else if (released_edges < SYNC_STAGES) begin
            released_edges++;
        end else begin
            eoc = 1'b0;
            if (slot == LAST_SLOT) begin
                if (converting) begin
                    eoc = 1'b1;
                    dout = decisions;
                end
                if (!ready) frames_waited++;
                if (frames_waited >= WAKE_FRAMES) ready = 1'b1;
                converting = ready && start === 1'b1;
                slot = 0;
            end else begin
                slot++;
            end
            sample = converting ? slot < TRACK_CYCLES : slot != LAST_SLOT;
        end
    end

    // decisions and weights on the falling edge
    always @(negedge clk) begin
        if (!held() && released_edges >= SYNC_STAGES) begin
            if (converting && slot > HOLD_SLOT) begin
                int decision_bit;
                decision_bit = LAST_SLOT - slot;
                decisions[decision_bit] = cmp;
                if (decision_bit > 0) begin
                    up[decision_bit-1] = cmp;
                    dn[decision_bit-1] = ~cmp;
                end
            end
            if (slot == LAST_SLOT) begin
                up = '0;
                dn = '0;
            end
            comp_en = converting && slot >= HOLD_SLOT && slot < LAST_SLOT;
        end
    end

endmodule
