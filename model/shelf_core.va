// Behavioural model of the log-domain shelving core

`include "disciplines.vams"
`include "constants.vams"

module shelf_core(inp, out);
    inout inp, out;
    electrical inp, out;

    // capacitor states (follower outputs) and compressor source
    electrical v1, v2, vu;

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

    // log array unit: I = ispec*ln^2(1 + exp((vp - V)/(2*slope*U_T)))
    parameter real ispec = 54e-6 from (0:inf);
    parameter real vp = 0.12;
    parameter real slope = 1.0 from (0:inf);

    // E-cell devices, the same law; the reference sets their vp
    parameter real ispec_e1 = 3e-6 from (0:inf);
    parameter real slope_e1 = 1.0 from (0:inf);
    parameter real ispec_e2 = 30e-6 from (0:inf);
    parameter real slope_e2 = 1.0 from (0:inf);

    // input sense resistance of the conveyor
    parameter real rin = 1e3 from (0:inf);

    real ut, i_in, u, u_kept, x1, x2, x_u;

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

    analog function real log_law;
        input v, ispec, vp, slope, ut;
        real v, ispec, vp, slope, ut, half;
        begin
            half = softplus((vp - v)/(2*slope*ut));
            log_law = ispec*half*half;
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

        // conveyor: u = I_DC - i_in, held above zero
        I(inp) <+ V(inp)/rin;
        i_in = V(inp)/rin;
        u = idc - i_in;
        u_kept = 0.5*(u + sqrt(u*u + 4*ufloor*ufloor));

        // compressor, two units, so F(Vu) = u/2
        x_u = log_law(V(vu), ispec, vp, slope, ut);
        I(vu) <+ u_kept/2 - x_u;

        // integrator 1, E-cell I_tun1e*exp((V1 - V2)/U_T) = I_tun1e*x2/x1 in weak inversion
        I(v1) <+ c1*ddt(V(v1)) - itun1c + ecell(itun1e, V(v1) - V(v2), ispec_e1, slope_e1, ut);

        // integrator 2, E-cell I_tun2e*exp((V2 - Vu)/U_T) = I_tun2e*(u/2)/x2 in weak inversion
        I(v2) <+ c2*ddt(V(v2)) - itun2c + ecell(itun2e, V(v2) - V(vu), ispec_e2, slope_e2, ut);

        // expanders, x1 + x2 sourced from out
        x1 = log_law(V(v1), ispec, vp, slope, ut);
        x2 = log_law(V(v2), ispec, vp, slope, ut);
        I(out) <+ -(x1 + x2);
    end
endmodule
