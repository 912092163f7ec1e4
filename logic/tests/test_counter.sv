`timescale 1ns / 1ps

module test_counter;

    `include "checks.svh"

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_out = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  length = 2'd2;
    logic        done;
    logic [12:0] edges;
    logic [12:0] cycles;

    real         div_half = 5.0;
    bit          div_running = 1'b1;
    int          gray_steps_bad = 0;

    isovane_counter counter (.*);

    always #5 ref_clk = !ref_clk;

    always begin
        #(div_half);
        if (div_running)
            div_out = !div_out;
    end

    // a gray code changes exactly one bit an edge
    logic [12:0] gray_before;

    function automatic int ones(input logic [12:0] bits);
        int count = 0;
        for (int k = 0; k < 13; k++)
            count += int'(bits[k]);
        return count;
    endfunction

    always @(posedge div_out) begin
        gray_before = counter.gray;
        #0.001;
        if (ones(gray_before ^ counter.gray) != 1 && rst_n)
            gray_steps_bad++;
    end

    // one window from a start pulse; returns the cycles from start to done, which
    // rises one cycle after the window's last edge
    task automatic window(input logic [1:0] select, output int taken);
        length = select;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        taken = 1;
        while (!done && taken < 5000) begin
            @(negedge ref_clk);
            taken++;
        end
    endtask

    task automatic expect_window(input string name, input real ratio, input logic [1:0] select, input int counted,
                                 input int low, input int high);
        int taken;
        div_half = 5.0 / ratio;
        repeat (4) @(posedge ref_clk);
        window(select, taken);
        check($sformatf("%s: %0d edges in %0d cycles, done after %0d", name, edges, cycles, taken),
              taken == counted + 1 && cycles == 13'(counted) && edges >= 13'(low) && edges <= 13'(high));
    endtask

    initial begin
        int taken;

        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;

        expect_window("ring 10% fast, decided after 256 cycles", 1.10, 2'd2, 256, 280, 283);
        expect_window("ring 10% slow, decided after 256 cycles", 0.90, 2'd2, 256, 229, 232);
        expect_window("ring twice the target", 2.0, 2'd2, 256, 511, 513);
        expect_window("ring 0.7% fast, decided after 512 cycles", 1.007, 2'd2, 512, 515, 517);
        expect_window("ring 0.7% slow, decided after 512 cycles", 0.993, 2'd2, 512, 507, 509);
        expect_window("ring 0.35% fast, decided after 1024 cycles", 1.0035, 2'd2, 1024, 1027, 1029);
        expect_window("ring 0.1% fast runs the whole window", 1.001, 2'd2, 2048, 2049, 2051);
        expect_window("ring 0.1% slow runs the whole window", 0.999, 2'd2, 2048, 2045, 2047);
        expect_window("ring on target", 1.0, 2'd2, 2048, 2047, 2049);
        expect_window("short window on target", 1.0, 2'd0, 64, 63, 65);
        expect_window("short window, ring twice the target, no early end", 2.0, 2'd0, 64, 127, 129);
        expect_window("band window, ring 0.1% fast, ends at 256", 1.001, 2'd1, 256, 255, 257);
        expect_window("band window, ring 10% slow", 0.90, 2'd1, 256, 229, 232);
        check($sformatf("gray counter steps one bit an edge (%0d bad)", gray_steps_bad), gray_steps_bad == 0);

        // a stopped divider counts nothing
        div_running = 1'b0;
        expect_window("stopped div_out", 1.0, 2'd2, 256, 0, 0);

        // a new start aborts the window running
        div_running = 1'b1;
        div_half = 5.0;
        length = 2'd2;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        repeat (100) @(negedge ref_clk);
        window(2'd0, taken);
        check($sformatf("restart mid-window gives a short window (%0d cycles, %0d edges)", taken, edges),
              taken == 65 && cycles == 13'd64 && edges >= 13'd63 && edges <= 13'd65);

        // the count survives the wrap of the 13-bit counter
        div_half = 5.0 / 3.5;
        repeat (10)
            window(2'd0, taken);
        expect_window("after wraps, 3.5 times the target", 3.5, 2'd0, 64, 223, 225);

        summary();
    end

endmodule
