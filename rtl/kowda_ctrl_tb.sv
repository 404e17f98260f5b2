`timescale 1ns / 1ps

module kowda_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int REF_EDGES = 256;
    localparam int READY_EDGES = REF_EDGES + 64;
    localparam int BREAK_EDGES = 4;
    localparam int RANDOM_CYCLES = 40000;
    localparam int PRINTED = 10;

    localparam int NONE = 0;
    localparam int DETECTOR = 1;
    localparam int REPLICA = 2;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [1:0] TSEL = 2'b00;
    logic       REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, READY;

    kowda_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .TSEL(TSEL),
        .REF_EN(REF_EN),
        .BIAS_EN(BIAS_EN),
        .DET_EN(DET_EN),
        .SEL_DET(SEL_DET),
        .SEL_REP(SEL_REP),
        .READY(READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // reference model
    // state is kept as edge counts since each event rather than as the design's
    // counters, and enabled is -1 while REF_EN is low
    bit model_known = 0;
    int released = 0;
    int enabled = -1;
    int held = NONE;
    int since_change = 0;
    bit pair_seen [4][4];
    logic [1:0] last_tsel = 2'b00;
    bit last_valid = 0;

    function automatic int target_of(logic en, logic [1:0] tsel);
        if (!en) return NONE;
        if (tsel == 2'b01) return DETECTOR;
        if (tsel == 2'b10) return REPLICA;
        return NONE;
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            model_known = 1;
            released = 0;
            enabled = -1;
            held = NONE;
            since_change = 0;
            last_valid = 0;
        end else if (released < 2) begin
            released = released + 1;
        end else begin
            if (EN && last_valid) pair_seen[last_tsel][TSEL] = 1;
            last_valid = EN;
            last_tsel = TSEL;

            if (!EN) enabled = -1;
            else if (enabled < READY_EDGES) enabled = enabled + 1;

            if (target_of(EN, TSEL) != held) begin
                held = target_of(EN, TSEL);
                since_change = 0;
            end else if (since_change < BREAK_EDGES) begin
                since_change = since_change + 1;
            end
        end
    end

    function automatic logic [5:0] expected();
        logic [5:0] outputs;
        outputs[5] = enabled >= 0;
        outputs[4] = enabled >= REF_EDGES;
        outputs[3] = held == DETECTOR;
        outputs[2] = held == DETECTOR && since_change >= BREAK_EDGES;
        outputs[1] = held == REPLICA && since_change >= BREAK_EDGES;
        outputs[0] = enabled >= READY_EDGES;
        return outputs;
    endfunction

    // comparison
    int cycle = 0;
    int failures = 0;
    int failed_cycle = -1;
    int checks = 0;
    bit unknown_seen [6];
    int unknown_printed = 0;
    string names [6] = '{"READY", "SEL_REP", "SEL_DET", "DET_EN", "BIAS_EN", "REF_EN"};

    task automatic compare(string when);
        logic [5:0] actual;
        logic [5:0] wanted;
        actual = {REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, READY};
        wanted = expected();
        checks = checks + 1;

        for (int i = 0; i < 6; i++) begin
            if ($isunknown(actual[i]) && !unknown_seen[i]) begin
                unknown_seen[i] = 1;
                if (unknown_printed < PRINTED)
                    $display("unknown: %s is %b at cycle %0d (%0t ps, %s)", names[i], actual[i], cycle, $time, when);
                unknown_printed = unknown_printed + 1;
            end
        end

        if (actual !== wanted) begin
            if (cycle != failed_cycle) failures = failures + 1;
            failed_cycle = cycle;
            if (failures <= PRINTED)
                $display("mismatch at cycle %0d (%0t ps, %s): REF_EN BIAS_EN DET_EN SEL_DET SEL_REP READY = %b, expected %b, EN=%b TSEL=%b RST_N=%b",
                         cycle, $time, when, actual, wanted, EN, TSEL, RST_N);
        end
    endtask

    // every cycle, a quarter period after the edge
    always @(posedge CLK) begin
        cycle = cycle + 1;
        #(PERIOD / 4);
        if (model_known) compare("cycle");
    end

    // the asynchronous clear, just after RST_N falls
    always @(negedge RST_N) begin
        #0.1;
        compare("reset");
    end

    // stimulus, applied on the falling edge so that it never races the rising one
    task automatic step(int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic reset(int low_cycles);
        RST_N = 1'b0;
        step(low_cycles);
        RST_N = 1'b1;
    endtask

    // a walk through all 16 ordered TSEL pairs
    logic [1:0] walk [17] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};

    task automatic select_walk(int hold);
        foreach (walk[i]) begin
            TSEL = walk[i];
            step(hold);
        end
    endtask

    task automatic enable_and_drop(int edges, int low);
        EN = 1'b1;
        step(edges);
        EN = 1'b0;
        step(low);
    endtask

    int seed = 20261;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    int phases [14] = '{1, 2, 3, 10, 255, 256, 257, 258, 300, 319, 320, 321, 322, 400};

    initial begin
        // power up without reset, so the outputs start unknown and are not judged
        step(3);

        // reset with EN and a selection waiting, released into the enable sequence
        RST_N = 1'b0;
        EN = 1'b1;
        TSEL = 2'b10;
        step(3);
        RST_N = 1'b1;
        step(READY_EDGES + 20);
        TSEL = 2'b01;
        step(10);
        EN = 1'b0;
        TSEL = 2'b00;
        step(5);

        // disable during each count and at its boundaries
        foreach (phases[i]) begin
            enable_and_drop(phases[i], 1);
            enable_and_drop(phases[i], 2);
        end

        // every TSEL pair after READY, held through the break and then changed inside it
        EN = 1'b1;
        step(READY_EDGES + 5);
        for (int hold = 6; hold >= 1; hold--) select_walk(hold);

        // change and return inside the break
        TSEL = 2'b10;
        step(6);
        for (int gap = 1; gap <= BREAK_EDGES; gap++) begin
            TSEL = 2'b01;
            step(gap);
            TSEL = 2'b10;
            step(gap);
        end
        step(6);

        // EN low with a selection made, then EN back with it still set
        EN = 1'b0;
        step(3);
        EN = 1'b1;
        step(8);
        EN = 1'b0;
        step(1);
        EN = 1'b1;
        step(2);
        EN = 1'b0;
        TSEL = 2'b00;
        step(5);

        // every TSEL pair during the reference count, and with EN low
        EN = 1'b1;
        step(2);
        select_walk(6);
        select_walk(2);
        step(REF_EDGES);
        select_walk(3);
        EN = 1'b0;
        select_walk(6);
        TSEL = 2'b00;
        step(3);

        // reset inside the synchroniser
        RST_N = 1'b0;
        EN = 1'b1;
        step(2);
        RST_N = 1'b1;
        step(1);
        reset(1);
        step(2);
        reset(2);

        // reset in each phase of the enable sequence
        foreach (phases[i]) begin
            step(phases[i]);
            reset(1 + i % 3);
        end
        step(READY_EDGES + 5);

        // reset during the break and with each selection made
        TSEL = 2'b10;
        step(2);
        reset(1);
        step(8);
        reset(2);
        step(6);
        TSEL = 2'b01;
        step(3);
        reset(1);
        step(10);
        reset(1);
        TSEL = 2'b11;
        step(READY_EDGES + 5);

        // reset shorter than a cycle, released before the next rising edge
        TSEL = 2'b10;
        step(10);
        RST_N = 1'b0;
        #(PERIOD / 4);
        RST_N = 1'b1;
        step(12);
        EN = 1'b0;
        step(3);

        // random inputs with a fixed seed
        repeat (RANDOM_CYCLES) begin
            if (draw(3000) == 0) RST_N = 1'b0;
            else if (!RST_N && draw(3) == 0) RST_N = 1'b1;
            if (draw(500) == 0) EN = ~EN;
            if (draw(6) == 0) TSEL = draw(4);
            step(1);
        end
        RST_N = 1'b1;
        step(2);

        report();
        $finish;
    end

    task automatic report();
        int unknown_outputs = 0;
        int pairs = 0;
        foreach (unknown_seen[i]) unknown_outputs += unknown_seen[i];
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) pairs += pair_seen[from][to];
        $display("cycles checked: %0d, TSEL pairs covered: %0d of 16", checks, pairs);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

endmodule
