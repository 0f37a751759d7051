* udlibtk logic and drive deck: @CELL@ at @CORNER@ (@VDD@ V, @TEMP@ C)
* Made from templates/logic.sp by tcl/logic.tcl. For each input vector: the outputs' DC
* levels with the outputs free, then each output's current into a source at VDD/2.
* The model file is included by name; each run folder links it from the kit.
.include "@MODELS@"
@SUBCKT@
.temp @TEMP@
* A 1 GOhm shunt from every node: without it FAx1's operating point with an output forced to
* VDD/2 does not converge. Its 0.7 nA is 1e-5 of the currents read here.
.options noinit rshunt=1e9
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
