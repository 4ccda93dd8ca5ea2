// ============================================================================
// godquar.va   Godquar channel, behavioural model for OpenVAF
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The name must not match an XSPICE code model, which ngspice would take
// in its place.
module godquar_channel(VDD, VSS, XP, XN, YP, YN, VQ, RNG, PD, IREF, VCM, OUT);
    inout VDD, VSS, XP, XN, YP, YN, VQ, RNG, PD, IREF, VCM, OUT;
    electrical VDD, VSS, XP, XN, YP, YN, VQ, RNG, PD, IREF, VCM, OUT;
    electrical pole;

    // ---- square law of the core -------------------------------------------
    parameter real kp     = 12.6e-6 from (0:inf);   // squaring device K, A/V^2
    parameter real kt     = 34.2e-6 from (0:inf);   // triode device K_T, A/V^2
    parameter real vt     = 0.45    from (0:inf);   // threshold, V
    parameter real vq_lo  = 0.864;                  // VQ, lo range, V
    parameter real vq_hi  = 0.897;                  // VQ, hi range, V
    parameter real vgg_lo = 1.10;                   // triode gate drive VG, lo, V
    parameter real vgg_hi = 1.00;                   // triode gate drive VG, hi, V
    parameter real rl     = 400e3   from (0:inf);   // load, ohm
    parameter real tap_lo = 1.0     from (0:inf);   // sensed share of the string, lo
    parameter real tap_hi = 0.5     from (0:inf);   // sensed share of the string, hi

    // ---- departures from the ideal product --------------------------------
    parameter real c3_lo   = 0.0;                   // cubic term, lo, 1/V^2
    parameter real c3_hi   = 0.0;                   // cubic term, hi, 1/V^2
    parameter real voff_lo = 0.0;                   // output offset, lo, V
    parameter real voff_hi = 0.0;                   // output offset, hi, V
    parameter real fy_lo   = 0.0;                   // carrier feedthrough, lo, V/V
    parameter real fy_hi   = 0.0;                   // carrier feedthrough, hi, V/V
    parameter real fp_lo   = 600e3  from (0:inf);   // output pole, lo, Hz
    parameter real fp_hi   = 600e3  from (0:inf);   // output pole, hi, Hz

    // ---- pins ---------------------------------------------------------------
    parameter real idd_lo = 45.8e-6 from [0:inf);   // supply current, lo, A
    parameter real idd_hi = 45.8e-6 from [0:inf);   // supply current, hi, A
    parameter real idd_pd = 0.5e-6  from [0:inf);   // supply current in power-down, A
    parameter real rpull  = 1.5e6   from (0:inf);   // pull-down of RNG and PD, ohm
    parameter real rq     = 100e3   from (0:inf);   // VQ output resistance, ohm
    parameter real rcm    = 200e3   from (0:inf);   // feedback divider, VCM to OUT, ohm
    parameter real rout   = 100     from (0:inf);   // closed-loop output resistance, ohm
    parameter real cin    = 3e-12   from [0:inf);   // gate load of each input, F
    parameter real viref  = 0.6     from (0:inf);   // IREF pin voltage at 1 uA, V
    parameter real vswing = 0.02    from (0:inf);   // width of the RNG threshold, V

    real hi, down, a_lo, a_hi, g_lo, g_hi, gain, c3, voff, fy, fp, vq, idd;
    real vx, vy, product;

    analog begin
        // range select and power-down at half the supply, smooth so that
        // they stay analog; the input stages' hysteresis is not modelled
        hi   = 0.5 * (1.0 + tanh((V(RNG, VSS) - 0.5 * V(VDD, VSS)) / vswing));
        down = 0.5 * (1.0 + tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vswing));

        // degeneration factor A and conversion gain G of each range
        a_lo = sqrt(1.0 + 8.0 * kp * (vq_lo - vt) / (kt * (vgg_lo - vt)));
        a_hi = sqrt(1.0 + 8.0 * kp * (vq_hi - vt) / (kt * (vgg_hi - vt)));
        g_lo = 2.0 * kp * rl * (a_lo * a_lo - 1.0) / (a_lo * a_lo * a_lo) * tap_lo;
        g_hi = 2.0 * kp * rl * (a_hi * a_hi - 1.0) / (a_hi * a_hi * a_hi) * tap_hi;

        gain = g_lo    + hi * (g_hi    - g_lo);
        c3   = c3_lo   + hi * (c3_hi   - c3_lo);
        voff = voff_lo + hi * (voff_hi - voff_lo);
        fy   = fy_lo   + hi * (fy_hi   - fy_lo);
        fp   = fp_lo   + hi * (fp_hi   - fp_lo);
        vq   = vq_lo   + hi * (vq_hi   - vq_lo);
        idd  = idd_lo  + hi * (idd_hi  - idd_lo);

        // product with its cubic term, offset and feedthrough
        vx = V(XP, XN);
        vy = V(YP, YN);
        product = gain * (vx * vy + c3 * (vx * vx * vx * vy + vx * vy * vy * vy))
                + voff + fy * vy;

        // one pole on an internal node in volts, then the output resistance;
        // in power-down the output stage is off and OUT rests at VCM through
        // the feedback divider
        I(pole, VSS) <+ V(pole, VSS) - product;
        I(pole, VSS) <+ ddt(V(pole, VSS)) / (`M_TWO_PI * fp);
        I(OUT, VSS)  <+ (1.0 - down) * (V(OUT, VCM) - V(pole, VSS)) / rout;
        I(VCM, OUT)  <+ V(VCM, OUT) / rcm;

        // reference pins and supply
        I(VQ, VSS)   <+ (V(VQ, VSS) - vq) / rq;
        I(IREF, VSS) <+ 1e-6 * V(IREF, VSS) / viref;
        I(VDD, VSS)  <+ idd + down * (idd_pd - idd);
        I(RNG, VSS)  <+ V(RNG, VSS) / rpull;
        I(PD, VSS)   <+ V(PD, VSS) / rpull;

        // gate load of the inputs
        I(XP, VSS) <+ cin * ddt(V(XP, VSS));
        I(XN, VSS) <+ cin * ddt(V(XN, VSS));
        I(YP, VSS) <+ cin * ddt(V(YP, VSS));
        I(YN, VSS) <+ cin * ddt(V(YN, VSS));
    end
endmodule
