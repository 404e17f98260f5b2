`timescale 1ns / 1ps

module kowda_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] TSEL,
    input  logic       MODE,
    output logic       REF_EN,
    output logic       BIAS_EN,
    output logic       DET_EN,
    output logic       SEL_DET,
    output logic       SEL_REP,
    output logic       READY,
    output logic       ADAPT
);

    localparam int REF_CYCLES = 256;
    localparam int BIAS_CYCLES = 64;
    localparam int BREAK_CYCLES = 4;

    typedef enum logic [1:0] {
        NONE,
        DETECTOR,
        REPLICA
    } selection_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // enable sequence
    logic [7:0] count;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            REF_EN  <= 1'b0;
            BIAS_EN <= 1'b0;
            READY   <= 1'b0;
            count   <= '0;
        end else if (!EN) begin
            REF_EN  <= 1'b0;
            BIAS_EN <= 1'b0;
            READY   <= 1'b0;
            count   <= '0;
        end else if (!REF_EN) begin
            REF_EN <= 1'b1;
            count  <= '0;
        end else if (!BIAS_EN) begin
            if (count == REF_CYCLES - 1) begin
                BIAS_EN <= 1'b1;
                count   <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (!READY) begin
            if (count == BIAS_CYCLES - 1) READY <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // mode synchroniser
    logic [1:0] mode_sync;
    logic       mode_hold;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) mode_sync <= '0;
        else mode_sync <= {mode_sync[0], MODE};
    end

    // mode select
    // ADAPT also holds at the last two edges of the reference wait, which leaves it
    // steady for a whole cycle before BIAS_EN rises
    assign mode_hold = BIAS_EN || (REF_EN && count >= REF_CYCLES - 2);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) ADAPT <= 1'b0;
        else if (!mode_hold) ADAPT <= mode_sync[1];
    end

    // test select
    selection_t target;
    selection_t held;
    logic [2:0] gap;

    always_comb begin
        target = NONE;
        if (EN) begin
            case (TSEL)
                2'b01:   target = DETECTOR;
                2'b10:   target = REPLICA;
                default: target = NONE;
            endcase
        end
    end

    // both selects drop at once and the new one rises after the break, so the
    // pass devices never join DET to REP; the detector is enabled for the break
    // so that its hold capacitor has settled when it reaches TEST
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            held    <= NONE;
            gap     <= '0;
            DET_EN  <= 1'b0;
            SEL_DET <= 1'b0;
            SEL_REP <= 1'b0;
        end else if (target != held) begin
            held    <= target;
            gap     <= '0;
            DET_EN  <= target == DETECTOR;
            SEL_DET <= 1'b0;
            SEL_REP <= 1'b0;
        end else if (held != NONE && gap != BREAK_CYCLES) begin
            gap <= gap + 1'b1;
            if (gap == BREAK_CYCLES - 1) begin
                SEL_DET <= held == DETECTOR;
                SEL_REP <= held == REPLICA;
            end
        end
    end

endmodule
