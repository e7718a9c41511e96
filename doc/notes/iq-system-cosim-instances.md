# Two trim searches in one co-simulation

The I/Q system testbench (benches/iq_system.sp) runs one trim_sar per path in d_cosim, both on the same clk, rst_n and en. Two instances of the one library built by `make logic` do not work in ngspice 45, for two separate reasons.

## Failures

With both instances on build/logic/trim_sar_cosim.so and the default model parameters, ngspice stops with a segmentation fault at the start of the transient, after the warning `Duplicate value 1 in cm_irreversible() for instance atrim_q`. Giving the second model `irreversible=2` removes the crash.

The run then completes, but the I search is wrong. The shim that vlnggen compiles into the library keeps the last value of every output in one static table, and a library loaded twice from one file is mapped once, so both instances share that table. An instance sees no change on a bit that the other instance has already reported, and its event is never sent. In a digital test with the comparator inputs driven by different patterns, the Q instance gave the expected codes, while the I instance read 0 where a lone instance read 32, ended at code 5 instead of 21, and its done never rose.

## Fix

The Q instance loads its own copy of the library, build/logic/trim_sar_cosim_q.so, which `make logic` copies from the one that vlnggen builds, and its model sets `irreversible=2`. The first cut copied the library into the run folder with `shell cp` in .control. That moved a build step into the testbench, so the copy now belongs to the logic build, which rewrites it only when the library itself is rebuilt.

With the copy, both instances gave the same trial codes, final codes and done times as a lone instance driven by the same pattern (I ended at code 21 and Q at code 18).
