`timescale 1ns / 1ps

module isovane_lock (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       early,
    input  logic       gear_change,
    input  logic [9:0] fine,
    output logic       lock,
    output logic       lost
);

    localparam int unsigned WINDOW = 8;
    localparam int unsigned RUN_LIMIT = 64;
    localparam logic [9:0] GUARD_LOW = 10'd8;
    localparam logic [9:0] GUARD_HIGH = 10'd1015;

    logic [2:0] window_position;
    logic       seen_early;
    logic       seen_late;
    logic       guard_kept;
    logic       good_window_held;
    logic [6:0] run_length;
    logic       last_early;
    logic       decided;

    logic       in_guard;
    logic       at_end;
    logic [2:0] position;
    logic       window_end;
    logic       window_good;
    logic       declare;
    logic [6:0] run_next;
    logic       run_full;
    logic       loss;

    // windows restart at each gear change, with this decision as their first
    assign position = gear_change ? 3'd0 : window_position;
    assign window_end = position == 3'(WINDOW - 1);
    assign in_guard = fine >= GUARD_LOW && fine <= GUARD_HIGH;
    assign window_good = ((seen_early && !gear_change) || early)
                      && ((seen_late && !gear_change) || !early)
                      && (guard_kept || gear_change) && in_guard;
    assign declare = window_end && window_good && good_window_held;

    // loss
    assign run_next = (!decided || early != last_early) ? 7'd1
                    : (run_length == 7'(RUN_LIMIT)) ? run_length : run_length + 7'd1;
    assign run_full = run_next == 7'(RUN_LIMIT);
    assign at_end = fine == 10'd0 || fine == 10'd1023;
    assign loss = run_full || at_end;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_position <= '0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            guard_kept <= 1'b1;
            good_window_held <= 1'b0;
            run_length <= '0;
            last_early <= 1'b0;
            decided <= 1'b0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!enable) begin
            window_position <= '0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            guard_kept <= 1'b1;
            good_window_held <= 1'b0;
            run_length <= '0;
            decided <= 1'b0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            if (window_end) begin
                window_position <= '0;
                seen_early <= 1'b0;
                seen_late <= 1'b0;
                guard_kept <= 1'b1;
                good_window_held <= window_good;
            end else begin
                window_position <= position + 3'd1;
                seen_early <= (seen_early && !gear_change) || early;
                seen_late <= (seen_late && !gear_change) || !early;
                guard_kept <= (guard_kept || gear_change) && in_guard;
                good_window_held <= good_window_held && !gear_change;
            end
            run_length <= run_next;
            last_early <= early;
            decided <= 1'b1;
            lock <= lock ? !loss : declare;
            lost <= lock && loss;
        end
    end

endmodule
