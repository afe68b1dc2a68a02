# Systematic offset of the vmid hold buffer

When the buffer's tail was doubled, vmid with hold high sat 6 mV above vdd/2 at tt. The amplifier's
mirror node and its output (the gate of the output PMOS) differed by 0.13 V, and the amplifier's gain
of about 20 turned that into offset. The mirror load was widened from 4 um to 8 um, so its VSG is
close to that of the output device at the sink current, and the offset is now 1 to 2 mV at every
corner. Widening to 16 um overshot to -3 mV at ss_hot.
