`timescale 1ns / 1ps

module isovane_counter #(
    parameter int unsigned FIRST_CHECK = 256,
    parameter int unsigned WINDOW = 2048,
    parameter int unsigned LAST_WINDOW = 8192,
    parameter int unsigned SLIP_WINDOW = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic        start,
    input  logic [1:0]  length,
    input  logic        watch,
    output logic        done,
    output logic [13:0] edges,
    output logic [13:0] cycles,
    output logic        slip
);

    localparam int unsigned TIMER_BITS = $clog2(LAST_WINDOW);

    logic [13:0] binary;
    logic [13:0] gray;
    logic [13:0] gray_meta;
    logic [13:0] gray_sync;
    logic [13:0] sampled;
    logic [13:0] base;
    logic [TIMER_BITS-1:0] timer;
    logic        running;
    logic        checking;
    logic [13:0] window_length;
    logic [13:0] binary_next;
    logic [13:0] counted;
    logic [13:0] elapsed;
    logic        at_check;
    logic        decided;

    logic [13:0] gray_rise_meta;
    logic [13:0] gray_rise_sync;
    logic [13:0] rise_sampled;
    logic [13:0] rise_last;
    logic [13:0] sampled_last;
    logic [13:0] advance;
    logic [13:0] rise_advance;
    logic signed [2:0] fall_error;
    logic signed [2:0] rise_error;
    logic signed [3:0] cycle_error;
    logic signed [3:0] error_now;
    logic signed [3:0] error_one;
    logic signed [3:0] error_two;
    logic signed [4:0] error_added;
    logic signed [3:0] error_next;
    logic signed [5:0] error_sum;
    logic [$clog2(SLIP_WINDOW)-1:0] slip_timer;
    logic        watching;

    // gray counter in the div_out domain
    assign binary_next = binary + 14'd1;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // Two synchronisers sample the count half a reference cycle apart, on the falling and on the
    // rising edge. Wherever the divided edge sits, at most one of them can be near it.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            gray_meta <= '0;
        else
            gray_meta <= gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_sync <= '0;
            gray_rise_meta <= '0;
            gray_rise_sync <= '0;
        end else begin
            gray_sync <= gray_meta;
            gray_rise_meta <= gray;
            gray_rise_sync <= gray_rise_meta;
        end
    end

    assign sampled[13] = gray_sync[13];
    assign rise_sampled[13] = gray_rise_sync[13];
    for (genvar k = 0; k < 13; k++) begin : gray_to_binary
        assign sampled[k] = sampled[k + 1] ^ gray_sync[k];
        assign rise_sampled[k] = rise_sampled[k + 1] ^ gray_rise_sync[k];
    end

    // A window also ends at each power of two from 256 cycles once the count lies more than two
    // edges from the cycles elapsed, which no sampling phase can cause, so only a close count runs
    // the whole window.
    assign counted = sampled - base;
    assign elapsed = window_length - 14'(timer);
    assign at_check = checking && timer != '0 && elapsed >= 14'(FIRST_CHECK) && (elapsed & (elapsed - 14'd1)) == '0;
    assign decided = counted > elapsed + 14'd2 || counted + 14'd2 < elapsed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            base <= '0;
            timer <= '0;
            running <= 1'b0;
            checking <= 1'b0;
            window_length <= '0;
            done <= 1'b0;
            edges <= '0;
            cycles <= '0;
        end else if (start) begin
            base <= sampled;
            case (length)
                2'd3:    timer <= TIMER_BITS'(LAST_WINDOW - 1);
                2'd2:    timer <= TIMER_BITS'(WINDOW - 1);
                default: timer <= TIMER_BITS'(FIRST_CHECK - 1);
            endcase
            window_length <= length == 2'd3 ? 14'(LAST_WINDOW) : length == 2'd2 ? 14'(WINDOW) : 14'(FIRST_CHECK);
            running <= 1'b1;
            checking <= length[1];
            done <= 1'b0;
        end else if (running && (timer == '0 || (at_check && decided))) begin
            edges <= counted;
            cycles <= timer == '0 ? window_length : elapsed;
            running <= 1'b0;
            done <= 1'b1;
        end else begin
            timer <= running ? timer - 1'b1 : timer;
            done <= 1'b0;
        end
    end

    // slip in lock, both samplers summed
    assign advance = sampled - sampled_last;
    assign rise_advance = rise_sampled - rise_last;
    assign fall_error = advance == 14'd0 ? -3'sd1 : advance == 14'd1 ? 3'sd0 : advance == 14'd2 ? 3'sd1 : 3'sd2;
    assign rise_error = rise_advance == 14'd0 ? -3'sd1 : rise_advance == 14'd1 ? 3'sd0
                      : rise_advance == 14'd2 ? 3'sd1 : 3'sd2;
    assign cycle_error = 4'(fall_error) + 4'(rise_error);
    assign error_added = 5'(error_now) + 5'(cycle_error);
    assign error_next = error_added > 5'sd7 ? 4'sd7 : error_added < -5'sd7 ? -4'sd7 : 4'(error_added);
    assign error_sum = 6'(error_next) + 6'(error_one) + 6'(error_two);

    // The error is kept over the window running and the two before it. A divided edge that stays
    // on one sampling edge moves only that sampler's count, and by one at most over the span, so a
    // sum of two needs a slip of at least half a divided cycle and at most one.
    assign slip = watching && (error_sum >= 6'sd2 || error_sum <= -6'sd2);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled_last <= '0;
            rise_last <= '0;
            error_now <= '0;
            error_one <= '0;
            error_two <= '0;
            slip_timer <= '0;
            watching <= 1'b0;
        end else begin
            sampled_last <= sampled;
            rise_last <= rise_sampled;
            watching <= watch;
            if (!watching) begin
                error_now <= '0;
                error_one <= '0;
                error_two <= '0;
                slip_timer <= '0;
            end else if (slip_timer == $bits(slip_timer)'(SLIP_WINDOW - 1)) begin
                error_two <= error_one;
                error_one <= error_next;
                error_now <= '0;
                slip_timer <= '0;
            end else begin
                error_now <= error_next;
                slip_timer <= slip_timer + 1'b1;
            end
        end
    end

endmodule
