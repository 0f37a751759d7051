# merge.tcl: merge libraries, and subset one to named cells.
