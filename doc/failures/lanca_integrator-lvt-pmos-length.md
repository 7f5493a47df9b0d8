# Short-channel LVT PMOS switches

The reset transmission gate and the disable pull-ups were first drawn with pfet_01v8_lvt at L = 0.15 um. The kit's LVT PMOS model has no bin below L = 0.35 um, and ngspice stopped with "could not find a valid modelname" when the netlist was simulated. Every LVT PMOS is now at L = 0.35 um or longer. The LVT NMOS switches keep L = 0.15 um, which the kit covers.
