# Control amplifier: cascode bias and model bins

The first cascode bias diode for the NMOS output mirror (nfet_01v8, W/L 0.5/8 at 0.5 uA) gave vcn = 0.81 V. The output cascode needed 0.75 V of gate-source voltage at 128 uA, which left the mirror's drain at 0.06 V, deep in triode.

A single W/L 0.42/30 device was rejected by ngspice with "could not find a valid modelname", because nfet_01v8 has no model bin that long. The bias diode is now two W/L 0.42/15 devices in series with one gate, which gives vcn = 1.14 V and 0.33 V on the mirror drains at tt. The cascode of each switched output group is also split with its group, so that a cascode never runs at a current density that differs from its reference.
