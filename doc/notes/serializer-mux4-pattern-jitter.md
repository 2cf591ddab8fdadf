# Serializer: mux4 delay depended on the window

The first mux4 combined its four window gates (NAND3) in one NAND4. Its output transitions came 26 to 32 ps after the phase edge, and the delay rose by about 2 ps for each place that the window's input sat lower in the NAND4's series stack. A transition whose input was near ground also had to charge or discharge the stack nodes above it. This gave about 6 ps of fixed pattern jitter at the serializer output and 3.7 ps of MSB to LSB skew at the decode, where both streams switch in the same window but in opposite directions.

The NAND4 was replaced by two NAND2 and one NOR2, each built as two series stacks in opposite input order, so that every window sees the same stack position. The stage count from the phase edge to the output is unchanged (NAND3, NAND2, NOR2, inverter).
