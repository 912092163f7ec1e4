`timescale 1ns / 1ps

module test_sequencer;

    `include "checks.svh"

    localparam int CYCLES = 400;

    `include "logic_harness.svh"
    `include "cycle_records.svh"

    // code-domain loop: the ring is fast when the fine code is above the target
    bit         loop_closed = 1'b0;
    int         target = 0;
    int         jump_cycle = -1;
    int         jump_target;
    logic       jump_pol;

    logic [4:0] band_at [CYCLES];
    bit         quiet_outputs;

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && cycle < CYCLES) begin
            record_cycle();
            band_at[cycle] = band;
            quiet_outputs &= inj2_en === inj_en && sleep === 1'b0 && cal_fail === 1'b0;
            cycle++;
        end
        if (rst_n && cycle == jump_cycle) begin
            target = jump_target;
            pol = jump_pol;
        end
        if (loop_closed)
            early = fine > 10'(target);
    end

    task automatic run(input int cycles);
        quiet_outputs = 1'b1;
        restart(cycles);
    endtask

    // order of one start with the ring held fast
    task automatic check_order(input logic pol_value);
        int  injected;
        int  aligned;
        int  tracking;
        bit  ok;

        pol = pol_value;
        early = 1'b1;
        loop_closed = 1'b0;
        run(40);
        injected = first_rise(inj_at, 0);
        aligned = first_rise(align_at, 0);
        tracking = first_rise(track_at, 0);

        check($sformatf("pol %0d: injection on after the power-up wait (cycle %0d)", pol_value, injected),
              injected >= 8);
        ok = 1'b1;
        for (int i = 1; i < injected; i++)
            ok &= band_at[i] === 5'd22 && fine_at[i] === 10'd600 && inj_at[i] === 1'b0;
        check($sformatf("pol %0d: preset codes held through the power-up wait", pol_value), ok);
        check($sformatf("pol %0d: preset trim and ratio applied", pol_value),
              det_trim === 5'd21 && div_sel === 2'b01);
        // with early held the code leaves the restart code by 64 LSB after 16 steps
        ok = 1'b1;
        for (int i = injected; i < injected + 22; i++)
            ok &= inj_at[i] === 1'b1;
        check($sformatf("pol %0d: injection stays on while the code is inside the watchdog range", pol_value), ok);
        check($sformatf("pol %0d: div_align after the pull-in wait (cycle %0d)", pol_value, aligned),
              aligned == injected + 4);
        check($sformatf("pol %0d: div_align high for one cycle", pol_value),
              first_fall(align_at, aligned) == aligned + 1 && first_rise(align_at, aligned + 1) == -1);
        check($sformatf("pol %0d: div_invert = %0d from div_align on", pol_value, !pol_value),
              invert_at[aligned] === !pol_value && invert_at[aligned - 1] === 1'b0);
        check($sformatf("pol %0d: tracking two cycles after div_align falls (cycle %0d)", pol_value, tracking),
              tracking == aligned + 3);
        ok = 1'b1;
        for (int i = injected - 1; i <= tracking; i++)
            ok &= fine_at[i] === 10'd600;
        check($sformatf("pol %0d: fine code frozen until tracking", pol_value), ok);
        check($sformatf("pol %0d: first step after tracking starts", pol_value),
              fine_at[tracking + 1] === 10'd596);
        check($sformatf("pol %0d: inj2_en follows inj_en, sleep and cal_fail low", pol_value), quiet_outputs);
    endtask

    initial begin
        int  tracking;
        int  locked;
        int  lost_at;
        int  realigned;
        int  relocked;
        bit  ok;

        set_inputs(4'd0, 1'b1, 5'd22, 10'd600, 5'd21, 2'b01);

        // order, both polarities
        check_order(1'b0);
        check_order(1'b1);

        // ratio codes
        for (int i = 0; i < 4; i++) begin
            ratio_preset = 2'(i);
            run(12);
            check($sformatf("ratio %b gives div_sel %b", ratio_preset, div_sel),
                  div_sel === (i == 3 ? 2'b10 : 2'(i)));
        end

        // lock around the loop, then a target jump with the other polarity
        pol = 1'b0;
        target = 610;
        jump_cycle = 90;
        jump_target = 650;
        jump_pol = 1'b1;
        loop_closed = 1'b1;
        run(CYCLES);
        tracking = first_rise(track_at, 0);
        locked = first_rise(lock_at, 0);
        check($sformatf("lock %0d cycles after tracking starts", locked - tracking),
              locked > tracking && locked - tracking <= 30 && locked < jump_cycle);
        lost_at = first_fall(lock_at, locked);
        check($sformatf("lock lost %0d cycles after the jump, within 64 decisions", lost_at - jump_cycle),
              lost_at > jump_cycle && lost_at - jump_cycle <= 64);
        check("tracking stops one cycle after the loss", first_fall(track_at, locked) == lost_at + 1);
        realigned = first_rise(align_at, lost_at);
        check($sformatf("restart armed again after the pull-in wait (cycle %0d)", realigned),
              realigned == lost_at + 5);
        check("div_invert follows the new pol, not the value held",
              invert_at[realigned - 1] === 1'b1 && invert_at[realigned] === 1'b0);
        ok = 1'b1;
        for (int i = lost_at + 1; i <= realigned + 3; i++)
            ok &= fine_at[i] === fine_at[lost_at + 1] && inj_at[i] === 1'b1;
        check("fine code frozen and injection kept on until tracking restarts", ok);
        relocked = first_rise(lock_at, realigned);
        check($sformatf("lock again %0d cycles after tracking restarts, fine %0d",
                        relocked - realigned - 3, fine_at[CYCLES - 1]),
              relocked > 0 && fine_at[CYCLES - 1] >= 10'd648 && fine_at[CYCLES - 1] <= 10'd652);
        summary();
    end

endmodule
