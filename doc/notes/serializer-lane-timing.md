# Serializer: lane transitions against the mux4 retiming edges

The four 2:1 mux outputs (lanes) change together on both edges of ck2g. The mux4 retimes lane k on the phase opposite its window, so the four retiming edges of one stream fall at 0, 62.5, 125 and 187.5 ps of the 250 ps lane period, and the lanes must change in the 62.5 ps gap between the lane-3 and the lane-0 edge. Which physical phase drives which mux4 port only moves that gap in steps of 62.5 ps. What sets the margin is the delay from the divider's clock edge to the lane transition, taken modulo 62.5 ps.

## What went wrong

In the first run that delay was about 58 ps: c0 to ck2g through the divider and a clock buffer, then the mux2 select. The lanes changed 1 ps before the lane-0 retiming edge, and 14 of 72 main symbols were wrong. The post path happened to pass. With the mux4 ports rotated the other way the same lanes would have violated hold on lane 3 instead.

## Fix

- The divider now drives ck2g and ck2gb itself (10/12-fin output inverters), and the clock buffer on ck2g was removed. This brought the lanes to about 48 ps after c0 and gave 12 ps of setup.
- Each mux4 retimes on its own buffered copy of the four phases. The window selection took the phases directly at the time; it now takes them through the splitters described in serializer-duty-independent-windows.md. This moves the retiming edges later, toward the middle of the lane's stable time, and because the added delay is made of gates it tracks the lane delay over the corners.
- With two inverters a phase (about 12 ps) tt and ff were clean, but at ss_100c the lanes moved to 60 to 70 ps after c0, the setup margin on lane 0 fell to 8 ps and 8 of 53 main symbols were wrong, while hold still had 44 ps. We went to four inverters a phase (about 20 ps at tt), which moves the retiming edges by the same fraction as the lanes at every corner.
- We did not add delay to reach the next 62.5 ps slot (lanes at about 94 ps). That would be about 90 ps of gates against a fixed 62.5 ps window, and the slow corner alone stretches it by a third.
