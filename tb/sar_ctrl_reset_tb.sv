`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam realtime PERIOD = 14.286;
    localparam int FRAME_CYCLES = 14;

    logic clk = 1'b0;
    bit clock_running = 1'b1;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic start = 1'bx;
    logic cmp = 1'bx;

    logic sample, comp_en, eoc, ready;
    logic [8:0] up, dn;
    logic [9:0] dout;

    integer seed = 3;
    bit watching;
    int samples;
    int unknown_bits;
    int conversions;

    sar_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .start(start),
        .cmp(cmp),
        .sample(sample),
        .comp_en(comp_en),
        .eoc(eoc),
        .ready(ready),
        .up(up),
        .dn(dn),
        .dout(dout)
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // The comparator output is unknown except just after a rising edge that it evaluates on.
    always @(posedge clk) begin
        #1;
        if (comp_en === 1'b1) cmp = $random(seed);
        else cmp = 1'bx;
    end

    // unknown output bits, sampled on a grid of their own so that a stopped clock is still watched
    logic [31:0] outputs;
    assign outputs = {dout, dn, up, ready, eoc, comp_en, sample};

    initial forever begin
        #(PERIOD / 4);
        if (watching) begin
            samples++;
            for (int bit_index = 0; bit_index < 32; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits++;
        end
    end

    always @(posedge eoc) conversions++;

    task automatic watch_from_next_edge();
        @(clk);
        watching = 1'b1;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #3.1;
    endtask

    initial begin
        watching = $test$plusargs("watch_from_power_up");

        // power-up with every input unknown, then reset alone
        #5.3;
        rst_n = 1'b0;
        watch_from_next_edge();
        cycles(20);

        // PD held across the release of reset, with the clock stopped for a while
        pd = 1'b1;
        cycles(3);
        rst_n = 1'b1;
        cycles(20);
        clock_running = 1'b0;
        #(PERIOD * 30);
        clock_running = 1'b1;
        cycles(10);

        // wake with START low, then conversions
        start = 1'b0;
        pd = 1'b0;
        cycles(FRAME_CYCLES * 8);
        start = 1'b1;
        cycles(FRAME_CYCLES * 6 + 8);

        // PD in mid-conversion, START and CMP unknown while it is held
        watching = 1'b0;
        pd = 1'b1;
        start = 1'bx;
        watch_from_next_edge();
        cycles(30);

        // PD unknown while reset is asserted
        rst_n = 1'b0;
        pd = 1'bx;
        cycles(20);

        if (samples == 0 || conversions == 0) $fatal(1, "no outputs sampled or no conversion made");
        $display("reset test: %0d output samples, %0d conversions", samples, conversions);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish(0);
    end

    initial begin
        #(PERIOD * 2000);
        $fatal(1, "reset test did not finish");
    end

endmodule
