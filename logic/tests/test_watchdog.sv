`timescale 1ns / 1ps

module test_watchdog;

    `include "checks.svh"

    localparam int CYCLES = 700;

    `include "logic_harness.svh"
    `include "cycle_records.svh"

    // decisions: a code-domain loop around target, or a fixed pattern of runs
    typedef enum {LOOP, STUCK_EARLY, STUCK_LATE, RUNS} decisions_t;
    decisions_t decisions = LOOP;
    real        target = 600.0;
    real        target_slope = 0.0;
    int         run_length = 15;

    // pol: the held tap, or a ring slipping through the pulses until pol_steady cycles after injection on
    logic       pol_locked = 1'b0;
    int         pol_steady = 0;
    int         injected_for = 0;

    logic [CYCLES-1:0] sleep_at;

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && cycle < CYCLES) begin
            record_cycle();
            sleep_at[cycle] = sleep;
            cycle++;
        end
        injected_for = inj_en === 1'b1 ? injected_for + 1 : 0;
        pol = injected_for > pol_steady || injected_for == 0 ? pol_locked : injected_for % 2 == 1 ? !pol_locked : pol_locked;
        target += target_slope;
        case (decisions)
            LOOP:        early = real'(fine) > target;
            STUCK_EARLY: early = 1'b1;
            STUCK_LATE:  early = 1'b0;
            RUNS:        early = (cycle / run_length) % 2 == 0;
        endcase
    end

    task automatic run(input int cycles);
        target = 600.0;
        restart(cycles);
    endtask

    function automatic int offset(input logic [9:0] code, input logic [9:0] from);
        return code > from ? int'(code) - int'(from) : int'(from) - int'(code);
    endfunction

    function automatic int count_falls(input logic [CYCLES-1:0] trace, input int from);
        int falls = 0;
        for (int i = from + 1; i < cycle; i++)
            falls += int'(trace[i - 1] === 1'b1 && trace[i] === 1'b0);
        return falls;
    endfunction

    // pol read only once three reads agree
    task automatic pol_slipping(input logic pol_value, input int steady);
        int injected;
        int aligned;
        pol_locked = pol_value;
        pol_steady = steady;
        decisions = LOOP;
        run(80);
        injected = first_rise(inj_at, 0);
        aligned = first_rise(align_at, 0);
        check($sformatf("pol %0d, slipping for %0d cycles: restart %0d cycles after injection on",
                        pol_value, steady, aligned - injected),
              aligned - injected == (steady < 2 ? 4 : steady + 3));
        check($sformatf("pol %0d, slipping for %0d cycles: div_invert %0d", pol_value, steady, invert_at[aligned]),
              invert_at[aligned] === !pol_value);
    endtask

    // the watchdog around a start from presets, which it reloads
    task automatic excursion(input decisions_t stuck, input logic pol_value);
        int aligned;
        int tracking;
        int dropped;
        int again;
        string side;
        side = stuck == STUCK_EARLY ? "early" : "late";
        pol_locked = pol_value;
        pol_steady = 0;
        decisions = stuck;
        run(120);
        aligned = first_rise(align_at, 0);
        tracking = first_rise(track_at, 0);
        dropped = first_fall(inj_at, aligned);
        check($sformatf("decisions all %s, pol %0d: injection off %0d cycles after tracking starts, code %0d from 600",
                        side, pol_value, dropped - tracking, offset(fine_at[dropped - 1], 10'd600)),
              dropped > tracking && offset(fine_at[dropped - 2], 10'd600) <= 64 && offset(fine_at[dropped - 1], 10'd600) > 64);
        check($sformatf("decisions all %s, pol %0d: no lock", side, pol_value), first_rise(lock_at, 0) < 0);
        again = first_rise(inj_at, dropped);
        check($sformatf("decisions all %s, pol %0d: presets reloaded, fine %0d, injection on %0d cycles later", side,
                        pol_value, fine_at[again], again - dropped),
              again > dropped && fine_at[again] === 10'd600 && invert_at[first_rise(align_at, again)] === !pol_value);
        check($sformatf("decisions all %s, pol %0d: recalibrations %0d, one a firing", side, pol_value, rdata),
              rdata == 8'(count_falls(inj_at, aligned)));
    endtask

    initial begin
        int aligned;
        int tracking;
        int locked;
        int dropped;
        int asleep;
        int woken;
        int far;
        bit ok;

        set_inputs(4'd14, 1'b1, 5'd18, 10'd600, 5'd16, 2'b10);

        // pol, both values, held from the first pulse and slipping through the pull-in
        for (int value = 0; value < 2; value++) begin
            pol_slipping(value, 0);
            pol_slipping(value, 3);
            pol_slipping(value, 9);
        end

        // the code leaving the restart code before lock, both sides and both polarities
        excursion(STUCK_EARLY, 1'b0);
        excursion(STUCK_LATE, 1'b0);
        excursion(STUCK_EARLY, 1'b1);
        excursion(STUCK_LATE, 1'b1);

        // runs of 15 equal decisions leave every other window one way, so lock never comes
        pol_locked = 1'b0;
        pol_steady = 0;
        decisions = RUNS;
        run(CYCLES);
        aligned = first_rise(align_at, 0);
        dropped = first_fall(inj_at, aligned);
        check($sformatf("no lock: injection off %0d cycles after the restart", dropped - aligned),
              dropped - aligned == 256 && first_rise(lock_at, 0) < 0);
        ok = 1'b1;
        for (int i = aligned; i < dropped; i++)
            ok &= offset(fine_at[i], 10'd600) <= 64;
        check("no lock: the code stays inside the watchdog range", ok);

        // once locked, tracking follows a ramp beyond the range
        decisions = LOOP;
        target_slope = 0.0;
        run(40);
        target_slope = 0.15;
        repeat (CYCLES - 38) @(posedge ref_clk);
        #2;
        target_slope = 0.0;
        locked = first_rise(lock_at, 0);
        check($sformatf("ramp: lock at cycle %0d, held to the end", locked),
              locked > 0 && first_fall(lock_at, locked) < 0 && first_fall(inj_at, locked) < 0);
        check($sformatf("ramp: fine %0d at the end, %0d from the restart code", fine_at[CYCLES - 1],
                        offset(fine_at[CYCLES - 1], 10'd600)), offset(fine_at[CYCLES - 1], 10'd600) > 80);

        // a wake with pol held restarts on the fourth pull-in cycle, div_invert following pol both ways
        for (int value = 0; value < 2; value++) begin
            pol_locked = value;
            run(60);
            @(negedge ref_clk) sleep_req = 1'b1;
            repeat (10) @(posedge ref_clk);
            pol_locked = !value;
            @(negedge ref_clk) sleep_req = 1'b0;
            repeat (100) @(posedge ref_clk);
            #2;
            asleep = first_rise(sleep_at, 0);
            woken = first_fall(sleep_at, asleep);
            tracking = first_rise(inj_at, woken);
            aligned = first_rise(align_at, tracking);
            check($sformatf("wake, div_invert %0d held: restart %0d cycles after injection on, div_invert %0d",
                            invert_at[tracking], aligned - tracking, invert_at[aligned]),
                  invert_at[tracking] === !value && aligned - tracking == 4 && invert_at[aligned] === value);
            check($sformatf("wake, div_invert %0d held: lock again", !value), first_rise(lock_at, aligned) > 0);
        end

        summary();
    end

endmodule
