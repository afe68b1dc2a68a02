# Flow bench and the compiled oscillator models

The first `signoff sim signoff/namlc.toml flow` in a fresh worktree stopped before the bench ran with "spice.osdi:
there is no file build/osdi/vco_behav.osdi", because signoff checks the configuration's [spice] files for every
bench, the flow bench included. `make flow` therefore builds the OSDI models first.
