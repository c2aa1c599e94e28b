# Ladder tap kicked by the OTA input pair

In the first settle run at tt the ladder tap VTAP, which feeds the OTA's non-inverting input straight from the ladder (about 11 kOhm Thevenin in fast mode), moved by up to 15 mV while the loop recovered each all-zeros read. The input pair's gate-drain and gate-source capacitance couple the swing of the first-stage output and of the tail into that high-impedance node, and VPC follows the tap, so VPC sat 4.6 mV off the settled tap at the end of precharge. A 1 pF cap_cmim on VTAP in the precharge generator holds the kick near 1 mV, and the VPC error at the end of precharge fell to 1.3 mV (fast mode, tt). The filter's 11 ns time constant is negligible against the 1.28 us of BUSY after a MODE change.
