Reset missed at the start of a co-simulation
============================================

In the first run of the logic through d_cosim the wait was skipped and PARK1 stayed low. The
Icarus shim sets every input to 0 before the Verilog processes wait on their edges, so the
falling edge of RST_N at time 0 is never seen. The flip-flops stayed unknown, because the
reset was released before the first CLK edge.

The asynchronous reset is also applied by any clock edge while RST_N is low, so a bench now
holds RST_N low across one rising and one falling CLK edge (250 ns in
``benches/ctrl_cosim.sp``). The RTL is unchanged.
