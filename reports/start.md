# How an entry depends on its run's start

Written by tests/start_spread.tcl (make start-report); do not edit. Every figure is from this
project's own ngspice runs of the committed decks' text with the start named.

A run starts from the operating point of its first vector where ngspice finds it, and
otherwise from each history one input change earlier (the levels a short transient of that
change leaves, set on every node by .ic); the slower entry is written. The first table sets
the history starts against the operating-point start on runs whose operating point is
found (every run of the committed files), at grid points (0,0), (3,3) and (6,6) of every side state and every history; the
second sets FAx1's two histories against each other at every grid point of every run that
has two.

## History start against operating-point start (R, tt)

| cell | table | worst spread (%) | in ps | output, run, history, point | operating point (ps) | history (ps) |
|---|---|---|---|---|---|---|
| MAJIxp5 | cell_rise | +0.00 | +0.000 | Y C_B1A0 from000 (0,0) | 12.312 | 12.312 |
| MAJIxp5 | cell_fall | -6.72 | -0.683 | Y B_C0A1 from101 (0,0) | 10.158 | 9.475 |
| MAJIxp5 | rise_transition | +0.00 | +0.000 | Y A_B1C0 from101 (6,6) | 441.386 | 441.386 |
| MAJIxp5 | fall_transition | -2.36 | -0.284 | Y A_B1C0 from110 (0,0) | 11.998 | 11.714 |
| XOR2xp5 | cell_rise | -0.24 | -0.047 | Y B_A0 from01 (0,0) | 19.574 | 19.527 |
| XOR2xp5 | cell_fall | -1.19 | -0.105 | Y A_B1 from00 (0,0) | 8.845 | 8.740 |
| XOR2xp5 | rise_transition | +0.04 | +0.007 | Y B_A0 from01 (0,0) | 16.531 | 16.539 |
| XOR2xp5 | fall_transition | +0.13 | +0.061 | Y A_B1 from00 (3,3) | 45.929 | 45.990 |
| FAx1 | cell_rise | -1.65 | -0.589 | SN B_A0CI1 from011 (0,0) | 35.796 | 35.207 |
| FAx1 | cell_fall | -8.30 | -1.101 | SN CI_A0B0 from001 (0,0) | 13.264 | 12.163 |
| FAx1 | rise_transition | +1.17 | +0.316 | SN CI_A1B0 from101 (0,0) | 27.143 | 27.459 |
| FAx1 | fall_transition | -3.77 | -0.654 | SN CI_A0B0 from001 (0,0) | 17.331 | 16.677 |

186 pairs of points, each in both starts.

## FAx1: between its two histories

| flavour, corner | table | worst spread (%) | in ps | output, run, histories, point | first history (ps) | second history (ps) |
|---|---|---|---|---|---|---|
| R, tt | (no run has two histories) | | | | | |
| L, tt | (no run has two histories) | | | | | |
| SL, tt | (no run has two histories) | | | | | |
| R, ss | (no run has two histories) | | | | | |
| L, ss | (no run has two histories) | | | | | |
| SL, ss | (no run has two histories) | | | | | |
| R, ff | (no run has two histories) | | | | | |
| L, ff | (no run has two histories) | | | | | |
| SL, ff | (no run has two histories) | | | | | |

0 pairs of FAx1 points. The written entry is the greater of the two.

