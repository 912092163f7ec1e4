`timescale 1ns / 1ps

module isovane_sequencer #(
    parameter int unsigned POWER_UP_CYCLES = 8,
    parameter int unsigned PULL_IN_CYCLES = 4,
    parameter int unsigned SETTLE_CYCLES = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pol,
    input  logic       lost,
    input  logic [4:0] band_preset,
    input  logic [3:0] trim_preset,
    input  logic [1:0] ratio_preset,
    output logic       load,
    output logic       track,
    output logic [4:0] band,
    output logic [3:0] det_trim,
    output logic [1:0] div_sel,
    output logic       inj_en,
    output logic       inj2_en,
    output logic       div_invert,
    output logic       div_align,
    output logic       sleep,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        PRESET,
        POWER_UP,
        INJECT,
        RESTART,
        SETTLE,
        TRACK
    } state_t;

    localparam int unsigned LONGEST = POWER_UP_CYCLES > PULL_IN_CYCLES
                                    ? (POWER_UP_CYCLES > SETTLE_CYCLES ? POWER_UP_CYCLES : SETTLE_CYCLES)
                                    : (PULL_IN_CYCLES > SETTLE_CYCLES ? PULL_IN_CYCLES : SETTLE_CYCLES);
    localparam int unsigned TIMER_BITS = $clog2(LONGEST);

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic                  timer_done;

    always_comb begin
        case (state)
            POWER_UP: timer_done = timer == TIMER_BITS'(POWER_UP_CYCLES - 1);
            INJECT:   timer_done = timer == TIMER_BITS'(PULL_IN_CYCLES - 1);
            SETTLE:   timer_done = timer == TIMER_BITS'(SETTLE_CYCLES - 1);
            default:  timer_done = 1'b1;
        endcase
    end

    // codes are applied first, so the bias and ring settle at them through the power-up wait
    assign load = state == PRESET;
    assign track = state == TRACK;
    assign inj2_en = inj_en;
    assign sleep = 1'b0;
    assign cal_fail = 1'b0;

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
        end else begin
            timer <= timer_done ? '0 : timer + 1'b1;
            div_align <= 1'b0;
            case (state)
                PRESET: begin
                    band <= band_preset;
                    det_trim <= trim_preset;
                    div_sel <= ratio_preset == 2'b11 ? 2'b10 : ratio_preset;
                    state <= POWER_UP;
                end
                POWER_UP:
                    if (timer_done) begin
                        inj_en <= 1'b1;
                        state <= INJECT;
                    end
                INJECT:
                    // pol is the raw tap t5 at pulse 1, taken ahead of the selection,
                    // so div_invert = not pol holds whatever div_invert was. The
                    // restart armed on the same edge clears any count disturbed by
                    // the input change.
                    if (timer_done) begin
                        div_invert <= !pol;
                        div_align <= 1'b1;
                        state <= RESTART;
                    end
                RESTART:
                    state <= SETTLE;
                SETTLE:
                    if (timer_done)
                        state <= TRACK;
                TRACK:
                    if (lost)
                        state <= INJECT;
                default:
                    state <= PRESET;
            endcase
        end
    end

endmodule
