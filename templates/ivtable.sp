* udlibtk I-V table deck: @MODEL@, @NFIN@ fins, L = @LENGTH@ m, at @CORNER@ (@TEMP@ C)
* Made from templates/ivtable.sp by tcl/ivtable.tcl. One nested DC sweep steps Vgs inside Vds
* and prints the gate and drain voltages and the drain current, one row a point. Source and
* body are grounded; a pfet's gate and drain sources take the opposite sign.
* The model file is included by name; the run folder links it from the kit.
.include "@MODELS@"
.temp @TEMP@
.options noinit
Vg g 0 0
Vd d 0 0
N1 d g 0 0 @MODEL@ L=@LENGTH@ nfin=@NFIN@
.control
set num_threads=1
set numdgt=9
set width=200
set height=1000000
dc Vg @VG_START@ @VG_STOP@ @VG_STEP@ Vd @VD_START@ @VD_STOP@ @VD_STEP@
print v(g) v(d) i(Vd)
.endc
.end
