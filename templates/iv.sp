* udlibtk I-V deck: @MODEL@, @NFIN@ fins, L = @LENGTH@ m, at @CORNER@ (@TEMP@ C)
* Made from templates/iv.sp by tcl/device.tcl. Each sweep sets Vds and the source-to-body
* bias, steps Vgs from 0 by its own step and prints the drain current. The source is
* grounded; a pfet's gate, drain and body sources take the opposite sign, so its sweeps read
* as magnitudes too.
* The model file is included by name; the run folder links it from the kit.
.include "@MODELS@"
.temp @TEMP@
.options noinit
Vg g 0 0
Vd d 0 0
Vb b 0 0
N1 d g 0 b @MODEL@ L=@LENGTH@ nfin=@NFIN@
.control
set num_threads=1
set numdgt=9
set width=200
set height=1000000
@SWEEPS@
.endc
.end
