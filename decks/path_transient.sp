* egret path transient: @TOP@ at @CORNER@, VDD = @VDD@ V, @TEMP@ C, process point @POINT@
@MODELS@
.temp @TEMP@
.options reltol=1e-4 abstol=1e-15 vntol=1e-7 itl4=100

@INCLUDES@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
@TIES@
Vin in 0 pwl(0 0 1 0)

* CELLS
@INSTANCES@

* WIRES, Metal2 as in the SPEF
@WIRES@

* LOADS
@LOADS@

.control
set num_threads=1
@LAUNCHES@
.endc
.end
