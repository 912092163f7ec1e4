`timescale 1ns / 1ps

module test_registers;

    `include "checks.svh"

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       wr = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic [7:0] rdata;
    logic [1:0] ratio;
    logic       trim_search;
    logic       single_injection;
    logic       calibrate;
    logic       band_override;
    logic       fine_override;
    logic       trim_override;
    logic [4:0] band_code;
    logic [9:0] fine_code;
    logic [4:0] trim_code;
    logic [7:0] wake_cycles;
    logic [3:0] step = 4'd9;
    logic       lock = 1'b1;
    logic       cal_fail = 1'b0;
    logic       sleep = 1'b0;
    logic       inj_en = 1'b1;
    logic       calibrated = 1'b1;
    logic       trim_at_end = 1'b0;
    logic [4:0] band = 5'd19;
    logic [9:0] fine = 10'd557;
    logic [4:0] det_trim = 5'd23;
    logic [7:0] recalibrations = 8'd3;
    int         calibrate_pulses = 0;

    isovane_registers registers (.*);

    always #5 ref_clk = !ref_clk;

    always @(posedge ref_clk)
        if (calibrate === 1'b1)
            calibrate_pulses++;

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        wr = 1'b1;
        @(negedge ref_clk);
        wr = 1'b0;
        wdata = 8'hxx;
    endtask

    task automatic read(input logic [3:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        @(negedge ref_clk);
        value = rdata;
    endtask

    task automatic expect_read(input string name, input logic [3:0] where, input logic [7:0] expected);
        logic [7:0] value;
        read(where, value);
        check($sformatf("%s reads 0x%02h (0x%02h expected)", name, value, expected), value === expected);
    endtask

    initial begin
        logic [7:0] value;

        #1 rst_n = 1'b0;
        #1 check("rdata 0 in reset", rdata === 8'd0);
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;

        // reset values
        expect_read("control after reset (ratio /8, trim search on)", 4'd0, 8'h06);
        expect_read("overrides after reset", 4'd1, 8'h00);
        expect_read("fine override high after reset (mid scale)", 4'd4, 8'h02);
        expect_read("trim override after reset (mid scale)", 4'd5, 8'h10);
        expect_read("wake wait after reset", 4'd6, 8'd10);
        check("fields after reset", ratio === 2'b10 && trim_search && !single_injection && !band_override
              && !fine_override && !trim_override && fine_code === 10'd512 && trim_code === 5'd16
              && wake_cycles === 8'd10);

        // writes and read-back, reserved bits read 0
        write(4'd0, 8'hf9);
        expect_read("control written 0xf9", 4'd0, 8'h09);
        check("control fields: ratio 01, trim search off, single injection",
              ratio === 2'b01 && !trim_search && single_injection);
        check("calibrate pulses once for a write with bit 7", calibrate_pulses == 1);
        write(4'd0, 8'h06);
        check("no calibrate pulse without bit 7", calibrate_pulses == 1);
        write(4'd1, 8'hfe);
        expect_read("overrides written 0xfe", 4'd1, 8'h06);
        check("override fields", !band_override && fine_override && trim_override);
        write(4'd2, 8'hed);
        expect_read("band override written 0xed", 4'd2, 8'h0d);
        write(4'd3, 8'h5a);
        write(4'd4, 8'h00);
        check($sformatf("fine override 0x05a (%0d)", fine_code), fine_code === 10'h05a);
        write(4'd4, 8'h02);
        check($sformatf("fine override 0x25a, bit 9 alone (%0d)", fine_code), fine_code === 10'h25a);
        write(4'd4, 8'hff);
        expect_read("fine override high written 0xff", 4'd4, 8'h03);
        check($sformatf("fine override 0x35a (%0d)", fine_code), fine_code === 10'h35a);
        expect_read("fine override low", 4'd3, 8'h5a);
        write(4'd5, 8'h27);
        expect_read("trim override written 0x27", 4'd5, 8'h07);
        write(4'd6, 8'd200);
        expect_read("wake wait written 200", 4'd6, 8'd200);
        check("wake field", wake_cycles === 8'd200);

        // status and read-only codes; writes to them change nothing
        expect_read("status: lock, inj_en, calibrated", 4'd8, 8'h19);
        lock = 1'b0;
        cal_fail = 1'b1;
        sleep = 1'b1;
        trim_at_end = 1'b1;
        expect_read("status: cal_fail, sleep, inj_en, calibrated, trim at end", 4'd8, 8'h3e);
        expect_read("sequencer step", 4'd9, 8'd9);
        expect_read("band", 4'd10, 8'd19);
        expect_read("fine low", 4'd11, 8'd45);
        expect_read("fine high, bit 9 alone", 4'd12, 8'd2);
        fine = 10'd301;
        expect_read("fine low", 4'd11, 8'd45);
        expect_read("fine high, bit 8 alone", 4'd12, 8'd1);
        expect_read("det_trim", 4'd13, 8'd23);
        expect_read("recalibrations", 4'd14, 8'd3);
        write(4'd10, 8'h00);
        expect_read("band after a write to it", 4'd10, 8'd19);
        expect_read("unused address 7", 4'd7, 8'h00);
        expect_read("unused address 15", 4'd15, 8'h00);
        check("no field moved by the read-only writes", band_code === 5'd13 && wake_cycles === 8'd200);

        // reset returns every field
        rst_n = 1'b0;
        #1;
        check("fields return to reset values", ratio === 2'b10 && trim_search && fine_code === 10'd512
              && wake_cycles === 8'd10 && rdata === 8'd0);
        summary();
    end

endmodule
