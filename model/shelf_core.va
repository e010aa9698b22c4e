// Behavioural model of the log-domain shelving core, between the conveyor's input and the output mirror's output

`include "disciplines.vams"
`include "constants.vams"

module shelf_core(inp, out);
    inout inp, out;
    electrical inp, out;

    // state capacitors, compressor input and source, and the inner sources of the log devices
    electrical v1c, v2c, vin, vu, su, s1, s2;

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

    // conveyor transfer, taken with its output held at conv_level
    parameter real conv_gain = 1.0 from (0:inf);
    parameter real conv_curv = 0.0;
    parameter real conv_g = 0.0 from [0:inf);
    parameter real conv_level = 0.75;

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

    // output mirror: iout = offset + gain*y + curv*(y - idc)^2
    parameter real mirror_offset = 0.0;
    parameter real mirror_gain = 1.0 from (0:inf);
    parameter real mirror_curv = 0.0;

    real ut, i_in, u, u_kept, i_c, i_sh, e2, v1, v2, x1, x2, y;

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

        // conveyor: u = I_DC - i_in as a block, less what the core's input level takes
        I(inp) <+ V(inp)/rin;
        i_in = V(inp)/rin;
        u = idc - conv_gain*i_in - conv_curv*i_in*i_in - conv_g*(V(vin) - conv_level);
        u_kept = 0.5*(u + sqrt(u*u + 4*ufloor*ufloor));

        // state followers
        v1 = f1_out + follower(V(v1c) - f1_in, f1_gain, f1_curv, fspan);
        v2 = f2_out + follower(V(v2c) - f2_in, f2_gain, f2_curv, fspan);

        // compressor, two units behind rs each
        i_c = 2*log_law(V(su), ispec, vp, slope, ut);
        I(su) <+ 2*(V(su) - V(vu))/rs - i_c;

        // compressor input, charged by u less i_c; the shunt rises with V_in
        I(vin) <+ cin*ddt(V(vin)) + i_c - u_kept;
        i_sh = log_law(-V(vin), ispec_sh, -vp_sh, slope_sh, ut);

        // vu: the shunt sinks i_c and the E-cell 2 output, I_tun2e*(u/2)/x2 in weak inversion
        e2 = ecell(itun2e, v2 - V(vu), ispec_e2, slope_e2, ut);
        I(vu) <+ i_sh - 2*(V(su) - V(vu))/rs - e2;

        // integrator 1, E-cell I_tun1e*exp((V1 - V2)/U_T) = I_tun1e*x2/x1 in weak inversion
        I(v1c) <+ c1*ddt(V(v1c)) - itun1c + ecell(itun1e, v1 - v2, ispec_e1, slope_e1, ut);

        // integrator 2
        I(v2c) <+ c2*ddt(V(v2c)) - itun2c + e2;

        // expanders, each behind rs
        x1 = log_law(V(s1), ispec, vp, slope, ut);
        x2 = log_law(V(s2), ispec, vp, slope, ut);
        I(s1) <+ (V(s1) - v1)/rs - x1;
        I(s2) <+ (V(s2) - v2)/rs - x2;

        // output mirror, iout sourced from out
        y = x1 + x2;
        I(out) <+ -(mirror_offset + mirror_gain*y + mirror_curv*(y - idc)*(y - idc));
    end
endmodule
