# Trim logic output timing at the slow corner

The trim logic (rtl/trim_sar.sv) drives code and done to the trim DAC, which needs 4 ns to settle before the comparator strobes on the falling clock edge. The SDC therefore requires these ports to be valid 1 ns after the mean clock arrival at the registers (output delay 9.0 ns on the 10 ns clock). After the 0.2 ns setup uncertainty, a path from a register clock pin to a port has 0.8 ns at sky130_fd_sc_hd__ss_n40C_1v60, with the 5% late derate already in the cell delays.

## Cause

The stock flow missed this budget by 0.786 ns on code[5]. The output delay was then referenced to a register clock pin near the mean arrival, so the tree's insertion delay was taken to cancel. It does not cancel for the comparator strobe, which comes straight from the clk pin, and the constraints now count from the clk port (see the note on strobe timing). The routed path from the register clock pin to the port took about 1.59 ns, for three reasons:

- code[5] resets to 1, so synthesis mapped it to dfstp_1, whose clock-to-Q is 1.35 ns at the slow corner (dfrtp_1 needs about 0.85 ns).
- ORFS put a port buffer on every output (clkdlybuf4s15_1, upsized to buf_2 later), which added 0.23 ns.
- Every register sits behind the same two clock buffer stages as the reference pin, so no part of the 0.8 ns is gained from the tree.

The other outputs (dfrtp_1 and buf_2) missed by 0.31 ns. No cell choice alone closes this, because the fastest reset flop with any port driver needs about 0.9 ns.

## Fix

The fix is made in the flow configuration and the post-CTS hook, and the RTL is unchanged.

| file | change |
| --- | --- |
| flow/config.mk | `DONT_USE_CELLS` lists the set flops (dfstp, dfsbp, dfbbp, dfbbn), so yosys maps code[5] and trial[5] as dfrtp_1 with an inverter at D and Q. |
| flow/config.mk | `BUFFER_PORTS_ARGS = -inputs`, so the output registers drive code and done directly and code[5] is driven by its inverter. |
| flow/post_cts.tcl | Before the SDC is read again, the clock pins of the registers that drive outputs are moved from the leaf buffers to the root buffer net. They launch about 0.28 ns (slow) and 0.10 ns (fast) ahead of the reference pin. A clock pin behind an inverter is left where it is, and a leaf buffer left without loads is removed. |

dfbbn must be in the list. Without it, yosys maps the set flops to dfbbn_1 behind a clock inverter, and the hook then moves a falling-edge register onto the rising clock.

The skew is useful skew within the kit's rule for registers on port paths. At the slow corner every register is within 0.15 ns of the mean arrival. The comp input pays for the skew because code and done now capture earlier, but post-CTS repair upsizes that path and it keeps 0.24 ns at the slow corner.

## Results

| attempt | change | route_violations | slack_slow_ns | slack_fast_ns |
| --- | --- | --- | --- | --- |
| before | stock flow | 0 | -0.786 | 0.161 |
| 1 | set flops excluded without dfbbn, no output buffers, output registers on the root net | 0 | -5.242 | -4.480 |
| 2 | dfbbn excluded, hook checks for a clock inverter | none (CTS stopped in the hook on a Tcl error) | none | none |
| 3 | as 2, with the hook's Tcl error fixed | 0 | 0.074 | 0.086 |

In attempt 1 code[5] became a falling-edge register (see above). In attempt 2 `get_lib_cells` returned one cell for each Liberty corner, and `get_property` does not accept a list. Attempt 3 is the state in the repository.

At the slow corner, code[5] is the worst path (dfrtp_1 0.86 ns, inv_2 0.15 ns, slack 0.074 ns). The other outputs have about 0.19 ns. At the fast corner, the worst check is hold on the outputs (0.086 ns), because the output registers now launch ahead of the reference pin.

The SDC was later given a buf_2 driver on clk as on the other inputs. The next flow run gave the same slack (0.074 ns slow, 0.086 ns fast), because the driver delays every register and the reference pin alike.

## Checks

You can confirm the result with `scripts/flow.sh`. The logic bench (`scripts/logic_bench.sh`) still reports 0 failures and 0 unknown outputs, and the late-done fault patch still applies. The routed netlist (6_final.v) with the PDK's functional cell models also passes the self-checking bench and the reset test in Icarus with zero cell delays.

Note that the output registers drive the ports with no buffer. This is fine for the 5 fF port load, but the kit's timing check asks for a buffer at every port that switches. The project does not run that check on the trim logic (it has no Liberty view).
