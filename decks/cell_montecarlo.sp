* egret Monte Carlo sample: @CELL@ at VDD = @VDD@ V, @TEMP@ C, @SECTION@, seed @SEED@
* The seed must be set here: a set rndseed in .control acts after the netlist has drawn its mismatch.
.options seed=@SEED@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=1e-15 vntol=1e-7 itl4=100 method=@METHOD@

.include @NETLIST@

Vvdd VDD 0 @VDD@
Vvss VSS 0 0
@SOURCES@
Xcell @PORTS@ @CELL@
Cload @OUTPUT@ 0 1e-15

* Every arc edge below shares the one draw: alter keeps it and reset would draw again, so reset is never used.
.control
set num_threads=1
@SAVE@
@POINTS@
.endc
.end
