// Real-number model of one ardlam pixel.
// The front end's loop holds VPL + BETA*V1 on a logarithmic law of the
// photocurrent, so the charge on VPL and the photocurrent fix the V1 that it
// wants, which V1 reaches through a second-order receptor response. Q1 moves
// that charge by its current law and so adapts V1 back to VPL. Every state
// advances once per clock, DT seconds apart.
// The defaults are the tt figures of the model bench; the bench writes its own
// characterised set for each corner.

`timescale 1ns / 1ps

module ardlam_pixel #(
    parameter real DT = 1.0e-6,

    // front end: adapted VPL against photocurrent, and the amplifier's weight
    parameter real VPL_1N = 0.5928,
    parameter real S_DEC = 0.07769,
    parameter real BETA = 0.01883,
    parameter real V1_MIN = 0.0007473,
    parameter real V1_MAX = 1.2,

    // receptor: natural frequency and damping at 100 pA, 1 nA and 10 nA
    parameter real FN_100P = 1.282e4,
    parameter real FN_1N = 4.025e4,
    parameter real FN_10N = 1.293e5,
    parameter real ZETA_100P = 1.148,
    parameter real ZETA_1N = 0.6668,
    parameter real ZETA_10N = 1.188,

    // divider
    parameter real C1 = 1.514e-13,
    parameter real CT = 1.9e-12,

    // Q1 through the pair: conductance at VPL, its slopes, and its growth
    parameter real G_REF = 8.085e-10,
    parameter real VM_REF = 0.01739,
    parameter real K_VPL = 19.85,
    parameter real K_VPL_VM = -12.39,
    parameter real K_VM = -18.85,
    parameter real K_VM2 = 13.06,
    parameter real V_UP = 0.04624,
    parameter real V_DOWN = 0.0712,
    parameter real I_LEAK = -9.224e-15,

    // follower into the column load
    parameter real A_BUF = 0.8651,
    parameter real V_BUF = 0.1692,
    parameter real F_BUF = 6.348e5
) (
    input  logic clk,
    input  logic rst_n,
    input  real  iph,
    input  real  vm,
    output real  out
);

    localparam real PI = 3.141592653589793;
    localparam real I_MIN = 1.0e-15;

    real receptor, receptor_rate;
    real charge;
    real v1, vpl, follower;

    // front-end law

    function automatic real log_law(input real current);
        return (1.0 + BETA) * (VPL_1N + S_DEC * $log10(current / 1.0e-9));
    endfunction

    // receptor figures, interpolated in log current and held beyond the ends

    function automatic real between(input real current, input real at_100p,
                                    input real at_1n, input real at_10n);
        real decade;
        decade = $log10(current / 1.0e-9);
        if (decade < -1.0) decade = -1.0;
        if (decade > 1.0) decade = 1.0;
        if (decade < 0.0) return at_1n + decade * (at_1n - at_100p);
        return at_1n + decade * (at_10n - at_1n);
    endfunction

    function automatic real natural_frequency(input real current);
        return 10.0 ** between(current, $log10(FN_100P), $log10(FN_1N), $log10(FN_10N));
    endfunction

    // Q1's law, current from V1 into VPL

    function automatic real forward_scale(input real vpl_now, input real vm_now);
        real shift;
        shift = vm_now - VM_REF;
        return G_REF * $exp((K_VPL + K_VPL_VM * shift) * (vpl_now - VPL_1N) + K_VM * shift
            + K_VM2 * shift * shift) / (1.0 / V_UP + 1.0 / V_DOWN);
    endfunction

    function automatic real q1_current(input real delta, input real scale);
        return scale * ($exp(delta / V_UP) - $exp(-delta / V_DOWN)) + I_LEAK;
    endfunction

    function automatic real q1_slope(input real delta, input real scale);
        return scale * ($exp(delta / V_UP) / V_UP + $exp(-delta / V_DOWN) / V_DOWN);
    endfunction

    function automatic real follow(input real v1_now);
        real level;
        level = A_BUF * (v1_now - V_BUF);
        return level > 0.0 ? level : 0.0;
    endfunction

    // next state

    real current, target, omega, zeta, a11, a12, a21, a22, det;
    real drive, delta, scale, slope, rate_drive;
    real receptor_next, receptor_rate_next, charge_next, v1_next, vpl_next, follower_next;
    real rest_delta, rest_vpl, rest_v1;

    always @* begin
        current = iph > I_MIN ? iph : I_MIN;
        target = log_law(current);

        // adapted state for reset: V1 = VPL, less Q1's leakage offset
        rest_delta = -I_LEAK / q1_slope(0.0, forward_scale(target / (1.0 + BETA), vm));
        rest_vpl = (target - BETA * rest_delta) / (1.0 + BETA);
        rest_v1 = rest_vpl + rest_delta;

        // Q1 moves the charge on VPL, linearly implicit so that a steep law stays stable
        delta = v1 - vpl;
        scale = forward_scale(vpl, vm);
        slope = q1_slope(delta, scale);
        charge_next = charge + DT * q1_current(delta, scale) / (1.0 + DT * slope / CT);

        // Receptor, backward Euler on x'' = wn^2 (u - x) - 2 zeta wn x'. The drive u
        // is the V1 that the front end would hold for this photocurrent and charge.
        omega = 2.0 * PI * natural_frequency(current);
        zeta = between(current, ZETA_100P, ZETA_1N, ZETA_10N);
        drive = (CT * target - charge_next) / (C1 + BETA * CT);
        rate_drive = receptor_rate + DT * omega * omega * drive;
        a11 = 1.0;
        a12 = -DT;
        a21 = DT * omega * omega;
        a22 = 1.0 + 2.0 * DT * zeta * omega;
        det = a11 * a22 - a12 * a21;
        receptor_next = (a22 * receptor - a12 * rate_drive) / det;
        receptor_rate_next = (a11 * rate_drive - a21 * receptor) / det;

        v1_next = receptor_next < V1_MIN ? V1_MIN : (receptor_next > V1_MAX ? V1_MAX : receptor_next);
        vpl_next = (charge_next + C1 * v1_next) / CT;

        // follower pole, exact for a step held over DT
        follower_next = follower + (follow(v1_next) - follower) * (1.0 - $exp(-2.0 * PI * F_BUF * DT));
    end

    // state

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            receptor <= rest_v1;
            receptor_rate <= 0.0;
            charge <= CT * rest_vpl - C1 * rest_v1;
            v1 <= rest_v1;
            vpl <= rest_vpl;
            follower <= follow(rest_v1);
        end else begin
            receptor <= receptor_next;
            receptor_rate <= receptor_rate_next;
            charge <= charge_next;
            v1 <= v1_next;
            vpl <= vpl_next;
            follower <= follower_next;
        end
    end

    assign out = follower;

endmodule
