# Two trim searches in one co-simulation

The I/Q system testbench (benches/iq_system.sp) runs one trim_sar per path in d_cosim, both on the same clk, rst_n and en. Two instances of the one library built by `make logic` do not work in ngspice 45, for two separate reasons.

## Failures

With both instances on build/logic/trim_sar_cosim.so and the default model parameters, ngspice stops with a segmentation fault at the start of the transient, after the warning `Duplicate value 1 in cm_irreversible() for instance atrim_q`. Giving the second model `irreversible=2` removes the crash.

The run then completes, but the I search is wrong. The shim that vlnggen compiles into the library keeps the last value of every output in one static table, and a library loaded twice from one file is mapped once, so both instances share that table. An instance sees no change on a bit that the other instance has already reported, and its event is never sent. In a digital test with the comparator inputs driven by different patterns, the Q instance gave the expected codes, while the I instance read 0 where a lone instance read 32, ended at code 5 instead of 21, and its done never rose.

## Fix

The Q instance loads its own copy of the library. The testbench copies build/logic/trim_sar_cosim.so into its run folder with `shell cp` in .control, before the transient, and the Q model names `./trim_sar_cosim_q.so` with `irreversible=2`. d_cosim opens the library at the first time point, so the copy is in place by then. A copy under build/logic would be rewritten under a run that has it loaded, so it is kept in the run folder.

With the copy, both instances gave the same trial codes, final codes and done times as a lone instance driven by the same pattern (I ended at code 21 and Q at code 18).

A cleaner fix is for the logic build to make the second library itself, so that the testbench does not copy files at run time.
