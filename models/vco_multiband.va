// ============================================================================
//  vco_multiband.va  behavioural LC oscillator, eight fitted bands
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Tuning curve of one band, a cubic in the control voltage from vmid
`define CURVE(f, k1, k2, k3) (f + d * (k1 + d * (k2 + d * k3)))

module vco_multiband(vctrl, vmid, band2, band1, band0, out_p, out_n, freq, phase, vss);
    inout vctrl, vmid, band2, band1, band0, out_p, out_n, freq, phase, vss;
    electrical vctrl, vmid, band2, band1, band0, out_p, out_n, freq, phase, vss;

    // --------------------------------------------------------------------
    //  Tuning curves (Hz, Hz/V, Hz/V^2, Hz/V^3); the gain is negative
    // --------------------------------------------------------------------
    parameter real f_0  = 7.85e9 from (0:inf);
    parameter real k1_0 = -900e6;
    parameter real k2_0 = 0.0;
    parameter real k3_0 = 0.0;
    parameter real f_1  = 7.76e9 from (0:inf);
    parameter real k1_1 = -900e6;
    parameter real k2_1 = 0.0;
    parameter real k3_1 = 0.0;
    parameter real f_2  = 7.67e9 from (0:inf);
    parameter real k1_2 = -900e6;
    parameter real k2_2 = 0.0;
    parameter real k3_2 = 0.0;
    parameter real f_3  = 7.58e9 from (0:inf);
    parameter real k1_3 = -900e6;
    parameter real k2_3 = 0.0;
    parameter real k3_3 = 0.0;
    parameter real f_4  = 7.49e9 from (0:inf);
    parameter real k1_4 = -900e6;
    parameter real k2_4 = 0.0;
    parameter real k3_4 = 0.0;
    parameter real f_5  = 7.40e9 from (0:inf);
    parameter real k1_5 = -900e6;
    parameter real k2_5 = 0.0;
    parameter real k3_5 = 0.0;
    parameter real f_6  = 7.31e9 from (0:inf);
    parameter real k1_6 = -900e6;
    parameter real k2_6 = 0.0;
    parameter real k3_6 = 0.0;
    parameter real f_7  = 7.22e9 from (0:inf);
    parameter real k1_7 = -900e6;
    parameter real k2_7 = 0.0;
    parameter real k3_7 = 0.0;

    // Outside the fitted span the curve is held at its end value, because
    // a cubic runs away there while the varactor saturates.
    parameter real dmin   = -0.25;
    parameter real dmax   = 0.25;

    // --------------------------------------------------------------------
    //  Band inputs, start and output
    // --------------------------------------------------------------------
    parameter real vth    = 0.6;
    parameter real vsoft  = 0.02       from (0:inf);
    parameter real fnom   = 7.5e9      from (0:inf);
    parameter real cin    = 0.0        from [0:inf);
    parameter real vcm    = 0.6;
    parameter real amp    = 0.6        from (0:inf);
    parameter real sharp  = 3.0        from (0:inf);
    parameter real divide = 1.0        from [1:inf);
    parameter real tland  = 0.1e-12    from (0:inf);

    real d, s0, s1, s2, f, cycles, turns, angle, remaining;

    analog begin
        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // curve of the selected band
        d = V(vctrl, vmid);
        if (d < dmin)
            d = dmin;
        if (d > dmax)
            d = dmax;
        s0 = 0.5 * (1.0 + tanh((V(band0, vss) - vth) / vsoft));
        s1 = 0.5 * (1.0 + tanh((V(band1, vss) - vth) / vsoft));
        s2 = 0.5 * (1.0 + tanh((V(band2, vss) - vth) / vsoft));
        f = (1.0 - s2) * ((1.0 - s1) * ((1.0 - s0) * `CURVE(f_0, k1_0, k2_0, k3_0)
                                        + s0 * `CURVE(f_1, k1_1, k2_1, k3_1))
                          + s1 * ((1.0 - s0) * `CURVE(f_2, k1_2, k2_2, k3_2)
                                  + s0 * `CURVE(f_3, k1_3, k2_3, k3_3)))
            + s2 * ((1.0 - s1) * ((1.0 - s0) * `CURVE(f_4, k1_4, k2_4, k3_4)
                                  + s0 * `CURVE(f_5, k1_5, k2_5, k3_5))
                    + s1 * ((1.0 - s0) * `CURVE(f_6, k1_6, k2_6, k3_6)
                            + s0 * `CURVE(f_7, k1_7, k2_7, k3_7)));
        V(freq, vss) <+ 1e-9 * f;

        // The phase node holds cycles in excess of fnom times the time, so it
        // stays small and keeps its absolute tolerance. It has no DC path, so
        // the deck sets its start with .ic. A ddt() under a test of $abstime
        // made the time step collapse when two events nearly coincided.
        I(phase, vss) <+ 1e-12 * ddt(V(phase, vss));
        I(phase, vss) <+ -1e-12 * (f - fnom);

        cycles = fnom * $abstime + V(phase, vss);
        turns = cycles / divide;
        V(out_p, vss) <+ vcm + 0.5 * amp * tanh(sharp * sin(`M_TWO_PI * turns));
        V(out_n, vss) <+ vcm - 0.5 * amp * tanh(sharp * sin(`M_TWO_PI * turns));

        // Land one time point just past each crossing of the output, because
        // an adc_bridge reading it fires at the first point after a crossing.
        angle = atan2(sin(`M_TWO_PI * turns), cos(`M_TWO_PI * turns)) / `M_TWO_PI;
        remaining = ((angle >= 0.0) ? 0.5 - angle : -angle);
        if (remaining <= 0.0)
            remaining = remaining + 0.5;
        $bound_step(remaining * divide / f + tland);
    end
endmodule
