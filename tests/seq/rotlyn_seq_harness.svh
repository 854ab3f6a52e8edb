// the sequencer and its clock inside a testbench module, which declares clk, clk_run,
// rst_n, en and cmp with their starting levels before it includes this file

localparam time PERIOD = 1000;

localparam logic [4:0] OUT_OFF  = 5'b00010;
localparam logic [4:0] OUT_BIAS = 5'b10000;
localparam logic [4:0] OUT_AMP  = 5'b11000;
localparam logic [4:0] OUT_RAMP = 5'b11100;
localparam logic [4:0] OUT_ON   = 5'b11101;

logic en_bias, en_amp, en_pass, discharge, pg;
logic [4:0] outputs;

rotlyn_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
    .en_bias(en_bias), .en_amp(en_amp), .en_pass(en_pass),
    .discharge(discharge), .pg(pg)
);

assign outputs = {en_bias, en_amp, en_pass, discharge, pg};

always #(PERIOD / 2) if (clk_run) clk = ~clk;

task automatic next_edge;
    @(posedge clk);
    #1;
endtask

// outputs after rising edge k of a wake-up, PG from pg_edge (0 for none);
// ON with PG low shows the outputs of RAMP
function automatic logic [4:0] wake_outputs(input int k, input int pg_edge);
    if (k < 5) return OUT_OFF;
    if (k < 12) return OUT_BIAS;
    if (k == 12) return OUT_AMP;
    if (pg_edge > 0 && k >= pg_edge) return OUT_ON;
    return OUT_RAMP;
endfunction
