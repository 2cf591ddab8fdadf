# Device loads per fin

The ASAP7 model card has no junction section, and until now every net of a leaf cell carried only its 0.15 fF wire load, also the pre-driver outputs of 610 fins and the gate nets of 1,800 fins. The device symbols now add three capacitors to every FinFET, by its fin count and scaled by cscale and wirescale like the wire loads:

| load | from | to | fF a fin |
|---|---|---|---|
| gate | gate | body | 0.017 |
| drain | drain | body | 0.005 |
| drain to gate | drain | gate | 0.012 |

We took the figures from the kit's extracted standard cells (asap7sc7p5t_28_L.sp), summing the capacitors of each cell's input and output net subcircuits and the coupling capacitors between them, and dividing by the cell's fin count (N and P together):

| cell | fins | gate net, fF a fin | output net, fF a fin | coupling, fF a fin |
|---|---|---|---|---|
| INVx4 | 24 | 0.0176 | 0.0043 | 0.0119 |
| INVx8 | 48 | 0.0170 | 0.0039 | 0.0117 |
| INVx13 | 78 | 0.0166 | 0.0048 | 0.0117 |

These come on top of the model's intrinsic capacitances. The body is the rail under the device (VSS for NMOS, VDD for PMOS), so with a supply network in the deck the PMOS loads couple to VDD. The drain is the pin drawn as drain; in a series stack the node between two devices takes the drain load of the device above it. tests/test_device_loads.py checks that every device of every built cell carries its three loads.

## What they cost

The largest loads are the driver's gate nets. At ss_100c the outer set's pull-up gate net (pu_b) fell in 17.0 ps and its pull-down gate net (pd) in 11.2 ps, against 8.8 and 6.9 ps without the loads and a 10 ps budget (driver bench edge deck, schematic, at commit 3117ba6 and in the CI run of commit 10980a0). The edge deck's rising-edge measures then fell outside its window, and in the lane's code chain at ss_100c the driver step table did not return to its start level within its window (0.1735 V against 0.1662 V, 2.3 % of the swing against 2 %). At ss_100c with wires doubled the chain's serializer run lost its MSB and LSB crossings. The serializer bench at ss_100c kept every row (setup 55.5 ps, hold 50.5 ps, no error).

The pre-drivers are resized for these loads, each half for the gate net that it drives (driver-gate-timing.md).
