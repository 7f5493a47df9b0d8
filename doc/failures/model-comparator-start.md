# Model: comparator output unknown at start-up

The first run of the model's offset bench with nominal parameters ended its calibration with the trim code unknown (`trim = X`) and a residual of 1 nA on each range, although every offset was zero.

The comparator output was assigned only when the integrator output changed. With a zero input the integrator stays at its reset level, so the output kept its initial unknown value, the controller sampled an unknown sign and the search carried it into the trim code.

The comparator output is now set from its decision when the parameters are loaded, and it follows the decision after its rise or fall delay unless the decision turns back first. The offset bench with nominal parameters now ends at code 32 with both residuals under 0.02 nA, and with a known offset (5 nA behind the mirror and a comparator 2 mV high) it reads 3.0 nA and 4.0 nA before the trim, as the pytest case of the model checks.
