// inputs start unknown, so each test sets its own
logic       ref_clk = 1'b0;
logic       rst_n;
logic       early;
logic       pol;
logic       div_out;
logic       sleep_req;
logic       wr;
logic [3:0] addr;
logic [7:0] wdata;
logic       use_presets;
logic [4:0] band_preset;
logic [9:0] fine_preset;
logic [4:0] trim_preset;
logic [1:0] ratio_preset;
logic       trim_search;

logic [4:0] band;
logic [9:0] fine;
logic       inj_en;
logic       inj2_en;
logic [1:0] div_sel;
logic       div_invert;
logic       div_align;
logic [4:0] det_trim;
logic       sleep;
logic       lock;
logic       cal_fail;
logic [7:0] rdata;

isovane_logic dut (.*);

always #5 ref_clk = !ref_clk;

// quiet inputs with the detector early, reset left as it is
task automatic set_inputs(input logic [3:0] read_address, input logic presets, input logic [4:0] band_code,
                          input logic [9:0] fine_code, input logic [4:0] trim_code, input logic [1:0] ratio_code);
    {early, pol, div_out, sleep_req, wr, trim_search} = 6'b100000;
    addr = read_address;
    wdata = 8'd0;
    use_presets = presets;
    {band_preset, fine_preset, trim_preset, ratio_preset} = {band_code, fine_code, trim_code, ratio_code};
endtask
