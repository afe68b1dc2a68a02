# Varactor wells not tied to vctrl

LVS reported that the port vctrl lacked two PMOS bodies. Each varactor row group has a ntap1 strip under it, and
its Metal1 was drawn only over the tap's own diffusion, 0.4 µm short of the Metal1 straps that join the varactor
bars to vctrl. Each well was therefore a net of its own, tied to nothing, while the source and drain bars were on
vctrl.

The tap's Metal1 now runs from one strap to the other.
