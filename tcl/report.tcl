# report.tcl: per-arc diffs of two libraries, the diff report and its histograms.
