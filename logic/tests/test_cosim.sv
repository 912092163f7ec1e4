`timescale 1ps / 1ps

module test_cosim;

    `include "checks.svh"

    logic [0:23] to_logic;
    logic [0:26] from_logic;

    isovane_cosim dut (.*);

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #5000 to_logic[0] = 1'b1;
            #5000 to_logic[0] = 1'b0;
        end
    endtask

    function automatic int field(input logic [0:26] bits, input int first, input int width);
        int value = 0;
        for (int k = 0; k < width; k++)
            value += int'(bits[first + k]) << k;
        return value;
    endfunction

    initial begin
        int presets_at;

        // ref_clk rst_n early pol, band 22, fine 300, trim 5, ratio 01, LSB first
        to_logic = {1'b0, 1'b0, 1'b1, 1'b0,
                    5'b01101,
                    9'b001101001,
                    4'b1010,
                    2'b10};
        #1000;
        check("vector width: 24 in, 27 out", $bits(to_logic) == 24 && $bits(from_logic) == 27);
        check("no unknown output bit in reset", !$isunknown(from_logic));
        check("fine bits 5..13 hold mid scale in reset", field(from_logic, 5, 9) == 256);

        to_logic[1] = 1'b1;
        clock(8);
        check($sformatf("band bits 0..4 give %0d", field(from_logic, 0, 5)), field(from_logic, 0, 5) == 22);
        check($sformatf("fine bits 5..13 give %0d", field(from_logic, 5, 9)), field(from_logic, 5, 9) == 300);
        check($sformatf("det_trim bits 20..23 give %0d", field(from_logic, 20, 4)), field(from_logic, 20, 4) == 5);
        check($sformatf("div_sel bits 16..17 give %0d", field(from_logic, 16, 2)), field(from_logic, 16, 2) == 1);
        check("inj_en bit 14 and inj2_en bit 15 low before injection", from_logic[14:15] === 2'b00);

        clock(1);
        check("inj_en bit 14 and inj2_en bit 15 high", from_logic[14:15] === 2'b11);
        clock(4);
        check("div_align bit 19 and div_invert bit 18 high with pol bit 3 low", from_logic[18:19] === 2'b11);
        check("sleep bit 24, lock bit 25, cal_fail bit 26 low", from_logic[24:26] === 3'b000);
        clock(1);
        check("div_align bit 19 low after one cycle", from_logic[19] === 1'b0);

        // early bit 2 high lowers the fine code once tracking
        clock(3);
        check($sformatf("fine tracks down with early high (%0d)", field(from_logic, 5, 9)),
              field(from_logic, 5, 9) == 298);

        summary();
    end

endmodule
