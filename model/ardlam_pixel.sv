// Real-number model of one ardlam pixel.
// Each node is written as its charge balance: the capacitances between PD, V1,
// VPL and VB times the nodes' rates equal the currents of the pixel's devices,
// each device with the law measured on its leaf cell. On every clock edge the
// four node voltages take one implicit second-order step (BDF2, solved by
// Newton) over the time since the previous edge, so the clock's period is free.
// OUT follows V1 through the column follower's gain and pole. The defaults are
// the tt figures of model/params, written here by make model-params; every
// corner's set is there.

`timescale 1ns / 1ps

module ardlam_pixel #(
    // supply and temperature
    parameter real VDD = 1.2,
    parameter real TEMP = 27,

    // photocurrent range the laws were characterised over
    parameter real IPH_MIN = 1e-11,
    parameter real IPH_MAX = 1e-07,

    // Q5: adapted point at 1 nA, gate and source slopes, specific current
    parameter real VPL_1N = 0.593344,
    parameter real PD_1N = 0.142252,
    parameter real S5 = 0.0326822765,
    parameter real U5 = 0.0243246434,
    parameter real I_S5 = 1.27202273e-07,

    // amplifier: Q6's current, Early voltage and knee, Q2's gate slope,
    // specific current and Early voltage
    parameter real I_AMP = 4.03910628e-08,
    parameter real VE6 = 32.1166123,
    parameter real U6 = 0.0313306417,
    parameter real U2 = 0.0289059219,
    parameter real I_S2 = 1.88977728e-07,
    parameter real VE2 = 2.69207609,

    // capacitances: PD and V1 to ground, Q2's gate to drain, the divider, CC and VB
    parameter real C_PD = 2.22116148e-13,
    parameter real C_V1 = 4.15403537e-14,
    parameter real C_M = 4.30970186e-15,
    parameter real C1 = 1.5155215e-13,
    parameter real CT = 1.90087039e-12,
    parameter real CC = 7.70752319e-14,
    parameter real C_VB = 1.03013394e-14,

    // Q1: conductance at VPL with its gate at rest, growth at a fixed gate,
    // gate slope, specific current and leakage
    parameter real G_REF = 3.79199884e-10,
    parameter real VM_REF = 0.27455,
    parameter real K_VPL = 19.8721712,
    parameter real K_VPL_VM = -9.27905033,
    parameter real K_VM = -15.7407158,
    parameter real K_VM2 = 7.10409751,
    parameter real U_F = 0.0310097596,
    parameter real U_R = 2.58722164,
    parameter real V_G = 0.0360496987,
    parameter real I_S1 = 5.55171788e-07,
    parameter real I_LEAK = -7.28735423e-15,

    // pair: Q4 follows V1 into VB, Q3 returns its current into VM
    parameter real I_S4 = 4.26721854e-09,
    parameter real VT4 = 0.151633395,
    parameter real U4G = 0.0280957858,
    parameter real U4S = 0.0251686208,
    parameter real I3_REF = 6.99993945e-10,
    parameter real VB_REF = 0.415662769,
    parameter real U3 = 0.0321371092,
    parameter real U3M = 0.0299671372,

    // follower into the column load
    parameter real A_BUF = 0.865117603,
    parameter real V_BUF = 0.169177367,
    parameter real F_BUF = 634783.891
) (
    input  logic clk,
    input  logic rst_n,
    input  real  iph,
    input  real  vm,
    output real  out
);

    localparam real PI = 3.141592653589793;
    localparam real UT = 8.617333262e-5 * (TEMP + 273.15);
    localparam real I_REF = 1.0e-9;
    localparam real U_E = 1.0 / (1.0 / U_F + 1.0 / U_R);

    // Newton stops when no node moves by more than V_TOL, and no node moves
    // by more than V_STEP in one iteration, so a large step cannot overshoot.
    localparam int ITERATIONS = 8;
    localparam real V_TOL = 1.0e-7;
    localparam real V_STEP = 0.1;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // EKV interpolation from weak to strong inversion, its slope, and its inverse

    task automatic ekv(input real x, output real level, output real slope);
        real lift, rise;
        if (x > 80.0) begin
            level = 0.25 * x * x;
            slope = 0.5 * x;
        end else begin
            rise = $exp(0.5 * x);
            lift = $ln(1.0 + rise);
            level = lift * lift;
            slope = lift * rise / (1.0 + rise);
        end
    endtask

    function automatic real ekv_slope(input real x);
        real rise;
        rise = $exp(0.5 * x);
        return $ln(1.0 + rise) * rise / (1.0 + rise);
    endfunction

    function automatic real ekv_level(input real level);
        return 2.0 * $ln($exp($sqrt(level)) - 1.0);
    endfunction

    function automatic real ekv_at(input real level);
        real lift;
        lift = $ln(1.0 + $exp(0.5 * ekv_level(level)));
        return lift * lift;
    endfunction

    localparam real X5 = ekv_level(I_REF / I_S5);
    localparam real X2 = ekv_level(I_AMP / I_S2);
    localparam real F5 = ekv_at(I_REF / I_S5);
    localparam real F2 = ekv_at(I_AMP / I_S2);

    // Q1's conductance at VPL with its gate at rest, fitted over VM and the backgrounds

    function automatic real conductance(input real vpl_now, input real vm_now);
        real shift;
        shift = vm_now - VM_REF;
        return G_REF * $exp((K_VPL + K_VPL_VM * shift) * (vpl_now - VPL_1N) + K_VM * shift
            + K_VM2 * shift * shift);
    endfunction

    function automatic real q3_current(input real vb_now, input real vm_now);
        return I3_REF * $exp((vb_now - VB_REF) / U3 - (vm_now - VM_REF) / U3M);
    endfunction

    // One Newton correction towards VB where the pair balances with V1 at VPL,
    // and the slope of that rest in VPL
    task automatic gate_rest(input real vpl_now, input real vm_now, inout real level,
                             output real slope);
        real x4, f4, g4, pull, gain;
        x4 = (vpl_now - VT4) / U4G - level / U4S;
        ekv(x4, f4, g4);
        pull = q3_current(level, vm_now);
        gain = pull / U3 + I_S4 * g4 / U4S;
        level = level + (I_S4 * f4 - pull) / gain;
        slope = I_S4 * g4 / U4G / gain;
    endtask

    // One Newton correction of C dx/dt = i(x) at the iterate x (PD, V1, VPL,
    // VB), where the rate is the BDF2 difference (a x + b x_now + c x_before)
    // over dt; a dt of zero asks for the DC point. PD and VB each hang on one
    // other node, so they are eliminated first and a 2 by 2 system in V1 and
    // VPL is left. The slope of Q1's normalisation in VPL is left out of the
    // Jacobian, which only slows Newton a little.
    task automatic correct(input real pd, input real v1, input real vpl, input real vb,
                           input real rate_pd, input real rate_v1, input real rate_vpl,
                           input real rate_vb, input real dt, input real a, input real current,
                           input real vm_now, inout real vb_rest,
                           output real d_pd, output real d_v1, output real d_vpl, output real d_vb);
        real x5, f5, g5, e6, early6, knee6, x2, f2, g2, e2, early2, knee2;
        real g, xa, ga, shift, xf, ff, gf, xr, fr, gr, scale, rest_slope;
        real x4, f4, g4, i3;
        real i5, i6, i2, i1, i4, di1_v1, di1_vb;
        real k, r0, r1, r2, r3;
        real m00, m01, m02, m10, m11, m12, m13, m21, m22, m23, m31, m33;
        real a11, a12, a21, a22, b1, b2, det, size, limit;

        // Q5 returns the photocurrent into PD
        x5 = X5 + (vpl - VPL_1N) / S5 - (pd - PD_1N) / U5;
        ekv(x5, f5, g5);
        i5 = I_REF * f5 / F5;

        // amplifier: Q6 sources into V1, Q2 sinks it
        e6 = $exp(-(VDD - v1) / U6);
        early6 = 1.0 - (v1 - VPL_1N) / VE6;
        knee6 = 1.0 - e6;
        i6 = I_AMP * early6 * knee6;
        x2 = X2 + (pd - PD_1N) / U2;
        ekv(x2, f2, g2);
        e2 = $exp(-v1 / UT);
        early2 = 1.0 + (v1 - VPL_1N) / VE2;
        knee2 = 1.0 - e2;
        i2 = I_AMP * f2 / F2 * early2 * knee2;

        // Q1 from V1 into VPL, scaled from its gate at rest by VB's departure
        gate_rest(vpl, vm_now, vb_rest, rest_slope);
        g = conductance(vpl, vm_now);
        xa = $ln(g * U_E / I_S1);
        ga = ekv_slope(xa);
        shift = (vb - vb_rest) / V_G;
        xf = xa + (v1 - vpl) / U_F - shift;
        xr = xa - (v1 - vpl) / U_R - shift;
        ekv(xf, ff, gf);
        ekv(xr, fr, gr);
        scale = g * U_E / ga;
        i1 = scale * (ff - fr) + I_LEAK;
        di1_v1 = scale * (gf / U_F + gr / U_R);
        di1_vb = -scale * (gf - gr) / V_G;

        // pair
        x4 = (v1 - VT4) / U4G - vb / U4S;
        ekv(x4, f4, g4);
        i4 = I_S4 * f4;
        i3 = q3_current(vb, vm_now);

        // residuals, node current less charging current
        k = dt > 0.0 ? a / dt : 0.0;
        r0 = i5 - current - ((C_PD + C_M) * rate_pd - C_M * rate_v1);
        r1 = i6 - i2 - i1 - (-C_M * rate_pd + (C_V1 + C_M + C1 + CC) * rate_v1 - C1 * rate_vpl
            - CC * rate_vb);
        r2 = i1 - (-C1 * rate_v1 + CT * rate_vpl);
        r3 = i4 - i3 - (-CC * rate_v1 + (CC + C_VB) * rate_vb);

        // slopes of the residuals, k C less the currents' Jacobian
        m00 = k * (C_PD + C_M) + I_REF * g5 / F5 / U5;
        m01 = -k * C_M;
        m02 = -I_REF * g5 / F5 / S5;
        m10 = -k * C_M + I_AMP * g2 / F2 / U2 * early2 * knee2;
        m11 = k * (C_V1 + C_M + C1 + CC) + I_AMP * (knee6 / VE6 + early6 * e6 / U6)
            + I_AMP * f2 / F2 * (knee2 / VE2 + early2 * e2 / UT) + di1_v1;
        m12 = -k * C1 - di1_v1 - di1_vb * rest_slope;
        m13 = -k * CC + di1_vb;
        m21 = -k * C1 - di1_v1;
        m22 = k * CT + di1_v1 + di1_vb * rest_slope;
        m23 = -di1_vb;
        m31 = -k * CC - I_S4 * g4 / U4G;
        m33 = k * (CC + C_VB) + I_S4 * g4 / U4S + i3 / U3;

        // PD and VB out, then V1 and VPL
        a11 = m11 - m10 * m01 / m00 - m13 * m31 / m33;
        a12 = m12 - m10 * m02 / m00;
        a21 = m21 - m23 * m31 / m33;
        a22 = m22;
        b1 = r1 - m10 * r0 / m00 - m13 * r3 / m33;
        b2 = r2 - m23 * r3 / m33;
        det = a11 * a22 - a12 * a21;
        d_v1 = (b1 * a22 - a12 * b2) / det;
        d_vpl = (a11 * b2 - a21 * b1) / det;
        d_pd = (r0 - m01 * d_v1 - m02 * d_vpl) / m00;
        d_vb = (r3 - m31 * d_v1) / m33;

        // no node moves by more than V_STEP in one correction
        size = magnitude(d_pd) > magnitude(d_v1) ? magnitude(d_pd) : magnitude(d_v1);
        size = magnitude(d_vpl) > size ? magnitude(d_vpl) : size;
        size = magnitude(d_vb) > size ? magnitude(d_vb) : size;
        limit = size > V_STEP ? V_STEP / size : 1.0;
        d_pd = limit * d_pd;
        d_v1 = limit * d_v1;
        d_vpl = limit * d_vpl;
        d_vb = limit * d_vb;
    endtask

    function automatic real follow(input real v1_now);
        real level;
        level = A_BUF * (v1_now - V_BUF);
        return level > 0.0 ? level : 0.0;
    endfunction

    // state

    real pd, v1, vpl, vb;
    real pd_before, v1_before, vpl_before, vb_before;
    real gate_at_rest;
    real last_time, last_step;
    real follower;
    bit range_reported, newton_reported;

    always @(posedge clk or negedge rst_n) begin
        real time_now, dt, ratio, held, a, b, c, rest;
        real pd_next, v1_next, vpl_next, vb_next;
        real d_pd, d_v1, d_vpl, d_vb, largest;
        bit converged;

        time_now = $realtime * 1.0e-9;

        // photocurrent held inside the characterised range, reported once
        held = iph;
        if (!(iph >= IPH_MIN && iph <= IPH_MAX)) begin
            held = iph > IPH_MAX ? IPH_MAX : IPH_MIN;
            if (!range_reported)
                $warning("ardlam_pixel: photocurrent %g A lies outside the characterised %g to %g A; held at %g A",
                    iph, IPH_MIN, IPH_MAX, held);
            range_reported <= 1'b1;
        end

        if (!rst_n) begin
            // adapted state: the DC point, from the log law's guess
            dt = 0.0;
            ratio = 0.0;
            pd_next = PD_1N;
            v1_next = VPL_1N + S5 * $ln(held / I_REF);
            vpl_next = v1_next;
            vb_next = VB_REF;
            rest = VB_REF;
        end else begin
            // A step more than twice the last one takes backward Euler,
            // because variable-step BDF2 loses stability above a ratio of 2.4.
            dt = time_now - last_time;
            ratio = last_step > 0.0 ? dt / last_step : 1.0;
            if (ratio > 2.0) ratio = 0.0;

            // start from the straight line through the last two states
            pd_next = pd + ratio * (pd - pd_before);
            v1_next = v1 + ratio * (v1 - v1_before);
            vpl_next = vpl + ratio * (vpl - vpl_before);
            vb_next = vb + ratio * (vb - vb_before);
            rest = gate_at_rest;
        end
        a = (1.0 + 2.0 * ratio) / (1.0 + ratio);
        b = -(1.0 + ratio);
        c = ratio * ratio / (1.0 + ratio);

        converged = 1'b0;
        if (!rst_n || dt > 0.0) begin
            for (int pass = 0; pass < (rst_n ? ITERATIONS : 4 * ITERATIONS) && !converged; pass++) begin
                correct(pd_next, v1_next, vpl_next, vb_next,
                        dt > 0.0 ? (a * pd_next + b * pd + c * pd_before) / dt : 0.0,
                        dt > 0.0 ? (a * v1_next + b * v1 + c * v1_before) / dt : 0.0,
                        dt > 0.0 ? (a * vpl_next + b * vpl + c * vpl_before) / dt : 0.0,
                        dt > 0.0 ? (a * vb_next + b * vb + c * vb_before) / dt : 0.0,
                        dt, a, held, vm, rest, d_pd, d_v1, d_vpl, d_vb);
                pd_next = pd_next + d_pd;
                v1_next = v1_next + d_v1;
                vpl_next = vpl_next + d_vpl;
                vb_next = vb_next + d_vb;
                largest = magnitude(d_pd) > magnitude(d_v1) ? magnitude(d_pd) : magnitude(d_v1);
                largest = magnitude(d_vpl) > largest ? magnitude(d_vpl) : largest;
                largest = magnitude(d_vb) > largest ? magnitude(d_vb) : largest;
                converged = largest < V_TOL;
            end
        end

        if (!rst_n) begin
            if (!converged)
                $fatal(1, "ardlam_pixel: no adapted state found for %g A and VM %g V", held, vm);
            pd <= pd_next;
            v1 <= v1_next;
            vpl <= vpl_next;
            vb <= vb_next;
            pd_before <= pd_next;
            v1_before <= v1_next;
            vpl_before <= vpl_next;
            vb_before <= vb_next;
            gate_at_rest <= rest;
            follower <= follow(v1_next);
            last_time <= time_now;
            last_step <= 0.0;
        end else if (dt > 0.0) begin
            if (!converged && !newton_reported)
                $warning("ardlam_pixel: Newton did not converge within %0d iterations at %g s (step %g s)",
                    ITERATIONS, time_now, dt);
            if (!converged) newton_reported <= 1'b1;
            pd <= pd_next;
            v1 <= v1_next;
            vpl <= vpl_next;
            vb <= vb_next;
            pd_before <= pd;
            v1_before <= v1;
            vpl_before <= vpl;
            vb_before <= vb;
            gate_at_rest <= rest;
            follower <= follower + (follow(v1_next) - follower) * (1.0 - $exp(-2.0 * PI * F_BUF * dt));
            last_time <= time_now;
            last_step <= dt;
        end
    end

    assign out = follower;

endmodule
