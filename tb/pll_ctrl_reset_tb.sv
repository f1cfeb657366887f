`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    localparam int WIDTH = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       amp_ok = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic       we = 1'b0;

    logic [7:0] rdata;
    logic [2:0] band, state;
    logic [4:0] icp;
    logic       mode, n_sel, cp_en, preset, vco_en, bias_en, amp_sel, pk_clr;
    logic       lock, lol_sticky, cal_fail, fallback, start_fail;

    pll_ctrl dut (.*);

    always #6.4 clk = ~clk;

    logic [WIDTH-1:0] outputs, unknown;
    assign outputs = {rdata, band, mode, icp, n_sel, cp_en, preset, vco_en, bias_en, amp_sel, pk_clr,
                      lock, lol_sticky, cal_fail, fallback, start_fail, state};

    int checks = 0;

    task automatic check(input string where);
        checks++;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("unknown output bit %0d (%b) %s", i, outputs[i], where);
                unknown[i] = 1'b1;
            end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic read_all(input string where);
        for (int a = 0; a < 16; a++) begin
            addr = a[3:0];
            cycles(2);
            check($sformatf("%s, reading address %0d", where, a));
        end
        addr = 4'h0;
    endtask

    initial begin
        unknown = '0;

        // fb stays low throughout, as it does before the oscillator runs
        #5 rst_n = 1'b0;
        cycles(4);
        check("in reset");

        rst_n = 1'b1;
        cycles(4);
        read_all("after reset");

        // the count registers load at the first window end, 256 cycles on
        cycles(300);
        read_all("idle");

        wdata = 8'h01;
        we = 1'b1;
        cycles(1);
        we = 1'b0;
        wdata = 8'h00;
        for (int step = 0; step < 8; step++) begin
            cycles(64);
            check($sformatf("enabled with fb low, %0d cycles", 64 * (step + 1)));
        end
        read_all("enabled with fb low");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $display("reset test finished");
        $finish;
    end

endmodule
