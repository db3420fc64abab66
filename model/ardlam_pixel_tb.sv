// Testbench: one pixel under a sinusoidal photocurrent, OUT sampled over whole periods

`timescale 1ns / 1ps

module ardlam_pixel_tb;

    parameter real PERIOD = 1.0e-6;
    parameter real FREQ = 1.0e3;
    parameter real IBG = 1.0e-9;
    parameter real DEPTH = 0.01;
    parameter real VM = 0.27455;  // middle setting at tt
    parameter integer SETTLE = 1000;
    parameter integer RECORD = 256;
    parameter integer STRIDE = 1;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real iph, vm, out;
    integer step, file;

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

    // the clock period is PERIOD, in nanoseconds here
    always #(PERIOD * 0.5e9) clk = ~clk;

    initial begin
        iph = IBG;
        vm = VM;
        file = $fopen("model_ac.txt", "w");
        if (file == 0) begin
            $display("error: cannot write model_ac.txt");
            $finish_and_return(1);
        end
        $fdisplay(file, "time out");

        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (step = 1; step <= SETTLE + RECORD; step = step + 1) begin
            iph = IBG * (1.0 + DEPTH * $sin(2.0 * PI * FREQ * step * PERIOD));
            @(posedge clk);
            #1;
            if (step > SETTLE && (step - SETTLE) % STRIDE == 0)
                $fdisplay(file, "%.12e %.12e", step * PERIOD, out);
            @(negedge clk);
        end

        $fclose(file);
        $finish;
    end

endmodule
