* egret pin capacitance and leakage: @CELL@ at VDD = @VDD@ V, @TEMP@ C, process point @POINT@
@MODELS@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-16 vntol=1e-7

.include @NETLIST@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
@SOURCES@
Xcell @PORTS@ @CELL@
Cload @OUTPUT@ 0 @LOAD@

.control
set num_threads=1
@POINTS@
.endc
.end
