# udlibtk: make (the starter cells at tt into build/), make characterise (the committed
# libraries), make test. Only `make characterise` writes liberty/:
# no rule remakes a committed file from the sources' timestamps.
SHELL := /bin/bash
TCLSH ?= tclsh
CELL_LIST ?= cells/starter.list
FLAVOURS ?= R L SL
CORNERS ?= tt ss ff
DEFAULT_CORNER ?= tt
# One target a core; each target runs one ngspice at a time.
NPROC ?= $(shell nproc)
MAKEFLAGS += -j$(NPROC)
# A batch engine's prefix for each characterisation target (RUN=srun): the targets are
# independent and cached by content, so nothing else changes (architecture section 3.4).
RUN ?=

# Corners are checked before any folder is made: a wrong name stops make here.
KNOWN_CORNERS := $(shell echo 'source corners.tcl; puts [::udlibtk::corners::names]' | $(TCLSH))
$(foreach k,$(sort $(DEFAULT_CORNER) $(CORNERS)),$(if $(filter $(k),$(KNOWN_CORNERS)),,$(error unknown corner '$(k)' (known: $(KNOWN_CORNERS)); nothing was made)))

BASES := $(shell sed -e 's/\#.*//' $(CELL_LIST) | tr -s ' \t' '\n' | grep -v '^$$')
CELLS := $(foreach b,$(BASES),$(foreach f,$(FLAVOURS),$(b)_ASAP7_75t_$(f)))

# One target a cell and corner; make -j spreads them, one ngspice each.
DEFAULT_TARGETS := $(foreach c,$(CELLS),default/$(DEFAULT_CORNER)/$(c))
CHAR_TARGETS := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),char/$(k)/$(c)))

.PHONY: all characterise test $(DEFAULT_TARGETS) $(CHAR_TARGETS)

# The files this run writes, and no others: a stale file under build/liberty/ is not listed.
DEFAULT_OUTPUTS := $(foreach c,$(CELLS),build/liberty/$(DEFAULT_CORNER)/$(c).lib)

all: $(DEFAULT_TARGETS)
	@echo "make: wrote $(words $(DEFAULT_OUTPUTS)) libraries under build/liberty/$(DEFAULT_CORNER)/: $(notdir $(DEFAULT_OUTPUTS))"
	@echo "make: cells open in signoff/pending, not characterised: $$(sed -n 's|^part:cells/\([^ ]*\) .*|\1|p' signoff/pending | tr '\n' ' ')"

# Run folders are the command line's own: build/run/CORNER_CELL.
$(DEFAULT_TARGETS): default/%:
	@mkdir -p build/liberty/$(dir $*)
	@$(RUN) $(TCLSH) bin/udlibtk characterise -cell $(notdir $*) -corner $(patsubst %/,%,$(dir $*)) \
	  -out build/liberty/$*.lib

characterise: $(CHAR_TARGETS)

$(CHAR_TARGETS): char/%:
	@$(RUN) $(TCLSH) bin/udlibtk characterise -cell $(notdir $*) -corner $(patsubst %/,%,$(dir $*)) \
	  -out liberty/$*.lib

test:
	@$(TCLSH) tests/all.tcl

# The named sample characterised from a cold cache of its own, for sign-off's
# [[rebuilt]] comparison with the committed files.
REBUILT_CELLS := BUFx8_ASAP7_75t_R XOR2xp5_ASAP7_75t_R
REBUILT_TARGETS := $(foreach c,$(REBUILT_CELLS),rebuilt/tt/$(c))
.PHONY: rebuild $(REBUILT_TARGETS)
rebuild: $(REBUILT_TARGETS)

$(REBUILT_TARGETS): rebuilt/%:
	@mkdir -p build/rebuilt/$(dir $*)
	@UDLIBTK_CACHE=build/rebuilt/cache $(RUN) $(TCLSH) bin/udlibtk characterise -cell $(notdir $*) \
	  -corner $(patsubst %/,%,$(dir $*)) -out build/rebuilt/$*.lib -rundir build/run/rebuilt_$(subst /,_,$*)

# Every cached point of the committed cells simulated alone, against what the looped deck
# printed (outside CI: about 2,200 single-point runs).
LOOPCHECK_TARGETS := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),loopcheck/$(k)/$(c)))
.PHONY: loopcheck $(LOOPCHECK_TARGETS)
loopcheck: $(LOOPCHECK_TARGETS)

$(LOOPCHECK_TARGETS): loopcheck/%:
	@$(RUN) $(TCLSH) tests/loopcheck.tcl $(notdir $*) $(patsubst %/,%,$(dir $*))

# Reports on the shipped libraries (outside CI's tests): the round trip of every shipped
# NLDM file and the parser's speed beside OpenSTA's read_liberty.
.PHONY: reports roundtrip parser-speed start-report
# One after the other, so that nothing else runs while the parser is timed.
reports:
	@$(MAKE) --no-print-directory -j1 roundtrip
	@$(MAKE) --no-print-directory -j1 parser-speed

roundtrip:
	@$(TCLSH) tests/roundtrip.tcl -shipped -report reports/roundtrip.md

parser-speed:
	@$(TCLSH) tests/parser_speed.tcl -report reports/parser.md

# How entries depend on a run's start: MAJIxp5, XOR2xp5 and FAx1 R tt from the operating point
# and from each history, and FAx1's two histories where its committed files have them.
start-report:
	@$(TCLSH) tests/start_spread.tcl -report reports/start.md

# The design mapped by Yosys and ABC onto each flavour's merged tt library (from make merge),
# committed as test inputs; cells missing at some corner go to ABC as -dont_use. make map
# remaps every time it is asked, whatever the timestamps: a file deleted under liberty/
# changes the present set but leaves no newer prerequisite.
MAP_TARGETS := $(foreach f,$(FLAVOURS),map/$(f))
.PHONY: map $(MAP_TARGETS)
map: $(MAP_TARGETS)

$(MAP_TARGETS): map/%: build/lib/udlibtk_%_tt.lib
	@mkdir -p tests/cases/mapped
	@$(TCLSH) designs/map.tcl -flavour $* -lib $< -out tests/cases/mapped/adder4_$*.v

# report_dcalc on every arc of the mapped design, at the SDC's conditions and at fixed
# operating points that reach every row and column of the used cells' tables, and OpenSTA's
# write_liberty of the whole library; with each merged tt library and with udlibtk's rewrite
# of it, both outputs must be identical.
DCALC_TARGETS := $(foreach f,$(FLAVOURS),dcalc-roundtrip/$(f))
.PHONY: dcalc-roundtrip $(DCALC_TARGETS)
dcalc-roundtrip: $(DCALC_TARGETS)

$(DCALC_TARGETS): dcalc-roundtrip/%: build/lib/udlibtk_%_tt.lib
	@UDLIBTK_FLAVOUR=$* sta -no_init -exit sta/roundtrip.tcl

# The committed per-cell libraries of each flavour and corner merged into one library,
# build/lib/udlibtk_FLAVOUR_CORNER.lib. The committed files are read as they stand: no rule
# makes them, so nothing here runs characterise.
LIBERTY_DIR ?= liberty
MERGED_DIR ?= build/lib
MERGED := $(foreach f,$(FLAVOURS),$(foreach k,$(CORNERS),$(MERGED_DIR)/udlibtk_$(f)_$(k).lib))
.PHONY: merge FORCE
merge: $(MERGED)
	@echo "make merge: $(words $(MERGED)) libraries under $(MERGED_DIR):"
	@ls -l $(MERGED)

# Each library also depends on the list of its inputs, rewritten only when the list changes:
# a file deleted from the folder leaves no newer prerequisite, but it changes the list.
define merge_rule
$(MERGED_DIR)/udlibtk_$(1)_$(2).inputs: FORCE
	@mkdir -p $(MERGED_DIR)
	@printf '%s\n' $(3) | cmp -s - $$@ || printf '%s\n' $(3) > $$@

$(MERGED_DIR)/udlibtk_$(1)_$(2).lib: $(MERGED_DIR)/udlibtk_$(1)_$(2).inputs $(3) tcl/merge.tcl tcl/liberty.tcl
	@$(TCLSH) bin/udlibtk merge -out $$@ -name udlibtk_$(1)_$(2) $(3)
endef
$(foreach f,$(FLAVOURS),$(foreach k,$(CORNERS),$(eval $(call merge_rule,$(f),$(k),$(sort $(wildcard $(LIBERTY_DIR)/$(k)/*_ASAP7_75t_$(f).lib))))))

# The textbook study's direct runs: one looped deck a cell, flavour and supply at tt's models
# and 25 C, each point cached as characterisation caches it, then fits/study_delays.txt from
# the cache.
STUDY_BASES := INVx1 NAND2xp5 BUFx8
STUDY_SUPPLIES := 0.55 0.60 0.665 0.70 0.735 0.80
STUDY_TARGETS := $(foreach v,$(STUDY_SUPPLIES),$(foreach b,$(STUDY_BASES),$(foreach f,$(FLAVOURS),study/$(v)/$(b)_ASAP7_75t_$(f))))
.PHONY: study-runs $(STUDY_TARGETS)
study-runs: $(STUDY_TARGETS)
	@mkdir -p fits
	@$(TCLSH) tcl/study_runs.tcl write -out fits/study_delays.txt

$(STUDY_TARGETS): study/%:
	@$(RUN) $(TCLSH) tcl/study_runs.tcl run -cell $(notdir $*) -vdd_v $(patsubst %/,%,$(dir $*))

# The device fits of the textbook study: the I-V sweeps of the six devices at each corner,
# their fits and I_eff, in fits/devices.txt. The file is committed; CI reads it, never this.
.PHONY: fits
fits:
	@mkdir -p fits
	@echo 'source tcl/udlibtk.tcl; puts "make fits: [::udlibtk::device::write_fits fits/devices.txt] ngspice runs, wrote fits/devices.txt"' | $(TCLSH) /dev/stdin

# The textbook study's report, from the committed fits/devices.txt and fits/study_delays.txt:
# arithmetic only, so it is the same wherever it runs.
.PHONY: study
study:
	@$(TCLSH) bin/udlibtk study

# The device tables behind scale: a 2-D DC sweep of each of the six devices at each corner,
# into build/ivtables/CORNER/DEVICE.txt. R's two are the reference tables; the others give each
# flavour's current factor. Not committed: CI makes them (about a second each).
IV_DEVICES := nmos_rvt nmos_lvt nmos_slvt pmos_rvt pmos_lvt pmos_slvt
IVTABLE_TARGETS := $(foreach k,$(CORNERS),$(foreach d,$(IV_DEVICES),ivtable/$(k)/$(d)))
.PHONY: ivtables $(IVTABLE_TARGETS)
ivtables: $(IVTABLE_TARGETS)

$(IVTABLE_TARGETS): ivtable/%:
	@$(RUN) $(TCLSH) tcl/ivtable.tcl run -device $(notdir $*) -corner $(patsubst %/,%,$(dir $*))

# The anchors of scale (outside CI): every cell of the list in each flavour at 0.55 and 0.80 V
# on the 3 x 3 points of the study, tt models and 25 C, cached as characterisation caches them,
# then fits/anchors_FLAVOUR.txt from the cache.
ANCHOR_SUPPLIES := 0.55 0.80
ANCHOR_TARGETS := $(foreach v,$(ANCHOR_SUPPLIES),$(foreach c,$(CELLS),anchor/$(v)/$(c)))
.PHONY: anchors $(ANCHOR_TARGETS)
anchors: $(ANCHOR_TARGETS)
	@mkdir -p fits
	@for f in $(FLAVOURS); do $(TCLSH) tcl/anchors.tcl write -flavour $$f -out fits/anchors_$$f.txt || exit 1; done

$(ANCHOR_TARGETS): anchor/%:
	@$(RUN) $(TCLSH) tcl/study_runs.tcl run -cell $(notdir $*) -vdd_v $(patsubst %/,%,$(dir $*))

# The fit of scale (outside CI, after make ivtables and make anchors): each arc's terms,
# fitted on its committed 0.70 V entries and its anchors, and its model values, one tclsh a
# core into build/scale/fit; then fits/scale_FLAVOUR.txt. make scale-values computes the
# model values again from the fitted terms. The model report reads only committed files.
.PHONY: scale-fit scale-values scale-report
scale-fit:
	@$(TCLSH) tcl/scale_file.tcl arcs | xargs -P $(NPROC) -L 1 $(TCLSH) tcl/scale_file.tcl fit
	@for f in $(FLAVOURS); do $(TCLSH) tcl/scale_file.tcl write -flavour $$f || exit 1; done

scale-values:
	@$(TCLSH) tcl/scale_file.tcl arcs | xargs -P $(NPROC) -L 1 $(TCLSH) tcl/scale_file.tcl values
	@for f in $(FLAVOURS); do $(TCLSH) tcl/scale_file.tcl write -flavour $$f || exit 1; done

scale-report:
	@$(TCLSH) tcl/scale_file.tcl report -out reports/scale_model.md

# The direct runs of the full scaled-table check (outside CI): every cell of the list in each
# flavour at tt's models and 25 C, every grid point at 0.60, 0.65 and 0.75 V and the points off
# the anchors at 0.55 and 0.80 V, cached as characterisation caches them. The largest cells
# come first.
SCALECHECK_SUPPLIES := 0.60 0.65 0.75 0.55 0.80
SCALECHECK_RUNS := $(foreach c,$(CELLS),$(foreach v,$(SCALECHECK_SUPPLIES),scalecheck-run/$(v)/$(c)))
.PHONY: scalecheck-runs $(SCALECHECK_RUNS)
scalecheck-runs: $(SCALECHECK_RUNS)

$(SCALECHECK_RUNS): scalecheck-run/%:
	@$(RUN) $(TCLSH) tcl/scalecheck.tcl run -cell $(notdir $*) -vdd_v $(patsubst %/,%,$(dir $*))

# The pin capacitances of the scaled library, measured at 0.60 V (outside CI, after make
# scalecheck-runs): each input pin of every cell of the list in each flavour, from the cached
# points at the smallest load, as characterisation writes them; runs no ngspice.
.PHONY: scale-pincap
scale-pincap:
	@$(TCLSH) tcl/scale_pincap.tcl write -out fits/pincap_tt_0p60.txt

# The full scaled-table check (outside CI, after make scalecheck-runs): each cell's tables
# scaled from tt against its direct runs, the model integrated at each check supply, one tclsh
# a core into build/scalecheck/cells; then fits/scalecheck_FLAVOUR.txt, which make scale reads
# to leave out every cell with a table that misses, and reports/scale.md.
.PHONY: scalecheck-full scale scalecheck scalecheck-report
scalecheck-full:
	@$(TCLSH) tcl/scalecheck.tcl list | xargs -P $(NPROC) -L 1 $(TCLSH) tcl/scalecheck.tcl cell
	@for f in $(FLAVOURS); do $(TCLSH) tcl/scalecheck.tcl write -flavour $$f || exit 1; done

# reports/scale.md from the committed results, the fault's shift and the written library
scalecheck-report:
	@$(TCLSH) tcl/scalecheck.tcl report -out reports/scale.md

# The scaled library at 0.60 V: liberty/tt_0p60/ made anew from the committed tt libraries,
# fit files, check results and pin capacitances (arithmetic only). SCALED_DIR=build/scaled
# writes it elsewhere, for CI's comparison.
SCALED_DIR ?= liberty/tt_0p60
scale:
	@$(TCLSH) tcl/scale_lib.tcl write -out $(SCALED_DIR) -capacitance fits/pincap_tt_0p60.txt

# The scaled-table check of CI: the fixed sample in every flavour, its direct runs first (one
# target a cell, flavour and supply), against the committed check and the written library.
SAMPLE_BASES := INVx1 NAND2xp5 AOI22xp5 BUFx8
SAMPLE_RUNS := $(foreach b,$(SAMPLE_BASES),$(foreach f,$(FLAVOURS),$(foreach v,$(SCALECHECK_SUPPLIES),scalecheck-sample/$(v)/$(b)_ASAP7_75t_$(f))))
.PHONY: $(SAMPLE_RUNS)
scalecheck: $(SAMPLE_RUNS)
	@$(TCLSH) tcl/scalecheck.tcl sample

$(SAMPLE_RUNS): scalecheck-sample/%:
	@$(RUN) $(TCLSH) tcl/scalecheck.tcl run -cell $(notdir $*) -vdd_v $(patsubst %/,%,$(dir $*)) -sample 1

# The planted fault's check (sign-off's [[fault]] sl_uses_r_threshold): the fault arcs of SL
# fitted afresh on their committed tables and anchors, then scaled against direct runs at 0.60 V.
FAULT_RUNS := $(foreach b,INVx1 NAND2xp5 AOI22xp5,scalecheck-sample/0.60/$(b)_ASAP7_75t_SL)
.PHONY: scale-fault-check
scale-fault-check: $(FAULT_RUNS)
	@printf '%s\n' 0 1 2 3 | xargs -P $(NPROC) -I{} $(TCLSH) tcl/scalecheck.tcl fault-fit -arc {}
	@$(TCLSH) tcl/scalecheck.tcl fault -vdd 0.60

# The fault's shift at every check supply, for reports/scale.md (outside CI, after make
# scalecheck-runs): the fault arcs fitted afresh in this tree and in a copy of the commit with
# the fault planted, sharing this tree's cache; fits/scalecheck_fault.txt holds both.
FAULT_SUPPLIES := 0.60 0.65 0.75 0.55 0.80
.PHONY: scale-fault-shift
scale-fault-shift:
	@rm -rf build/scalecheck/fault_copy && mkdir -p build/scalecheck/fault_copy/build
	@git archive HEAD | tar -x -C build/scalecheck/fault_copy
	@cd build/scalecheck/fault_copy && git init -q && git apply ../../../tests/faults/sl_uses_r_threshold.patch
	@$(MAKE) --no-print-directory -C build/scalecheck/fault_copy ivtables
	@cd build/scalecheck/fault_copy && printf '%s\n' 0 1 2 3 | UDLIBTK_CACHE=$(CURDIR)/build/cache xargs -P $(NPROC) -I{} $(TCLSH) tcl/scalecheck.tcl fault-fit -arc {}
	@cd build/scalecheck/fault_copy && UDLIBTK_CACHE=$(CURDIR)/build/cache $(TCLSH) tcl/scalecheck.tcl fault -vdd "$(FAULT_SUPPLIES)" -label planted -out $(CURDIR)/build/scalecheck/fault_planted.txt || true
	@printf '%s\n' 0 1 2 3 | xargs -P $(NPROC) -I{} $(TCLSH) tcl/scalecheck.tcl fault-fit -arc {}
	@$(TCLSH) tcl/scalecheck.tcl fault -vdd "$(FAULT_SUPPLIES)" -label clean -out build/scalecheck/fault_clean.txt
	@(echo "# Generated by make scale-fault-shift (Makefile, tcl/scalecheck.tcl); do not edit."; \
	  cat build/scalecheck/fault_clean.txt build/scalecheck/fault_planted.txt) > fits/scalecheck_fault.txt
	@echo "make scale-fault-shift: wrote fits/scalecheck_fault.txt"

# The worst-case envelope of each flavour's merged corner libraries (from make merge):
# build/lib/udlibtk_FLAVOUR_envelope.lib, on the ss grid, each entry the greatest of ss, tt and ff.
ENVELOPE_CORNERS := ss tt ff
ENVELOPES := $(foreach f,$(FLAVOURS),$(MERGED_DIR)/udlibtk_$(f)_envelope.lib)
.PHONY: envelope envelope-check
envelope: $(ENVELOPES)

$(MERGED_DIR)/udlibtk_%_envelope.lib: $(foreach k,$(ENVELOPE_CORNERS),$(MERGED_DIR)/udlibtk_%_$(k).lib) tcl/envelope.tcl tcl/merge.tcl tcl/liberty.tcl
	@$(TCLSH) bin/udlibtk envelope -out $@ -name udlibtk_$*_envelope $(foreach k,$(ENVELOPE_CORNERS),$(MERGED_DIR)/udlibtk_$*_$(k).lib)

# The envelope's path check: on each flavour's mapped adder, the envelope's arrival on each
# path of a fixed list is not less than each corner's.
envelope-check: $(ENVELOPES)
	@UDLIBTK_FLAVOURS="$(FLAVOURS)" sta -no_init -exit sta/envelope.tcl

# The per-arc diff report (reports/diff.md) against the kit's shipped tables and against
# sign-off's fresh ngspice (build/signoff/udlibtk/report.json), and its PNG histograms
# under build/diff/.
DIFF_OUT ?= reports/diff.md
.PHONY: diff
diff:
	@mkdir -p build/diff
	@$(TCLSH) tcl/report.tcl report -out $(DIFF_OUT) -png build/diff
