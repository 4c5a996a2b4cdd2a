`timescale 1ns/1ps

// Self-checking bench of sar_logic against an ideal series-capacitor DAC and comparator
module sar_logic_tb;

    localparam real Period = 62.5;
    localparam real Gap = 2.5;
    localparam real Tolerance = 1e-9;
    localparam int MaxMessages = 200;

    typedef struct packed {
        logic       trk, flp, top, ce0;
        logic [7:1] cs, cx;
        logic       rst;
        logic [8:1] hl;
        logic       chg, gpar;
        logic [7:1] sh, xs, xx;
        logic       pen;
    } switch_set;

    logic clk = 1'b0;
    logic ph1 = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic dec = 1'b0;

    wire       trk, flp, top, ce0, rst, chg, gpar, pen, eoc;
    wire [7:1] cs, cx, sh, xs, xx;
    wire [8:1] hl;
    wire [7:0] d;

    sar_logic dut (.*);

    switch_set sw;
    assign sw = {trk, flp, top, ce0, cs, cx, rst, hl, chg, gpar, sh, xs, xx, pen};

    // Clock and the make phase
    always begin
        #(Period / 2) clk = 1'b1;
        #(Gap) ph1 = 1'b1;
        #(Period / 2 - Gap);
        clk = 1'b0;
        ph1 = 1'b0;
    end

    // Reference cycle count, decisions, mode and expected result
    logic [22:0] schedule [0:15];
    int cycle_ref = 13;
    bit fresh = 1'b1;
    bit conversion_open = 1'b0;
    bit result_due = 1'b0;
    bit mode = 1'b0;
    bit [1:8] bench_d;
    real expected_vid = 0.0;
    logic [7:0] last_code = '0;

    bit directed = 1'b0;
    logic [7:0] pattern = '0;
    bit conversion_directed = 1'b0;
    logic [7:0] conversion_pattern = '0;

    bit result_checked = 1'b0;
    event entered, strobed;

    // Bookkeeping
    integer failures = 0;
    integer messages = 0;
    integer log_file;
    bit armed = 1'b0;

    task automatic fail(input string text);
        failures++;
        if (messages < MaxMessages)
            $fdisplay(log_file, "%0.3f ns cycle %0d: %s", $realtime, cycle_ref, text);
        messages++;
    endtask

    // Ideal DAC state, in LSB of the differential input (6.25 mV) for every single-ended voltage
    real vip = 0.0, vin = 0.0;
    real sample_p = 0.0, sample_n = 0.0;
    real cap_a [1:8];
    real cap_b [1:8];

    initial
        for (int k = 1; k <= 8; k++) begin
            cap_a[k] = 0.0;
            cap_b[k] = 0.0;
        end

    // Reset, reference charge and sharing act on the capacitors as ideal equal capacitors. Each needs
    // the capacitor's lower plate held on VCM.
    task automatic update_charges(input bit check);
        real shared;
        if (top === 1'b1 && trk === 1'b1 && flp !== 1'b1) begin
            sample_p = -vip;
            sample_n = -vin;
        end
        if (top === 1'b1 && flp === 1'b1 && trk !== 1'b1) begin
            sample_p = 0.0;
            sample_n = 0.0;
        end
        if (rst === 1'b1)
            for (int k = 2; k <= 8; k++) begin
                if (check && armed && hl[k] !== 1'b1)
                    fail($sformatf("upper plates of capacitor %0d reset with the lower plates floating", k));
                cap_a[k] = 0.0;
                cap_b[k] = 0.0;
            end
        if (chg === 1'b1) begin
            if (check && armed && hl[1] !== 1'b1)
                fail("capacitor 1 charged with its lower plates floating");
            cap_a[1] = 64.0;
            cap_b[1] = -64.0;
        end
        for (int k = 1; k <= 7; k++)
            if (sh[k] === 1'b1) begin
                if (check && armed && (hl[k] !== 1'b1 || hl[k + 1] !== 1'b1))
                    fail($sformatf("share %0d with a lower plate floating", k));
                shared = (cap_a[k] + cap_a[k + 1]) / 2.0;
                cap_a[k] = shared;
                cap_a[k + 1] = shared;
                shared = (cap_b[k] + cap_b[k + 1]) / 2.0;
                cap_b[k] = shared;
                cap_b[k + 1] = shared;
            end
    endtask

    // Outputs that change together can arrive in separate events, so the hold checks wait for the strobe.
    always @(sw or vip or vin) update_charges(1'b0);

    // Comparator node voltage (side 0 = XP, 1 = XN), found by walking its chain down to a sampling
    // capacitor. The chain is invalid unless the node has exactly one switch on, every lower plate on
    // the way has exactly one crossbar on, and the walk ends on the node's own sampling capacitor.
    task automatic comparator_node(input bit side, output real v, output bit valid);
        int level;
        bit polarity;
        bit stack;
        bit done;
        v = 0.0;
        valid = (top + ce0 + $countones(cs) + $countones(cx)) == 1;
        if (valid && !top) begin
            if (ce0) begin
                stack = side;
                done = 1'b1;
            end else begin
                done = 1'b0;
                for (int k = 1; k <= 7; k++)
                    if (cs[k] || cx[k]) begin
                        level = k;
                        polarity = side ^ cx[k];
                    end
            end

            // polarity 0 is an A capacitor (VREFP side), 1 a B capacitor
            while (valid && !done) begin
                v += polarity ? cap_b[level] : cap_a[level];
                if (xs[level] + xx[level] != 1) begin
                    valid = 1'b0;
                end else if (level == 1) begin
                    stack = polarity ^ xx[1];
                    done = 1'b1;
                end else begin
                    polarity = polarity ^ xx[level];
                    level--;
                end
            end

            if (valid && (stack != side || flp + trk != 1))
                valid = 1'b0;
            if (valid)
                v += (side ? sample_n : sample_p) + (trk ? (side ? vin : vip) : 0.0);
        end
    endtask

    // Plates and the switches on each. The B plates carry the same controls as the A plates.
    localparam int Plates = 19;
    switch_set plate_mask [0:Plates - 1];
    string plate_name [0:Plates - 1];
    switch_set allowed_charge, allowed_share;

    initial begin
        switch_set mask;
        logic [7:1] step_mask, below, above;
        int n;

        mask = '0; mask.top = 1; mask.ce0 = 1; mask.xs[1] = 1; mask.xx[1] = 1;
        plate_mask[0] = mask; plate_name[0] = "SP/SN";
        mask = '0; mask.trk = 1; mask.flp = 1;
        plate_mask[1] = mask; plate_name[1] = "BP/BN";
        mask = '0; mask.top = 1; mask.ce0 = 1; mask.cs = '1; mask.cx = '1;
        plate_mask[2] = mask; plate_name[2] = "XP/XN";
        n = 3;

        // Upper plates
        for (int k = 1; k <= 8; k++) begin
            step_mask = (k <= 7) ? 7'b1 << (k - 1) : '0;
            below = (k >= 2) ? 7'b1 << (k - 2) : '0;
            above = (k <= 6) ? 7'b1 << k : '0;
            plate_mask[n] = {4'b0000, step_mask, step_mask, k != 1, 8'b0, k == 1, k == 1,
                             below | step_mask, above, above, 1'b0};
            plate_name[n] = $sformatf("UA%0d/UB%0d", k, k);
            n++;
        end

        // Lower plates
        for (int k = 1; k <= 8; k++) begin
            step_mask = (k <= 7) ? 7'b1 << (k - 1) : '0;
            below = (k >= 2) ? 7'b1 << (k - 2) : '0;
            plate_mask[n] = {4'b0000, 7'b0, 7'b0, 1'b0, 8'b1 << (k - 1), 1'b0, 1'b0,
                             7'b0, step_mask, step_mask, 1'b0};
            plate_name[n] = $sformatf("LA%0d/LB%0d", k, k);
            n++;
        end

        // The gain capacitor charges with, and shares beside, capacitor 1.
        allowed_charge = '0; allowed_charge.gpar = 1; allowed_charge.chg = 1;
        allowed_share = '0; allowed_share.gpar = 1; allowed_share.sh[1] = 1;
    end

    // Plate check on every output change
    always @(sw) if (armed) begin
        switch_set on;
        for (int p = 0; p < Plates; p++) begin
            on = sw & plate_mask[p];
            if ($countones(on) > 1 && on !== allowed_charge && on !== allowed_share)
                fail($sformatf("plate %s has switches %b on together", plate_name[p], on));
        end
    end

    // Break-before-make: switches open only at CLK or reset and close only at PH1.
    realtime clk_rise = -1.0, ph1_rise = -1.0, reset_fall = -1.0;
    switch_set previous_sw = '0;

    always @(posedge clk) clk_rise = $realtime;
    always @(posedge ph1) ph1_rise = $realtime;
    always @(negedge rst_n) reset_fall = $realtime;

    always @(sw) begin
        if (armed) begin
            if ((sw & ~previous_sw) != '0 && $realtime != ph1_rise)
                fail($sformatf("switches %b closed away from a PH1 edge", sw & ~previous_sw));
            if ((~sw & previous_sw) != '0 && $realtime != clk_rise && $realtime != reset_fall)
                fail($sformatf("switches %b opened away from a CLK edge", ~sw & previous_sw));
        end
        previous_sw = sw;
    end

    function automatic logic [7:0] quantize(input real vid);
        int code = 0;
        for (int c = 1; c <= 255; c++)
            if (vid > c - 128)
                code++;
        return code;
    endfunction

    always @(negedge rst_n) begin
        cycle_ref = 13;
        fresh = 1'b1;
        conversion_open = 1'b0;
        result_due = 1'b0;
        last_code = '0;
    end

    always @(posedge clk) if (rst_n) begin
        cycle_ref = (cycle_ref + 1) % 16;
        fresh = 1'b0;
        if (cycle_ref >= 7 && cycle_ref <= 14)
            bench_d[cycle_ref - 6] = dec;
        if (cycle_ref == 0) begin
            conversion_open = 1'b1;
            mode = test;
            conversion_directed = directed;
            conversion_pattern = pattern;
        end
        if (cycle_ref == 6)
            expected_vid = mode ? 0.0 : vip - vin;
        result_due = cycle_ref == 14 && conversion_open;
        if (cycle_ref == 14)
            conversion_open = 1'b0;
        -> entered;
    end

    // Strobe in the second half of every cycle
    always @(negedge clk) begin
        real xp, xn, residual, expected_residual;
        bit valid_p, valid_n;
        logic [22:0] row;
        int k;

        #(Gap);
        update_charges(1'b1);
        comparator_node(1'b0, xp, valid_p);
        comparator_node(1'b1, xn, valid_n);
        residual = xn - xp;

        if (armed && !rst_n) begin
            if (sw !== '0 || eoc !== 1'b0 || d !== 8'd0)
                fail($sformatf("outputs %b eoc %b d %b during reset", sw, eoc, d));
        end

        if (armed && rst_n && !fresh) begin
            // Fixed schedule
            row = schedule[cycle_ref];
            if (mode && cycle_ref <= 5)
                row[22:21] = 2'b01;
            if ({sw.trk, sw.flp, sw.top, sw.ce0, sw.rst, sw.chg, sw.gpar, sw.pen,
                 sw.sh[1], sw.sh[2], sw.sh[3], sw.sh[4], sw.sh[5], sw.sh[6], sw.sh[7],
                 sw.hl[1], sw.hl[2], sw.hl[3], sw.hl[4], sw.hl[5], sw.hl[6], sw.hl[7], sw.hl[8]} !== row)
                fail($sformatf("switches %b against schedule %b", sw, row));
            for (int j = 1; j <= 7; j++) begin
                if ((cs[j] | cx[j]) !== (cycle_ref == 6 + j))
                    fail($sformatf("comparator-end switches of step %0d wrong", j));
                if ((xs[j] | xx[j]) !== (cycle_ref >= 6 + j && cycle_ref <= 13))
                    fail($sformatf("crossbar %0d wrong", j));
            end

            // Chain arithmetic against the decisions taken
            if (conversion_open && cycle_ref >= 6 && cycle_ref <= 13) begin
                k = cycle_ref - 6;
                expected_residual = expected_vid;
                for (int j = 1; j <= k; j++)
                    expected_residual -= (bench_d[j] ? 1.0 : -1.0) * (2.0 ** (7 - j));
                if (!valid_p || !valid_n)
                    fail($sformatf("comparator chain broken or on the wrong stack in step %0d", k));
                else if (residual > expected_residual + Tolerance || residual < expected_residual - Tolerance)
                    fail($sformatf("comparator input %g LSB, expected %g LSB", residual, expected_residual));
            end

            // Result
            if (result_due) begin
                result_checked = 1'b1;
                if (eoc !== 1'b1)
                    fail("no EOC after a conversion");
                last_code = conversion_directed ? conversion_pattern : quantize(expected_vid);
                if (d !== last_code)
                    fail($sformatf("code %0d, expected %0d (input %g LSB, test %0d)",
                                   d, last_code, expected_vid, mode));
            end else begin
                if (eoc !== 1'b0)
                    fail("EOC outside the cycle after a conversion");
                if (d !== last_code)
                    fail($sformatf("D changed to %0d outside EOC", d));
            end
        end

        // Comparator output for the next CLK edge
        if (directed && cycle_ref >= 6 && cycle_ref <= 13)
            dec = pattern[13 - cycle_ref];
        else
            dec = residual > 0.0;
        -> strobed;
    end

    // Stimulus helpers
    task automatic wait_entry(input int c);
        do @(entered); while (cycle_ref != c);
    endtask

    task automatic wait_strobe(input int c);
        do @(strobed); while (!(rst_n && !fresh && cycle_ref == c));
    endtask

    // Applies the input of the next conversion in cycle 15. A negative test value leaves TEST alone.
    task automatic start_conversion(input real vid, input int test_value, input bit use_pattern,
                                    input logic [7:0] decisions);
        wait_strobe(15);
        result_checked = 1'b0;
        vip = vid / 2.0;
        vin = -vid / 2.0;
        if (test_value >= 0)
            test = test_value[0];
        directed = use_pattern;
        pattern = decisions;
    endtask

    task automatic finish_conversion();
        wait_strobe(14);
        if (!result_checked)
            fail("conversion ended without a result");
    endtask

    task automatic convert(input real vid, input int test_value);
        start_conversion(vid, test_value, 1'b0, 8'd0);
        finish_conversion();
    endtask

    task automatic convert_pattern(input logic [7:0] decisions);
        start_conversion(0.0, 0, 1'b1, decisions);
        finish_conversion();
    endtask

    task automatic reset_for(input realtime length);
        rst_n = 1'b0;
        #(length);
        rst_n = 1'b1;
    endtask

    // TEST toggles once in every cycle except one, which moves from conversion to conversion.
    bit toggle_test = 1'b0;
    realtime toggle_offset = 1.0;
    int skip_cycle = 0;

    always @(posedge clk) if (toggle_test) begin
        #(toggle_offset);
        if (cycle_ref != skip_cycle)
            test = ~test;
    end

    // Unknown outputs after reset
    logic [59:0] unknown = '0;
    bit watch_unknown = 1'b0;

    wire [59:0] outputs = {sw, d, eoc};

    // Samples fall between the clock edges and the reset edge.
    initial begin
        #0.25;
        forever begin
            if (watch_unknown)
                for (int i = 0; i < 60; i++)
                    if ($isunknown(outputs[i]))
                        unknown[i] = 1'b1;
            #0.5;
        end
    end

    // Runs
    int seed = 1;
    logic [7:0] patterns [0:5] = '{8'b10000000, 8'b01111111, 8'b01010101,
                                   8'b10101010, 8'b00000000, 8'b11111111};
    realtime offsets [0:3] = '{1.0, 20.0, 40.0, 61.5};

    initial begin
        string run, log_path, schedule_path;

        if (!$value$plusargs("run=%s", run))
            run = "conversions";
        if (!$value$plusargs("log=%s", log_path))
            log_path = "sar_logic_tb.log";
        if (!$value$plusargs("schedule=%s", schedule_path))
            schedule_path = "tests/cases/sequencer_schedule.txt";
        log_file = $fopen(log_path, "w");
        $readmemb(schedule_path, schedule);
        foreach (schedule[c])
            if ($isunknown(schedule[c])) begin
                $display("cannot read the schedule %s", schedule_path);
                $finish;
            end

        if (run == "unknown") begin
            #2.0;
            rst_n = 1'b0;
            watch_unknown = 1'b1;
            repeat (4) @(posedge clk);
            #(Period / 2);
            rst_n = 1'b1;
            repeat (40) @(posedge clk);
            watch_unknown = 1'b0;
            $fdisplay(log_file, "unknown output bits %b (sw, d, eoc)", unknown);
            $display("unknown_outputs = %0d", $countones(unknown));
            $fclose(log_file);
            $finish;
        end

        // Power-up reset, released in mid-cycle
        #2.0;
        armed = 1'b1;
        reset_for(100.0);

        // Directed decision patterns
        foreach (patterns[p])
            convert_pattern(patterns[p]);

        // Every code at its centre, then test mode between normal conversions. Test mode must
        // give code 127 whatever the input.
        for (int c = 0; c < 256; c++)
            convert(c - 127.5, 0);
        for (int n = 0; n < 4; n++) begin
            convert(90.5, 1);
            convert(100.5, 0);
            convert(-90.5, 1);
            convert(-100.5, 0);
        end

        // TEST toggled at every cycle position and four offsets within the cycle
        test = 1'b0;
        foreach (offsets[o])
            for (int n = 0; n < 16; n++) begin
                start_conversion(($urandom(seed) % 256) - 127.5, -1, 1'b0, 8'd0);
                seed++;
                skip_cycle = n;
                toggle_offset = offsets[o];
                toggle_test = 1'b1;
                finish_conversion();
            end
        wait_strobe(15);
        toggle_test = 1'b0;
        test = 1'b0;

        // Reset at every cycle position, before and after PH1 and after the strobe
        foreach (offsets[o])
            for (int p = 0; p < 16; p++) begin
                start_conversion(($urandom(seed) % 256) - 127.5, 0, 1'b0, 8'd0);
                seed++;
                wait_entry(p);
                #(offsets[o]);
                reset_for(o == 2 ? Period : 10.0);
                convert(($urandom(seed) % 256) - 127.5, 0);
                seed++;
            end
        convert(-3.5, 0);

        $display("failures = %0d", failures);
        $fclose(log_file);
        $finish;
    end

endmodule
