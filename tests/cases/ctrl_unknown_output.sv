// Controller stand-in with one output never reset

module deskew_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate_req,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic       in_fine,
    input  logic       in_coarse,
    input  logic       harm,
    input  logic       ref_ok,
    output logic [2:0] band,
    output logic       pre_s,
    output logic       pre_l,
    output logic       pre_m,
    output logic       pump_en,
    output logic       arm,
    output logic       trial,
    output logic       spine_en,
    output logic       lock,
    output logic       cal_fail,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    assign {band, pre_s, pre_l, pre_m, pump_en, arm, trial, spine_en, lock} = '0;
    assign reg_rdata = '0;

    // The planted fault: a flop with no reset that only loads itself
    always_ff @(posedge clk) cal_fail <= cal_fail;

endmodule
