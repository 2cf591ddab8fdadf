* thevenin source behind the driver bench load
vsource source 0 dc 0.6
rsource source pad 50
rload pad term 50
vterm term 0 dc 0.345
.control
set filetype=ascii
set num_threads=1
op
write ohm50_low.raw all
alter vterm dc = 0.355
op
write ohm50_high.raw all
alter rsource = 100
op
write ohm100_high.raw all
alter vterm dc = 0.345
op
write ohm100_low.raw all
.endc
.end
