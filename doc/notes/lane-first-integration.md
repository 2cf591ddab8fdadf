# Lane: first integration

The first lane deck stopped at once with "unknown subckt" on the bias DACs. The biasdac cell had gained a ref port (the far end of its range-limiting resistor) while the slice was written from the planned port list. The slice now ties ref to VSS for the pull-up DACs and to VDD for the pull-down DACs, as the driver bench does.

The next run spent over ten minutes in the operating point and fell back to a transient operating point. The clocked CMOS stores of the serializers float at DC, as the serializer bench had already found. The lane deck now sets `.option rshunt=1e9` and starts each bench clock phase at its steady-state level (ck90 and ck180 high, ck0 and ck270 low), after which the operating point converges in about 90 s with dynamic gmin stepping.
