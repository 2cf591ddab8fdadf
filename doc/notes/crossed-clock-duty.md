# Serializer: the clock duty cycle becomes MSB to LSB skew

With 3 ps of quadrature skew and a 48 % duty cycle on the bench clocks at ss_100c, the serializer bench met its four rows (0 errors, 42.7 ps of setup and 48.5 ps of hold), but the MSB to LSB skew at the decode grew to 7.31 ps and the spread of the main output crossings to 10.4 ps peak to peak. At ss_100c with clean clocks they are 2.24 ps and 2.3 ps, and the eye-width budget of the architecture holds 3 ps for phase skew and duty cycle and 2 ps for the decode skew.

## Cause

Window k of the mux4 was a NAND of two adjacent phases, so it opened on the rising edge of one phase and closed on the falling edge of the phase before. With a 50 % duty cycle the close of one window and the open of the next fall together. Below 50 % a gap opens between them, in which no window is selected and the output is pulled low, so a falling output moves early and a rising one late. Above 50 % the windows overlap and the shift is the other way. When the two streams switch in opposite directions at the same boundary, the shift shows up as MSB to LSB skew. A quadrature skew alone moves both edges of a boundary alike and does not split rise from fall. The windows are now built from rising edges alone (Serializer: mux4 windows from rising edges alone), and the figures below are those of the earlier windows.

We ran the two distortions apart (serializer bench at ss_100c on commit 9c3ff5b, schematic, one run each, 80 to 106 CPU seconds each):

| clocks | duty at c0..c270 | decode skew | output crossing spread | setup, hold |
|---|---|---|---|---|
| clean (locked corner) | | 2.24 ps | 2.3 ps | 37.5, 55.4 ps |
| 3 ps skew | 49.4 to 49.7 % | 2.18 ps | 5.35 ps | 37.5, 53.7 ps |
| 48 % duty | 47.4 to 47.7 % | 7.34 ps | 7.33 ps | 42.7, 50.0 ps |
| 52 % duty | 51.3 to 51.7 % | 3.70 ps | 3.89 ps | 32.4, 55.5 ps |
| 3 ps skew and 48 % duty | 47.4 to 47.7 % | 7.31 ps | 10.4 ps | 42.7, 48.5 ps |

The decode skew follows 250 ps times the distance of the measured duty cycle from 50 % (6.3 ps at 47.5 %, 3.8 ps at 51.5 %). The clean clocks already reach c0..c270 at about 49.5 %, which is why 48 % and 52 % are not symmetric.

The clkbuf with a 4-fin nmos (serializer-decode-skew) centres the clean duty cycle, but it does not change the mux4's sensitivity. With it and ck2g divided from c270 (serializer-wire-retiming), the same runs gave (serializer bench at ss_100c, schematic, 84 to 107 CPU seconds each):

| clocks | duty at c0..c270 | decode skew | output crossing spread | setup, hold |
|---|---|---|---|---|
| clean | 50.3 to 50.5 % | 0.35 ps | 0.89 ps | 66.4, 55.6 ps |
| 48 % duty | 48.3 to 48.5 % | 5.08 ps | 5.24 ps | 67.6, 52.7 ps |
| 52 % duty | 52.3 to 52.5 % | 5.36 ps | 5.86 ps | 61.0, 55.1 ps |
| 3 ps skew and 48 % duty | 48.3 to 48.5 % | 5.12 ps | 8.14 ps | 70.6, 49.9 ps |

## Suggested mend

Nothing was changed. The lane was not run with these clocks. Its worst eye at ss_100c is 0.616 UI (38.5 ps) against 0.45 UI (28.1 ps), so the 8 ps of added spread would use most of that margin. Options:

- Build each window from rising edges alone (phase k high and phase k+1 low, through an inverter matched on both paths), so the duty cycle no longer moves a boundary.
- Correct the duty cycle in the quarter-rate buffers, or state a duty-cycle limit for the bench clocks. The 3 ps line of the budget allows about 48.8 to 51.2 % at c0..c270.
