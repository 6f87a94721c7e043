`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam realtime PERIOD = 14.286;
    localparam int FRAME_CYCLES = 14;
    localparam int LAST_SLOT = FRAME_CYCLES - 1;
    localparam int REPORTED_MISMATCHES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic start = 1'b0;
    logic cmp = 1'b0;

    logic sample, comp_en, eoc, ready;
    logic [8:0] up, dn;
    logic [9:0] dout;

    logic expected_sample, expected_comp_en, expected_eoc, expected_ready;
    logic [8:0] expected_up, expected_dn;
    logic [9:0] expected_dout;

    integer seed = 1;
    bit late_eoc;
    logic eoc_last_cycle = 1'b0;

    int failures;
    int conversions;
    int checks;
    int interrupted;
    int wake_resets;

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

    sar_ctrl_reference reference (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .start(start),
        .cmp(cmp),
        .sample(expected_sample),
        .comp_en(expected_comp_en),
        .eoc(expected_eoc),
        .ready(expected_ready),
        .up(expected_up),
        .dn(expected_dn),
        .dout(expected_dout)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // behavioural converter
    int level;

    function automatic int pick_level();
        case (draw(8))
            0: return draw(24) - 12;
            1: return 1012 + draw(24);
            2: return 64 * (1 + draw(15)) - 2 + draw(4);
            default: return draw(1024);
        endcase
    endfunction

    function automatic int ideal_code(int value);
        return value < 0 ? 0 : value > 1023 ? 1023 : value;
    endfunction

    // The residue is kept in half LSB about the middle of the input's code, so it is odd and never zero.
    function automatic logic decide();
        int residue;
        if (^{up, dn} === 1'bx) return 1'bx;
        residue = 2 * (level - 512) + 1;
        for (int b = 0; b < 9; b++) residue -= 2 * (int'(up[b]) - int'(dn[b])) * (1 << b);
        return residue > 0;
    endfunction

    always @(negedge sample) level = pick_level();

    // The comparator is clocked by the rising edge while comp_en is high; outside that its output is
    // random, so a decision taken at the wrong time shows in the code.
    always @(posedge clk) begin
        #1;
        if (comp_en === 1'b1) cmp = decide();
        else cmp = 1'(draw(2));
    end

    // checks against the reference
    task automatic compare(string name, logic [9:0] actual, logic [9:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch at %0.3f ns: %s is %b, expected %b", $realtime, name, actual, expected);
        end
    endtask

    // a weight tied to VREF and VSS at once
    always @(up or dn) begin
        checks++;
        if (|(up & dn) === 1'b1) begin
            failures++;
            $display("up and dn high together at %0.3f ns: %b", $realtime, up & dn);
        end
    end

    task automatic check(bit at_frame_check);
        logic eoc_wanted;
        eoc_wanted = late_eoc ? eoc_last_cycle : expected_eoc;
        compare("sample", 10'(sample), 10'(expected_sample));
        compare("comp_en", 10'(comp_en), 10'(expected_comp_en));
        compare("eoc", 10'(eoc), 10'(eoc_wanted));
        compare("ready", 10'(ready), 10'(expected_ready));
        compare("up", 10'(up), 10'(expected_up));
        compare("dn", 10'(dn), 10'(expected_dn));
        compare("dout", dout, expected_dout);
        if (at_frame_check && eoc_wanted === 1'b1) begin
            conversions++;
            compare("dout against the ideal code", dout, 10'(ideal_code(level)));
        end
        if (at_frame_check) eoc_last_cycle = expected_eoc;
    endtask

    always @(posedge clk) begin
        #(PERIOD / 2 - 1.0);
        check(0);
        #(PERIOD / 2);
        check(1);
    end

    // stimulus
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic next_edge();
        @(posedge clk);
        #0.5;
    endtask

    // Inputs move 1 ns or more away from either clock edge, at a different point in every call.
    task automatic inside_cycle();
        real fraction;
        fraction = draw(1000) / 1000.0;
        if (draw(2)) #(0.5 + 5.0 * fraction);
        else #(PERIOD / 2 + 0.5 + 5.0 * fraction);
    endtask

    task automatic odd_moment();
        next_edge();
        inside_cycle();
    endtask

    task automatic until_slot(int wanted, bit converting);
        do next_edge(); while (reference.slot != wanted || reference.converting != converting);
    endtask

    task automatic release_clear();
        odd_moment();
        rst_n = 1'b1;
        pd = 1'b0;
    endtask

    task automatic power_down(int length);
        if (reference.converting) interrupted++;
        pd = 1'b1;
        cycles(length);
        release_clear();
    endtask

    task automatic random_run(int length, int start_toggle, int pd_chance, int reset_chance);
        repeat (length) begin
            odd_moment();
            if (draw(start_toggle) == 0) start = ~start;
            if (draw(pd_chance) == 0) begin
                power_down(1 + draw(20));
            end else if (draw(reset_chance) == 0) begin
                if (!reference.ready) wake_resets++;
                rst_n = 1'b0;
                cycles(draw(3));
                release_clear();
            end
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        late_eoc = $test$plusargs("late_eoc");

        // power-up, back to back from the first frame after the wake
        cycles(3);
        release_clear();
        start = 1'b1;
        cycles(FRAME_CYCLES * 40);

        // START dropping and rising at odd cycles
        repeat (300) begin
            odd_moment();
            if (draw(5) == 0) start = ~start;
        end

        // power-down in every slot of a conversion
        start = 1'b1;
        for (int slot = 0; slot <= LAST_SLOT; slot++) begin
            repeat (2) begin
                until_slot(slot, 1);
                inside_cycle();
                power_down(1 + draw(40));
                cycles(FRAME_CYCLES * (6 + draw(3)));
            end
        end

        // reset and power-down during the wake
        for (int frame = 0; frame < 4; frame++) begin
            repeat (3) begin
                until_slot(draw(FRAME_CYCLES), 1);
                inside_cycle();
                pd = 1'b1;
                cycles(2);
                release_clear();
                cycles(FRAME_CYCLES * frame + 2 + draw(12));
                odd_moment();
                wake_resets++;
                if (draw(2)) begin
                    rst_n = 1'b0;
                    #(2.0 + draw(4));
                    rst_n = 1'b1;
                end else begin
                    power_down(1 + draw(5));
                end
                cycles(FRAME_CYCLES * 8);
            end
        end

        // START held low through the wake, raised later
        odd_moment();
        rst_n = 1'b0;
        start = 1'b0;
        release_clear();
        cycles(FRAME_CYCLES * 6 + draw(FRAME_CYCLES));
        odd_moment();
        start = 1'b1;
        cycles(FRAME_CYCLES * 20);

        // everything at random
        random_run(20000, 12, 500, 700);

        cycles(FRAME_CYCLES * 3);
        if (checks == 0) $fatal(1, "no checks made");
        $display("controller bench: %0d checks, %0d conversions interrupted, %0d resets or power-downs in the wake",
                 checks, interrupted, wake_resets);
        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $finish(0);
    end

    initial begin
        #(PERIOD * 100000);
        $fatal(1, "controller bench did not finish");
    end

endmodule
