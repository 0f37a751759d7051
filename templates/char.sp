* udlibtk characterisation deck: @CELL@ at @CORNER@ (@VDD@ V, @TEMP@ C)
* Made from templates/char.sp by tcl/characterise.tcl. Inputs follow the library's
* normalized_driver_waveform, scaled to each point's slew: the switching input rises, then
* falls; side inputs hold their state. Each point in the .control block sets its slew, load
* and state, reloads the circuit and runs one transient that measures both output edges.
* Models @MODELSHA@  netlist @NETSHA@  @NGSPICE@
.include "@MODELS@"
@SUBCKT@
.param vdd=@VDD@ cl=1e-15
.param @INPARAMS@
.param @TPARAMS@
.temp @TEMP@
.options noinit @OPTIONS@
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
X1 @PORTS@ @CELL@
@LOADS@
@SOURCES@
.control
set num_threads=1
@POINTS@
.endc
.end
