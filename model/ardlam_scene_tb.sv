// Testbench: a bright bar drifting across the pixel, over and over

`timescale 1ns / 1ps

module ardlam_scene_tb;

    parameter real PERIOD = 2.0e-6;
    parameter real IBG = 1.0e-9;
    parameter real CONTRAST = 0.5;
    parameter real VM = 0.27455;  // middle setting at tt
    parameter real T_EDGE = 5.0e-3;
    parameter real T_BAR = 100.0e-3;
    parameter real T_REPEAT = 500.0e-3;
    parameter real T_FIRST = 100.0e-3;
    parameter real T_END = 2.0;
    parameter integer STRIDE = 50;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real iph, vm, out, t, share;
    integer step, steps, file;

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

    always #(PERIOD * 0.5e9) clk = ~clk;

    // share of the pixel that the bar covers: its edges take T_EDGE to cross
    function automatic real covered(input real time_now);
        real local_time;
        if (time_now < T_FIRST) return 0.0;
        local_time = time_now - T_FIRST;
        local_time = local_time - T_REPEAT * $floor(local_time / T_REPEAT);
        if (local_time < T_EDGE) return local_time / T_EDGE;
        if (local_time < T_BAR) return 1.0;
        if (local_time < T_BAR + T_EDGE) return 1.0 - (local_time - T_BAR) / T_EDGE;
        return 0.0;
    endfunction

    initial begin
        iph = IBG;
        vm = VM;
        steps = $rtoi(T_END / PERIOD);
        file = $fopen("model_scene.txt", "w");
        if (file == 0) begin
            $display("error: cannot write model_scene.txt");
            $finish_and_return(1);
        end
        $fdisplay(file, "time iph out");

        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (step = 1; step <= steps; step = step + 1) begin
            t = step * PERIOD;
            share = covered(t);
            iph = IBG * (1.0 + CONTRAST * share);
            @(posedge clk);
            #1;
            if (step % STRIDE == 0) $fdisplay(file, "%.9e %.9e %.9e", t, iph, out);
            @(negedge clk);
        end

        $fclose(file);
        $finish;
    end

endmodule
