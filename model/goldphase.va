// goldphase behavioural model

`include "disciplines.vams"

// Conductance and capacitance between two nodes
`define ADMITTANCE(a, b, g, c) I(a, b) <+ (g)*V(a, b) + ddt((c)*V(a, b));

// Lossy inductor on a named branch
`define COIL(branch_name, l, r) V(branch_name) <+ (r)*I(branch_name) + ddt((l)*I(branch_name));

// Transconductance with one pole and one zero, through the state node x
// x follows the input through the pole. The output takes x and its zero.
`define TRANSCONDUCTANCE(out, ref, in, weight, x, gm, tz, tp) \
    I(x) <+ V(x) - V(in, vss) + ddt((tp)*V(x)); \
    I(out, ref) <+ (weight)*(gm)*(V(x) + ddt((tz)*V(x)));


module lumped_inductor(a, b);
    inout a, b;
    electrical a, b;
    parameter real l = 1n;
    parameter real r = 1;
    branch (a, b) coil;
    analog begin
        `COIL(coil, l, r)
    end
endmodule


module hybrid90_lp(p1, p2, p3, p4, vss);
    inout p1, p2, p3, p4, vss;
    electrical p1, p2, p3, p4, vss;
    parameter real l12 = 2.154n, r12 = 2.2;
    parameter real l43 = 2.154n, r43 = 2.2;
    parameter real l14 = 3.046n, r14 = 3.1;
    parameter real l23 = 3.046n, r23 = 3.1;
    parameter real c1 = 3.6p, c2 = 3.6p, c3 = 3.6p, c4 = 3.6p;
    branch (p1, p2) arm12;
    branch (p4, p3) arm43;
    branch (p1, p4) arm14;
    branch (p2, p3) arm23;
    analog begin
        // series inductors
        `COIL(arm12, l12, r12)
        `COIL(arm43, l43, r43)
        `COIL(arm14, l14, r14)
        `COIL(arm23, l23, r23)

        // shunt capacitors
        `ADMITTANCE(p1, vss, 0, c1)
        `ADMITTANCE(p2, vss, 0, c2)
        `ADMITTANCE(p3, vss, 0, c3)
        `ADMITTANCE(p4, vss, 0, c4)
    end
endmodule


module hybrid90_hp(p1, p2, p3, p4, vdd, vss);
    inout p1, p2, p3, p4, vdd, vss;
    electrical p1, p2, p3, p4, vdd, vss;
    parameter real c12 = 2.0p, c43 = 2.0p, c14 = 1.4p, c23 = 1.4p;
    parameter real l1 = 1.284n, r1 = 1.3;
    parameter real l2 = 1.284n, r2 = 1.3;
    parameter real l3 = 1.284n, r3 = 1.3;
    parameter real l4 = 1.284n, r4 = 1.3;
    parameter real cw1 = 10f, cw2 = 10f, cw3 = 10f, cw4 = 10f;
    branch (p1, vdd) shunt1;
    branch (p2, vss) shunt2;
    branch (p3, vss) shunt3;
    branch (p4, vdd) shunt4;
    analog begin
        // series capacitors
        `ADMITTANCE(p1, p2, 0, c12)
        `ADMITTANCE(p4, p3, 0, c43)
        `ADMITTANCE(p1, p4, 0, c14)
        `ADMITTANCE(p2, p3, 0, c23)

        // shunt inductors, those on the VGA side to vdd
        `COIL(shunt1, l1, r1)
        `COIL(shunt2, l2, r2)
        `COIL(shunt3, l3, r3)
        `COIL(shunt4, l4, r4)

        // wire capacitance
        `ADMITTANCE(p1, vss, 0, cw1)
        `ADMITTANCE(p2, vss, 0, cw2)
        `ADMITTANCE(p3, vss, 0, cw3)
        `ADMITTANCE(p4, vss, 0, cw4)
    end
endmodule


module hybrid180(diff, sum, out_p, out_n, vss);
    inout diff, sum, out_p, out_n, vss;
    electrical diff, sum, out_p, out_n, vss;
    parameter real l1 = 4.6n, r1 = 4.7;
    parameter real l2 = 4.6n, r2 = 4.7;
    parameter real l3 = 4.6n, r3 = 4.7;
    parameter real c4 = 0.92p;
    parameter real c_diff = 0.92p, c_out_p = 1.84p, c_sum = 1.84p, c_out_n = 0.92p;
    parameter real l_diff = 4.6n, r_diff = 4.7;
    parameter real l_out_n = 4.6n, r_out_n = 4.7;
    branch (diff, out_p) arm1;
    branch (out_p, sum) arm2;
    branch (sum, out_n) arm3;
    branch (diff, vss) shunt_diff;
    branch (out_n, vss) shunt_out_n;
    analog begin
        // low-pass arms
        `COIL(arm1, l1, r1)
        `COIL(arm2, l2, r2)
        `COIL(arm3, l3, r3)

        // high-pass arm
        `ADMITTANCE(out_n, diff, 0, c4)
        `COIL(shunt_diff, l_diff, r_diff)
        `COIL(shunt_out_n, l_out_n, r_out_n)

        // shunt capacitors
        `ADMITTANCE(diff, vss, 0, c_diff)
        `ADMITTANCE(out_p, vss, 0, c_out_p)
        `ADMITTANCE(sum, vss, 0, c_sum)
        `ADMITTANCE(out_n, vss, 0, c_out_n)
    end
endmodule


// Each element blends its sel-low and sel-high values. The select pin sits at a
// rail, where the blend is 0 or 1 to within 1e-8.
`define BLEND(low, high) ((low) + select*((high) - (low)))

module spdt(common, throw0, throw1, sel, vdd, vss);
    inout common, throw0, throw1, sel, vdd, vss;
    electrical common, throw0, throw1, sel, vdd, vss;
    parameter real vdd_level = 1.8;
    parameter real g_common_throw0_low = 0.2, c_common_throw0_low = 0;
    parameter real g_common_throw0_high = 0, c_common_throw0_high = 10f;
    parameter real g_common_throw1_low = 0, c_common_throw1_low = 10f;
    parameter real g_common_throw1_high = 0.2, c_common_throw1_high = 0;
    parameter real g_throw0_throw1_low = 0, c_throw0_throw1_low = 0;
    parameter real g_throw0_throw1_high = 0, c_throw0_throw1_high = 0;
    parameter real g_common_low = 0, c_common_low = 0.2p;
    parameter real g_common_high = 0, c_common_high = 0.2p;
    parameter real g_throw0_low = 0, c_throw0_low = 0.2p;
    parameter real g_throw0_high = 0.02, c_throw0_high = 0.2p;
    parameter real g_throw1_low = 0.02, c_throw1_low = 0.2p;
    parameter real g_throw1_high = 0, c_throw1_high = 0.2p;
    real select;
    analog begin
        select = 0.5 + 0.5*tanh(20*(V(sel, vss)/vdd_level - 0.5));

        // through and off paths
        `ADMITTANCE(common, throw0, `BLEND(g_common_throw0_low, g_common_throw0_high), `BLEND(c_common_throw0_low, c_common_throw0_high))
        `ADMITTANCE(common, throw1, `BLEND(g_common_throw1_low, g_common_throw1_high), `BLEND(c_common_throw1_low, c_common_throw1_high))
        `ADMITTANCE(throw0, throw1, `BLEND(g_throw0_throw1_low, g_throw0_throw1_high), `BLEND(c_throw0_throw1_low, c_throw0_throw1_high))

        // absorbers and junctions
        `ADMITTANCE(common, vss, `BLEND(g_common_low, g_common_high), `BLEND(c_common_low, c_common_high))
        `ADMITTANCE(throw0, vss, `BLEND(g_throw0_low, g_throw0_high), `BLEND(c_throw0_low, c_throw0_high))
        `ADMITTANCE(throw1, vss, `BLEND(g_throw1_low, g_throw1_high), `BLEND(c_throw1_low, c_throw1_high))
    end
endmodule


// Cascode stage: the input buffer and the output driver
// The input termination and tuning inductor return through the gate-bias node, whose
// decoupling and bias feed are c_return and g_return.
module stage(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical ret, x;
    parameter real c_in = 1p, g_in = 0.02, l_in = 4n, r_in = 4;
    parameter real c_return = 10p, g_return = 1m;
    parameter real gm = 0.08, tz = 0, tp = 0;
    parameter real g_reverse = 0, c_reverse = 0;
    parameter real g_out = 0.02, c_out = 0.3p, l_out = 9n, r_out = 9;
    branch (in, ret) tune;
    branch (out, vdd) shunt;
    analog begin
        // input
        `ADMITTANCE(in, vss, 0, c_in)
        `ADMITTANCE(in, ret, g_in, 0)
        `COIL(tune, l_in, r_in)
        `ADMITTANCE(ret, vss, g_return, c_return)

        // forward and reverse transmission
        `TRANSCONDUCTANCE(out, vss, in, 1, x, gm, tz, tp)
        I(in, vss) <+ g_reverse*V(out, vss) + ddt(c_reverse*V(out, vss));

        // output
        `ADMITTANCE(out, vdd, g_out, c_out)
        `COIL(shunt, l_out, r_out)
    end
endmodule


module vga_pair(in_p, in_n, a_p, a_n, b_p, b_n, wa3, wa2, wa1, wa0, wb3, wb2, wb1, wb0, gate_bias, vdd, vss);
    inout in_p, in_n, a_p, a_n, b_p, b_n, wa3, wa2, wa1, wa0, wb3, wb2, wb1, wb0, gate_bias, vdd, vss;
    electrical in_p, in_n, a_p, a_n, b_p, b_n, wa3, wa2, wa1, wa0, wb3, wb2, wb1, wb0, gate_bias, vdd, vss;
    parameter real vdd_level = 1.8;

    // input network: terminations to gate_bias, gates, gate-bias decoupling
    parameter real g_in_pn = 0, c_in_pn = 0;
    parameter real g_in_p_gate_bias = 0.02, c_in_p_gate_bias = 0;
    parameter real g_in_n_gate_bias = 0.02, c_in_n_gate_bias = 0;
    parameter real g_in_p = 0, c_in_p = 0.4p;
    parameter real g_in_n = 0, c_in_n = 0.4p;
    parameter real g_gate_bias = 1m, c_gate_bias = 5p;

    // outputs: back terminations to vdd and the coupling between the sides
    parameter real g_a_pn = 0, c_a_pn = 0, g_a_p = 0.02, c_a_p = 0.2p, g_a_n = 0.02, c_a_n = 0.2p;
    parameter real g_b_pn = 0, c_b_pn = 0, g_b_p = 0.02, c_b_p = 0.2p, g_b_n = 0.02, c_b_n = 0.2p;

    // transconductance of each bit, and the feedthrough with every bit off
    parameter real gm_a3_pp = 0, tz_a3_pp = 0, tp_a3_pp = 0, gm_a3_pn = 0, tz_a3_pn = 0, tp_a3_pn = 0;
    parameter real gm_a3_np = 0, tz_a3_np = 0, tp_a3_np = 0, gm_a3_nn = 0, tz_a3_nn = 0, tp_a3_nn = 0;
    parameter real gm_a2_pp = 0, tz_a2_pp = 0, tp_a2_pp = 0, gm_a2_pn = 0, tz_a2_pn = 0, tp_a2_pn = 0;
    parameter real gm_a2_np = 0, tz_a2_np = 0, tp_a2_np = 0, gm_a2_nn = 0, tz_a2_nn = 0, tp_a2_nn = 0;
    parameter real gm_a1_pp = 0, tz_a1_pp = 0, tp_a1_pp = 0, gm_a1_pn = 0, tz_a1_pn = 0, tp_a1_pn = 0;
    parameter real gm_a1_np = 0, tz_a1_np = 0, tp_a1_np = 0, gm_a1_nn = 0, tz_a1_nn = 0, tp_a1_nn = 0;
    parameter real gm_a0_pp = 0, tz_a0_pp = 0, tp_a0_pp = 0, gm_a0_pn = 0, tz_a0_pn = 0, tp_a0_pn = 0;
    parameter real gm_a0_np = 0, tz_a0_np = 0, tp_a0_np = 0, gm_a0_nn = 0, tz_a0_nn = 0, tp_a0_nn = 0;
    parameter real gm_afeed_pp = 0, tz_afeed_pp = 0, tp_afeed_pp = 0, gm_afeed_pn = 0, tz_afeed_pn = 0, tp_afeed_pn = 0;
    parameter real gm_afeed_np = 0, tz_afeed_np = 0, tp_afeed_np = 0, gm_afeed_nn = 0, tz_afeed_nn = 0, tp_afeed_nn = 0;
    parameter real gm_b3_pp = 0, tz_b3_pp = 0, tp_b3_pp = 0, gm_b3_pn = 0, tz_b3_pn = 0, tp_b3_pn = 0;
    parameter real gm_b3_np = 0, tz_b3_np = 0, tp_b3_np = 0, gm_b3_nn = 0, tz_b3_nn = 0, tp_b3_nn = 0;
    parameter real gm_b2_pp = 0, tz_b2_pp = 0, tp_b2_pp = 0, gm_b2_pn = 0, tz_b2_pn = 0, tp_b2_pn = 0;
    parameter real gm_b2_np = 0, tz_b2_np = 0, tp_b2_np = 0, gm_b2_nn = 0, tz_b2_nn = 0, tp_b2_nn = 0;
    parameter real gm_b1_pp = 0, tz_b1_pp = 0, tp_b1_pp = 0, gm_b1_pn = 0, tz_b1_pn = 0, tp_b1_pn = 0;
    parameter real gm_b1_np = 0, tz_b1_np = 0, tp_b1_np = 0, gm_b1_nn = 0, tz_b1_nn = 0, tp_b1_nn = 0;
    parameter real gm_b0_pp = 0, tz_b0_pp = 0, tp_b0_pp = 0, gm_b0_pn = 0, tz_b0_pn = 0, tp_b0_pn = 0;
    parameter real gm_b0_np = 0, tz_b0_np = 0, tp_b0_np = 0, gm_b0_nn = 0, tz_b0_nn = 0, tp_b0_nn = 0;
    parameter real gm_bfeed_pp = 0, tz_bfeed_pp = 0, tp_bfeed_pp = 0, gm_bfeed_pn = 0, tz_bfeed_pn = 0, tp_bfeed_pn = 0;
    parameter real gm_bfeed_np = 0, tz_bfeed_np = 0, tp_bfeed_np = 0, gm_bfeed_nn = 0, tz_bfeed_nn = 0, tp_bfeed_nn = 0;

    electrical x_a3_pp, x_a3_pn, x_a3_np, x_a3_nn, x_a2_pp, x_a2_pn, x_a2_np, x_a2_nn;
    electrical x_a1_pp, x_a1_pn, x_a1_np, x_a1_nn, x_a0_pp, x_a0_pn, x_a0_np, x_a0_nn;
    electrical x_afeed_pp, x_afeed_pn, x_afeed_np, x_afeed_nn;
    electrical x_b3_pp, x_b3_pn, x_b3_np, x_b3_nn, x_b2_pp, x_b2_pn, x_b2_np, x_b2_nn;
    electrical x_b1_pp, x_b1_pn, x_b1_np, x_b1_nn, x_b0_pp, x_b0_pn, x_b0_np, x_b0_nn;
    electrical x_bfeed_pp, x_bfeed_pn, x_bfeed_np, x_bfeed_nn;

    analog begin
        // input network
        `ADMITTANCE(in_p, in_n, g_in_pn, c_in_pn)
        `ADMITTANCE(in_p, gate_bias, g_in_p_gate_bias, c_in_p_gate_bias)
        `ADMITTANCE(in_n, gate_bias, g_in_n_gate_bias, c_in_n_gate_bias)
        `ADMITTANCE(in_p, vss, g_in_p, c_in_p)
        `ADMITTANCE(in_n, vss, g_in_n, c_in_n)
        `ADMITTANCE(gate_bias, vss, g_gate_bias, c_gate_bias)

        // outputs
        `ADMITTANCE(a_p, a_n, g_a_pn, c_a_pn)
        `ADMITTANCE(a_p, vdd, g_a_p, c_a_p)
        `ADMITTANCE(a_n, vdd, g_a_n, c_a_n)
        `ADMITTANCE(b_p, b_n, g_b_pn, c_b_pn)
        `ADMITTANCE(b_p, vdd, g_b_p, c_b_p)
        `ADMITTANCE(b_n, vdd, g_b_n, c_b_n)

        // VGA A, each bit weighted by its pin over vdd
        `TRANSCONDUCTANCE(a_p, vss, in_p, V(wa3, vss)/vdd_level, x_a3_pp, gm_a3_pp, tz_a3_pp, tp_a3_pp)
        `TRANSCONDUCTANCE(a_p, vss, in_n, V(wa3, vss)/vdd_level, x_a3_pn, gm_a3_pn, tz_a3_pn, tp_a3_pn)
        `TRANSCONDUCTANCE(a_n, vss, in_p, V(wa3, vss)/vdd_level, x_a3_np, gm_a3_np, tz_a3_np, tp_a3_np)
        `TRANSCONDUCTANCE(a_n, vss, in_n, V(wa3, vss)/vdd_level, x_a3_nn, gm_a3_nn, tz_a3_nn, tp_a3_nn)
        `TRANSCONDUCTANCE(a_p, vss, in_p, V(wa2, vss)/vdd_level, x_a2_pp, gm_a2_pp, tz_a2_pp, tp_a2_pp)
        `TRANSCONDUCTANCE(a_p, vss, in_n, V(wa2, vss)/vdd_level, x_a2_pn, gm_a2_pn, tz_a2_pn, tp_a2_pn)
        `TRANSCONDUCTANCE(a_n, vss, in_p, V(wa2, vss)/vdd_level, x_a2_np, gm_a2_np, tz_a2_np, tp_a2_np)
        `TRANSCONDUCTANCE(a_n, vss, in_n, V(wa2, vss)/vdd_level, x_a2_nn, gm_a2_nn, tz_a2_nn, tp_a2_nn)
        `TRANSCONDUCTANCE(a_p, vss, in_p, V(wa1, vss)/vdd_level, x_a1_pp, gm_a1_pp, tz_a1_pp, tp_a1_pp)
        `TRANSCONDUCTANCE(a_p, vss, in_n, V(wa1, vss)/vdd_level, x_a1_pn, gm_a1_pn, tz_a1_pn, tp_a1_pn)
        `TRANSCONDUCTANCE(a_n, vss, in_p, V(wa1, vss)/vdd_level, x_a1_np, gm_a1_np, tz_a1_np, tp_a1_np)
        `TRANSCONDUCTANCE(a_n, vss, in_n, V(wa1, vss)/vdd_level, x_a1_nn, gm_a1_nn, tz_a1_nn, tp_a1_nn)
        `TRANSCONDUCTANCE(a_p, vss, in_p, V(wa0, vss)/vdd_level, x_a0_pp, gm_a0_pp, tz_a0_pp, tp_a0_pp)
        `TRANSCONDUCTANCE(a_p, vss, in_n, V(wa0, vss)/vdd_level, x_a0_pn, gm_a0_pn, tz_a0_pn, tp_a0_pn)
        `TRANSCONDUCTANCE(a_n, vss, in_p, V(wa0, vss)/vdd_level, x_a0_np, gm_a0_np, tz_a0_np, tp_a0_np)
        `TRANSCONDUCTANCE(a_n, vss, in_n, V(wa0, vss)/vdd_level, x_a0_nn, gm_a0_nn, tz_a0_nn, tp_a0_nn)

        // VGA A with every bit off
        `TRANSCONDUCTANCE(a_p, vss, in_p, 1, x_afeed_pp, gm_afeed_pp, tz_afeed_pp, tp_afeed_pp)
        `TRANSCONDUCTANCE(a_p, vss, in_n, 1, x_afeed_pn, gm_afeed_pn, tz_afeed_pn, tp_afeed_pn)
        `TRANSCONDUCTANCE(a_n, vss, in_p, 1, x_afeed_np, gm_afeed_np, tz_afeed_np, tp_afeed_np)
        `TRANSCONDUCTANCE(a_n, vss, in_n, 1, x_afeed_nn, gm_afeed_nn, tz_afeed_nn, tp_afeed_nn)

        // VGA B
        `TRANSCONDUCTANCE(b_p, vss, in_p, V(wb3, vss)/vdd_level, x_b3_pp, gm_b3_pp, tz_b3_pp, tp_b3_pp)
        `TRANSCONDUCTANCE(b_p, vss, in_n, V(wb3, vss)/vdd_level, x_b3_pn, gm_b3_pn, tz_b3_pn, tp_b3_pn)
        `TRANSCONDUCTANCE(b_n, vss, in_p, V(wb3, vss)/vdd_level, x_b3_np, gm_b3_np, tz_b3_np, tp_b3_np)
        `TRANSCONDUCTANCE(b_n, vss, in_n, V(wb3, vss)/vdd_level, x_b3_nn, gm_b3_nn, tz_b3_nn, tp_b3_nn)
        `TRANSCONDUCTANCE(b_p, vss, in_p, V(wb2, vss)/vdd_level, x_b2_pp, gm_b2_pp, tz_b2_pp, tp_b2_pp)
        `TRANSCONDUCTANCE(b_p, vss, in_n, V(wb2, vss)/vdd_level, x_b2_pn, gm_b2_pn, tz_b2_pn, tp_b2_pn)
        `TRANSCONDUCTANCE(b_n, vss, in_p, V(wb2, vss)/vdd_level, x_b2_np, gm_b2_np, tz_b2_np, tp_b2_np)
        `TRANSCONDUCTANCE(b_n, vss, in_n, V(wb2, vss)/vdd_level, x_b2_nn, gm_b2_nn, tz_b2_nn, tp_b2_nn)
        `TRANSCONDUCTANCE(b_p, vss, in_p, V(wb1, vss)/vdd_level, x_b1_pp, gm_b1_pp, tz_b1_pp, tp_b1_pp)
        `TRANSCONDUCTANCE(b_p, vss, in_n, V(wb1, vss)/vdd_level, x_b1_pn, gm_b1_pn, tz_b1_pn, tp_b1_pn)
        `TRANSCONDUCTANCE(b_n, vss, in_p, V(wb1, vss)/vdd_level, x_b1_np, gm_b1_np, tz_b1_np, tp_b1_np)
        `TRANSCONDUCTANCE(b_n, vss, in_n, V(wb1, vss)/vdd_level, x_b1_nn, gm_b1_nn, tz_b1_nn, tp_b1_nn)
        `TRANSCONDUCTANCE(b_p, vss, in_p, V(wb0, vss)/vdd_level, x_b0_pp, gm_b0_pp, tz_b0_pp, tp_b0_pp)
        `TRANSCONDUCTANCE(b_p, vss, in_n, V(wb0, vss)/vdd_level, x_b0_pn, gm_b0_pn, tz_b0_pn, tp_b0_pn)
        `TRANSCONDUCTANCE(b_n, vss, in_p, V(wb0, vss)/vdd_level, x_b0_np, gm_b0_np, tz_b0_np, tp_b0_np)
        `TRANSCONDUCTANCE(b_n, vss, in_n, V(wb0, vss)/vdd_level, x_b0_nn, gm_b0_nn, tz_b0_nn, tp_b0_nn)

        // VGA B with every bit off
        `TRANSCONDUCTANCE(b_p, vss, in_p, 1, x_bfeed_pp, gm_bfeed_pp, tz_bfeed_pp, tp_bfeed_pp)
        `TRANSCONDUCTANCE(b_p, vss, in_n, 1, x_bfeed_pn, gm_bfeed_pn, tz_bfeed_pn, tp_bfeed_pn)
        `TRANSCONDUCTANCE(b_n, vss, in_p, 1, x_bfeed_np, gm_bfeed_np, tz_bfeed_np, tp_bfeed_np)
        `TRANSCONDUCTANCE(b_n, vss, in_n, 1, x_bfeed_nn, gm_bfeed_nn, tz_bfeed_nn, tp_bfeed_nn)
    end
endmodule
