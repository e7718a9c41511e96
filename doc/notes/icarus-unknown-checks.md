# Unknown checks in the Icarus benches

The first run of the logic bench reported an unknown output on every edge although code and done were plainly known. Icarus Verilog 13 evaluated $isunknown on a concatenation ({code, done}) wrongly, and it also rejects a bit select of a concatenation. The benches now reduce the outputs with ^ and compare against 1'bx with !==, and the reset test selects bits from a named vector. Both checks were confirmed to fire on a copy of trim_sar whose done register was left out of reset.
