* egret DC truth table: @CELL@ at VDD = @VDD@ V, @TEMP@ C, process tt
.lib cornerMOSlv.lib mos_tt
.temp @TEMP@

.include @NETLIST@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
@SOURCES@
Xcell @PORTS@ @CELL@

.control
set num_threads=1
@VECTORS@
.endc
.end
