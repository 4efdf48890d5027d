* egret device sweep: drain current against VGS at VDS = VDD and VDD/2, source and bulk grounded
@MODELS@
.temp @TEMP@
.options reltol=@RELTOL@

Vg g 0 0
Egp gp 0 g 0 -1

@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vg 0 @VGMAX@ @STEP@
wrdata sweep.txt @CURRENTS@
echo "EGRET done=1"
.endc
.end
