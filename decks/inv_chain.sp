* egret corner speed: FO1 chain of sg13g2_inv_8 at VDD = @VDD@ V, @TEMP@ C, process point @POINT@
@MODELS@
.temp @TEMP@
.options reltol=1e-4 abstol=1e-15 vntol=1e-7

.include @NETLIST@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
Vin n0 0 pwl(0 0 @T0@ 0 @T1@ @VDD@ @T2@ @VDD@ @T3@ 0)
@CHAIN@

.control
set num_threads=1
@POINTS@
.endc
.end
