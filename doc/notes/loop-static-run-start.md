# Start of the loop bench's static run

With C2 at 1 pF and C3 in the core, the loop bench at ss_cold stopped on "zero net charge lies outside the swept
offsets": the detector's charge read +16, −19, +20 and +21 fC at the four offsets. The static deck's operating point
had failed gmin and source stepping, and the transient's own operating point, which ignores .ic, started the filter at
43 mV, so the pump ran at the bottom of its swing. This is the fault that the model bench's detector deck met before.
The static deck now carries 10 GOhm shunts, as that deck does, and saves its filter node, and the bench stops when a
run starts more than 5 mV from the lock voltage.
