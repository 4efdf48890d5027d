* egret arc transients: @CELL@ at VDD = @VDD@ V, @TEMP@ C, process point @POINT@
@MODELS@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=1e-15 vntol=1e-7 itl4=100 method=@METHOD@

.include @NETLIST@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
@SOURCES@
Xcell @PORTS@ @CELL@
Cload @OUTPUT@ 0 1e-15

.control
set num_threads=1
@SAVE@
@POINTS@
.endc
.end
