// one record a reference cycle, cycle 0 being the first edge after reset release
logic [9:0] fine_at [CYCLES];
logic [CYCLES-1:0] inj_at;
logic [CYCLES-1:0] align_at;
logic [CYCLES-1:0] invert_at;
logic [CYCLES-1:0] track_at;
logic [CYCLES-1:0] lock_at;
int         cycle;

task automatic record_cycle();
    fine_at[cycle] = fine;
    inj_at[cycle] = inj_en;
    align_at[cycle] = div_align;
    invert_at[cycle] = div_invert;
    track_at[cycle] = dut.sequencer.track;
    lock_at[cycle] = lock;
endtask

// two cycles in reset, then the given number of cycles running
task automatic restart(input int cycles);
    rst_n = 1'b0;
    cycle = 0;
    repeat (2) @(posedge ref_clk);
    #2;
    rst_n = 1'b1;
    repeat (cycles) @(posedge ref_clk);
    #2;
endtask

function automatic int first_rise(input logic [CYCLES-1:0] trace, input int from);
    for (int i = from; i < CYCLES; i++)
        if (trace[i] === 1'b1)
            return i;
    return -1;
endfunction

function automatic int first_fall(input logic [CYCLES-1:0] trace, input int from);
    for (int i = from; i < CYCLES; i++)
        if (trace[i] === 1'b0)
            return i;
    return -1;
endfunction
