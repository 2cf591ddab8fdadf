# Swing of an inverted far-pad waveform

We expected an inverted waveform, for example outp and outn swapped in the wrdata call, to show up as a negative outer swing. It did not. The receiver judges every candidate sampling instant with the sent labels, and with the sign wrong no instant opens any eye. It therefore settled on the instant with the least negative opening, which lies on the symbol boundaries, where the four level means all fall close to zero. That run reported an outer swing of +0.0097 V and a latency 406 ps away from the real one, next to 167 bit errors in 254.

Swing, heights, widths and RLM are only meaningful from a run with zero bit errors, so the bit-error count is the figure that catches a polarity slip. The test of the inverted waveform now asserts that more than a quarter of the bits are wrong and that every eye height is negative, and no longer asserts the sign of the swing.
