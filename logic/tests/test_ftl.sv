`timescale 1ns / 1ps

module test_ftl;

    `include "checks.svh"

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [9:0]  preset = '0;
    logic        enable = 1'b0;
    logic        early = 1'b0;
    logic [9:0]  fine;
    logic [6:0]  step;
    logic        gear_change;
    int          gear_changes = 0;

    isovane_ftl dut (.*);

    always #5 ref_clk = !ref_clk;

    always @(posedge ref_clk)
        if (gear_change)
            gear_changes++;

    // inputs change just after the rising edge
    task automatic cycle(input int count = 1);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic decide(input logic decision);
        early = decision;
        cycle();
    endtask

    task automatic load_code(input logic [9:0] code);
        load = 1'b1;
        preset = code;
        cycle();
        load = 1'b0;
    endtask

    // acc in 1/16 LSB after the decision
    task automatic expect_decision(input string name, input logic decision,
                                   input int acc_expected, input int step_expected);
        decide(decision);
        check($sformatf("%s: early %0d gives acc %0d step %0d", name, decision, dut.acc, step),
              dut.acc === 14'(acc_expected) && step === 7'(step_expected));
    endtask

    initial begin
        logic ok;
        int   gear_before;
        int   held;
        real  target;
        int   settled_at;

        cycle(2);
        check("reset: fine at mid scale, 4 LSB gear", fine === 10'd512 && step === 7'd64);
        rst_n = 1'b1;
        cycle();

        // load
        load_code(10'd100);
        check("load takes the preset with fraction 0", dut.acc === 14'd1600 && fine === 10'd100);

        // frozen until enabled
        ok = 1'b1;
        for (int i = 0; i < 12; i++) begin
            decide(i % 3 == 0);
            ok &= dut.acc === 14'd1600 && step === 7'd64 && !gear_change;
        end
        check("frozen while not enabled", ok);

        // 4 LSB steps, halving at each reversal, midpoint loads, 1/4 LSB floor
        enable = 1'b1;
        gear_before = gear_changes;
        expect_decision("4 LSB step up while slow", 1'b0, 1664, 64);
        expect_decision("4 LSB step up while slow", 1'b0, 1728, 64);
        expect_decision("4 LSB step up while slow", 1'b0, 1792, 64);
        expect_decision("first reversal, half step to the midpoint of 1728 and 1792", 1'b1, 1760, 32);
        check("gear change pulse after the first reversal", gear_change === 1'b1);
        expect_decision("2 LSB step with no reversal", 1'b1, 1728, 32);
        check("no gear change pulse without a reversal", gear_change === 1'b0);
        expect_decision("second reversal loads the midpoint of 1792 and 1728", 1'b0, 1760, 16);
        expect_decision("third reversal loads the midpoint of 1728 and 1760", 1'b1, 1744, 8);
        expect_decision("fourth reversal loads the midpoint of 1760 and 1744", 1'b0, 1752, 4);
        expect_decision("1/4 LSB floor, reversal steps without halving", 1'b1, 1748, 4);
        expect_decision("1/4 LSB floor, reversal steps without halving", 1'b0, 1752, 4);
        expect_decision("1/4 LSB step", 1'b0, 1756, 4);
        expect_decision("1/4 LSB floor, reversal steps without halving", 1'b1, 1752, 4);
        expect_decision("1/4 LSB step", 1'b1, 1748, 4);
        check("four gear changes, one at each halving", gear_changes - gear_before == 4);

        // frozen again, then restarts from the 4 LSB gear with no reversal history
        enable = 1'b0;
        held = dut.acc;
        decide(1'b0);
        decide(1'b1);
        check("disable holds the code and returns to the 4 LSB gear",
              dut.acc === 14'(held) && step === 7'd64);
        enable = 1'b1;
        expect_decision("first decision after enable is no reversal", 1'b0, held + 64, 64);
        expect_decision("4 LSB step", 1'b0, held + 128, 64);

        // load while enabled
        load_code(10'd300);
        check("load while enabled resets the gear", dut.acc === 14'd4800 && step === 7'd64);

        // carries into and out of bit 9
        load_code(10'd510);
        expect_decision("4 LSB step up across bit 9", 1'b0, 8224, 64);
        check("fine 514 after the carry into bit 9", fine === 10'd514);
        expect_decision("reversal, half step down to fine 512", 1'b1, 8192, 32);
        expect_decision("2 LSB step down below bit 9", 1'b1, 8160, 32);
        check("fine 510 after the borrow from bit 9", fine === 10'd510);
        load_code(10'd700);
        check("a preset with bit 9 set", dut.acc === 14'd11200 && fine === 10'd700);

        // saturation
        load_code(10'd1);
        expect_decision("saturates at fine 0", 1'b1, 0, 64);
        expect_decision("stays at fine 0", 1'b1, 0, 64);
        check("fine 0 at the low end", fine === 10'd0);
        load_code(10'd1022);
        expect_decision("saturates at fine 1023", 1'b0, 16383, 64);
        expect_decision("stays at fine 1023", 1'b0, 16383, 64);
        check("fine 1023 at the high end", fine === 10'd1023);

        // closed around a static code-domain loop
        load_code(10'd100);
        target = 123.4;
        settled_at = -1;
        ok = 1'b1;
        for (int i = 0; i < 80; i++) begin
            decide(real'(dut.acc) / 16.0 > target);
            if (settled_at < 0 && step == 7'd4)
                settled_at = i;
            if (settled_at >= 0 && (real'(dut.acc) / 16.0 - target > 0.25 || target - real'(dut.acc) / 16.0 > 0.25))
                ok = 1'b0;
        end
        check($sformatf("loop reaches the 1/4 LSB gear (decision %0d)", settled_at),
              settled_at >= 0 && settled_at < 24);
        check("loop holds within 1/4 LSB of the target in the last gear", ok);

        summary();
    end

endmodule
