`timescale 1ns / 1ps

module kowda_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int REF_EDGES = 256;
    localparam int READY_EDGES = REF_EDGES + 64;
    localparam int BREAK_EDGES = 4;
    localparam int HOLD_EDGES = REF_EDGES - 2;
    localparam int RANDOM_CYCLES = 40000;
    localparam int PRINTED = 10;

    localparam int NONE = 0;
    localparam int DETECTOR = 1;
    localparam int REPLICA = 2;

    // orders of a MODE change against the other inputs, each phase taken at the edge
    // where the synchronised change reaches ADAPT, once for each direction
    localparam int PHASES = 10;
    localparam int IDLE = 0;
    localparam int STARTING = 1;
    localparam int WAITING = 2;
    localparam int BEFORE_RISE = 3;
    localparam int RISING = 4;
    localparam int SETTLING = 5;
    localparam int RUNNING = 6;
    localparam int FALLING_OFF = 7;
    localparam int FALLING_ON = 8;
    localparam int BREAKING = 9;
    localparam int RELEASED = 2 * PHASES;
    localparam int WITHDRAWN = RELEASED + 1;
    localparam int RESET_HELD = RELEASED + 2;
    localparam int RESET_IN_FLIGHT = RELEASED + 3;
    localparam int RESET_ADAPTIVE = RELEASED + 4;
    localparam int MODE_IN_RESET = RELEASED + 5;
    localparam int MODE_IN_RELEASE = RELEASED + 6;
    localparam int ORDERS = RELEASED + 7;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [1:0] TSEL = 2'b00;
    logic       MODE = 1'b0;
    logic       REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, READY, ADAPT;

    kowda_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .TSEL(TSEL),
        .MODE(MODE),
        .REF_EN(REF_EN),
        .BIAS_EN(BIAS_EN),
        .DET_EN(DET_EN),
        .SEL_DET(SEL_DET),
        .SEL_REP(SEL_REP),
        .READY(READY),
        .ADAPT(ADAPT)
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
    bit [1:0] mode_sync = '0;
    bit adapt = 0;
    bit arrived_mode = 0;
    bit held_off = 0;
    bit order_seen [ORDERS];
    string phase_names [PHASES] = '{
        "idle", "REF_EN rising", "reference wait", "edge before BIAS_EN rises", "BIAS_EN rising",
        "bias settling", "READY", "EN falling with the bias off", "EN falling with the bias on", "TSEL break"};
    string event_names [ORDERS - RELEASED] = '{
        "held change released", "held change withdrawn", "held change reset",
        "reset in the synchroniser", "reset while adaptive", "MODE in reset", "MODE in release"};

    function automatic int target_of(logic en, logic [1:0] tsel);
        if (!en) return NONE;
        if (tsel == 2'b01) return DETECTOR;
        if (tsel == 2'b10) return REPLICA;
        return NONE;
    endfunction

    function automatic int phase_of();
        if (!EN) begin
            if (enabled < 0) return IDLE;
            return enabled < REF_EDGES ? FALLING_OFF : FALLING_ON;
        end
        if (enabled < 0) return STARTING;
        if (enabled < HOLD_EDGES) return WAITING;
        if (enabled == HOLD_EDGES) return BEFORE_RISE;
        if (enabled < REF_EDGES) return RISING;
        return enabled < READY_EDGES ? SETTLING : RUNNING;
    endfunction

    function automatic bit breaking();
        return target_of(EN, TSEL) != held || (held != NONE && since_change < BREAK_EDGES);
    endfunction

    task automatic seen(int order);
        order_seen[order] = 1;
    endtask

    function automatic string order_name(int order);
        if (order >= RELEASED) return event_names[order - RELEASED];
        return {phase_names[order % PHASES], order < PHASES ? ", to fixed" : ", to adaptive"};
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            if (model_known && released == 2) begin
                if (held_off) seen(RESET_HELD);
                if (MODE != mode_sync[0] || mode_sync[0] != mode_sync[1]) seen(RESET_IN_FLIGHT);
                if (adapt) seen(RESET_ADAPTIVE);
            end
            model_known = 1;
            released = 0;
            enabled = -1;
            held = NONE;
            since_change = 0;
            last_valid = 0;
            mode_sync = '0;
            adapt = 0;
            arrived_mode = 0;
            held_off = 0;
        end else if (released < 2) begin
            released = released + 1;
        end else begin
            if (EN && last_valid) pair_seen[last_tsel][TSEL] = 1;
            last_valid = EN;
            last_tsel = TSEL;

            if (mode_sync[1] != arrived_mode) begin
                seen(phase_of() + PHASES * mode_sync[1]);
                if (breaking()) seen(BREAKING + PHASES * mode_sync[1]);
            end
            arrived_mode = mode_sync[1];

            if (enabled < HOLD_EDGES) begin
                if (held_off) seen(mode_sync[1] != adapt ? RELEASED : WITHDRAWN);
                held_off = 0;
                adapt = mode_sync[1];
            end else if (mode_sync[1] != adapt) begin
                held_off = 1;
            end else if (held_off) begin
                seen(WITHDRAWN);
                held_off = 0;
            end
            mode_sync = {mode_sync[0], MODE};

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

    // MODE changes in reset and in its release
    always @(MODE) begin
        if (model_known) begin
            if (!RST_N) seen(MODE_IN_RESET);
            else if (released < 2) seen(MODE_IN_RELEASE);
        end
    end

    function automatic logic [6:0] expected();
        logic [6:0] outputs;
        outputs[6] = enabled >= 0;
        outputs[5] = enabled >= REF_EDGES;
        outputs[4] = held == DETECTOR;
        outputs[3] = held == DETECTOR && since_change >= BREAK_EDGES;
        outputs[2] = held == REPLICA && since_change >= BREAK_EDGES;
        outputs[1] = enabled >= READY_EDGES;
        outputs[0] = adapt;
        return outputs;
    endfunction

    // comparison
    int cycle = 0;
    int failures = 0;
    int failed_cycle = -1;
    int checks = 0;
    bit unknown_seen [7];
    int unknown_printed = 0;
    string names [7] = '{"ADAPT", "READY", "SEL_REP", "SEL_DET", "DET_EN", "BIAS_EN", "REF_EN"};

    task automatic fail(string message);
        if (cycle != failed_cycle) failures = failures + 1;
        failed_cycle = cycle;
        if (failures <= PRINTED) $display("%s", message);
    endtask

    task automatic compare(string when);
        logic [6:0] actual;
        logic [6:0] wanted;
        actual = {REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, READY, ADAPT};
        wanted = expected();
        checks = checks + 1;

        for (int i = 0; i < 7; i++) begin
            if ($isunknown(actual[i]) && !unknown_seen[i]) begin
                unknown_seen[i] = 1;
                if (unknown_printed < PRINTED)
                    $display("unknown: %s is %b at cycle %0d (%0t ps, %s)", names[i], actual[i], cycle, $time, when);
                unknown_printed = unknown_printed + 1;
            end
        end

        if (actual !== wanted)
            fail($sformatf("mismatch at cycle %0d (%0t ps, %s): REF_EN BIAS_EN DET_EN SEL_DET SEL_REP READY ADAPT = %b, expected %b, EN=%b TSEL=%b MODE=%b RST_N=%b",
                           cycle, $time, when, actual, wanted, EN, TSEL, MODE, RST_N));
    endtask

    // mode rule on the outputs alone, apart from the model
    // ADAPT must not move at an edge with BIAS_EN high on either side of it, nor at the
    // edge before BIAS_EN rises
    logic bias_before;
    logic adapt_before;
    bit moved_before = 0;
    bit reset_between = 1;

    task automatic check_rule();
        bit moved;
        if (reset_between || !RST_N || $isunknown({bias_before, adapt_before, BIAS_EN, ADAPT})) begin
            moved_before = 0;
            return;
        end

        moved = ADAPT != adapt_before;
        if (moved && (bias_before || BIAS_EN))
            fail($sformatf("rule broken at cycle %0d (%0t ps): ADAPT moved with BIAS_EN %b before and %b after the edge",
                           cycle, $time, bias_before, BIAS_EN));
        if (BIAS_EN && !bias_before && moved_before)
            fail($sformatf("rule broken at cycle %0d (%0t ps): BIAS_EN rose one edge after ADAPT moved", cycle, $time));
        moved_before = moved;
    endtask

    // every cycle, a quarter period after the edge
    always @(posedge CLK) begin
        cycle = cycle + 1;
        bias_before = BIAS_EN;
        adapt_before = ADAPT;
        reset_between = !RST_N;
        #(PERIOD / 4);
        if (model_known) begin
            compare("cycle");
            check_rule();
        end
    end

    // the asynchronous clear, just after RST_N falls
    always @(negedge RST_N) begin
        reset_between = 1;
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

    // MODE changes, each lead falling edges from the event (ahead of it when negative)
    task automatic settle_mode(logic value);
        MODE = value;
        step(4);
    endtask

    task automatic mode_against_enable(int lead, logic value);
        settle_mode(!value);
        if (lead < 0) begin
            MODE = value;
            step(-lead);
            EN = 1'b1;
        end else begin
            EN = 1'b1;
            step(lead);
            MODE = value;
        end
        step(READY_EDGES + 5);
        EN = 1'b0;
        step(4);
    endtask

    task automatic mode_against_fall(int on_edges, int lead, logic value);
        settle_mode(!value);
        EN = 1'b1;
        if (lead < 0) begin
            step(on_edges + lead);
            MODE = value;
            step(-lead);
            EN = 1'b0;
        end else begin
            step(on_edges);
            EN = 1'b0;
            step(lead);
            MODE = value;
        end
        step(6);
    endtask

    task automatic mode_against_select(int on_edges, int lead);
        EN = 1'b1;
        step(on_edges);
        if (lead < 0) begin
            MODE = ~MODE;
            step(-lead);
            TSEL = 2'b01;
        end else begin
            TSEL = 2'b01;
            step(lead);
            MODE = ~MODE;
        end
        step(8);
        TSEL = 2'b10;
        step(8);
        EN = 1'b0;
        TSEL = 2'b00;
        step(4);
    endtask

    task automatic mode_pulse(int on_edges, int width);
        EN = 1'b1;
        step(on_edges);
        MODE = ~MODE;
        step(width);
        MODE = ~MODE;
        step(6);
        EN = 1'b0;
        step(4);
    endtask

    int seed = 20261;
    int mode_seed = 7193;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    int phases [14] = '{1, 2, 3, 10, 255, 256, 257, 258, 300, 319, 320, 321, 322, 400};
    int mode_leads [18] = '{-3, -2, -1, 0, 1, 100, 251, 252, 253, 254, 255, 256, 300, 316, 317, 318, 319, 400};
    int fall_edges [2] = '{100, READY_EDGES + 5};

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

        // MODE against EN rising, arriving in every phase of the sequence, both ways
        for (int value = 0; value < 2; value++)
            foreach (mode_leads[i]) mode_against_enable(mode_leads[i], value);

        // MODE against EN falling, with the bias off and on
        for (int value = 0; value < 2; value++)
            foreach (fall_edges[i])
                for (int lead = -4; lead <= 3; lead++) mode_against_fall(fall_edges[i], lead, value);

        // MODE pulses, passed in the reference wait and held off around and after BIAS_EN
        foreach (fall_edges[i])
            for (int width = 1; width <= 4; width++) mode_pulse(fall_edges[i], width);
        for (int width = 1; width <= 4; width++) mode_pulse(REF_EDGES - 4, width);

        // MODE against a TSEL change, in the reference wait and after READY
        foreach (fall_edges[i])
            for (int lead = -3; lead <= 5; lead++) mode_against_select(fall_edges[i], lead);
        settle_mode(1'b0);

        // MODE in reset and in its release
        RST_N = 1'b0;
        step(1);
        MODE = 1'b1;
        step(1);
        RST_N = 1'b1;
        MODE = 1'b0;
        step(1);
        MODE = 1'b1;
        step(6);

        // reset with ADAPT set, with a change in the synchroniser, and with one held off
        reset(1);
        step(6);
        for (int lead = 0; lead <= 2; lead++) begin
            MODE = ~MODE;
            step(lead);
            reset(1);
            step(6);
        end
        EN = 1'b1;
        step(READY_EDGES + 5);
        MODE = ~MODE;
        step(4);
        reset(1);
        step(REF_EDGES - 3);
        MODE = ~MODE;
        step(2);
        reset(2);
        EN = 1'b0;
        step(6);

        // reset shorter than a cycle with ADAPT set
        MODE = 1'b1;
        step(6);
        RST_N = 1'b0;
        #(PERIOD / 4);
        RST_N = 1'b1;
        step(8);

        // random inputs with a fixed seed, MODE from a seed of its own
        repeat (RANDOM_CYCLES) begin
            if (draw(3000) == 0) RST_N = 1'b0;
            else if (!RST_N && draw(3) == 0) RST_N = 1'b1;
            if (draw(500) == 0) EN = ~EN;
            if (draw(6) == 0) TSEL = draw(4);
            if ($unsigned($random(mode_seed)) % 25 == 0) MODE = ~MODE;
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
        int orders = 0;
        foreach (unknown_seen[i]) unknown_outputs += unknown_seen[i];
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) pairs += pair_seen[from][to];
        foreach (order_seen[i]) orders += order_seen[i];
        $display("cycles checked: %0d, TSEL pairs covered: %0d of 16", checks, pairs);
        $display("MODE orders covered: %0d of %0d", orders, ORDERS);
        foreach (order_seen[i])
            if (!order_seen[i]) $display("MODE order not covered: %s", order_name(i));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

endmodule
