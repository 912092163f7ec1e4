`timescale 1ns / 1ps

module test_calibration;

    `include "checks.svh"
    `include "logic_harness.svh"

    // code-domain ring: frequency from the codes, locked to N x 100 MHz when injected within 1.5%
    real        top_hz = 1.5e9;
    real        span = 0.27;
    real        slope = 0.06;
    real        trim_zero = 9.0;
    int         cycle = 0;
    bit         injected_during_search;
    int         windows_seen;
    bit         slipping = 1'b0;

    // a ring running fast by bias during the counts of bits 2 and 1 only
    real        bias = 1.0;
    int         searched = -1;

    function automatic real ratio_of(input logic [1:0] code);
        return code == 2'b00 ? 6.0 : code == 2'b01 ? 7.0 : 8.0;
    endfunction

    function automatic real free_hz(input int band_code, input real fine_code);
        return top_hz * (1.0 + span * fine_code / 1023.0) / (1.0 + slope * band_code);
    endfunction

    // fine code at which the ring runs at the target, as a real number
    function automatic real fine_for_target(input int band_code, input real target_hz);
        return 1023.0 * (target_hz * (1.0 + slope * band_code) / top_hz - 1.0) / span;
    endfunction

    function automatic bit ring_locked();
        real detuning;
        detuning = free_hz(band, fine) / (ratio_of(div_sel) * 100e6) - 1.0;
        return inj_en === 1'b1 && sleep === 1'b0 && detuning < 0.015 && detuning > -0.015;
    endfunction

    always begin
        real half;
        if (sleep === 1'b1 || rst_n !== 1'b1)
            half = 5.0;
        else if (slipping)
            half = 5.0 / 1.05;
        else if (ring_locked())
            half = 5.0;
        else if (windows_seen == 12 || windows_seen == 13)
            half = 0.5e9 * ratio_of(div_sel) / (bias * free_hz(band, fine));
        else
            half = 0.5e9 * ratio_of(div_sel) / free_hz(band, fine);
        #(half);
        if (sleep !== 1'b1)
            div_out = !div_out;
    end

    // decision: the phase offset of the detuning plus the detector's skew against the trim
    always @(posedge ref_clk) begin
        real error;
        #1;
        cycle++;
        error = (fine - fine_for_target(band, ratio_of(div_sel) * 100e6)) + 4.0 * (det_trim - trim_zero);
        if (!ring_locked())
            error = free_hz(band, fine) > ratio_of(div_sel) * 100e6 ? 1.0 : -1.0;
        early = slipping ? cycle % 2 : error > 0.0;
        if (dut.sequencer.state == dut.sequencer.COUNT && inj_en)
            injected_during_search = 1'b1;
        if (dut.counter.done)
            windows_seen++;
        if (dut.sequencer.final_count && searched < 0)
            searched = fine;
    end

    task automatic reset_logic();
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #2 rst_n = 1'b1;
        cycle = 0;
        injected_during_search = 1'b0;
        windows_seen = 0;
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        wr = 1'b1;
        @(negedge ref_clk);
        wr = 1'b0;
        addr = 4'd8;
    endtask

    task automatic wait_for(input string what, input int limit, output int cycles);
        cycles = 0;
        while (cycles < limit) begin
            @(posedge ref_clk);
            #2;
            cycles++;
            if (what == "lock" && lock === 1'b1) return;
            if (what == "cal_fail" && cal_fail === 1'b1) return;
            if (what == "inject" && inj_en === 1'b1) return;
            if (what == "track" && dut.sequencer.track === 1'b1) return;
            if (what == "unlock" && lock === 1'b0) return;
        end
        cycles = -1;
    endtask

    // SAR choice: the slowest band still at or above the target with the fine code at mid scale
    function automatic int band_expected(input real target_hz);
        int chosen = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (free_hz(chosen | (1 << bit_index), 512) >= target_hz)
                chosen |= 1 << bit_index;
        return chosen;
    endfunction

    // the band windows resolve 0.8% (two edges in 256), so a band whose mid-scale frequency lies
    // that close to the target may go either way
    function automatic bit band_acceptable(input int band_code, input real target_hz);
        return free_hz(band_code, 512) >= 0.992 * target_hz
            && (band_code == 31 || free_hz(band_code + 1, 512) < 1.008 * target_hz);
    endfunction

    task automatic cold_start(input logic [1:0] ratio_code);
        int   cycles;
        real  target_hz;
        real  fine_target;
        int   band_chosen;
        int   calibration_cycles;

        target_hz = ratio_of(ratio_code) * 100e6;
        band_chosen = band_expected(target_hz);
        reset_logic();
        write(4'd0, {5'b00001, ratio_code});
        wait_for("inject", 40000, cycles);
        calibration_cycles = cycles;
        @(posedge ref_clk);
        #2;
        fine_target = fine_for_target(band, target_hz);
        check($sformatf("N = %0.0f: band %0d (%0d by exact count), fine %0d for %.1f, in %0d cycles, %0d windows",
                        ratio_of(ratio_code), band, band_chosen, fine, fine_target, calibration_cycles, windows_seen),
              cycles > 0 && band_acceptable(band, target_hz) && fine >= fine_target - 1.0 && fine <= fine_target + 1.0
              && div_sel === ratio_code && !injected_during_search);
        wait_for("track", 100, cycles);
        check($sformatf("N = %0.0f: trim search %0d cycles, det_trim %0d (zero at %.1f)",
                        ratio_of(ratio_code), cycles, det_trim, trim_zero),
              cycles > 0 && cycles <= 40 && det_trim >= 5'(int'(trim_zero)) - 5'd1 && det_trim <= 5'(int'(trim_zero)) + 5'd1);
        wait_for("lock", 200, cycles);
        check($sformatf("N = %0.0f: lock %0d cycles after tracking, cal_fail low", ratio_of(ratio_code), cycles),
              cycles > 0 && cal_fail === 1'b0);
    endtask

    initial begin
        int   cycles;
        logic [4:0] band_held;
        logic [9:0] fine_held;
        logic [4:0] trim_held;
        int   sleep_seen;
        int   inject_seen;
        int   wake_lock;
        int   recalibrations;

        set_inputs(4'd8, 1'b0, 5'd0, 10'd0, 5'd0, 2'b10);
        {early, pol} = 2'b01;

        // cold starts at the three ratios
        cold_start(2'b10);
        cold_start(2'b00);
        cold_start(2'b01);

        // the last count corrects a search misled by 0.1% during bits 2 and 1
        bias = 1.001;
        searched = -1;
        reset_logic();
        write(4'd0, 8'h06);
        wait_for("inject", 40000, cycles);
        @(posedge ref_clk);
        #2 check($sformatf("search misled by 0.1%%: fine %0d after the search, %0d after the last count, %.1f wanted",
                           searched, fine, fine_for_target(band, 800e6)),
                 cycles > 0 && (real'(searched) > fine_for_target(band, 800e6) + 1.5
                                || real'(searched) < fine_for_target(band, 800e6) - 1.5)
                 && fine >= fine_for_target(band, 800e6) - 1.0 && fine <= fine_for_target(band, 800e6) + 1.0);
        bias = 1.0;

        // a target that no band reaches: slow at band 0 with the fine code at full scale
        top_hz = 0.6e9;
        reset_logic();
        wait_for("cal_fail", 40000, cycles);
        repeat (2) @(posedge ref_clk);
        #2 check($sformatf("slow ring: cal_fail after %0d cycles at band %0d, fine %0d", cycles, band, fine),
              cycles > 0 && band == 5'd0 && fine == 10'd1023 && inj_en === 1'b0);
        repeat (100) @(posedge ref_clk);
        #2 check("slow ring: cal_fail held with injection off", cal_fail === 1'b1 && inj_en === 1'b0 && lock === 1'b0);

        // fast at band 31 with the fine code at zero
        top_hz = 3.0e9;
        reset_logic();
        wait_for("cal_fail", 40000, cycles);
        repeat (2) @(posedge ref_clk);
        #2 check($sformatf("fast ring: cal_fail after %0d cycles at band %0d, fine %0d", cycles, band, fine),
              cycles > 0 && band == 5'd31 && fine == 10'd1 && inj_en === 1'b0);

        // the target 4 LSB from the top of band 0, inside the guard, with no band left
        top_hz = 800e6 / (1.0 + span * 1019.0 / 1023.0);
        reset_logic();
        wait_for("cal_fail", 40000, cycles);
        repeat (2) @(posedge ref_clk);
        #2 check($sformatf("guard at the top of band 0: cal_fail after %0d cycles, fine %0d", cycles, fine),
              cycles > 0 && band == 5'd0 && inj_en === 1'b0 && fine == 10'd1019);

        // the target 12 LSB from the top, just outside the guard: injection on
        top_hz = 800e6 / (1.0 + span * 1011.0 / 1023.0);
        reset_logic();
        wait_for("inject", 40000, cycles);
        @(posedge ref_clk);
        #2 check($sformatf("12 LSB from the top of band 0: injection after %0d cycles, fine %0d", cycles, fine),
                 cycles > 0 && band == 5'd0 && fine >= 10'd1008 && fine <= 10'd1014 && cal_fail === 1'b0);

        // band steps of 23%, wider than half the fine span: band 0 is fast at fine 0, so the
        // search moves to band 1
        slope = 0.3;
        top_hz = 850e6;
        reset_logic();
        wait_for("inject", 60000, cycles);
        @(posedge ref_clk);
        #2 check($sformatf("guard at the bottom of band 0: band %0d, fine %0d for %.1f, cal_fail %0d",
                           band, fine, fine_for_target(1, 800e6), cal_fail),
                 cycles > 0 && band == 5'd1 && fine >= fine_for_target(1, 800e6) - 3.0
                 && fine <= fine_for_target(1, 800e6) + 3.0 && cal_fail === 1'b0);

        // a gap between bands: band 0 fast at fine 0, band 1 slow at full scale
        slope = 0.5;
        reset_logic();
        wait_for("cal_fail", 60000, cycles);
        repeat (2) @(posedge ref_clk);
        #2 check($sformatf("gap between bands 0 and 1: cal_fail after %0d cycles at band %0d, fine %0d", cycles, band, fine),
              cycles > 0 && band == 5'd1 && fine == 10'd1023 && inj_en === 1'b0);
        slope = 0.06;

        // overrides: band and fine from the registers, no count window
        top_hz = 1.5e9;
        reset_logic();
        write(4'd2, 8'd18);
        write(4'd3, 8'd158);
        write(4'd4, 8'd1);
        write(4'd1, 8'h03);
        write(4'd0, 8'h86);
        wait_for("inject", 100, cycles);
        @(posedge ref_clk);
        #2 check($sformatf("overrides: injection %0d cycles after the write, band %0d, fine %0d, %0d windows",
                        cycles, band, fine, windows_seen),
              cycles > 0 && cycles < 10 && band == 5'd18 && fine == 10'd414 && windows_seen == 0);
        wait_for("lock", 300, cycles);
        check($sformatf("overrides: lock after %0d cycles", cycles), cycles > 0);

        // loss of lock on a frequency step beyond the lock range, then recalibration
        write(4'd1, 8'h00);
        top_hz = 1.5e9 * 1.04;
        wait_for("unlock", 200, cycles);
        check($sformatf("frequency step of 4%%: lock lost after %0d cycles", cycles), cycles > 0 && cycles <= 70);
        repeat (2) @(posedge ref_clk);
        #2 check("frequency step: injection off for the recalibration", inj_en === 1'b0);
        wait_for("lock", 40000, cycles);
        addr = 4'd14;
        @(posedge ref_clk);
        @(posedge ref_clk);
        #2 recalibrations = rdata;
        check($sformatf("frequency step: lock again after %0d cycles at band %0d, fine %0d, %0d recalibration",
                        cycles, band, fine, recalibrations),
              cycles > 0 && band_acceptable(band, 800e6) && recalibrations == 1);
        addr = 4'd8;

        // a divided clock 5% off while the decisions still alternate: loss on the count alone. At 3%
        // a 64-cycle window holds 1.9 extra edges, which the sampling phase can read as one.
        repeat (50) @(posedge ref_clk);
        slipping = 1'b1;
        wait_for("unlock", 300, cycles);
        slipping = 1'b0;
        check($sformatf("count mismatch: lock lost %0d cycles after the slip, decisions alternating", cycles),
              cycles > 0 && cycles <= 130);
        wait_for("lock", 40000, cycles);
        check($sformatf("count mismatch: lock again after %0d cycles", cycles), cycles > 0);

        // sleep and wake with the codes held, a wake wait of 12 cycles
        write(4'd6, 8'd12);
        repeat (50) @(posedge ref_clk);
        band_held = band;
        fine_held = fine;
        trim_held = det_trim;
        @(negedge ref_clk) sleep_req = 1'b1;
        cycles = 0;
        sleep_seen = -1;
        inject_seen = -1;
        while (cycles < 20) begin
            @(posedge ref_clk);
            #2 cycles++;
            if (inj_en === 1'b0 && inject_seen < 0) inject_seen = cycles;
            if (sleep === 1'b1 && sleep_seen < 0) sleep_seen = cycles;
        end
        check($sformatf("sleep: inj_en off at cycle %0d, sleep at %0d, lock %0d", inject_seen, sleep_seen, lock),
              inject_seen > 0 && sleep_seen == inject_seen + 1 && lock === 1'b0);
        repeat (1000) @(posedge ref_clk);
        @(negedge ref_clk) sleep_req = 1'b0;
        cycles = 0;
        sleep_seen = -1;
        inject_seen = -1;
        wake_lock = -1;
        while (cycles < 100 && wake_lock < 0) begin
            @(posedge ref_clk);
            #2 cycles++;
            if (sleep === 1'b0 && sleep_seen < 0) sleep_seen = cycles;
            if (inj_en === 1'b1 && inject_seen < 0) inject_seen = cycles;
            if (lock === 1'b1) wake_lock = cycles;
        end
        check($sformatf("wake: codes held through sleep (band %0d, fine %0d, trim %0d)", band, fine, det_trim),
              band === band_held && (fine == fine_held || inject_seen < 0) && det_trim === trim_held);
        check($sformatf("wake: sleep low at cycle %0d, injection on at %0d, after the wait of 12", sleep_seen, inject_seen),
              sleep_seen > 0 && inject_seen == sleep_seen + 12);
        check($sformatf("wake: lock %0d cycles after sleep_req falls", wake_lock), wake_lock > 0 && wake_lock <= 50);

        // reset in the middle of the fine search, then a whole calibration
        reset_logic();
        wait_for("inject", 3000, cycles);
        check("reset mid-calibration: in the fine search after 3000 cycles", cycles < 0 && dut.sequencer.searching_fine);
        rst_n = 1'b0;
        #1 check("reset mid-calibration: codes return to reset values",
                 band === 5'd0 && fine === 10'd512 && inj_en === 1'b0 && det_trim === 5'd0);
        #20 rst_n = 1'b1;
        windows_seen = 0;
        wait_for("lock", 40000, cycles);
        check($sformatf("reset mid-calibration: lock after %0d cycles at band %0d", cycles, band),
              cycles > 0 && band_acceptable(band, 800e6));

        summary();
    end

endmodule
