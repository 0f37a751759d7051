# cli.test: bad input gives a clear error naming what is missing, and leaves no file.
source [file join [file dirname [info script]] common.tcl]

# Run bin/udlibtk with environment changes (NAME=VALUE, or -u NAME); returns {rc output}.
proc udl {envs args} {
    set cmd [list env {*}$envs [info nameofexecutable] [file join $::root bin udlibtk] {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} out]
    return [list $rc $out]
}

proc no_file_after {out body} {
    file delete -force $out
    set r [uplevel 1 $body]
    return [list {*}$r [file exists $out]]
}

test cli-unknown-cell {an unknown cell names the netlist file and writes nothing} -body {
    set out [file join [scratch cli1] x.lib]
    no_file_after $out { udl {} characterise -cell NOPE_ASAP7_75t_R -corner tt -out $out }
} -match regexp -result {^1 {.*cell NOPE_ASAP7_75t_R is not in netlist file .*asap7sc7p5t_28_R.sp.*} 0$}

test cli-unset-pdk-root {an unset PDK_ROOT is named and nothing is written} -body {
    set out [file join [scratch cli2] x.lib]
    no_file_after $out { udl {-u PDK_ROOT} characterise -cell BUFx8_ASAP7_75t_R -corner tt -out $out }
} -match regexp -result {^1 {.*\$PDK_ROOT is not set.*} 0$}

test cli-unset-flow-home {an unset FLOW_HOME is named and nothing is written} -body {
    set out [file join [scratch cli3] x.lib]
    no_file_after $out { udl {-u FLOW_HOME} characterise -cell BUFx8_ASAP7_75t_R -corner tt -out $out }
} -match regexp -result {^1 {.*\$FLOW_HOME is not set.*} 0$}

test cli-missing-netlist {a kit without its netlist names the missing file} -body {
    set d [scratch cli4]
    set out [file join $d x.lib]
    no_file_after $out { udl [list PDK_ROOT=$d] characterise -cell BUFx8_ASAP7_75t_R -corner tt -out $out }
} -match regexp -result {^1 {.*netlist file .*asap7sc7p5t_28_R.sp is missing.*} 0$}

test cli-missing-shipped-file {a flow without the shipped Liberty names what is missing} -body {
    set d [scratch cli5]
    file mkdir [file join $d platforms asap7 lib NLDM]
    set out [file join $d x.lib]
    no_file_after $out { udl [list FLOW_HOME=$d] characterise -cell BUFx8_ASAP7_75t_R -corner tt -out $out }
} -match regexp -result {^1 {.*expected one shipped AO file for R tt.*} 0$}

test cli-nokit-corner {an unknown corner is named} -body {
    udl {} characterise -cell BUFx8_ASAP7_75t_R -corner nokit -out [file join [scratch cli6] x.lib]
} -match regexp -result {^1 {.*unknown corner 'nokit'.*}$}

test cli-bad-key {an unknown key is named} -body {
    udl {} characterise -cell BUFx8_ASAP7_75t_R -corner tt -out x.lib -fast
} -match regexp -result {^1 {.*unknown argument '-fast'.*}$}

test cli-key-without-value {a key with no value is named} -body {
    udl {} characterise -cell BUFx8_ASAP7_75t_R -corner
} -match regexp -result {^1 {.*-corner needs a value.*}$}

test cli-not-full-name {a base name where a full name is needed is refused} -body {
    udl {} characterise -cell BUFx8 -corner tt -out [file join [scratch cli7] x.lib]
} -match regexp -result {^1 {.*not a full ASAP7 cell name.*}$}

test cli-read-summary {read prints the library, its cells, templates and units} -body {
    lindex [udl {} read [file join $::root liberty tt BUFx8_ASAP7_75t_R.lib]] 1
} -match glob -result {library udlibtk_BUFx8_ASAP7_75t_R_tt*cells (1): BUFx8_ASAP7_75t_R*templates (2): delay_template_7x7_x1 waveform_template_name*time_unit=1ps*}

test cli-write-atomic {a write that cannot finish leaves no file and no temporary} -body {
    set d [scratch cli8]
    # The output's folder is a file, so the write fails.
    set fh [open [file join $d notadir] w]; close $fh
    set rc [catch {::udlibtk::write_atomic [file join $d notadir y.lib] "text"}]
    list $rc [llength [glob -nocomplain -directory $d *]]
} -result {1 1}

test cli-make-run-prefix {RUN prefixes each characterisation target's command, and only that} -body {
    set out [exec make -C $::root -n RUN=nice char/tt/BUFx8_ASAP7_75t_R rebuilt/tt/XOR2xp5_ASAP7_75t_R 2>@1]
    list [regexp -line {^nice tclsh bin/udlibtk characterise -cell BUFx8_ASAP7_75t_R -corner tt} $out] \
        [regexp -line {^UDLIBTK_CACHE=build/rebuilt/cache nice tclsh bin/udlibtk characterise -cell XOR2xp5_ASAP7_75t_R} $out]
} -result {1 1}

test cli-read-bad-argument {read names an unknown argument} -body {
    udl {} read -cells [file join $::root tests cases liberty good.lib]
} -match regexp -result {^1 {udlibtk read: unknown argument '-cells' \(this command takes: FILE\)\n.*}$}

test cli-read-no-file {read without a file says what it wants} -body {
    udl {} read
} -match glob -result {1 {udlibtk read: give FILE (0 given)*}}

test cli-write-roundtrip {write gives a file that reads back to the same tree} -body {
    set out [file join [scratch cli_write] good.lib]
    set in [file join $::root tests cases liberty good.lib]
    lassign [udl {} write $in $out] rc text
    list $rc [::udlibtk::liberty::same [::udlibtk::liberty::read_lib $in] [::udlibtk::liberty::read_lib $out]]
} -result {0 1}

test cli-write-garbled {write of a garbled file is an error naming its line, and writes nothing} -body {
    set out [file join [scratch cli_write_bad] out.lib]
    no_file_after $out { udl {} write [file join $::root tests cases liberty missing_semicolon.lib] $out }
} -match regexp -result {^1 {.*missing_semicolon.lib: line 24: missing ';'.*} 0$}

test cli-write-too-many {write with three words says what it wants} -body {
    udl {} write a b c
} -match glob -result {1 {udlibtk write: give IN and OUT (3 given)*}}

test cli-sequential-cell {a sequential cell is refused before anything runs, naming the cell and what is characterised} -body {
    set d [scratch cli_dff]
    set r [udl {} characterise -cell DFFHQNx1_ASAP7_75t_R -corner tt -out [file join $d x.lib] -rundir [file join $d run]]
    list {*}$r [file exists [file join $d run]] [file exists [file join $d x.lib]]
} -match glob -result {1 {udlibtk: DFFHQNx1_ASAP7_75t_R is a sequential cell (an ff group in asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib); udlibtk characterises combinational cells only, with one or two outputs*} 0 0}

test cli-clock-gating-cell {a clock-gating cell is refused before anything runs} -body {
    set d [scratch cli_icg]
    set r [udl {} characterise -cell ICGx1_ASAP7_75t_R -corner tt -out [file join $d x.lib] -rundir [file join $d run]]
    list {*}$r [file exists [file join $d run]]
} -match glob -result {1 {udlibtk: ICGx1_ASAP7_75t_R is a clock-gating cell (clock_gating_integrated_cell in *); udlibtk characterises combinational cells only*} 0}

test cli-help {help prints every command with its keys and flags} -body {
    lassign [udl {} help] rc out
    list $rc [llength [regexp -all -inline -line {^udlibtk \S+} $out]] \
        [regexp -line {^udlibtk characterise -cell CELL -corner CORNER -out FILE \[-rundir DIR\]$} $out]
} -result {0 14 1}

test cli-command-help {COMMAND -help prints that command's keys and runs nothing} -body {
    set d [scratch cli_help]
    lassign [udl {} characterise -help -cell BUFx8_ASAP7_75t_R -corner tt -out [file join $d x.lib] -rundir [file join $d run]] rc out
    list $rc $out [file exists [file join $d run]] [file exists [file join $d x.lib]]
} -result {0 {udlibtk characterise -cell CELL -corner CORNER -out FILE [-rundir DIR]
    characterise one cell at one corner from its own ngspice runs into FILE
    from the shell: bin/udlibtk characterise -cell INVx1_ASAP7_75t_R -corner tt -out build/INVx1_R_tt.lib} 0 0}

test cli-help-keys {the keys and flags that help gives are the ones each command takes} -body {
    set bad {}
    foreach cmd {characterise trace edit merge subset study envelope} {
        lassign [udl {} $cmd -nokit] rc out
        set flags {}
        if {![regexp {\(keys: ([^;)]*)(?:; flags: ([^);]*))?} $out -> keys flags]} { lappend bad "$cmd: $out" }
        set usage [dict get [::udlibtk::cmd::commands] $cmd]
        foreach key [concat $keys $flags] {
            if {[string first $key $usage] < 0} { lappend bad "$cmd $key" }
        }
        foreach key [regexp -all -inline -- {-[a-z_0-9]+} $usage] {
            if {$key ni [concat $keys $flags]} { lappend bad "$cmd $key" }
        }
    }
    set bad
} -result {}

test cli-scaled-corner-not-offered {the scaled corner is not offered before its library exists} -body {
    udl {} characterise -cell BUFx8_ASAP7_75t_R -corner tt_0p60 -out [file join [scratch cli_0p60] x.lib]
} -match glob -result {1 {udlibtk: unknown corner 'tt_0p60' (known: tt, ss, ff)*}}

test cli-make-lists-written {make ends with the files its targets write, by name, not a folder's glob} -body {
    set out [exec make -C $::root -n all 2>@1]
    set cells [::udlibtk::cells::expand [::udlibtk::cells::read_list [file join $::root cells starter.list]]]
    regexp -line {^echo "make: wrote (\d+) libraries under build/liberty/tt/: (.*)"$} $out -> count listed
    list [expr {[lsort $listed] eq [lsort [lmap c $cells {expr {"[lindex $c 2].lib"}}]]}] [expr {$count == [llength $cells]}] [regexp {\*\.lib} $out]
} -result {1 1 0}

test cli-run-folder-names {make and the command line use one run folder name, build/run/CORNER_CELL} -body {
    set out [exec make -C $::root -n default/tt/BUFx8_ASAP7_75t_R char/ss/BUFx8_ASAP7_75t_L 2>@1]
    list [regexp -- {-rundir} $out] [::udlibtk::cmd::default_rundir BUFx8_ASAP7_75t_R tt]
} -result [list 0 [file join $::root build run tt_BUFx8_ASAP7_75t_R]]

# The sta shell: the same procs and keys
proc sta_run {name body} {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set d [scratch $name]
    set script [file join $d run.tcl]
    ::udlibtk::write_atomic $script "source [file join $::root tcl udlibtk.tcl]\n$body\n"
    return [exec sta -no_init -no_splash -exit $script 2>@1]
}

test cli-sta-read {the sta shell's read prints what tclsh prints} -body {
    set in [file join $::root tests cases liberty good.lib]
    set tcl [lindex [udl {} read $in] 1]
    set sta [sta_run cli_sta_read "udlibtk read $in"]
    list [expr {[string trim $tcl] eq [string trim $sta]}] [regexp {cells \(1\): INVx1} $sta]
} -result {1 1}

test cli-sta-write {the sta shell's write gives the bytes tclsh gives} -body {
    set in [file join $::root tests cases liberty good.lib]
    set d [scratch cli_sta_write_out]
    udl {} write $in [file join $d tcl.lib]
    sta_run cli_sta_write "udlibtk write $in [file join $d sta.lib]"
    expr {[::udlibtk::read_file [file join $d tcl.lib]] eq [::udlibtk::read_file [file join $d sta.lib]]}
} -result 1

test cli-sta-bad-argument {a bad argument in the sta shell is an error naming it} -body {
    sta_run cli_sta_bad {if {[catch {udlibtk write -gz a b} e]} { puts "error: $e" }}
} -match glob -result {*error: udlibtk write: unknown argument '-gz'*}

test cli-no-command {udlibtk alone prints one line a command and exits with 2} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root bin udlibtk]} out options]
    set status [lindex [dict get $options -errorcode] 2]
    list $rc $status [string match "usage: udlibtk COMMAND*" $out] \
        [llength [regexp -all -inline -line {^  udlibtk \S+} $out]]
} -result {1 2 1 14}

test cli-shell-list {a quoted list from the shell is taken; Tcl braces split by the shell are refused with the quoting to use} -body {
    set d [scratch cli_shell_list]
    set lib [file join $::root liberty tt INVx1_ASAP7_75t_R.lib]
    set quoted [exec bash -c "[info nameofexecutable] [file join $::root bin udlibtk] subset -lib $lib -cells \"INVx1_ASAP7_75t_R\" -out $d/q.lib"]
    set rc [catch {exec bash -c "[info nameofexecutable] [file join $::root bin udlibtk] subset -lib $lib -cells {INVx1_ASAP7_75t_R BUFx8_ASAP7_75t_R} -out $d/b.lib 2>&1"} braced]
    list [file exists $d/q.lib] $rc [regexp {unknown argument 'BUFx8_ASAP7_75t_R\}' .*; from the shell a list takes quotes, not braces: -cells "} $braced] \
        [file exists $d/b.lib]
} -result {1 1 1 0}

test cli-unmatched-brace {a key's value with an unmatched brace is refused, saying how to quote} -body {
    set open [format %c 123]
    lassign [udl {} subset -lib x.lib -cells ${open}INVx1_ASAP7_75t_R -out [file join [scratch cli_brace] o.lib]] rc out
    list $rc [string match "udlibtk subset: -cells '${open}INVx1_ASAP7_75t_R' has an unmatched brace; from the shell a list takes quotes*" $out]
} -result {1 1}

test cli-help-shell-examples {help gives a shell example for each command that takes keys, with quotes for lists} -body {
    lassign [udl {} help] rc out
    list $rc [llength [regexp -all -inline -line {^    from the shell: bin/udlibtk \S+} $out]] [regexp {\{CELL} $out] \
        [regexp {from the shell: bin/udlibtk subset .* -cells "INVx1_ASAP7_75t_R BUFx8_ASAP7_75t_R"} $out]
} -result {0 10 0 1}

test cli-nokit-corner-nothing-made {an unknown corner makes no folder, from make or from the command line} -body {
    set rc_make [catch {exec make -C $::root --no-print-directory DEFAULT_CORNER=nokit 2>@1} make_out]
    set d [scratch cli_nokit_made]
    lassign [udl {} characterise -cell BUFx8_ASAP7_75t_R -corner nokit -out [file join $d x.lib]] rc out
    list $rc_make [regexp {unknown corner 'nokit' \(known: tt ss ff\); nothing was made} $make_out] \
        [file exists [file join $::root build liberty nokit]] $rc \
        [file exists [file join $::root build run nokit_BUFx8_ASAP7_75t_R]] [glob -nocomplain -directory $d *]
} -result {1 1 0 1 0 {}}

test cli-read-details {read prints the operating conditions, thresholds, and a row a cell with its pins and timing groups} -body {
    lassign [udl {} read [file join $::root liberty tt AOI22xp5_ASAP7_75t_R.lib]] rc out
    list $rc [regexp -line {^operating_conditions PVT_0P7V_25C \(default\): process 1, voltage 0.7 V, temperature 25 C$} $out] \
        [regexp -line {^thresholds: input_rise=50% .* slew_upper_fall=90% slew_derate_from_library=1$} $out] \
        [regexp -line {^cell AOI22xp5_ASAP7_75t_R: area 0.08748; pins A1 input 0.5044, A2 input 0.538, B2 input 0.5746, B1 input 0.5413, Y output; 16 timing groups, 64 tables$} $out]
} -result {0 1 1 1}

test cli-progress-lines {characterise prints on stderr what it will simulate, each tenth done, and a closing line with the cache's share, cold and then warm} -body {
    set d [scratch cli_progress]
    set out {}
    foreach run {cold warm} {
        set rc [catch {exec env UDLIBTK_CACHE=[file join $d cache] [info nameofexecutable] [file join $::root bin udlibtk] \
            characterise -cell INVx1_ASAP7_75t_R -corner tt -out [file join $d inv.lib] -rundir [file join $d run] 2>@1} text]
        lappend out $rc [regexp -line {^udlibtk characterise: INVx1_ASAP7_75t_R tt: 49 points, (\d+) from the cache, (\d+) to simulate$} $text -> cached todo] \
            $cached $todo [llength [regexp -all -inline -line {^udlibtk characterise: INVx1_ASAP7_75t_R tt: \d+ of 49 points simulated$} $text]] \
            [regexp -line {^udlibtk characterise: INVx1_ASAP7_75t_R tt: done, 49 points, \d+ simulated now, \d+ from the cache, [0-9.]+ s; wrote \S+/inv.lib \(\d+ bytes\)$} $text]
    }
    set out
} -result {0 1 0 49 10 1 0 1 49 0 0 1}

cleanupTests
