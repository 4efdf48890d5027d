* egret Monte Carlo samples: @COPIES@ copies of @CELL@ at VDD = @VDD@ V, @TEMP@ C, @SECTION@, seed @SEED@
* The seed must be set here: a set rndseed in .control acts after the netlist has drawn its mismatch.
* Each copy draws its own mismatch in netlist order, so copy 0 holds the draw of a one-cell deck of the same seed.
.options seed=@SEED@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.options reltol=@RELTOL@ abstol=1e-15 vntol=1e-7 itl4=100 method=@METHOD@

.include @NETLIST@

Vvss VSS 0 0
@COPY_LINES@

* All copies switch together in each transient; alter keeps the draws.
.control
set num_threads=1
@SAVE@
@POINTS@
.endc
.end
