// ============================================================================
//  vco_behav.va  behavioural LC oscillator, one band
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module vco_behav(vctrl, out_p, out_n, vss);
    inout vctrl, out_p, out_n, vss;
    electrical vctrl, out_p, out_n, vss;
    electrical excess;

    // --------------------------------------------------------------------
    //  Tuning curve and start
    // --------------------------------------------------------------------
    parameter real f0     = 7.5e9      from (0:inf);
    parameter real v0     = 0.6;
    parameter real k1     = -750e6;
    parameter real k2     = 0.0;
    parameter real fnom   = 7.5e9      from (0:inf);
    parameter real phase0 = 0.0;

    // --------------------------------------------------------------------
    //  Load and output
    // --------------------------------------------------------------------
    parameter real cin    = 100e-15    from [0:inf);
    parameter real vcm    = 0.6;
    parameter real amp    = 0.6        from (0:inf);
    parameter real sharp  = 3.0        from (0:inf);
    parameter real divide = 1.0        from [1:inf);
    parameter real tland  = 0.1e-12    from (0:inf);

    real v, f, cycles, turns, angle, remaining;

    analog begin
        v = V(vctrl, vss);
        f = f0 + k1 * (v - v0) + k2 * (v - v0) * (v - v0);
        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // The phase is kept as cycles in excess of fnom times the time, so
        // the state stays near zero and keeps its absolute tolerance.
        if ($abstime <= 0.0)
            V(excess) <+ phase0;
        else
            I(excess) <+ 1e-12 * (ddt(V(excess)) - (f - fnom));

        cycles = fnom * $abstime + V(excess);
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
