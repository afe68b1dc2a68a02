# Pump switch gates crossing at mid-rail

With the switches placed after the cascodes, their sources sit near cp_out (about 0.43 V under the NMOS pair and 0.76 V above the PMOS pair at vmid). The PFD drove each pair with complementary signals crossing near 0.6 V, so for a few tens of picoseconds both switches of a pair were off, the cascode drain nodes collapsed by up to 100 mV and recovered over about 150 ps, and the transients left 5.3 fC a cycle in cp_out at tt.

The last PFD stages are now skewed (dn and dnb rise fast, up and upb fall fast) so each pair makes before it breaks. That brought the net charge at zero offset to 3.5 fC at tt, which is still far above the budget. The remaining charge has not been traced yet.
