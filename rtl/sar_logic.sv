// A 10 ps step is ample for a 16 MHz sequencer. In co-simulation, ngspice can back up by about
// 1 ps after a rejected step, and Icarus cannot follow it back by more than one time step.
`timescale 1ns/10ps

// Sequencer of the 8-bit series-capacitor SAR converter. A 4-bit counter steps through the 16 cycles
// of a conversion, and the decisions d1..d8 are taken from DEC at the CLK edges that end cycles 6 to 13.
// Every switch control is the AND of a break register on CLK, which loads the switch state of the cycle
// being entered, and a make register on PH1, which copies it a phase gap later, so switches open at CLK
// and close at PH1. Capacitor 1 and the gain-setting capacitor charge from cycle 14 through cycle 0
// while the other reference capacitors reset, and the lower plates of the reference capacitors stay
// on VCM from cycle 14 until the capacitor is inserted. Reset opens every switch and restarts at the two reference-reset
// cycles, which flag no code.
module sar_logic (
    input  logic       clk,
    input  logic       ph1,
    input  logic       rst_n,
    input  logic       test,
    input  logic       dec,
    output logic       trk,
    output logic       flp,
    output logic       top,
    output logic       ce0,
    output logic [7:1] cs,
    output logic [7:1] cx,
    output logic       rst,
    output logic [8:1] hl,
    output logic       chg,
    output logic       gpar,
    output logic [7:1] sh,
    output logic [7:1] xs,
    output logic [7:1] xx,
    output logic       pen,
    output logic [7:0] d,
    output logic       eoc
);

    localparam int Switches = 50;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [7:0] decisions;
    logic [7:0] known;
    logic       test_q;
    logic       test_mode;
    logic       after_reset;

    logic [Switches-1:0] target;
    logic [Switches-1:0] break_q;
    logic [Switches-1:0] make_q;

    logic       next_trk, next_flp, next_top, next_ce0, next_rst, next_chg, next_gpar, next_pen;
    logic [7:1] next_cs, next_cx, next_sh, next_xs, next_xx;
    logic [7:1] next_hl;

    // Switch state of the cycle being entered
    always_comb begin
        next_cycle = cycle + 4'd1;
        test_mode = (next_cycle == 4'd0) ? test : test_q;

        // The edge into cycle 6+k brings d_k (bit 8-k), and that cycle's switches already use it.
        known = decisions;
        if (next_cycle >= 4'd7 && next_cycle <= 4'd14)
            known[3'(4'd14 - next_cycle)] = dec;

        next_trk = next_cycle <= 4'd5 && !test_mode;
        next_flp = next_cycle >= 4'd6 || test_mode;
        next_top = next_cycle <= 4'd5;
        next_ce0 = next_cycle == 4'd6;
        next_rst = next_cycle >= 4'd14 || next_cycle == 4'd0;
        next_chg = next_cycle >= 4'd14 || next_cycle == 4'd0;
        next_gpar = next_cycle >= 4'd14 || next_cycle <= 4'd2;
        next_pen = next_cycle >= 4'd4 && next_cycle <= 4'd13;

        // Charge sharing cascade
        next_sh[1] = next_cycle == 4'd1 || next_cycle == 4'd2;
        next_sh[2] = next_cycle == 4'd3 || next_cycle == 4'd4;
        next_sh[3] = next_cycle == 4'd5 || next_cycle == 4'd6;
        next_sh[4] = next_cycle == 4'd7 || next_cycle == 4'd8;
        next_sh[5] = next_cycle == 4'd9 || next_cycle == 4'd10;
        next_sh[6] = next_cycle == 4'd11;
        next_sh[7] = next_cycle == 4'd12;

        // Lower plates sit on VCM from the reset until their capacitor is inserted in cycle 6 + k,
        // so a capacitor never floats on both plates.
        next_hl[1] = next_cycle >= 4'd14 || next_cycle <= 4'd6;
        next_hl[2] = next_cycle >= 4'd14 || next_cycle <= 4'd7;
        next_hl[3] = next_cycle >= 4'd14 || next_cycle <= 4'd8;
        next_hl[4] = next_cycle >= 4'd14 || next_cycle <= 4'd9;
        next_hl[5] = next_cycle >= 4'd14 || next_cycle <= 4'd10;
        next_hl[6] = next_cycle >= 4'd14 || next_cycle <= 4'd11;
        next_hl[7] = next_cycle >= 4'd14 || next_cycle <= 4'd12;
    end

    // Comparator-end switches and lower-plate crossbars
    // A constant d0 = 1 makes the first crossbar, over the sampling capacitors, follow d1 alone.
    logic [7:0] step_decision;
    assign step_decision[0] = 1'b1;

    for (genvar k = 1; k <= 7; k++) begin : step
        assign step_decision[k] = known[8 - k];
        wire inserted = next_cycle == 4'(6 + k);
        wire held = next_cycle >= 4'(6 + k) && next_cycle <= 4'd13;
        wire straight = step_decision[k - 1] == step_decision[k];
        assign next_cs[k] = inserted && step_decision[k];
        assign next_cx[k] = inserted && !step_decision[k];
        assign next_xs[k] = held && straight;
        assign next_xx[k] = held && !straight;
    end

    assign target = {next_trk, next_flp, next_top, next_ce0, next_cs, next_cx, next_rst, next_hl,
                     next_chg, next_gpar, next_sh, next_xs, next_xx, next_pen};

    // Counter, decisions, TEST and result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd13;
            decisions <= '0;
            test_q <= 1'b0;
            after_reset <= 1'b1;
            d <= '0;
            eoc <= 1'b0;
        end else begin
            cycle <= next_cycle;
            decisions <= known;
            if (next_cycle == 4'd0)
                test_q <= test;
            eoc <= 1'b0;
            if (next_cycle == 4'd14) begin
                after_reset <= 1'b0;
                if (!after_reset) begin
                    d <= known;
                    eoc <= 1'b1;
                end
            end
        end
    end

    // Break on CLK, make on PH1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            break_q <= '0;
        else
            break_q <= target;
    end

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n)
            make_q <= '0;
        else
            make_q <= break_q;
    end

    assign {trk, flp, top, ce0, cs, cx, rst, hl[7:1], chg, gpar, sh, xs, xx, pen} = break_q & make_q;

    // Capacitor 8 is never inserted and is last used in share 7, so its lower plates are held
    // exactly as 7's are.
    assign hl[8] = hl[7];

endmodule
