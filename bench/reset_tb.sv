// Reset test of deskew_ctrl
`timescale 1ps/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       gate_req, win_hi, win_lo, in_fine, in_coarse, harm, ref_ok;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

    logic [2:0] band;
    logic       pre_s, pre_l, pre_m, pump_en, arm, trial, spine_en, lock, cal_fail;
    logic [7:0] reg_rdata;

    deskew_ctrl dut (.*);

    // clk_div at 400 MHz
    always #1250 clk = ~clk;

    task automatic report(input string phase, input logic with_read);
        $display("check %s band %b", phase, band);
        $display("check %s pre_s %b", phase, pre_s);
        $display("check %s pre_l %b", phase, pre_l);
        $display("check %s pre_m %b", phase, pre_m);
        $display("check %s pump_en %b", phase, pump_en);
        $display("check %s arm %b", phase, arm);
        $display("check %s trial %b", phase, trial);
        $display("check %s spine_en %b", phase, spine_en);
        $display("check %s lock %b", phase, lock);
        $display("check %s cal_fail %b", phase, cal_fail);
        if (with_read) $display("check %s reg_rdata %b", phase, reg_rdata);
    endtask

    initial begin
        // Hold reset with every input unknown
        rst_n = 1'b0;
        {gate_req, win_hi, win_lo, in_fine, in_coarse, harm, ref_ok} = 'x;
        {reg_addr, reg_wdata, reg_we} = 'x;
        repeat (4) @(negedge clk);
        report("reset_inputs_unknown", 1'b0);

        // Drive the inputs, still in reset
        {gate_req, win_hi, win_lo, in_fine, in_coarse, harm} = '0;
        ref_ok = 1'b1;
        {reg_addr, reg_wdata, reg_we} = '0;
        repeat (2) @(negedge clk);
        report("reset_inputs_known", 1'b1);

        // Release and run through the first cycles
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= 8; cycle++) begin
            @(negedge clk);
            report($sformatf("after_release_%0d", cycle), 1'b1);
        end

        // Read every register address
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            report($sformatf("read_%0d", address), 1'b1);
        end
        $display("done");
        $finish(0);
    end

endmodule
