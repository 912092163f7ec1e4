`timescale 1ns / 1ps

module test_lock;

    `include "checks.svh"

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       early = 1'b0;
    logic       gear_change = 1'b0;
    logic [9:0] fine = 10'd400;
    logic       lock;
    logic       lost;
    int         lost_pulses = 0;

    isovane_lock dut (.*);

    always #5 ref_clk = !ref_clk;

    always @(posedge ref_clk)
        if (lost)
            lost_pulses++;

    task automatic decide(input logic decision);
        early = decision;
        @(posedge ref_clk);
        #1;
    endtask

    // decisions alternating both ways; returns the count taken until lock
    task automatic alternate_until_lock(input int limit, output int taken);
        taken = 0;
        while (!lock && taken < limit) begin
            decide(taken % 2 == 0);
            taken++;
        end
    endtask

    // lock held one code inside an end, lost at the end itself
    task automatic end_case(input logic [9:0] inner, input logic inner_decision,
                            input logic [9:0] edge_code, input logic edge_decision);
        int taken;
        restart();
        alternate_until_lock(100, taken);
        fine = inner;
        decide(inner_decision);
        check($sformatf("lock held at fine %0d", inner), lock);
        fine = edge_code;
        decide(edge_decision);
        check($sformatf("lock lost at fine %0d", edge_code), !lock && lost);
    endtask

    task automatic restart();
        enable = 1'b0;
        gear_change = 1'b0;
        fine = 10'd400;
        decide(1'b0);
        enable = 1'b1;
    endtask

    initial begin
        int  taken;
        logic ok;

        decide(1'b0);
        rst_n = 1'b1;
        decide(1'b1);
        decide(1'b0);
        check("no lock while not enabled", lock === 1'b0);

        // declaration
        enable = 1'b1;
        alternate_until_lock(100, taken);
        check($sformatf("lock after two windows of 8 decisions (%0d)", taken), taken == 16);

        restart();
        for (int i = 0; i < 11; i++)
            decide(i % 2 == 0);
        gear_change = 1'b1;
        decide(1'b1);
        gear_change = 1'b0;
        alternate_until_lock(100, taken);
        check($sformatf("gear change restarts the windows (%0d more decisions)", taken), taken == 15);

        restart();
        for (int i = 0; i < 8; i++)
            decide(i % 2 == 0);
        ok = 1'b1;
        for (int i = 0; i < 8; i++) begin
            decide(1'b1);
            ok &= !lock;
        end
        alternate_until_lock(100, taken);
        check($sformatf("a one-way window needs two more windows (%0d)", taken), ok && taken == 16);

        // guard
        restart();
        fine = 10'd7;
        alternate_until_lock(64, taken);
        check("no lock at fine 7", !lock);
        restart();
        fine = 10'd1016;
        alternate_until_lock(64, taken);
        check("no lock at fine 1016", !lock);
        restart();
        fine = 10'd8;
        alternate_until_lock(64, taken);
        check($sformatf("lock at fine 8 (%0d)", taken), lock && taken == 16);
        restart();
        fine = 10'd1015;
        alternate_until_lock(64, taken);
        check($sformatf("lock at fine 1015 (%0d)", taken), lock && taken == 16);
        restart();
        fine = 10'd516;
        alternate_until_lock(64, taken);
        check($sformatf("lock at fine 516, low nine bits 4 (%0d)", taken), lock && taken == 16);
        restart();
        for (int i = 0; i < 12; i++) begin
            fine = i == 10 ? 10'd4 : 10'd400;
            decide(i % 2 == 0);
        end
        fine = 10'd400;
        for (int i = 12; i < 16; i++)
            decide(i % 2 == 0);
        check("one cycle out of the guard spoils its window", !lock);

        // loss after 64 equal decisions
        restart();
        alternate_until_lock(100, taken);
        decide(1'b0);
        lost_pulses = 0;
        ok = 1'b1;
        for (int i = 0; i < 63; i++) begin
            decide(1'b1);
            ok &= lock;
        end
        check("lock held through 63 equal decisions", ok);
        decide(1'b1);
        check("lock lost at the 64th equal decision", !lock && lost);
        decide(1'b1);
        check("one lost pulse", lost_pulses == 1 && !lost);

        restart();
        alternate_until_lock(100, taken);
        ok = 1'b1;
        for (int i = 0; i < 63; i++) begin
            decide(1'b1);
            ok &= lock;
        end
        decide(1'b0);
        decide(1'b0);
        check("63 equal decisions and a change keep lock", ok && lock);

        // loss at either end
        end_case(10'd1022, 1'b0, 10'd1023, 1'b0);
        restart();
        alternate_until_lock(100, taken);
        fine = 10'd511;
        decide(1'b0);
        check("lock held at fine 511, the old top", lock);
        end_case(10'd1, 1'b1, 10'd0, 1'b0);

        restart();
        alternate_until_lock(100, taken);
        enable = 1'b0;
        decide(1'b1);
        check("disable clears lock", !lock);

        summary();
    end

endmodule
