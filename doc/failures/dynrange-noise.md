# Dynamic range limited by the control amplifier's noise

The dynrange bench converts a steady 0.25 uA on the 0.5 uA range 96 times in the model, with the input noise through the 200 us window taken from the .noise estimate of the hold state. The codes spread by 12.8 counts rms at tt, which gives 38.05 dB against 60 dB (38.36 dB at slow_cold, 37.57 dB at fast_hot).

The noise estimate is 6.46 nA at tt (6.20 nA at slow_cold, 6.80 nA at fast_hot), nearly all of it the 1/f noise of the first-cut control amplifier (see the control amplifier's noise note). Full scale is 0.5 uA, so 60 dB allows 0.49 nA rms in all, and with the 0.14 nA of quantization the noise must stay under 0.47 nA. The noise row's own limit (400 pA) is therefore enough for this row too. Nothing is changed here. The row stays pending with the noise row.
