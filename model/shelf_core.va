// Behavioural model of the log-domain shelving core, between the conveyor's input and the output mirror's output

`include "disciplines.vams"
`include "constants.vams"

module shelf_core(inp, out);
    inout inp, out;
    electrical inp, out;

    // state capacitors, compressor input and source, inner sources of the log devices, their shared
    // gate, and the output mirror's input
    electrical v1c, v2c, vin, vu, su, s1, s2, vg, ey;

    // tuning currents, capacitor and E-cell reference of each integrator
    parameter real itun1c = 16.3e-9 from (0:inf);
    parameter real itun1e = 16.3e-9 from (0:inf);
    parameter real itun2c = 163e-9 from (0:inf);
    parameter real itun2e = 163e-9 from (0:inf);
    parameter real c1 = 100e-12 from (0:inf);
    parameter real c2 = 40e-12 from (0:inf);

    // class-A bias, and the floor that keeps the compressor current positive
    parameter real idc = 3e-6 from (0:inf);
    parameter real ufloor = 1e-9 from (0:inf);

    // input sense resistance of the conveyor
    parameter real rin = 1e3 from (0:inf);

    // conveyor transfer, taken with its output held at conv_level, the core input's level; its output
    // current lags by conv_tau*(idc/u)^conv_tau_exp, and falls with the output's level through
    // conv_g + conv_g_slope*(u - idc) + conv_g_curv*(u - idc)^2
    parameter real conv_gain = 1.0 from (0:inf);
    parameter real conv_curv = 0.0;
    parameter real conv_level = 0.75;
    parameter real conv_g = 0.0 from [0:inf);
    parameter real conv_g_slope = 0.0;
    parameter real conv_g_curv = 0.0;
    parameter real conv_tau = 0.0 from [0:inf);
    parameter real conv_tau_exp = 0.5;

    // compressor input: its capacitance and the shunt that sinks u plus the E-cell 2 current
    parameter real cin = 20e-12 from [0:inf);
    parameter real ispec_sh = 2e-6 from (0:inf);
    parameter real vp_sh = 0.69;
    parameter real slope_sh = 1.3 from (0:inf);

    // log array unit: I = ispec*ln^2(1 + exp((vp - V - rs*I)/(2*slope*U_T)))
    parameter real ispec = 54e-6 from (0:inf);
    parameter real vp = 0.12;
    parameter real slope = 1.0 from (0:inf);
    parameter real rs = 600 from (0:inf);

    // The pinch-off vp moves by 1/gate_n of the shared gate, and by drain_c (compressor) or drain_x
    // (expanders) times their cascode's drain, each about its level, so the drawn gain of 1 holds at rest.
    parameter real gate_n = 1.2 from (0:inf);
    parameter real drain_c = 0.0;
    parameter real drain_x = 0.0;

    // shared gate, held by bias_gen through g_vg and c_vg
    parameter real vg_level = 0.36;
    parameter real g_vg = 10e-6 from (0:inf);
    parameter real c_vg = 10e-12 from [0:inf);

    // E-cell devices, the same law without rs; the reference sets their vp
    parameter real ispec_e1 = 3e-6 from (0:inf);
    parameter real slope_e1 = 1.0 from (0:inf);
    parameter real ispec_e2 = 30e-6 from (0:inf);
    parameter real slope_e2 = 1.0 from (0:inf);

    // state followers: V = out + gain*(Vc - in) + curv*(Vc - in)^2, straight beyond span
    parameter real f1_in = 0.0;
    parameter real f1_out = 0.0;
    parameter real f1_gain = 1.0 from (0:inf);
    parameter real f1_curv = 0.0;
    parameter real f2_in = 0.0;
    parameter real f2_out = 0.0;
    parameter real f2_gain = 1.0 from (0:inf);
    parameter real f2_curv = 0.0;
    parameter real fspan = 0.03 from (0:inf);

    // output mirror: its input passes ym = ispec_m*ln^2(1 + exp((vp_m - V_ey)/(2*slope_m*U_T))) and
    // c_ey, and iout = offset + gain*ym + curv*(ym - idc)^2
    parameter real ispec_m = 0.2e-6 from (0:inf);
    parameter real vp_m = 0.9;
    parameter real slope_m = 1.1 from (0:inf);
    parameter real c_ey = 0.0 from [0:inf);
    parameter real ey_level = 0.64;
    parameter real mirror_offset = 0.0;
    parameter real mirror_gain = 1.0 from (0:inf);
    parameter real mirror_curv = 0.0;

    real ut, i_in, u_diode, u_lag, u, u_kept, vp_c, vp_x, i_c, i_sh, e2, v1, v2, x1, x2, y, ym;

    // x, kept above a floor where x falls to zero or below
    analog function real kept;
        input x, least;
        real x, least;
        begin
            kept = 0.5*(x + sqrt(x*x + 4*least*least));
        end
    endfunction

    // ln(1 + exp(z)) without overflow
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    // current of a log device whose inner source sits at v
    analog function real log_law;
        input v, ispec, vp, slope, ut;
        real v, ispec, vp, slope, ut, half;
        begin
            half = softplus((vp - v)/(2*slope*ut));
            log_law = ispec*half*half;
        end
    endfunction

    // Follower swing for an input swing d. Beyond the swept span it carries on along the tangent,
    // so the transfer stays monotonic wherever the operating-point search wanders.
    analog function real follower;
        input d, gain, curv, span;
        real d, gain, curv, span, inside;
        begin
            inside = max(-span, min(span, d));
            follower = gain*inside + curv*inside*inside + (gain + 2*curv*inside)*(d - inside);
        end
    endfunction

    // output of an E-cell whose reference carries iref, its source dv below the reference's
    analog function real ecell;
        input iref, dv, ispec, slope, ut;
        real iref, dv, ispec, slope, ut, half;
        begin
            half = softplus(ln(exp(sqrt(iref/ispec)) - 1) + dv/(2*slope*ut));
            ecell = ispec*half*half;
        end
    endfunction

    analog begin
        ut = $vt($temperature);

        // conveyor: u = I_DC - i_in as a block, delayed by its diode and less what the core's input level takes
        I(inp) <+ V(inp)/rin;
        i_in = V(inp)/rin;
        u_diode = kept(idc - conv_gain*i_in - conv_curv*i_in*i_in, ufloor);
        u_lag = u_diode - conv_tau*pow(idc/u_diode, conv_tau_exp)*ddt(u_diode);
        u = u_lag - (conv_g + (conv_g_slope + conv_g_curv*(u_lag - idc))*(u_lag - idc))*(V(vin) - conv_level);
        u_kept = kept(u, ufloor);

        // shared gate, moved by the state capacitors' currents
        I(vg) <+ g_vg*(V(vg) - vg_level) + c_vg*ddt(V(vg));
        vp_c = vp + (V(vg) - vg_level)/gate_n + drain_c*(V(vin) - conv_level);
        vp_x = vp + (V(vg) - vg_level)/gate_n + drain_x*(V(ey) - ey_level);

        // state followers
        v1 = f1_out + follower(V(v1c) - f1_in, f1_gain, f1_curv, fspan);
        v2 = f2_out + follower(V(v2c) - f2_in, f2_gain, f2_curv, fspan);

        // compressor, two units behind rs each
        i_c = 2*log_law(V(su), ispec, vp_c, slope, ut);
        I(su) <+ 2*(V(su) - V(vu))/rs - i_c;

        // compressor input, charged by u less i_c; the shunt rises with V_in
        I(vin) <+ cin*ddt(V(vin)) + i_c - u_kept;
        i_sh = log_law(-V(vin), ispec_sh, -vp_sh, slope_sh, ut);

        // vu: the shunt sinks i_c and the E-cell 2 output, I_tun2e*(u/2)/x2 in weak inversion
        e2 = ecell(itun2e, v2 - V(vu), ispec_e2, slope_e2, ut);
        I(vu) <+ i_sh - 2*(V(su) - V(vu))/rs - e2;

        // integrator 1, E-cell I_tun1e*exp((V1 - V2)/U_T) = I_tun1e*x2/x1 in weak inversion, C1 returned to vg
        I(v1c, vg) <+ c1*ddt(V(v1c, vg));
        I(v1c) <+ ecell(itun1e, v1 - v2, ispec_e1, slope_e1, ut) - itun1c;

        // integrator 2, C2 returned to vg
        I(v2c, vg) <+ c2*ddt(V(v2c, vg));
        I(v2c) <+ e2 - itun2c;

        // expanders, each behind rs
        x1 = log_law(V(s1), ispec, vp_x, slope, ut);
        x2 = log_law(V(s2), ispec, vp_x, slope, ut);
        I(s1) <+ (V(s1) - v1)/rs - x1;
        I(s2) <+ (V(s2) - v2)/rs - x2;

        // output mirror: its input law and capacitance carry y at ey, and iout, sourced from out, copies the law
        y = x1 + x2;
        ym = log_law(V(ey), ispec_m, vp_m, slope_m, ut);
        I(ey) <+ y + c_ey*ddt(V(ey)) - ym;
        I(out) <+ -(mirror_offset + mirror_gain*ym + mirror_curv*(ym - idc)*(ym - idc));
    end
endmodule
