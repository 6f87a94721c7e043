`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int FRAME_CYCLES = 14,
    parameter int WAKE_FRAMES = 4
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

    localparam int LAST_CYCLE = FRAME_CYCLES - 1;
    localparam int TRACK_CYCLES = 3;
    localparam int FIRST_COMPARE = TRACK_CYCLES + 1;

    // reset and power-down: asserted at once, released on the clock
    logic clear_n;
    logic [1:0] release_sync;
    logic run_n;

    assign clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // frame timing
    logic [3:0] cycle;
    logic [3:0] wake_count;
    logic converting;
    logic frame_end;
    logic ready_next;
    logic converting_next;
    logic [3:0] cycle_next;

    assign frame_end = cycle == 4'(LAST_CYCLE);
    assign cycle_next = frame_end ? 4'd0 : cycle + 4'd1;
    assign ready_next = ready | (frame_end & (wake_count == 4'(WAKE_FRAMES - 1)));
    assign converting_next = frame_end ? (ready_next & start) : converting;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cycle <= 4'd0;
            wake_count <= 4'd0;
            ready <= 1'b0;
            converting <= 1'b0;
        end else begin
            cycle <= cycle_next;
            ready <= ready_next;
            converting <= converting_next;
            if (frame_end && !ready) wake_count <= wake_count + 4'd1;
        end
    end

    // sample: track in a conversion's first three cycles; while waiting,
    // track too but drop for the last cycle of every frame, so the
    // bootstrap capacitors recharge before the next sampling instant
    logic sample_next;

    assign sample_next = converting_next ? (cycle_next < 4'(TRACK_CYCLES)) : (cycle_next != 4'(LAST_CYCLE));

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) sample <= 1'b0;
        else sample <= sample_next;
    end

    // decision window, one-hot on the falling edge before its decision, so that the gate of its
    // latch opens and closes with the clock and cannot glitch
    logic [9:0] window;
    logic [9:0] decision;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) window <= '0;
        else if (converting_next && cycle_next == 4'(FIRST_COMPARE)) window <= 10'b10_0000_0000;
        else window <= window >> 1;
    end

    // one latch a decision, open while the comparator evaluates
    for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : sampler
        logic open;
        logic stored;

        assign open = clk & window[bit_index];
        assign decision[bit_index] = stored;

        always_latch
            if (open) stored = cmp;
    end

    // weights on the falling edge that closes each latch: taken rises after the latch has
    // settled, so up and dn follow one stored decision and are never high together
    logic [9:0] taken;
    logic clear_weights;

    assign clear_weights = frame_end;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            taken <= '0;
            comp_en <= 1'b0;
        end else begin
            taken <= clear_weights ? '0 : taken | window;
            comp_en <= converting && cycle >= 4'(TRACK_CYCLES) && cycle < 4'(LAST_CYCLE);
        end
    end

    assign up = decision[9:1] & taken[9:1];
    assign dn = ~decision[9:1] & taken[9:1];

    // result at the start of the next frame
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            dout <= '0;
            eoc <= 1'b0;
        end else begin
            eoc <= frame_end & converting;
            if (frame_end && converting) dout <= decision;
        end
    end

endmodule
