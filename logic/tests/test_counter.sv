`timescale 1ns / 1ps

module test_counter;

    `include "checks.svh"

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_out = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  length = 2'd2;
    logic        watch = 1'b0;
    logic        done;
    logic [13:0] edges;
    logic [13:0] cycles;
    logic        slip;

    // divided clock: rising edges on a schedule of div_period, with optional jitter about it,
    // an edge added half a period after one, or one edge left out
    real         div_period = 10.0;
    real         div_jitter = 0.0;
    real         next_rise = 5.0;
    real         jitter = 0.0;
    bit          div_running = 1'b1;
    bit          adding = 1'b0;
    bit          dropping = 1'b0;
    int          gray_steps_bad = 0;

    isovane_counter counter (.*);

    always #5 ref_clk = !ref_clk;

    always begin
        #(next_rise + jitter - $realtime);
        if (dropping) begin
            dropping = 1'b0;
        end else if (div_running) begin
            div_out = 1'b1;
            #(div_period / 4);
            div_out = 1'b0;
        end
        if (adding) begin
            adding = 1'b0;
            #(div_period / 4);
            div_out = 1'b1;
            #(div_period / 4);
            div_out = 1'b0;
        end
        next_rise += div_period;
        jitter = div_jitter * ($urandom_range(2000) / 1000.0 - 1.0);
    end

    // a gray code changes exactly one bit an edge
    logic [13:0] gray_before;

    function automatic int ones(input logic [13:0] bits);
        int count = 0;
        for (int k = 0; k < 14; k++)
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
        while (!done && taken < 9000) begin
            @(negedge ref_clk);
            taken++;
        end
    endtask

    task automatic expect_window(input string name, input real ratio, input logic [1:0] select, input int counted,
                                 input int low, input int high);
        int taken;
        div_period = 10.0 / ratio;
        repeat (4) @(posedge ref_clk);
        window(select, taken);
        check($sformatf("%s: %0d edges in %0d cycles, done after %0d", name, edges, cycles, taken),
              taken == counted + 1 && cycles == 14'(counted) && edges >= 14'(low) && edges <= 14'(high));
    endtask

    // slip watch from the next falling edge, which returns the first cycle with slip high or -1. At two of its
    // cycles the divided clock gains (+1) or loses (-1) an edge and steps its phase by the given ns.
    task automatic watch_disturbed(input int cycles, input int first_at, input int first_edges, input real first_step,
                                   input int second_at, input int second_edges, input real second_step,
                                   output int slipped);
        slipped = -1;
        @(negedge ref_clk) watch = 1'b1;
        for (int i = 0; i < cycles; i++) begin
            if (i == first_at || i == second_at) begin
                adding = (i == first_at ? first_edges : second_edges) > 0;
                dropping = (i == first_at ? first_edges : second_edges) < 0;
                next_rise += i == first_at ? first_step : second_step;
            end
            @(negedge ref_clk);
            if (slip === 1'b1 && slipped < 0)
                slipped = i;
        end
        watch = 1'b0;
        repeat (2) @(negedge ref_clk);
    endtask

    task automatic watch_for(input int cycles, output int slipped);
        watch_disturbed(cycles, -1, 0, 0.0, -1, 0, 0.0, slipped);
    endtask

    task automatic watch_events(input int cycles, input int first_at, input int first_sign, input int second_at,
                                input int second_sign, output int slipped);
        watch_disturbed(cycles, first_at, first_sign, 0.0, second_at, second_sign, 0.0, slipped);
    endtask

    task automatic watch_steps(input int cycles, input int first_at, input real first_step, input int second_at,
                               input real second_step, output int slipped);
        watch_disturbed(cycles, first_at, 0, first_step, second_at, 0, second_step, slipped);
    endtask

    // edges offset ns after the rising reference edge, then the given period
    task automatic lock_edges(input real period, input real offset);
        div_period = 10.0;
        div_jitter = 0.0;
        repeat (3) @(negedge ref_clk);
        next_rise = 10.0 * $ceil($realtime / 10.0) + 5.0 + offset;
        repeat (3) @(negedge ref_clk);
        div_period = period;
    endtask

    // a watch of edges locked at offset, then run at period with jitter. The first slip must come from cycle
    // earliest to latest, or never for -1, and format prints it.
    task automatic expect_slip(input string format, input real period, input real offset, input real jitter,
                               input int cycles, input int earliest, input int latest);
        int slipped;
        lock_edges(period, offset);
        div_jitter = jitter;
        watch_for(cycles, slipped);
        check($sformatf(format, slipped), slipped >= earliest && slipped <= latest);
    endtask

    initial begin
        int taken;
        int slipped;

        repeat (2) @(posedge ref_clk);
        #2 rst_n = 1'b1;

        // windows
        expect_window("ring 10% fast, decided after 256 cycles", 1.10, 2'd2, 256, 280, 283);
        expect_window("ring 10% slow, decided after 256 cycles", 0.90, 2'd2, 256, 229, 232);
        expect_window("ring twice the target", 2.0, 2'd2, 256, 511, 513);
        expect_window("ring 0.7% fast, decided after 512 cycles", 1.007, 2'd2, 512, 515, 517);
        expect_window("ring 0.7% slow, decided after 512 cycles", 0.993, 2'd2, 512, 507, 509);
        expect_window("ring 0.35% fast, decided after 1024 cycles", 1.0035, 2'd2, 1024, 1027, 1029);
        expect_window("ring 0.1% fast runs the whole window", 1.001, 2'd2, 2048, 2049, 2051);
        expect_window("ring 0.1% slow runs the whole window", 0.999, 2'd2, 2048, 2045, 2047);
        expect_window("ring on target", 1.0, 2'd2, 2048, 2047, 2049);
        expect_window("band window, ring 0.1% fast, ends at 256", 1.001, 2'd1, 256, 255, 257);
        expect_window("band window, ring 10% slow", 0.90, 2'd1, 256, 229, 232);
        expect_window("last window, ring 0.1% fast, decided after 4096 cycles", 1.001, 2'd3, 4096, 4099, 4101);
        expect_window("last window, ring 0.05% slow, decided after 8192 cycles", 0.9995, 2'd3, 8192, 8187, 8189);
        expect_window("last window, ring 0.02% fast", 1.0002, 2'd3, 8192, 8193, 8195);
        expect_window("last window on target", 1.0, 2'd3, 8192, 8191, 8193);
        expect_window("last window, ring 2% slow, decided after 256 cycles", 0.98, 2'd3, 256, 250, 252);
        check($sformatf("gray counter steps one bit an edge (%0d bad)", gray_steps_bad), gray_steps_bad == 0);

        // a stopped divider counts nothing
        div_running = 1'b0;
        expect_window("stopped div_out", 1.0, 2'd2, 256, 0, 0);

        // a new start aborts the window running
        div_running = 1'b1;
        div_period = 10.0;
        length = 2'd2;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        repeat (100) @(negedge ref_clk);
        window(2'd1, taken);
        check($sformatf("restart mid-window gives a band window (%0d cycles, %0d edges)", taken, edges),
              taken == 257 && cycles == 14'd256 && edges >= 14'd255 && edges <= 14'd257);

        // the count survives the wrap of the 14-bit counter
        div_period = 10.0 / 3.5;
        repeat (9)
            window(2'd2, taken);
        expect_window("after wraps, 3.5 times the target", 3.5, 2'd1, 256, 895, 897);

        // slip watch on target, the divided edge on either sampling edge or between them
        expect_slip("slip: none on target, edges on the rising edge (%0d)", 10.0, 0.0, 0.0, 600, -1, -1);
        expect_slip("slip: none on target, edges on the falling edge (%0d)", 10.0, 5.0, 0.0, 600, -1, -1);
        expect_slip("slip: none on target, edges 1 ns after the falling edge (%0d)", 10.0, 6.0, 0.0, 600, -1, -1);

        // edges jittered about one sampling edge, where that sampler can gain or lose one at each end
        expect_slip("slip: none with edges jittered about the rising edge (%0d)", 10.0, 0.0, 0.3, 2000, -1, -1);
        expect_slip("slip: none with edges jittered about the falling edge (%0d)", 10.0, 5.0, 0.3, 2000, -1, -1);

        // a whole divided cycle is read by both samplers
        lock_edges(10.0, 2.0);
        watch_events(300, 50, 1, -1, 0, slipped);
        check($sformatf("slip: one added edge caught at cycle %0d", slipped), slipped >= 50 && slipped <= 53);
        lock_edges(10.0, 2.0);
        watch_events(300, 50, -1, -1, 0, slipped);
        check($sformatf("slip: one left-out edge caught at cycle %0d", slipped), slipped >= 50 && slipped <= 53);

        // half-cycle phase steps cross one sampling edge each
        lock_edges(10.0, 2.0);
        watch_steps(300, 50, 5.0, 150, -5.0, slipped);
        check($sformatf("slip: half a cycle late and back is not a slip (%0d)", slipped), slipped < 0);
        lock_edges(10.0, 2.0);
        watch_steps(300, 50, 5.0, 150, 5.0, slipped);
        check($sformatf("slip: two half-cycle steps late 100 cycles apart (cycle %0d)", slipped),
              slipped >= 150 && slipped <= 154);
        lock_edges(10.0, 2.0);
        watch_steps(300, 50, -5.0, 150, -5.0, slipped);
        check($sformatf("slip: two half-cycle steps early 100 cycles apart (cycle %0d)", slipped),
              slipped >= 150 && slipped <= 154);
        lock_edges(10.0, 2.0);
        watch_steps(500, 20, 5.0, 300, 5.0, slipped);
        check($sformatf("slip: two half-cycle steps 280 cycles apart, beyond three windows (%0d)", slipped),
              slipped < 0);

        // A ring slipping steadily is caught once its edge has crossed both sampling edges, so after
        // half a divided cycle at best and one at worst.
        expect_slip("slip: ring 2%% fast from the rising edge caught at cycle %0d", 10.0 / 1.02, 0.2, 0.0, 300, 24, 28);
        expect_slip("slip: ring 2%% slow from the rising edge caught at cycle %0d", 10.0 / 0.98, 0.2, 0.0, 300, 48, 52);
        expect_slip("slip: ring 2%% fast from the falling edge caught at cycle %0d", 10.0 / 1.02, 6.0,
                    0.0, 300, 28, 32);
        expect_slip("slip: ring 2%% slow from the falling edge caught at cycle %0d", 10.0 / 0.98, 6.0,
                    0.0, 300, 43, 47);
        expect_slip("slip: ring 5%% fast caught at cycle %0d", 10.0 / 1.05, 0.2, 0.0, 300, 9, 13);
        expect_slip("slip: ring 0.5%% fast caught at cycle %0d", 10.0 / 1.005, 0.2, 0.0, 300, 102, 106);
        expect_slip("slip: ring 0.2%% fast, half a cycle in 250 cycles, beyond three windows (%0d)", 10.0 / 1.002, 0.2,
                    0.0, 600, -1, -1);
        div_running = 1'b0;
        watch_for(20, slipped);
        check($sformatf("slip: stopped div_out caught at cycle %0d", slipped), slipped >= 0 && slipped <= 3);

        summary();
    end

endmodule
