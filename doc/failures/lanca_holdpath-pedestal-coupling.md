# Hold path: sample pedestal from wiring coupling

The first drawing of the hold path gave a sample pedestal of 19 uV at tt on the extracted netlist, against 7.3 uV on the schematic and the 15 uV of the charge budget. The extraction put 0.20 fF between trackb and vhold, because the metal2 riser from the drain of Sb crossed the gate bar of Sb on its way to the vhold track. trackb swings the full supply, so each 0.1 fF puts about 4 uV on Chold.

Two changes were made and measured:

- The drain of Sb leaves sideways and rises clear of the gate wiring. The coupling fell to 0.056 fF, and the pedestal to 14 uV at tt, 8.2 uV at slow_cold and 16.6 uV at fast_hot.
- The drain stripe of Sb carries no metal1, and the sideways exit is on local interconnect. The coupling fell to 0.047 fF, and the pedestal at fast_hot to 16.2 uV.

At fast_hot the pedestal of a V2 sample is still above the budget. With the extracted track buffer of the testbench, the schematic hold path gives 14.4 uV (V1) and 13.7 uV (V2) there, so most of it comes from the tri-switch itself and the edge that drives it. With the buffer's schematic the V2 sample gives only 1.8 uV. Removing the 0.056 fF of the first change from the extracted netlist gave 10.7 uV and 14.3 uV. That coupling lies between the gate contact and the drain stripe of Sb as the kit's generator draws them, and no other placement was tried. The hold path's configuration prints the pedestal as a stretch row, and its binding row is the droop of the hold path alone at fast_hot.
