// Testbench: one step of the photocurrent with a linear edge, as the adapt bench drives it.
// The clock runs at PERIOD until T_FINE after the step and at PERIOD_TAIL after that.

`timescale 1ns / 1ps

module ardlam_step_tb;

    parameter real IBG = 1.0e-10;
    parameter real RATIO = 10.0;
    parameter real VM = 0.27455;  // middle setting at tt
    parameter real T_STEP = 100.0e-6;
    parameter real T_EDGE = 10.0e-6;
    parameter real T_FINE = 2.0e-3;
    parameter real T_STOP = 2.1e-3;
    parameter real PERIOD = 0.2e-6;
    parameter real PERIOD_TAIL = 0.2e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real iph, vm, out, t, period, share;
    integer file;

`ifdef ARDLAM_PARAMS
    ardlam_pixel #(
`include "ardlam_params.svh"
    ) dut (
`else
    ardlam_pixel dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .iph(iph),
        .vm(vm),
        .out(out)
    );

    initial begin
        iph = IBG;
        vm = VM;
        file = $fopen("model_step.txt", "w");
        if (file == 0) begin
            $display("error: cannot write model_step.txt");
            $finish_and_return(1);
        end
        $fdisplay(file, "time iph v1 vpl vb out");

        // one clock in reset settles the adapted state at time zero of the record
        #(PERIOD * 0.5e9) clk = 1'b1;
        #(PERIOD * 0.5e9) clk = 1'b0;
        rst_n = 1'b1;

        t = 0.0;
        while (t < T_STOP * (1.0 - 1.0e-12)) begin
            period = t < T_STEP + T_FINE ? PERIOD : PERIOD_TAIL;
            t = t + period;
            share = t <= T_STEP ? 0.0 : (t >= T_STEP + T_EDGE ? 1.0 : (t - T_STEP) / T_EDGE);
            iph = IBG * (1.0 + (RATIO - 1.0) * share);
            #(period * 0.5e9) clk = 1'b1;
            #1;
            $fdisplay(file, "%.9e %.6e %.9e %.9e %.9e %.9e", t, iph, dut.v1, dut.vpl, dut.vb, out);
            #(period * 0.5e9 - 1.0) clk = 1'b0;
        end

        $fclose(file);
        $finish;
    end

endmodule
