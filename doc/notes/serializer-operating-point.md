# Serializer bench: operating point did not converge

The first serializer bench stopped before the transient. Every gmin and source stepping failed, and all node voltages came back as NaN, so nothing was simulated.

## Cause

The retiming flops, latches and dividers are C2MOS. When a clocked inverter is off, its output node connects only to gates and to off transistors, so in the operating point it floats. The dummy flop that loads c90 and c270 in the clocking block was enough to make the matrix singular on its own: removing it let the clocking converge, with the divider state nodes pinned by `.ic`. Every mux4 and mux2 in the serializers has the same kind of node.

## Fix

- The bench sets `.option rshunt=1e9`. This puts 1 Gohm from every node to ground, which pins the floating nodes in the operating point. At these clock rates it has no effect (0.3 fF times 1 Gohm is 300 ns), and it draws under 1 nA a node.
- The bench clock sources now start at their steady-state levels (ck90 and ck180 start high), so the first cycle is already in quadrature and the flops are never held transparent from both sides at t = 0.
- The bench treats a run as failed when the log contains an error or an aborted analysis, or when no waveform was written. It does not rely only on the final echo, because ngspice prints that line even after a run has failed.
