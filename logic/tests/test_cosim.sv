`timescale 1ps / 1ps

module test_cosim;

    `include "checks.svh"

    logic [0:42] to_logic;
    logic [0:36] from_logic;

    isovane_cosim dut (
        .to_logic(to_logic[0:31]),
        .to_logic_upper(to_logic[32:42]),
        .from_logic(from_logic[0:31]),
        .from_logic_upper(from_logic[32:36])
    );

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #5000 to_logic[0] = 1'b1;
            #5000 to_logic[0] = 1'b0;
        end
    endtask

    function automatic int field(input logic [0:36] bits, input int first, input int width);
        int value = 0;
        for (int k = 0; k < width; k++)
            value += int'(bits[first + k]) << k;
        return value;
    endfunction

    // fine[8:0] on bits 5..13, fine[9] on bit 36
    function automatic int fine_out();
        return field(from_logic, 5, 9) + (int'(from_logic[36]) << 9);
    endfunction

    task automatic put(input int first, input int width, input int value);
        for (int k = 0; k < width; k++)
            to_logic[first + k] = 1'((value >> k) & 1);
    endtask

    initial begin
        logic [12:0] counted;

        // presets: band 22, fine 812, trim 21, ratio 01; early high, pol low
        to_logic = '0;
        to_logic[2] = 1'b1;
        to_logic[19] = 1'b1;
        put(20, 5, 22);
        put(25, 9, 300);
        to_logic[42] = 1'b1;
        put(34, 5, 21);
        put(39, 2, 1);
        put(7, 4, 4'd8);
        #1000;
        check("vector width: 43 in, 37 out", $bits(to_logic) == 43 && $bits(from_logic) == 37);
        check("no unknown output bit in reset", !$isunknown(from_logic));
        check("fine bits 5..13 low and bit 36 high, mid scale, in reset",
              field(from_logic, 5, 9) == 0 && from_logic[36] === 1'b1);

        to_logic[1] = 1'b1;
        clock(8);
        check($sformatf("band bits 0..4 give %0d", field(from_logic, 0, 5)), field(from_logic, 0, 5) == 22);
        check($sformatf("fine bits 5..13 give %0d", field(from_logic, 5, 9)), field(from_logic, 5, 9) == 300);
        check("fine bit 9 on bit 36 from fine_preset bit 9 on input 42", from_logic[36] === 1'b1);
        check($sformatf("det_trim bits 20..24 give %0d", field(from_logic, 20, 5)), field(from_logic, 20, 5) == 21);
        check($sformatf("div_sel bits 16..17 give %0d", field(from_logic, 16, 2)), field(from_logic, 16, 2) == 1);
        check("inj_en bit 14 and inj2_en bit 15 low before injection", from_logic[14:15] === 2'b00);

        clock(1);
        check("inj_en bit 14 and inj2_en bit 15 high", from_logic[14:15] === 2'b11);
        clock(4);
        check("div_align bit 19 and div_invert bit 18 high with pol bit 3 low", from_logic[18:19] === 2'b11);
        check("sleep bit 25, lock bit 26, cal_fail bit 27 low", from_logic[25:27] === 3'b000);
        clock(1);
        check("div_align bit 19 low after one cycle", from_logic[19] === 1'b0);

        // early bit 2 high lowers the fine code once tracking
        clock(3);
        check($sformatf("fine tracks down with early high (%0d)", fine_out()), fine_out() == 808);

        // status through addr bits 7..10 and rdata bits 28..35: inj_en and calibrated
        clock(1);
        check($sformatf("rdata bits 28..35 read status 0x%02h", field(from_logic, 28, 8)),
              field(from_logic, 28, 8) == 8'h18);

        // write wake wait 37 through wr bit 6, addr bits 7..10 and wdata bits 11..18, then read it
        put(7, 4, 6);
        put(11, 8, 37);
        to_logic[6] = 1'b1;
        clock(1);
        to_logic[6] = 1'b0;
        put(11, 8, 0);
        clock(1);
        check($sformatf("wake wait read back as %0d", field(from_logic, 28, 8)), field(from_logic, 28, 8) == 37);

        // sleep_req bit 5 raises sleep bit 25 after the synchroniser, and drops inj_en first
        to_logic[5] = 1'b1;
        clock(3);
        check("inj_en bit 14 low a cycle ahead of sleep bit 25", from_logic[14] === 1'b0 && from_logic[25] === 1'b0);
        clock(1);
        check("sleep bit 25 high", from_logic[25] === 1'b1);
        to_logic[5] = 1'b0;
        clock(3);
        check("sleep bit 25 low after sleep_req falls", from_logic[25] === 1'b0);

        // trim_search bit 41 with presets: the trim walks down from 21 while early is high
        to_logic[1] = 1'b0;
        to_logic[41] = 1'b1;
        #1000;
        to_logic[1] = 1'b1;
        clock(24);
        check($sformatf("trim search walks det_trim down with early high (%0d)", field(from_logic, 20, 5)),
              field(from_logic, 20, 5) < 21);

        // div_out bit 4 clocks the edge counter
        counted = dut.nodes.logic_top.counter.binary;
        repeat (5) begin
            #700 to_logic[4] = 1'b1;
            #700 to_logic[4] = 1'b0;
        end
        counted = dut.nodes.logic_top.counter.binary - counted;
        check($sformatf("div_out bit 4 clocks the counter (%0d edges of 5)", counted), counted == 13'd5);
        summary();
    end

endmodule
