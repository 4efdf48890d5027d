* egret EKV playback: PSP operating points at gate voltages off the sweep grid, VDS = VDD
@MODELS@
.temp @TEMP@
.options reltol=@RELTOL@

Vg g 0 0
Egp gp 0 g 0 -1

@DEVICES@

.control
set num_threads=1
@POINTS@
.endc
.end
