# No .if in testbenches

The offset parameter of the system testbench first placed its PMOS copy inside `.if (offset_codes > 0)` and `.elseif` blocks. Every run then stopped with `Undefined parameter [rrdl]` and a fatal error, even at offset_codes = 0.

## Cause

A `.if` makes ngspice evaluate the parameters in the order of the files. The kit's resistor models use parameters (rrdl, rcrdlcon and others) that a rescap file sets later in the run deck that signoff builds, so they are undefined at that point. A plain deck with the kit and one `.if` fails in the same way.

## Fix

You should not use `.if` in a testbench. Wire an optional part through resistors whose value is a parameter expression, 1 mOhm when it is in use and 1 TOhm when it is not, as the stability testbench does for its gate pull. In the system testbench, offset_codes = 0 cuts the copy off from both outputs and from vb_dac. At tt, offset_mv, cal_time_ns and gain_db are then the same to the last printed digit as without the copy, and settle_margin_ns moves by 0.5 ps because the time steps differ.
