# StrongARM hysteresis from the SR latch load

The first latch fed its two StrongARM outputs straight into the NAND gates of the SR latch. The comparator bench then found the trip points 2.5 mV apart, so comp kept its last state for inputs of ±1 mV. The input capacitance of each NAND gate depends on the state that the SR latch holds, which loads the two StrongARM outputs unequally. Two equal inverters now buffer the outputs into a NOR SR latch, and the trip points agree within the 0.1 mV ramp step.
