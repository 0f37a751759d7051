# edit.tcl: set, delete or multiply an attribute or table in named cells, pins and arcs.
