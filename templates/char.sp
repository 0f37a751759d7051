* udlibtk characterisation deck: @CELL@ at @CORNER@ (@VDD@ V, @TEMP@ C)
* Made from templates/char.sp by tcl/deck.tcl. Inputs follow the library's
* normalized_driver_waveform, scaled to each point's slew: the switching input rises, then
* falls; side inputs hold their state. Each point in the .control block sets its slew, load
* and state, reloads the circuit and runs one transient that measures both output edges.
* Each .measure is named after the Liberty table it fills and the pin: cell_rise_Y.
* The model file is included by name; each run folder links it from the kit.
* Models @MODELSHA@  OSDI @OSDISHA@  netlist @NETSHA@  @NGSPICE@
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
