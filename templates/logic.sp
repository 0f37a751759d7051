* udlibtk logic and drive deck: @CELL@ at @CORNER@ (@VDD@ V, @TEMP@ C)
* Made from templates/logic.sp by tcl/logic.tcl. For each input vector: the outputs' DC
* levels with the outputs free, then each output's current into a source at VDD/2.
* The model file is included by name; each run folder links it from the kit.
.include "@MODELS@"
@SUBCKT@
.temp @TEMP@
.options noinit
Vvdd VDD 0 @VDD@
Vvss VSS 0 0
X1 @PORTS@ @CELL@
@INPUTS@
@FORCES@
.control
set num_threads=1
@VECTORS@
.endc
.end
