# Model: records bench without a first step and without calibration

The records bench as first written preset the held state at V2 and released the cycle, which selects V2 for its first step. The first pulse therefore followed no step of the cell potential, and the double layer was never charged before it. The bench also ran with the reset trim code, so the offset of the 0.5 uA range (about 15 nA at tt) sat under every pulse, and a constant has no term in the two-exponential fit.

The records bench now presets the hold at V1 and starts with the start-up calibration, the electrode open. The electrode is connected when the calibration ends, and the first cycle steps from V1 to V2. With the noise draws turned off, the fitted t0 at tt is 2.505 ms with a spread of 0.15% (kT/C and pedestal of each sample, and quantization), against 2.5 ms in the bench electrode.
