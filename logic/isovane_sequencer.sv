`timescale 1ns / 1ps

module isovane_sequencer #(
    parameter int unsigned POWER_UP_CYCLES = 8,
    parameter int unsigned PULL_IN_CYCLES = 4,
    parameter int unsigned SETTLE_CYCLES = 2,
    parameter int unsigned CODE_SETTLE_CYCLES = 8,
    parameter int unsigned WATCHDOG_CYCLES = 256,
    parameter int unsigned WATCHDOG_CODES = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pol,
    input  logic       early,
    input  logic       lost,
    input  logic       lock,
    input  logic       sleep_request,
    input  logic       use_presets,
    input  logic [4:0] band_preset,
    input  logic [9:0] fine_preset,
    input  logic [4:0] trim_preset,
    input  logic [1:0] ratio_preset,
    input  logic       trim_search_preset,
    input  logic [1:0] ratio,
    input  logic       trim_search,
    input  logic       single_injection,
    input  logic       calibrate,
    input  logic       band_override,
    input  logic       fine_override,
    input  logic       trim_override,
    input  logic [4:0] band_code,
    input  logic [9:0] fine_code,
    input  logic [4:0] trim_code,
    input  logic [7:0] wake_cycles,
    input  logic [9:0] fine,
    input  logic       count_done,
    input  logic [13:0] count_edges,
    input  logic [13:0] count_cycles,
    input  logic       count_slip,
    output logic       count_start,
    output logic [1:0] count_length,
    output logic       count_watch,
    output logic       load,
    output logic [9:0] load_code,
    output logic       track,
    output logic [4:0] band,
    output logic [4:0] det_trim,
    output logic [1:0] div_sel,
    output logic       inj_en,
    output logic       inj2_en,
    output logic       div_invert,
    output logic       div_align,
    output logic       sleep,
    output logic       cal_fail,
    output logic [3:0] step,
    output logic       calibrated,
    output logic       trim_at_end,
    output logic [7:0] recalibrations
);

    typedef enum logic [3:0] {
        PRESET     = 4'd0,
        POWER_UP   = 4'd1,
        CAL_START  = 4'd2,
        CODE_SETTLE = 4'd3,
        COUNT      = 4'd4,
        INJECT     = 4'd5,
        RESTART    = 4'd6,
        SETTLE     = 4'd7,
        TRIM       = 4'd8,
        TRACK      = 4'd9,
        FAIL       = 4'd10,
        PARK       = 4'd11,
        ASLEEP     = 4'd12,
        WAKE       = 4'd13
    } state_t;

    localparam logic [9:0] GUARD_LOW = 10'd8;
    localparam logic [9:0] GUARD_HIGH = 10'd1015;
    localparam logic [9:0] FINE_MID = 10'd512;
    localparam logic [4:0] TRIM_MID = 5'd16;

    state_t     state;
    logic [7:0] timer;
    logic       timer_done;
    logic       searching_fine;
    logic       final_count;
    logic [9:0] mask;
    logic [9:0] fine_trial;
    logic       moved_slower;
    logic       moved_faster;
    logic       trim_pending;
    logic       trim_wait;
    logic       trim_first;
    logic       trim_direction;
    logic       pol_held;
    logic [1:0] pol_reads;
    logic [8:0] watchdog;
    logic       watchdog_armed;
    logic [9:0] fine_start;
    logic       single_held;
    logic       load_pending;

    logic       ring_fast;
    logic       ring_slow;
    logic [4:0] band_kept;
    logic [9:0] fine_kept;
    logic [9:0] fine_found;
    logic signed [14:0] count_error;
    logic signed [14:0] correction;
    logic [9:0] fine_corrected;
    logic       leave_track;
    logic       pol_settled;
    logic [9:0] fine_offset;
    logic       watchdog_fired;
    logic       trim_stop;
    logic       standby;

    always_comb begin
        case (state)
            POWER_UP:    timer_done = timer == 8'(POWER_UP_CYCLES - 1);
            CODE_SETTLE: timer_done = timer == 8'(CODE_SETTLE_CYCLES - 1);
            INJECT:      timer_done = timer >= 8'(PULL_IN_CYCLES - 1) && pol_settled;
            SETTLE:      timer_done = timer == 8'(SETTLE_CYCLES - 1);
            WAKE:        timer_done = timer + 8'd1 >= wake_cycles;
            default:     timer_done = 1'b1;
        endcase
    end

    // The band search keeps the slowest band still at or above the target, and the
    // fine search the highest code still at or below it.
    assign ring_fast = count_edges > count_cycles;
    assign ring_slow = count_edges < count_cycles;
    assign band_kept = ring_slow ? band & ~mask[4:0] : band;
    assign fine_kept = ring_fast ? fine_trial & ~mask : fine_trial;

    // The fine search stops after bit 1 and takes the middle of the pair it resolved.
    assign fine_found = fine_kept | 10'd1;

    // A 2048-cycle decision near the target can leave the search a few LSB off, so the code found
    // is counted once more over 8192 cycles (0.012%) and moved by the error, at 2 edges an LSB
    // (0.024%). A window that ends early scales the error up.
    assign count_error = $signed({1'b0, count_edges}) - $signed({1'b0, count_cycles});
    always_comb begin
        case (count_cycles)
            14'd8192: correction = (count_error + 15'(count_error < 0)) >>> 1;
            14'd4096: correction = count_error;
            14'd2048: correction = count_error <<< 1;
            default:  correction = count_error <<< 2;
        endcase
        if (correction > 15'sd8)
            correction = 15'sd8;
        else if (correction < -15'sd8)
            correction = -15'sd8;
    end
    assign fine_corrected = fine_trial - correction[9:0];

    // The slip count runs only in lock, because the ring may slip cycles while it is pulled in.
    assign count_watch = state == TRACK && lock && !use_presets;
    assign leave_track = lost || (count_watch && count_slip);

    // pol is taken only once three reads in a row agree, the first after a pulse has acted, so a
    // ring still slipping through the pulses is not read.
    assign pol_settled = timer != '0 && pol_reads == 2'd2 && pol == pol_held;

    // Until the first lock after a restart, the code may leave the one it restarted at by about the
    // lock range (64 LSB, about 2% at the 800 MHz codes) at most. Further out the divider counts the
    // other crossing.
    assign fine_offset = fine > fine_start ? fine - fine_start : fine_start - fine;
    assign watchdog_fired = watchdog_armed && !lock && !standby
                         && (watchdog == 9'(WATCHDOG_CYCLES - 1)
                             || (state != INJECT && fine_offset > 10'(WATCHDOG_CODES)));

    // a larger trim delays the detector clock, so early asks for a smaller one
    assign trim_stop = (!trim_first && early != trim_direction)
                    || (early && det_trim == 5'd0) || (!early && det_trim == 5'd31);

    assign count_start = state == CODE_SETTLE && timer_done;

    // The band search needs only to put the target inside the fine range, so its windows stop at
    // 256 cycles (0.4%), against band steps of 2 to 6%.
    assign count_length = final_count ? 2'd3 : searching_fine ? 2'd2 : 2'd1;
    assign load = load_pending || state == PRESET || state == CAL_START || state == CODE_SETTLE || state == COUNT;
    assign load_code = state == PRESET ? (use_presets ? fine_preset : FINE_MID) : fine_trial;
    assign track = state == TRACK;
    assign inj2_en = inj_en && !single_held;
    assign step = state;
    assign standby = state == PARK || state == ASLEEP || state == WAKE;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= PRESET;
            timer <= '0;
            band <= '0;
            det_trim <= '0;
            div_sel <= '0;
            inj_en <= 1'b0;
            div_invert <= 1'b0;
            div_align <= 1'b0;
            sleep <= 1'b0;
            cal_fail <= 1'b0;
            searching_fine <= 1'b0;
            final_count <= 1'b0;
            mask <= '0;
            fine_trial <= FINE_MID;
            moved_slower <= 1'b0;
            moved_faster <= 1'b0;
            calibrated <= 1'b0;
            trim_pending <= 1'b0;
            trim_wait <= 1'b0;
            trim_first <= 1'b0;
            trim_direction <= 1'b0;
            trim_at_end <= 1'b0;
            pol_held <= 1'b0;
            pol_reads <= '0;
            watchdog <= '0;
            watchdog_armed <= 1'b0;
            fine_start <= '0;
            single_held <= 1'b0;
            load_pending <= 1'b0;
            recalibrations <= '0;
        end else begin
            timer <= timer_done ? '0 : timer + 8'd1;
            div_align <= 1'b0;
            load_pending <= 1'b0;

            // watchdog, from injection on and again from the restart until lock
            if (state == INJECT && (timer == '0 || timer_done)) begin
                watchdog <= '0;
                watchdog_armed <= 1'b1;
            end else if (lock || !inj_en || standby) begin
                watchdog_armed <= 1'b0;
            end else if (watchdog_armed) begin
                watchdog <= watchdog + 9'd1;
            end

            if (sleep_request && !standby) begin
                // injection off and the integrator frozen a cycle ahead of the gate
                inj_en <= 1'b0;
                timer <= '0;
                state <= PARK;
            end else if (watchdog_fired) begin
                watchdog_armed <= 1'b0;
                if (recalibrations != 8'hff)
                    recalibrations <= recalibrations + 8'd1;
                inj_en <= 1'b0;
                timer <= '0;
                if (use_presets)
                    state <= PRESET;
                else
                    state <= CAL_START;
            end else if (calibrate && !standby) begin
                inj_en <= 1'b0;
                cal_fail <= 1'b0;
                timer <= '0;
                if (use_presets)
                    state <= PRESET;
                else
                    state <= CAL_START;
            end else begin
                case (state)
                    PRESET: begin
                        div_sel <= (use_presets ? ratio_preset : ratio) == 2'b11 ? 2'b10
                                 : (use_presets ? ratio_preset : ratio);
                        single_held <= !use_presets && single_injection;
                        if (use_presets) begin
                            band <= band_preset;
                            det_trim <= trim_preset;
                            fine_trial <= fine_preset;
                            calibrated <= 1'b1;
                            trim_pending <= trim_search_preset;
                        end else begin
                            calibrated <= 1'b0;
                        end
                        state <= POWER_UP;
                    end

                    POWER_UP:
                        if (timer_done) begin
                            inj_en <= use_presets;
                            if (use_presets)
                                state <= INJECT;
                            else
                                state <= CAL_START;
                        end

                    CAL_START: begin
                        div_sel <= ratio == 2'b11 ? 2'b10 : ratio;
                        single_held <= single_injection;
                        inj_en <= 1'b0;
                        cal_fail <= 1'b0;
                        calibrated <= 1'b0;
                        moved_slower <= 1'b0;
                        moved_faster <= 1'b0;
                        trim_at_end <= 1'b0;
                        det_trim <= trim_override ? trim_code : TRIM_MID;
                        trim_pending <= trim_search && !trim_override;
                        final_count <= 1'b0;
                        timer <= '0;
                        if (band_override && fine_override) begin
                            band <= band_code;
                            fine_trial <= fine_code;
                            load_pending <= 1'b1;
                            calibrated <= 1'b1;
                            inj_en <= 1'b1;
                            state <= INJECT;
                        end else if (band_override) begin
                            band <= band_code;
                            searching_fine <= 1'b1;
                            mask <= 10'h200;
                            fine_trial <= FINE_MID;
                            state <= CODE_SETTLE;
                        end else begin
                            band <= 5'h10;
                            searching_fine <= 1'b0;
                            mask <= 10'h010;
                            fine_trial <= FINE_MID;
                            state <= CODE_SETTLE;
                        end
                    end

                    CODE_SETTLE:
                        if (timer_done)
                            state <= COUNT;

                    COUNT:
                        if (count_done) begin
                            timer <= '0;
                            state <= CODE_SETTLE;
                            mask <= mask >> 1;
                            if (final_count) begin
                                fine_trial <= fine_corrected;
                                final_count <= 1'b0;
                                load_pending <= 1'b1;
                                calibrated <= 1'b1;
                                inj_en <= 1'b1;
                                state <= INJECT;
                            end else if (!searching_fine) begin
                                if (mask[0]) begin
                                    band <= band_kept;
                                    if (fine_override) begin
                                        fine_trial <= fine_code;
                                        load_pending <= 1'b1;
                                        calibrated <= 1'b1;
                                        inj_en <= 1'b1;
                                        state <= INJECT;
                                    end else begin
                                        searching_fine <= 1'b1;
                                        mask <= 10'h200;
                                        fine_trial <= FINE_MID;
                                    end
                                end else begin
                                    band <= band_kept | (mask[4:0] >> 1);
                                end
                            end else if (!mask[1]) begin
                                fine_trial <= fine_kept | (mask >> 1);
                            end else if (fine_found < GUARD_LOW) begin
                                // fast even at the bottom of the fine range, so one band slower
                                if (band == 5'd31 || moved_faster) begin
                                    fine_trial <= fine_found;
                                    load_pending <= 1'b1;
                                    cal_fail <= 1'b1;
                                    state <= FAIL;
                                end else begin
                                    band <= band + 5'd1;
                                    moved_slower <= 1'b1;
                                    mask <= 10'h200;
                                    fine_trial <= FINE_MID;
                                end
                            end else if (fine_found > GUARD_HIGH) begin
                                if (band == 5'd0 || moved_slower) begin
                                    fine_trial <= fine_found;
                                    load_pending <= 1'b1;
                                    cal_fail <= 1'b1;
                                    state <= FAIL;
                                end else begin
                                    band <= band - 5'd1;
                                    moved_faster <= 1'b1;
                                    mask <= 10'h200;
                                    fine_trial <= FINE_MID;
                                end
                            end else begin
                                fine_trial <= fine_found;
                                final_count <= 1'b1;
                            end
                        end

                    INJECT: begin
                        pol_held <= pol;
                        pol_reads <= timer == '0 ? 2'd0 : pol != pol_held ? 2'd1 : pol_reads == 2'd2 ? 2'd2 : pol_reads + 2'd1;

                        // pol is the raw tap t5 at pulse 1, taken ahead of the selection, so
                        // div_invert = not pol holds whatever div_invert was. The restart armed on
                        // the same edge clears any count disturbed by the input change.
                        if (timer_done) begin
                            div_invert <= !pol;
                            div_align <= 1'b1;
                            fine_start <= fine;
                            state <= RESTART;
                        end
                    end

                    RESTART:
                        state <= SETTLE;

                    SETTLE:
                        if (timer_done) begin
                            trim_wait <= 1'b1;
                            trim_first <= 1'b1;
                            if (trim_pending)
                                state <= TRIM;
                            else
                                state <= TRACK;
                        end

                    // one step every other cycle, because the decision of the cycle
                    // after a trim change can still be taken on the old trim
                    TRIM:
                        if (trim_wait) begin
                            trim_wait <= 1'b0;
                        end else if (trim_stop) begin
                            trim_at_end <= trim_first || early == trim_direction;
                            trim_pending <= 1'b0;
                            state <= TRACK;
                        end else begin
                            if (trim_first)
                                trim_direction <= early;
                            trim_first <= 1'b0;
                            det_trim <= early ? det_trim - 5'd1 : det_trim + 5'd1;
                            trim_wait <= 1'b1;
                        end

                    TRACK:
                        if (leave_track) begin
                            if (recalibrations != 8'hff)
                                recalibrations <= recalibrations + 8'd1;
                            timer <= '0;
                            if (use_presets) begin
                                state <= INJECT;
                            end else begin
                                inj_en <= 1'b0;
                                state <= CAL_START;
                            end
                        end

                    FAIL: begin
                        inj_en <= 1'b0;
                        cal_fail <= 1'b1;
                    end

                    PARK: begin
                        sleep <= 1'b1;
                        state <= ASLEEP;
                    end

                    ASLEEP:
                        if (!sleep_request) begin
                            sleep <= 1'b0;
                            timer <= '0;
                            state <= WAKE;
                        end

                    WAKE:
                        if (sleep_request) begin
                            state <= PARK;
                        end else if (timer_done) begin
                            timer <= '0;
                            if (calibrated) begin
                                inj_en <= 1'b1;
                                state <= INJECT;
                            end else begin
                                if (use_presets)
                                    state <= PRESET;
                                else
                                    state <= CAL_START;
                            end
                        end

                    default:
                        state <= PRESET;
                endcase
            end
        end
    end

endmodule
