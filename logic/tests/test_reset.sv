`timescale 1ns / 1ps

module test_reset;

    `include "checks.svh"
    `include "logic_harness.svh"

    // names of the outputs holding an x or z bit, as ", unknown: band fine"
    // most unknown outputs over some cycles, toggling the detector or the divided clock
    task automatic watch(input int cycles, input logic toggle_divider, output int worst);
        string names;
        int count;
        worst = 0;
        repeat (cycles) begin
            @(posedge ref_clk);
            #1;
            if (toggle_divider)
                div_out = !div_out;
            else
                early = !early;
            unknown_outputs(names, count);
            if (count > worst)
                worst = count;
        end
    endtask

    task automatic unknown_outputs(output string names, output int count);
        names = "";
        count = 0;
        if ($isunknown(band)) begin names = {names, " band"}; count++; end
        if ($isunknown(fine)) begin names = {names, " fine"}; count++; end
        if ($isunknown(inj_en)) begin names = {names, " inj_en"}; count++; end
        if ($isunknown(inj2_en)) begin names = {names, " inj2_en"}; count++; end
        if ($isunknown(div_sel)) begin names = {names, " div_sel"}; count++; end
        if ($isunknown(div_invert)) begin names = {names, " div_invert"}; count++; end
        if ($isunknown(div_align)) begin names = {names, " div_align"}; count++; end
        if ($isunknown(det_trim)) begin names = {names, " det_trim"}; count++; end
        if ($isunknown(sleep)) begin names = {names, " sleep"}; count++; end
        if ($isunknown(lock)) begin names = {names, " lock"}; count++; end
        if ($isunknown(cal_fail)) begin names = {names, " cal_fail"}; count++; end
        if ($isunknown(rdata)) begin names = {names, " rdata"}; count++; end
        if (count != 0)
            names = {", unknown:", names};
    endtask

    initial begin
        string names;
        int    count;
        int    worst;
        int    most;

        // reset asserted from power-up with every other input unknown
        #1 rst_n = 1'b0;
        #1 unknown_outputs(names, count);
        most = count;
        check({"all outputs known right after reset", names}, count == 0);

        repeat (3) @(posedge ref_clk);
        #1 unknown_outputs(names, count);
        if (count > most)
            most = count;
        check({"all outputs known through clock edges in reset", names}, count == 0);
        check("reset values", band === 5'd0 && fine === 10'd512 && !inj_en && !inj2_en && div_sel === 2'd0
              && !div_invert && !div_align && det_trim === 5'd0 && rdata === 8'd0 && !sleep && !lock && !cal_fail);

        // release with known inputs and a loop that decides both ways
        early = 1'b0;
        pol = 1'b1;
        band_preset = 5'd9;
        fine_preset = 10'd640;
        trim_preset = 5'd12;
        ratio_preset = 2'b10;
        div_out = 1'b0;
        sleep_req = 1'b0;
        wr = 1'b0;
        addr = 4'd8;
        wdata = 8'd0;
        use_presets = 1'b1;
        trim_search = 1'b0;
        @(negedge ref_clk) rst_n = 1'b1;
        watch(60, 1'b0, worst);
        check($sformatf("all outputs known for 60 cycles after release (worst %0d unknown)", worst), worst == 0);
        if (worst > most)
            most = worst;
        check("locked with a both-ways detector", lock === 1'b1);

        // reset again with every input unknown, then release into the count with use_presets low
        {early, pol, div_out, sleep_req, wr, addr, wdata, use_presets, trim_search} = 'x;
        {band_preset, fine_preset, trim_preset, ratio_preset} = 'x;
        rst_n = 1'b0;
        #1 unknown_outputs(names, count);
        if (count > most)
            most = count;
        check({"all outputs known in a second reset", names}, count == 0);
        repeat (3) @(posedge ref_clk);
        {early, pol, div_out, sleep_req, wr, use_presets, trim_search} = '0;
        addr = 4'd9;
        wdata = 8'd0;
        @(negedge ref_clk) rst_n = 1'b1;
        watch(300, 1'b1, worst);
        check($sformatf("all outputs known for 300 cycles of the count (worst %0d unknown)", worst), worst == 0);
        if (worst > most)
            most = worst;
        check($sformatf("counting with injection off (step %0d)", rdata), rdata === 8'd3 || rdata === 8'd4);
        $display("unknown_outputs = %0d", most);

        summary();
    end

endmodule
