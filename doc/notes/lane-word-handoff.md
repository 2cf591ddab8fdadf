# Lane bench: words changed at the flip-flops' clock edge at ss

The first lanes at ss_100c gave about 100 bit errors in 254, while tt and ff were clean and the serializer bench passed at ss. The far-pad waveform matched the sent PRBS7 only in part, with the MSB and LSB decisions each about 70% right.

## Cause

The bench placed each word change midway between the two ck2g phases that the dividers' start states can give, assuming 40 ps from ck0 to the kit flip-flops' clock. The real delay through the divider and the three kit buffers of the clock-tree stand-in is about 120 ps at tt and 176 ps at ss. At tt that still left 45 ps of hold, but at ss the words changed 11 ps before the flip-flops' clock edge, and the flip-flops took the wrong word or none (msb0 stayed high for the whole run).

## Fix

The bench now takes the ck2g phase from the start state that it sets (`lane/divider_states.txt`), as the logic would, since it runs on ck2g. Each word changes half a word period (250 ps) before its capture edge, with the chain delay taken as 140 ps, so either corner keeps about 200 ps on both sides.
