# Time-step jitter of the behavioural feedback edge

An adc_bridge fires at the first accepted time point after its input crosses the threshold, so a
divide-by-24 fed from the behavioural oscillator moved its edge by up to one time step (2.7 ps at
50 steps a cycle), which is half of the 5 ps settling limit. The oscillator model now bounds each
time step with `$bound_step` so that a point lands 0.1 ps after every crossing of its output. In the
settling run the model divides by 4 itself (parameter divide) and an XSPICE d_fdiv divides by 6. In a
test with a control voltage swept by 50 mV at 37 MHz and a 100 ps step limit, the divided edge followed
the analytic crossing time within 0.007 ps peak to peak, so the step limit of the settling run no longer
bears on the edge.

A `$bound_step` whose value depends on the phase made the first test deck 50 times slower, but only
because its operating point had failed (see the note on the OpenVAF static analysis). With a sound
operating point it costs a few per cent of time points.
