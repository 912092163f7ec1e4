`timescale 1ns / 1ps

module isovane_counter #(
    parameter int unsigned LONG_WINDOW = 2048,
    parameter int unsigned FIRST_CHECK = 256,
    parameter int unsigned SHORT_WINDOW = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic        start,
    input  logic [1:0]  length,
    output logic        done,
    output logic [12:0] edges,
    output logic [12:0] cycles
);

    localparam int unsigned TIMER_BITS = $clog2(LONG_WINDOW);

    logic [12:0] binary;
    logic [12:0] gray;
    logic [12:0] gray_meta;
    logic [12:0] gray_sync;
    logic [12:0] sampled;
    logic [12:0] base;
    logic [TIMER_BITS-1:0] timer;
    logic        running;
    logic        checking;
    logic [12:0] window_length;
    logic [12:0] binary_next;
    logic [12:0] counted;
    logic [12:0] elapsed;
    logic        at_check;
    logic        decided;

    // gray counter in the div_out domain
    assign binary_next = binary + 13'd1;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // two-flop synchroniser into ref_clk
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    assign sampled[12] = gray_sync[12];
    for (genvar k = 0; k < 12; k++) begin : gray_to_binary
        assign sampled[k] = sampled[k + 1] ^ gray_sync[k];
    end

    // A long window also ends at 256, 512 or 1024 cycles once the count lies
    // more than two edges from the cycles elapsed, which no sampling phase can
    // cause, so only a close count runs the whole window.
    assign counted = sampled - base;
    assign elapsed = 13'(LONG_WINDOW) - 13'(timer);
    assign at_check = checking && timer != '0 && elapsed >= 13'(FIRST_CHECK) && (elapsed & (elapsed - 13'd1)) == '0;
    assign decided = counted > elapsed + 13'd2 || counted + 13'd2 < elapsed;

    // both ends of a window see the same synchroniser latency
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
                2'd2:    timer <= TIMER_BITS'(LONG_WINDOW - 1);
                2'd1:    timer <= TIMER_BITS'(FIRST_CHECK - 1);
                default: timer <= TIMER_BITS'(SHORT_WINDOW - 1);
            endcase
            window_length <= length == 2'd2 ? 13'(LONG_WINDOW) : length == 2'd1 ? 13'(FIRST_CHECK)
                           : 13'(SHORT_WINDOW);
            running <= 1'b1;
            checking <= length == 2'd2;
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

endmodule
