# udlibtk

udlibtk is a Tcl Liberty toolkit for sign-off engineers who want to see the SPICE behind every
table entry before they trust it. It characterises ASAP7 standard cells (R, L and SL flavours,
BSIM-CMG through `bsimcmg.osdi`) with ngspice and writes one NLDM Liberty library per cell and
corner that OpenSTA and Yosys read. The committed libraries hold FAx1, AOI22xp5, MAJIxp5,
OAI21xp5, XOR2xp5, BUFx8, NAND2xp5 and INVx1 (`cells/starter.list`) in R, L and SL at tt, ss
and ff. Every number in a written table comes from the project's
own ngspice runs, and `udlibtk trace` prints the deck and the `.measure` line behind any entry
(see "Tracing an entry" below). `udlibtk edit`, `merge` and `subset` change, join and cut
libraries, and a small adder mapped by Yosys onto the merged libraries checks that OpenSTA
times it the same before and after udlibtk rewrites a library. `udlibtk envelope` makes the
worst-case envelope of the corners, and a path check on the adder shows that no corner arrives
later than it. `udlibtk diff` and `make diff` report the per-arc differences against the
kit's tables and against sign-off's fresh ngspice runs, with histograms. `udlibtk scale`
rescales the tt tables to another supply with a switch-level model of each arc, and
`liberty/tt_0p60/` is that library at 0.60 V, checked against direct ngspice runs at supplies
the model was never fitted on. The path correlation is listed as open in `signoff/pending`.
The textbook study (`make study`) recomputes the delay equation that scaling will use on the
kit's own devices.

## On a fresh machine

    make          # the starter cells (cells/starter.list) at tt, into build/liberty/tt/; prints what it wrote
    make test     # the tests; the last line is "N passed, N failed"

`make` runs one target a cell, flavour and corner, `-j` the machine's core count (`nproc`),
and each target one ngspice at a time. Each target prints on stderr the points it will
simulate and how many are in the cache, a line at each tenth of its points, and a closing
line with the points simulated and taken from the cache, its time and the file it wrote; make
ends with the files written and the cells open in `signoff/pending`. Measured at commit
35666d0 for the 21 files of the seven cells then, each run with a cache of its own
(`UDLIBTK_CACHE`), every file equal byte for byte to the committed tt file:

| cores | cache | wall time | CPU time |
|---|---|---|---|
| 8 (`make`, -j8) | cold, 4,557 points | 4 min 59 s | 36.8 min |
| 8 | warm, every point cached | 13 s | 1.3 min |
| 2 (`taskset -c 6,7 make`, -j2, with `make test` on four other cores) | cold | 17 min 52 s | 34.8 min |
| 2 | warm | 47 s | 1.3 min |

FAx1 has since added three targets of 588 points each. In the cold `make characterise` on 8
cores at commit 234095b each FAx1 tt target took 20 to 21 minutes, so a cold `make` on 8 cores
takes about that long, set by those three targets (not timed as a `make` of its own). Warm,
at commit b9a7575, `make` on 8 cores wrote the 24 files in 25 s (2.6 CPU-minutes), each equal
byte for byte to the committed tt file.

A warm run simulates no point; its time goes to building each cell's decks and keys again,
reading the cache and writing the files.

`.ci/run` installs what it uses, checks the tools, prints the open list, rebuilds a sample from a
cold cache, merges the committed files (`make merge`), sweeps the device tables of scale
(`make ivtables`), runs the scaled-table check (`make scalecheck`), makes `liberty/tt_0p60`
again and compares it, runs `make test` and sign-off, and
makes the diff report from that sign-off run. `UDLIBTK_TESTS="envelope report" make test`
runs only the named test files.

udlibtk characterises combinational cells with one or two outputs. A sequential or
clock-gating cell (one whose shipped Liberty has an `ff`, `latch` or `statetable` group, or
`clock_gating_integrated_cell`) is refused before anything runs, with an error that names it.
Every command that writes a file checks its output path first: a directory, a device, a pipe
or a missing folder is an error naming the path, and a path that is a link writes the link's
target, so the link stays a link. An output that reaches one of the command's inputs (the same
path spelled another way, a link or a hard link to it) is refused before anything is read, and
only `characterise` and `scale` may write under `liberty/`. An
unknown corner stops `make` before any folder is made.

Other commands: `bin/udlibtk` alone prints one line a command and exits with 2, `bin/udlibtk
help` lists every command with its keys, flags and a shell example, and `bin/udlibtk COMMAND
-help` prints one. From the shell, a key that takes a list takes it as one quoted word:

    bin/udlibtk subset -lib build/lib/udlibtk_R_tt.lib -cells "INVx1_ASAP7_75t_R BUFx8_ASAP7_75t_R" -out build/two.lib

Tcl's braces, `-cells {A B}`, are split by the shell, and the error says how to quote. `make characterise` writes the committed libraries
under `liberty/CORNER/` and is the only rule that writes them. `make rebuild` remakes BUFx8 R
and XOR2xp5 R at tt from a cold cache, for sign-off's `rebuilt` check. A cell's run folder is `build/run/CORNER_CELL` whether make or the command
line runs it. `make characterise RUN=srun` (or any batch engine's prefix) runs each
independent target under that engine. The same commands run in the `sta` shell after
`source tcl/udlibtk.tcl`, as `udlibtk characterise -cell ... -corner ... -out ...`.

The open list, `signoff/pending`, holds one row a line: sign-off's own rows
(`udlibtk:CHECK[:ITEM]`) and the project's, `part:PART` for a part of the mission not built
yet and `test:NAME` for a failing test kept as a listed miss. `bin/udlibtk pending` prints it
and fails when an accuracy check stands on it, or when a starter cell's file is missing at a
corner without the row `udlibtk:liberty:CELL/CORNER/present` that sign-off asks for (a row
whose file exists fails too). CI reads sign-off's `report.json` with `bin/udlibtk verdict`:
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` passes CI, and is printed as not signed off,
only when every open item is one that sign-off lets stand (a cell or corner left out) and
has its row on the list.

## What it needs

- **`signoff`**, the machine's sign-off command: the project's sign-off is
  `signoff run signoff/udlibtk.toml`, and only a last line of `SIGNOFF PASS` is signed off.
  `signoff/udlibtk.limits.toml` is the locked copy of the specification's part.
- ngspice 45 (with OSDI), OpenSTA (`sta`), Yosys, Tcl 8.6, GNU make, git, coreutils.
- `$PDK_ROOT` with `asap7` (netlists, models, `bsimcmg.osdi`) and `$FLOW_HOME` with the
  `asap7` platform (shipped NLDM Liberty for the header and index values, LEF for area and pins).

## Method

- **Netlists** (`tcl/netlist.tcl`): a cell's `.subckt` and its `PM_` parasitic networks from
  `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`, flattened to one level, one element a
  line, `$` comments dropped, `M` devices renamed `N`, `W=` dropped.
- **Logic** (`tcl/logic.tcl`, `templates/logic.sp`): one DC deck runs every input vector; each
  output within 10% of a rail or an error. The same deck forces each output to VDD/2 and reads
  its drive current, from which each point's output time constant is estimated. From the truth
  table: `function`, and per output and input the side states (Boolean difference) with their
  senses, `when` and `sdf_cond`.
- **Header** (`tcl/header.tcl`): one header per flavour and corner, read from the shipped AO
  file (links resolved); the shipped file the cell comes from must agree in value (units,
  thresholds, slew derate, driver waveform, process, voltage, temperature), else an error names
  both files. From the cell's own shipped file only its `index_1`/`index_2` values are taken.
- **Decks and runs** (`templates/char.sp`, `tcl/deck.tcl`, `tcl/stimulus.tcl`,
  `tcl/characterise.tcl`, `tcl/ngspice.tcl`, `tcl/cache.tcl`): one deck per cell, flavour and
  corner loads the models once and loops over side states and the slew x load grid in one
  `.control` block (`alterparam`, `reset`, `tran`, `meas`). Inputs follow the header's
  `normalized_driver_waveform` scaled to each slew; both output edges come from one transient.
  Every output carries the point's load, so a table of a two-output cell holds when its other
  output carries the same load. FAx1's SN arcs through CON (A, B or CI with the other two
  unequal) are faster than the table when CON carries less than SN and slower when it carries
  more.
  The edges stand 12 estimated output time constants apart and each point is checked to have
  settled within 1% of the rail; the maximum step is 1/80 of that time constant. Each point is
  cached under the SHA-256 of the deck that would simulate it alone and stored as it finishes,
  so a cut run resumes with only the missing points. A cache file ends with the SHA-256 of
  its lines and is used only whole; each delay and slew is checked on read to be its printed
  target time less its trigger time. A file that fails is an error that names it; deleting it
  runs the point again. One run folder per worker, one ngspice
  thread a run, `make -j` over cell x corner targets; no wall-clock time-outs. Decks include
  their model file by name and each run folder links it from the kit, so a key does not depend
  on where the kit is installed. Any ngspice error, failed or missing `.measure`, unknown
  warning or non-finite value is an error naming the deck (and line); nothing gets a default.
  Each run folder's `.spiceinit` deselects ngspice's transient operating point (`optran`), so
  an operating point that Newton, gmin stepping and source stepping do not find ends the run
  with ngspice's error, in under a second on FAx1, rather than a 10 us pseudo-transient (53 s
  for one FAx1 point, run of 2026-12-23) whose result nothing checks.
- **Count limit**: after each point's `reset` come `delete all` and `stop after N`, N twice
  the points the maximum step alone gives (the committed cells and the study took at most
  1.083 times that). `reset` removes every breakpoint, so the limit is set again for each
  point. A transient cut there is an error naming the deck, the point and its limit.
- **Integration**: the decks use the trapezoidal rule damped (`xmu=0.4`) and a current
  tolerance of 100 pA (`abstol=1e-10`). FAx1's inner stack nodes are held only by leakage
  currents of about a picoampere; with ngspice's defaults, or with Gear, some of its
  transients crawled at steps of 1e-15 s or stopped on "timestep too small".
- **Starts** (`tcl/start.tcl`, `tcl/switchlevel.tcl`): a run starts from the operating point
  of its first vector (the switching input low, the side inputs at their state) where ngspice
  finds it and a transient of 20 maximum steps goes on from it. Every run of the committed
  files does, FAx1's too at the decks' current tolerance; at ngspice's default tolerance FAx1 R
  tt found no operating point at 001, 010 and 011 (A B CI). Where a start fails, each vector
  one input change away whose start holds gives a history: a short transient of that change at the run's smallest slew
  and load, read 12 time constants after the edge. Its levels go on every node of the cell
  as `.ic` lines in the deck head, after a comment that names the history, so the start is in
  the cache key and `trace` prints it. A run with several histories is run from each, and
  each entry and input charge is the greater of them (the slower start).
  `make start-report` writes `reports/start.md`: the spread between the two kinds of start on
  MAJIxp5, XOR2xp5 and FAx1 R at tt, and between FAx1's histories where a committed run has two
  (none has).
- **Measures** (`tcl/deck.tcl`, `tcl/measure.tcl`): one table in `tcl/deck.tcl` gives each
  `.measure`, named after the Liberty table it fills and the pin:

  | `.measure` | fills | what it measures |
  |---|---|---|
  | `cell_rise_Y`, `cell_fall_Y` | `cell_rise`, `cell_fall` | input threshold to output threshold, on the output edge the name gives |
  | `rise_transition_Y`, `fall_transition_Y` | `rise_transition`, `fall_transition` | between the slew thresholds on the output's final edge, divided by `slew_derate_from_library` |
  | `rise_end_Y`, `fall_end_Y` | none | the first crossing of the far slew threshold, which bounds the transition's start |
  | `pin_charge_rise_A`, `pin_charge_fall_A` | `rise_capacitance`, `fall_capacitance` | the input source's charge while the input rises and falls, over VDD |
  | `level_start_Y`, `level_turn_Y`, `level_end_Y` | none | the output at each rail, for the settle check |

  A transition starts at the last crossing of its start threshold before the output first
  reaches the far one (`fall=LAST ... to=$&fall_end_Y`), so a glitch that crosses the start
  threshold and comes back is not part of the edge. FAx1's SN dips so while CI and CON race:
  R tt, CI falling with A high and B low, 5 ps and 0.72 fF, SN falls 0.63 to 0.07 V in 21.95 ps,
  the time `tests/edge.test` reads from the same deck's waveform.

- **Liberty** (`tcl/timing.tcl`, `tcl/liberty.tcl`): `cell_rise`, `cell_fall`,
  `rise_transition`, `fall_transition`; a `timing ()` group per side state and one default per
  input (`non_unate` where the states' senses differ; each entry of each table the greatest of
  the states, so one entry's delay and slew may come from different states);
  `capacitance`, `rise_capacitance`, `fall_capacitance` by charge over swing (the median over
  slews at the smallest load, the greatest over states; `capacitance` the greater of rise and
  fall); `area` from the kit's LEF; `max_capacitance` the last load index; `pg_pin` groups.
  Values to 4 significant digits, `values` rows unindented and without blanks after the
  commas, index lines left out where equal to the template's; the same runs give the same
  bytes. A file that would still pass 50,000 bytes is written without its default groups:
  every state keeps its own `when` group, and OpenSTA times the slowest of those that the
  side inputs allow. FAx1's files are written so (18 `when` groups, no default).
- **First comment** (`tcl/stamp.tcl`): the command that remakes the file and its deck inputs,
  one line each (ngspice version, corner, model and OSDI files, netlist, templates, the shipped
  header and index files, step settings, and a digest of every point's cache key), closed by
  the SHA-256 of those lines; then the command that wrote the file (`written by: udlibtk
  characterise`) and the SHA-256 of the text after the comment. `make test` fails a committed
  file whose body no longer matches that digest, or that another command wrote.

## Reading and writing Liberty

`bin/udlibtk read FILE` checks a library whole and prints its name, cells, templates, units
and the count of tables checked, then its operating conditions, nominal values and thresholds,
and one row a cell with its area, its pins (direction and capacitance) and its timing groups
and tables:

    operating_conditions PVT_0P7V_25C (default): process 1, voltage 0.7 V, temperature 25 C
    nominal: nom_process=1 nom_voltage=0.7 nom_temperature=25
    thresholds: input_rise=50% input_fall=50% output_rise=50% output_fall=50% slew_lower_rise=10% slew_lower_fall=10% slew_upper_rise=90% slew_upper_fall=90% slew_derate_from_library=1
    cell AOI22xp5_ASAP7_75t_R: area 0.08748; pins A1 input 0.5044, A2 input 0.5379, B2 input 0.5745, B1 input 0.5413, Y output; 16 timing groups, 64 tables

A directory, a `.gz` name that holds no gzip data, and a report.json that is not sign-off's
are each named as such. `bin/udlibtk write IN OUT` parses a library and writes it
back, keeping the comment before the library group, with gzip data when OUT ends in `.gz`.
Both take `.lib` and `.lib.gz` and run in the `sta` shell with the same arguments. The reader (`tcl/liberty.tcl`) keeps a
group tree: each group's type, names, simple and complex attributes and subgroups, in file
order, with duplicate groups and `define` statements kept and every number kept as its text.
Comments are not kept.

A read takes three steps, none of which runs a Tcl command per token:

1. One regular expression checks the whole text against the statement grammar: group heads,
   closing braces, `name : value` and `name (arguments)`, with blanks, comments and line
   continuations between them. A statement ends at `;`, at the end of its line or before the
   `}` of its group. A text that fails is never parsed; a token-by-token walk then finds the
   first faulty line and names the file, the line and the token:

       udlibtk: tests/cases/liberty/missing_semicolon.lib: line 24: missing ';' after 'direction : input' before 'capacitance'

2. Each cell's body is cut out whole by Tcl's list parser and kept as text, so a library of
   200 cells costs little until a cell is touched.
3. The library level, and each cell when something asks for its groups, is rewritten by a few
   `regsub` passes into Tcl list syntax, which Tcl's own parser turns into the tree.

When a cell is parsed, each of its tables is checked: every entry a number, and the rows as
many and as long as the table's index (its own `index_1` and `index_2`, else its template's).
A fault is an error naming the file, the line and the table. A cell twice in one library is
an error at the read. A cell that nothing touched is written back as its own text, so `write`
copies an untouched cell's tables as they stand; a touched or built cell is written from its
tree in the compact layout of the committed files. Strings end on their
line (a continuation joins lines) and hold no brace, and a string among a complex
attribute's arguments holds no `;` or parenthesis. Every shipped ASAP7 NLDM file meets these
rules.

`make roundtrip` parses every shipped NLDM file, parses every cell, writes it and parses it
again, and compares the trees; it writes the report "Round trip of the shipped NLDM
libraries" under `reports/`. `make test` runs the same on every shipped file and every file
under `liberty/`. `make parser-speed` times a read and write of the 22 MB AO library beside
OpenSTA's `read_liberty` and writes the report "Parser speed beside OpenSTA".

## Editing, merging and subsetting

All three read and write with the reader above, check the output path first, and run in the
`sta` shell with the same keys.

| command | what it does |
|---|---|
| `udlibtk edit -lib IN -out OUT -cells "CELL ..." [-pin PIN] [-related_pin PIN [-when WHEN \| -default]] (-set NAME -value VALUE \| -delete "NAME ..." \| -multiply NAME -by FACTOR)` | sets, deletes or multiplies an attribute or a table of the named cells, of one pin, or of the timing groups of one arc |
| `udlibtk merge -out OUT -name LIBRARY IN ...` | joins the cells of several libraries into one |
| `udlibtk subset -lib IN -cells "CELL ..." -out OUT` | keeps the named cells and the header groups they use |

An edit's scope follows its keys: `-cells` alone reaches cell attributes such as `area`,
`-pin` a pin's attributes, and `-related_pin` the timing groups of that arc, all of them, the
one whose `when` is the same condition (`A2 & ~B2 & B1` finds `(A2 * !B2 * B1)`), or with `-default` the
group with no `when`. NAME is a simple attribute or a table (`cell_rise`, `fall_transition`);
`-multiply` scales every entry, `-set` on a table takes a Tcl list of rows that must fit its
index. An unknown cell, pin, related pin, `when` or name is an error that lists what exists.
For example, `udlibtk edit -lib liberty/tt/AOI22xp5_ASAP7_75t_R.lib -out build/a.lib -cells
AOI22xp5_ASAP7_75t_R -pin Y -related_pin A1 -when "A2 & !B2 & !B1" -multiply cell_rise -by 1.1`
adds 10% to one state's table. A product keeps as many significant digits as its entry had,
and never fewer than four, so `-by 1` changes nothing; the output says how many entries
changed and names those the factor left unchanged at that precision. Edit refuses what
OpenSTA would warn about or read wrongly: deleting `related_pin` or a pin's `direction`, a
value of `direction`, `timing_sense` or `timing_type` that Liberty does not define, a negative
area, capacitance or transition, a `related_pin` that names a pin the cell lacks, and one table of a `cell_rise`/`rise_transition` pair
without the other (`-delete {cell_fall fall_transition}` deletes both). The edited file's
first comment says `written by: udlibtk edit`, one line per change, and quotes the comment
of the file it came from; trace refuses its entries, since they are no longer what the decks
gave.

Merge never picks. Units are read only in Liberty's spellings (`1ps`, `10ps`, `100ps`, `1ns`
for time; a number and `ff` or `pf` for load) and compared by scale; another spelling, such as
`1.0ps`, which OpenSTA reads as 1 s with a warning, is refused, and so is one scale spelled two
ways. It compares every other library-level attribute by value (thresholds,
`slew_derate_from_library`, `nom_*`, `voltage_map`), operating conditions by their values
whatever their names, and each template, driver waveform and other library group that two
inputs name alike; any difference, and a cell in two inputs, is an error naming both files
and both values, the same item whichever file comes first. Subset keeps the named cells, the
templates their tables name, the operating conditions that `default_operating_conditions`
names and the driver waveforms their pins take, with `waveform_template_name`'s template;
like merge, it reads units only in Liberty's spellings, so `1pss` or `(1,fF2)` is an error
naming the attribute.

`make merge` writes `build/lib/udlibtk_FLAVOUR_CORNER.lib` for R, L and SL at tt, ss and ff
from the committed files as they stand; no rule remakes a committed file. The first comment
of a merged or subset library keeps, for each cell, the first comment of the per-cell file it
came from and the SHA-256 of the cell's group as written, so `udlibtk trace` on a merged
library shows the same decks as on the per-cell file. It refuses a cell whose group differs
from the one in its source file, or, where that file is absent, whose digests no longer
match, and its report says which of the two checks it made. `make merge` merges a library
again when the list of its input files changes, so a deleted file leaves its cell out.

## The mapped design and the report_dcalc round trip

`designs/adder4.v` is a 4-bit ripple-carry adder with an XOR stage for each sum bit and a
majority stage for each carry. `make map` maps it with Yosys and ABC onto each flavour's merged
tt library; only cells with a file at tt, ss and ff are used, the rest go to ABC as
`-dont_use`, and the netlists are committed under `tests/cases/mapped/` with the command, the
present cells and the `dont_use` list in their first lines. In the `sta` shell,
`sta/roundtrip.tcl` (`make dcalc-roundtrip`) reads a merged tt library and the mapped netlist
with `designs/adder4.sdc` (25 ps input transitions, 3 fF loads, both off the table grid), runs
`report_dcalc` on every arc of every instance, rewrites the library with `udlibtk write`, and
runs the same in a fresh `sta`; the two reports must be identical character for character,
and an OpenSTA warning fails the check. Each arc's header line names the `when` of every
timing group between its pins. After the SDC's own conditions the report is made again at
seven fixed points, input transition and load set on every pin and net, from {7 ps, 0.5 fF}
to {400 ps, 32 fF}: one in each index interval and one past the last, so every row and column
of each table in use is reached (`mapped-dcalc-reaches-every-index`). OpenSTA's own
`sta::write_liberty` of the two libraries is compared too, which covers the cells the adder
does not use. A library with its `when` lines deleted, with the last two rows of each table
swapped, or with the unused cells' entries doubled fails the check (`mapped-dcalc-fault-*` tests).

## The worst-case envelope

`udlibtk envelope -out FILE -name LIBRARY SLOW FILE ...` merges corner libraries of one
flavour entry by entry into one library that no corner is slower than. The first file named
(the slow corner) gives the header, the cells and every table's grid. For each delay and slew
table of each arc (matched by `related_pin` and by the logic of its `when`), an entry is the
greatest that any corner gives at that grid point, then the greatest at that point or at any
point of smaller `index_1` or `index_2`. The second step matters because some delays fall as
the input slew rises (AOI22xp5 SL ff, B1 with `A1 & !A2 & B2`: `cell_fall` -1.022 ps at
160 ps and -10.8 ps at 320 ps). A corner whose driver gives the smaller slew would then
arrive later than an envelope that propagates the greatest slew; the test
`envelope-falls-path` times such a case. Each pin's `capacitance`, `rise_capacitance` and
`fall_capacitance` is the greatest of the corners (ff's, at every pin of the committed files),
and `max_capacitance` the least.

A corner on another grid is read at the first corner's points by bilinear interpolation,
with the result rounded up at the fourth digit; a point outside its range is refused, never
extrapolated. Units, thresholds, slew derate and driver waveforms must agree in value, or the
refusal names both files and both values, as merge's does; operating conditions may differ,
since they are what the corners differ in. A cell absent at any corner is left out and
listed. The envelope is no physical corner: sign-off does not simulate it. Its first comment
names each corner with its file, operating conditions and SHA-256, the cells left out, and
how many entries of each table kind came from each corner.

`make envelope` writes `build/lib/udlibtk_FLAVOUR_envelope.lib` from the merged ss, tt and ff
libraries of `make merge` and prints those counts. On the committed files of commit ade3d3d
it takes, in each flavour, all 3,087 entries of each delay and slew table kind from ss, and
each of the 19 pins' capacitances from ff. The entries taken from a smaller index are, in R, L
and SL, 181, 127 and 82 of `rise_transition`, 186, 132 and 62 of `fall_transition`, 0, 0 and
64 of `cell_fall`, and 0, 0 and 1 of `cell_rise`.

`make envelope-check` (`sta/envelope.tcl` in the `sta` shell) is the envelope's path check:
on each flavour's mapped adder with `designs/adder4.sdc`, a fresh `sta` per library
(`sta/arrivals.tcl`) times a fixed list of 20 paths, each the latest arrival from an input to
an output on a given edge there, with the envelope and with each corner it names. It fails,
naming the path and corner, where any corner arrives later than the envelope, and on any
OpenSTA warning or a corner file changed since the envelope was made. `make test` runs it on
every flavour (`envelope-path-check-*`). The planted fault
`tests/faults/envelope_keeps_faster.patch` keeps the lesser of two corner values; the check
then fails by up to 146 ps (`envelope-fault-keeps-faster`, and sign-off's `faults` check,
which plants it in a copy).

`udlibtk trace` on an envelope finds the corner and grid point an entry came from, by the
envelope's own rule over its corner libraries as they stand (each checked against the
SHA-256 the envelope recorded), and then traces that corner's entry to its deck:

    bin/udlibtk trace -lib build/lib/udlibtk_R_envelope.lib -cell XOR2xp5_ASAP7_75t_R -pin Y \
        -related_pin B -default -table cell_rise -index_1 40 -index_2 0.36

prints, before the ss entry's trace:

    trace of build/lib/udlibtk_R_envelope.lib, an envelope of corners ss, tt, ff; each corner's library as the SHA-256 in its first comment records it
      cell_rise at index_1 40, index_2 0.36 holds 40.02; the corners there: ss 40.02, tt 28.58, ff 20.83
      it is corner ss's entry at that point, the greatest; traced below in its library

An entry read from a corner on another grid is not traced to one deck; trace names the
corner and the grid points around it. Between the first corner's grid points the envelope can
lie below a corner whose grid is finer; no committed file has such a grid, and the case stands
as the listed miss `test:envelope-bounds-finer-grid`.

## Diffs of libraries and the diff report

`udlibtk diff A B [-out FILE]` sets library B against library A per cell, arc (output pin,
`related_pin`, and `when` matched by its Boolean function, or the group with no `when`) and
table, entry by entry: the difference in ps (B - A) and the relative error (B - A) / |A| in
percent. Per table and over all, it gives the median of the absolute relative error, the
worst entry with its place (cell, arc, table and index pair) and a text histogram in fixed
bins. A cell, arc or table on one side only is listed, and so is a table on other index
values; an entry against 0 in A has no relative error and is counted apart. Both libraries
must be in 1ps and (1,ff).

`make diff` writes `reports/diff.md` (committed) and its PNG histograms under `build/diff/`
(not committed), one a corner and table kind, with gnuplot. It reads the committed libraries,
the kit's shipped tables and sign-off's `build/signoff/udlibtk/report.json`, so it runs after
`signoff run signoff/udlibtk.toml`; it simulates nothing and takes about a minute, most of it
reading the kit's files. The report has two parts:

- **Against the kit**, at each corner: the median of |ours - kit| / |kit| over the 37,044
  delay and slew entries of the 24 cells, per table kind and per cell, with histograms. Our
  default group holds the greatest of its side states, so it is set against the greatest of
  the kit's states of that arc, and the kit's default group stands in for a state the kit does
  not have: sign-off's `reference` pairs them the same way. The report's median equals
  sign-off's `kit_median_error_CORNER_plain_pct` to within 1e-14 percentage points at every
  corner, and every entry equals one of sign-off's per-entry rows; `make diff` fails when
  either does not hold (`report-agreement-*`). The test `report-kit-tt-signoff` holds the tt
  median to sign-off's figure of a named run (`tests/fixtures/signoff_kit_medians.txt`), and
  `report-kit-tt-by-hand` works its two middle entries by hand.
- **Against fresh ngspice**: sign-off's arcs items, each a table value (`table_ps`) at a grid
  point or between points and its own ngspice run (`ngspice_ps`). For a default group
  sign-off gives the least and the greatest over the side states; the greatest is taken,
  since our entry is the greatest of its states. Every `table_ps` is checked to be our
  entry, or its bilinear interpolation between points. Sign-off's items at a table's sharp
  bends (`bend1`, `bend2`), whose `ngspice_ps` is a range of its runs, are checked the same
  way and counted, but kept out of the histograms.

CI runs `make diff` into `build/diff/` after sign-off and fails when its text, less the last
section (which names the commit and the report.json's SHA-256), differs from the committed
`reports/diff.md`.

## The textbook study

The scale command was first to be driven by the delay equation of *Fundamentals of
Modern VLSI Devices* (Taur and Ning, second edition). The study recomputes the book's
relations on the kit's devices first and says where they hold. It has three parts, each with
its own make target; only the last runs in CI, and it simulates nothing.

| target | what it runs | what it writes |
|---|---|---|
| `make fits` | 18 ngspice DC decks: one device of each of the six models (nfin 3, L 20 nm, as INVx1's) at TT, SS and FF; Ids(Vgs) at Vds 50 mV with three source-to-body biases, at Vds = VDD from 0.50 to 0.85 V, and at Vds = VDD/2 and VDD for I_eff at 0.55, 0.665, 0.70, 0.735 and 0.80 V | `fits/devices.txt`: threshold, DIBL, body effect and the drain-current fit of each device, and the sweeps' own I_eff, with the ngspice version and the SHA-256 of every input; reading it fails on a mismatch |
| `make study-runs` | INVx1, NAND2xp5 (both inputs) and BUFx8 in each flavour at TT and 25 C at 0.55, 0.60, 0.665, 0.70, 0.735 and 0.80 V, at the 3 x 3 grid points 1, 4 and 7 of each axis | `fits/study_delays.txt`: every delay and transition of those points, with the ngspice version and the SHA-256 of every source of the decks; reading it fails naming a source that has changed since |
| `make study` (`udlibtk study`) | arithmetic on the two files | `reports/textbook.md` |

The threshold is the linear extrapolation at the greatest transconductance (Section 3.1.2).
The drain-current form (`tcl/device.tcl`) is the velocity-saturation current with a smooth
turn-on and a mobility term; a fit whose RMS residual passes 10% is an error naming the device.
`tcl/delay.tcl` holds the CV/I equation with I_eff = (I_H + I_L)/2, its supply and threshold
sensitivities in closed form, and the two-input NAND stack solved for its internal node.
`udlibtk characterise` takes a supply other than its corner's for these runs
(`::udlibtk::characterise::job` with `vdd_v`); with none, every deck and cache key is as
before. A run at 0.70 V gives the committed tt entries to their 4 digits
(`study-tt-agrees`).

What the report found, from the runs above:

- The sweeps' I_eff agrees with the design review's probe to 0.04% at every device and
  supply. The fit's own I_eff departs from the sweeps' by up to 17% (pmos_rvt at 0.80 V), so
  the equation's figures carry that error.
- The kit's models have no body effect: m - 1 is about 3e-7 per volt of source-to-body bias.
- The equation's supply sensitivity d ln D / d ln VDD at 0.70 V is stronger than ngspice's
  at the load-dominated point: for INVx1 R cell_fall, -1.71 from the fit, -1.43 from the
  sweeps' own I_eff and -1.14 from the delays; for SL, -0.89, -0.73 and -0.37. About half of
  the gap is the fit's error, the rest the CV/I relation's.
- The fit's residual limit does not see I_H and I_L, the points the equation samples; that
  case stands as a listed miss (`test:device-fit-sees-ieff-points`).
- One factor per table cannot meet 5% for most tables of INVx1, NAND2xp5 and BUFx8 at 0.55
  and 0.60 V (the spread of D(V)/D(0.70) passes 10.5%), which is why scaling must work entry
  by entry.

## The model behind scale

Scale (the command comes with the scaled library, `tt_0p60`) rescales each flavour's own
0.70 V tables entry by entry with a switch-level transient of the arc. This part builds and
fits that model; `reports/scale_model.md` (`make scale-report`) gives its measured error.

| target | what it runs | what it writes |
|---|---|---|
| `make ivtables` | one 2-D ngspice DC sweep of each of the six devices at each corner (Vgs -0.6 to 1.2 V, Vds 0 to 1.2 V, 10 mV steps; about a second each) | `build/ivtables/CORNER/DEVICE.txt`, not committed; CI makes them |
| `make anchors` | every cell of the list in each flavour at 0.55 and 0.80 V, tt models, on the 3 x 3 points at positions 1, 4 and 7 (outside CI) | `fits/anchors_R.txt`, `_L`, `_SL`: the values, each deck's SHA-256 and the SHA-256 of every source of the decks |
| `make scale-fit` | each arc's terms fitted on its 0.70 V entries and anchors, and its model values, one tclsh a core (outside CI) | `fits/scale_R.txt`, `_L`, `_SL`: terms, fits, model values at 0.70 and 0.60 V at every grid point and at 0.55, 0.665, 0.735 and 0.80 V at the 3 x 3 points, the step-count check, and the SHA-256 of every input |
| `make scale-values` | the model values again from the fitted terms | the same files |
| `make scale-report` | arithmetic on the committed files | `reports/scale_model.md` |

An arc's stages come from the netlist by a switch-level walk in its side state
(`switchlevel::stages`): the nets that switch with the input and drive a gate or the output,
in the order they switch, and for each the series chain of parallel device groups that holds it
at either level. A walk that finds no such chain is an error naming the arc. The device
currents are R's tables, read at the gate voltage moved by the flavour's fitted threshold less
R's (`fits/devices.txt`) and scaled by a factor fitted on the flavour's own sweep, so a changed
threshold changes every model value of that flavour. Each stage's node carries the load where it
is an output and a parasitic term, each stack node a term of its own, and the last stage a
Miller term, which loads its driver stage too. The stages are stepped together by the trapezoidal rule with Newton on the node
voltages, 300 steps over the edge's window, and a device table read outside its range is an
error. The terms are fitted by Gauss-Newton with at most eight damped iterations, stopping
when an iteration's three damped trials all cost more.

Figures, from the committed fit of `make scale-fit` on 8 cores, run of 2026-12-24 on the
final-edge slews while eight characterisation and check runs shared the cores (the fits alone
390 CPU-minutes, 63.9 ms an edge on the average; alone on 8 cores an earlier fit took 30 min,
33.0 ms an edge), and `reports/scale_model.md`:

- Against the study's direct runs at 0.600, 0.665 and 0.735 V, which the fit never saw, the
  worst scaled entry is 0.64 (R), 0.59 (L) and 0.67 (SL) of the 5%/2 ps bound, each at BUFx8.
  INVx1 and NAND2xp5 stay within 0.28 in every flavour.
- 300 and 1,200 steps, over eleven arcs of one and two stages at 0.55 V, differ by at most
  0.065% at the largest load and first slew. At the smallest load and the last slew two-stage
  arcs differ by up to 0.99%, a listed miss (`test:scale-step-count-smallest-load`).
- The fitted strengths land on the netlists' fins: INVx1 R 2.98 and 2.98 of its 3 and 3,
  NAND2xp5 R A 3.00 and 1.98 of 3 and 2 (the report lists every arc).
- 64 of the 147 arcs do not reproduce their own fitted values within the bound. The worst are
  FAx1's, at up to 2.28 times (SN through B with A and CI low in R, SN through CI with A high
  and B low in L, CON through B with A high and CI low in SL); these stand on
  `signoff/pending` as `test:scale-fit-arcs-within-bound`.

## The scaled library

`udlibtk scale -lib liberty/tt/CELL.lib -vdd V -out FILE` scales one committed tt library to a
supply from 0.55 to 0.80 V. Each transition entry is the tt entry times model(V) /
model(0.70 V) of its arc, taken at the entry's own slew and load. A delay is scaled the same
way after the input's 50% time t50 is added, and t50 is taken off again, because a delay near
zero would otherwise turn a small model error into a large one. NAND2xp5 SL A with B high,
`cell_fall` at 320 ps and 0.72 fF, is -0.90 ps at 0.70 V; with t50 = 159.5 ps added the
model's ratio carries it to +6.485 ps at 0.60 V. A default group is the entry-wise greatest of
its pin's states. The header's voltages (`nom_voltage`, `voltage_map`, the operating
conditions, now `PVT_0P6V_25C`, and `input_voltage` and `output_voltage`) become V. Pin
capacitances are not scaled: `-capacitance fits/pincap_tt_0p60.txt` gives those measured
at 0.60 V, 2.4 to 5.3% below the 0.70 V values (`make scale-pincap` at commit 64fdfe0, from the
0.60 V runs of `make scalecheck-runs`). A supply outside the range is refused.

A cell is written only where no table of it misses the check below at any supply; the command
refuses any other cell and names its worst miss. `make scale` writes `liberty/tt_0p60/` anew
from the committed tt libraries, fit files, check results and capacitances. It is arithmetic
and takes about 20 s. The first comment of each file names `scale`, the base library, the fit
file, the check results and the capacitance file with their SHA-256, and the digest of its
body. CI makes the folder again and compares it byte for byte.

| target | what it runs | what it writes |
|---|---|---|
| `make scalecheck-runs` | every cell in R, L and SL at tt models and 25 C: every grid point at 0.60, 0.65 and 0.75 V, and at 0.55 and 0.80 V the 40 points off the anchors (positions 1, 4 and 7 of both axes); outside CI | the cache |
| `make scalecheck-full` | each cell's scaled tables against those runs, the model integrated at each supply from the fit's terms | `fits/scalecheck_R.txt`, `_L`, `_SL`: each table's worst error at each supply, each deck's SHA-256 |
| `make scale-pincap` | the 0.60 V runs at the smallest load, by the writer's own rule | `fits/pincap_tt_0p60.txt` |
| `make scale` | arithmetic | `liberty/tt_0p60/` |
| `make scalecheck` | CI's fixed sample (below) | a pass or the reasons it fails |
| `make scale-fault-check` | the planted fault's check | a pass, or "the scaled tables miss at 0.60 V" |
| `make scale-fault-shift`, `make scalecheck-report` | the fault at every supply; arithmetic | `fits/scalecheck_fault.txt`, `reports/scale.md` |

An error is a share of sign-off's bound, 5% or 2 ps, whichever is larger. `reports/scale.md`
gives the worst per flavour and table at each supply. From `make scalecheck-full` at commit
5e80af4, on the final-edge slews (29,175 direct points simulated by `make scalecheck-runs` with
up to 16 processes sharing 8 cores, the check itself 29 CPU-minutes):

| cells | R | L | SL |
|---|---|---|---|
| written to `tt_0p60` | 5 of 8 | 6 of 8 | 6 of 8 |
| worst written table | 0.79 (AOI22xp5) | 0.91 (BUFx8) | 0.96 (MAJIxp5) |
| left out | FAx1 (2.45), MAJIxp5 (1.05), BUFx8 (1.09) | FAx1 (1.61), MAJIxp5 (1.40) | FAx1 (1.71), BUFx8 (1.0020) |

Each left-out cell stands on `signoff/pending` as `udlibtk:liberty:CELL/tt_0p60/present` with
its worst miss. FAx1 misses worst on CON through A or B at 0.55 V.
Sign-off simulates the `tt_0p60` files again at 0.60 V (its corner sets `unlike_kit`, since
no kit table exists there), and `reports/diff.md` sets its tables against those runs: in the
sign-off run of commit 4ff357c the medians are 0.58% (delay) and 0.54% (slew) at grid points
and 0.55% and 0.79% between them, and the worst item is 3.99% (XOR2xp5 L, A to Y falling,
between points).

CI's check, `make scalecheck`, runs in R, L and SL the arcs INVx1 A, NAND2xp5 A and B,
AOI22xp5 A1 with A2 high and B1 and B2 low, and BUFx8 A, at every grid point at 0.60, 0.65 and
0.75 V, and at 0.55 and 0.80 V at the points off the anchors whose positions are 2, 6 or 7 on
both axes, so the last row and column are reached. It fails where a written table misses,
where a table's worst differs from the committed result, where a cell is left out that
misses nothing, and where INVx1, NAND2xp5 or AOI22xp5 is left out.

The planted fault `tests/faults/sl_uses_r_threshold.patch` gives SL's device currents R's
fitted threshold. `make scale-fault-check` fits the four SL arcs of the sample afresh on their
committed tables and anchors and checks them at 0.60 V. In `make scale-fault-shift` at commit
7e730c6 (`fits/scalecheck_fault.txt`), without the fault the fresh terms equal the committed
ones and the worst is 0.30 of the bound; with it the worst is 11.09 (NAND2xp5 A,
`rise_transition` at 320 ps and 0.36 fF, 97.93 against 62.99 ps). Sign-off plants it as a
`[[fault]]`.

## Tracing an entry

`udlibtk trace` takes a library that udlibtk wrote, a cell, an output pin, a related pin, a
`when` (or `-default` for the group with no `when`), a table and the entry's index values. It
builds the cell's decks again from the present inputs, refuses the library when its first
comment lists other deck inputs (naming each that changed), and prints the single-point deck
whose SHA-256 is the entry's cache key, the `.measure` line, what ngspice printed and the value
as the writer writes it. A default group's entry names the side state it came from, with every
state's value. `-run` simulates the entry's decks again, each in a fresh run folder, and sets
the fresh value beside the table's. An entry that is not cached prints its decks and says so;
it runs nothing but the cell's DC logic deck, from which the decks are built. An entry that its
decks do not reproduce is an error. The same command runs in the `sta` shell after
`source tcl/udlibtk.tcl`, with the same keys.

    bin/udlibtk trace -lib liberty/tt/XOR2xp5_ASAP7_75t_R.lib -cell XOR2xp5_ASAP7_75t_R -pin Y \
        -related_pin B -default -table cell_rise -index_1 40 -index_2 0.36 -run

Nothing but the kit and the committed file must exist for trace to print the decks, their
cache keys and `.measure` lines: it builds the decks again and, when the cell's DC logic deck
is not cached, runs it first (a second or so). What ngspice printed for the entry is shown
only once the points are in `build/cache`, which `make` fills for the tt cells (or `make
characterise`, or this cell's `bin/udlibtk characterise` into `build/`); `-run` simulates the
entry's points again whatever the cache holds. The output below comes from a run at commit
64f754b on this machine, with the cache that `make characterise` of the committed files
filled. The 316-line deck is cut to its head and the point's block
(`...` marks each cut), and paths are shown from the work tree. The test `readme-trace-example`
runs the command above without `-run` and requires the cache keys, `.measure` lines and
verdict printed here.

    ---- deck of point B_A0_3_0 (its SHA-256 is the cache key) ----
    * udlibtk characterisation deck: XOR2xp5_ASAP7_75t_R at tt (0.70 V, 25 C)
    ...
    .include "7nm_TT.pm"
    .subckt XOR2xp5_ASAP7_75t_R VSS VDD A B Y
    ...
    .options noinit xmu=0.4 abstol=1e-10
    ...
    .control
    set num_threads=1
    echo udl point B_A0_3_0 begin
    alterparam cl=3.6e-16
    ...
    reset
    delete all
    stop after 4617
    tran 2.89064205066e-13 6.67284557828e-10 0 2.89064205066e-13
    meas tran cell_rise_Y trig v(B) val=0.35 rise=1 td=5.78128410132e-12 targ v(Y) val=0.35 rise=1 td=5.78128410132e-12
    ...
    echo udl point B_A0_3_0 end
    destroy all
    .endc
    .end
    ---- end of deck ----
    trace of liberty/tt/XOR2xp5_ASAP7_75t_R.lib
      deck inputs: as the library's first comment records them
      cell XOR2xp5_ASAP7_75t_R at tt; pin Y, related_pin B, the timing group with no when (non_unate)
      cell_rise at index_1 (input_net_transition) 40 ps, point 4 of 7; index_2 (total_output_net_capacitance) 0.36 fF, point 1 of 7
      the entry is the greatest of its side states, and of a state's starts where it has several:
      side state !A: point B_A0_3_0, started from the operating point, cache key 482d70de882623c446a1e923b0ba9aaff00c71f631b004a57740e5340c69d804
        .measure at deck line 302: meas tran cell_rise_Y trig v(B) val=0.35 rise=1 td=5.78128410132e-12 targ v(Y) val=0.35 rise=1 td=5.78128410132e-12
        ngspice printed: cell_rise_y         =  2.855177e-11 targ=  5.427634e-11 trig=  2.572457e-11
        (targ - trig) x 1e12 = 28.55177 ps
      side state A: point B_A1_3_0, started from the operating point, cache key 87e36b2996b494b820fa79e671d5170d0b3c9b01917a1ac6b0c98e1871d188a9
        .measure at deck line 305: meas tran cell_rise_Y trig v(B) val=0.35 fall=1 td=3.36528621172e-10 targ v(Y) val=0.35 rise=1 td=3.36528621172e-10
        ngspice printed: cell_rise_y         =  1.810146e-11 targ=  3.745734e-10 trig=  3.564719e-10
        (targ - trig) x 1e12 = 18.10146 ps
      greatest: side state !A (B_A0_3_0)
      written to 4 digits: 28.55; the table holds 28.55: agrees
      run again in build/run/trace/run_B_A0_3_0_31536 (side state !A):
        ngspice printed: cell_rise_y         =  2.855177e-11 targ=  5.427634e-11 trig=  2.572457e-11
      run again in build/run/trace/run_B_A1_3_0_31536 (side state A):
        ngspice printed: cell_rise_y         =  1.810146e-11 targ=  3.745734e-10 trig=  3.564719e-10
      greatest when run again: side state !A
      fresh value 28.55177 ps, written 28.55; the table holds 28.55: agrees

An entry of a scaled library (`liberty/tt_0p60/`) is traced in its tt base first, as above;
then trace prints the arc's fitted terms, model(0.70 V) and model(0.60 V) at that grid point,
t50 and the arithmetic with every number put in, so the entry can be worked again by hand, and
the fit file's SHA-256. `-run` simulates the entry's direct deck at 0.60 V and sets it beside
the scaled entry as a share of the bound. A pin capacitance there is traced to the 0.60 V
points behind it.

The other side state's deck (`B_A1_3_0`) is not printed, since `!A` is the greater; tracing
the group with `-when A` prints it. A pin capacitance (`-pin A -table capacitance`, no related
pin or index) lists the 14 points behind it with their charges and rebuilds the value with the
writer's own procs.

## Figures

Each names the run that made it; runs were on this session's machine (8 cores).

- **Sign-off**: `signoff run signoff/udlibtk.toml` (signoff 1.6c) in the work tree, after
  `make rebuild`, on the files of commit 7f76212 (every file characterised again from cold,
  FAx1 among them): `SIGNOFF PASS` with lock 2 of 2 (the work tree lies beside the shared
  plan; in a clone elsewhere `lock` is not applicable), rebuilt 2 of 2, liberty 228 of 228,
  logic 81 of 81, arcs 4,857 of 4,857 items (each delay and slew table at a grid point, between
  points and at its sharp bends, within 5% or 2 ps of sign-off's own ngspice), reference 3 of
  3 and faults 1 of 1, in 2 min 44 s. Sign-off notes that it compares capacitance only
  roughly; `pincap-second-simulation` (`make test`) sets BUFx8 R's committed pin capacitance
  beside a resistor-driven run.
- **Sign-off with the scaled corner, on the final-edge slews**: `signoff run
  signoff/udlibtk.toml` (signoff 1.6c) in the work tree at commit 4ff357c (every file
  characterised again from cold with the final-edge measure), after `make rebuild`, with `make
  test` on the same 8 cores: `SIGNOFF OPEN`, not signed off, because seven cells are left out
  of `tt_0p60` and stand on the open list with their rows. Lock 2 of 2, rebuilt 2 of 2,
  liberty 283 of 290 (the seven left out), logic 98 of 98, arcs 5,667 of 5,667 (the 17
  `tt_0p60` files among them, simulated again at 0.60 V; no table has a sharp bend where
  sign-off looks for one, against 150 bend items on the files before), reference 3 of 3
  (`tt_0p60` not compared: `unlike_kit`) and faults 2 of 2 in 329 s. The fault
  `sl_uses_r_threshold` printed "the scaled tables miss at 0.60 V". In the run of commit
  b4ad5e8, before the measure was mended, its unpatched control took 2 min 34 s and the planted
  run 3 min 53 s with its device tables, on cores shared with two CI runs.
- **Kit median** (sign-off's `reference`, the median error of delays and slews against the
  kit's tables over 37,044 entries a corner; plain netlist bound 25%), same run: tt 2.63%, ss
  3.95%, ff 1.85% (2.633949%, 3.946123% and 1.850836%). The cells furthest from the kit are XOR2xp5 R at tt (3.86%), BUFx8 R at ss
  (6.16%) and XOR2xp5 R at ff (2.4%).
- **FAx1**, same run, from sign-off's `reference.CORNER.csv` (3,528 entries a flavour and
  corner): the median against the kit is 3.64%, 2.74% and 2.14% in R, L and SL at tt, 6.13%,
  4.34% and 3.24% at ss, and 2.23%, 1.76% and 1.46% at ff (`reports/diff.md`). Every FAx1
  slew entry is within 9.6% of the kit's (up to 131% above it at SN's glitches before the
  measure was mended); its delays differ by up to +2,778% where the kit's delay is near 0 ps
  (SL ff, SN from B with A and CI low, `cell_fall` at 320 ps and 1.44 fF). Of its 1,296 arcs items, each with a single ngspice value, the worst
  is 0.81 of the bound: R tt, CI to SN rising with A and B high, between points (60 ps,
  1.08 fF), the table's 31.38 ps against 33.00 ps. Sign-off's own FAx1 decks start each
  transient from its operating point, with no `.ic`; 84 of the 84 operating points of its R
  tt decks needed ngspice's dynamic gmin stepping and all were found (a run of `signoff run
  --only arcs` on the R tt file alone at commit 7f76212, 165 of 165 items).
- **Committed file sizes** (bytes, after `make characterise` at commit 234095b): every one
  of the 72 files under the 50,000-byte limit. FAx1's are written without their six default
  groups (with them they would be about 51.5 KB). The first comment takes about 900 bytes of
  each. With the groups that power will add (a `power_lut_template`, an `internal_power`
  group per input and output, a `leakage_power` group per input vector), the largest mock-up
  is 47,828 bytes (FAx1 SL ff; AOI22xp5's largest is 47,454, L ff), from `layout-mockup-*` in
  `make test` at commit 234095b's files.

  | cell | timing groups | smallest | largest |
  |---|---|---|---|
  | FAx1 | 18 | 40,150 | 40,422 |
  | AOI22xp5 | 16 | 40,840 | 41,006 |
  | MAJIxp5 | 9 | 25,800 | 25,858 |
  | OAI21xp5 | 8 | 23,671 | 23,812 |
  | XOR2xp5 | 6 | 19,252 | 19,290 |
  | NAND2xp5 | 4 | 15,033 | 15,133 |
  | BUFx8 | 1 | 8,627 | 8,655 |
  | INVx1 | 1 | 8,348 | 8,384 |

- **make characterise with the final-edge measure**, from cold (the measure changed every
  deck): `make -j8 -k` at commit a850e47 over the 72 characterisation targets, with the
  anchors, the study runs and `make scalecheck-runs` in the same make and `make scale-fit`
  beside it on the same 8 cores. Every target ran without an error; each FAx1 file took
  674 to 700 s at tt, 762 to 844 s at ss and 953 to 1,104 s at ff. Against the files before
  it, the body of every file of the seven other cells is the same byte for byte, and FAx1's
  files change only in SN's slews from CI with A and B unequal: 7 to 12 entries a file, by up
  to 53.9% (R ss, `fall_transition` with A high and B low at 5 ps and 0.72 fF, 74.53 to
  34.37 ps).
- **make characterise** of the eight cells from cold (the count limit, the damped steps and the
  current tolerance changed every deck), `make -k characterise NPROC=8` at commit 234095b:
  44 min 3 s of wall time, 305 CPU-minutes, every one of the 72 targets without an error.
  Each FAx1 file took 20 to 21 minutes (588 points, about 2 s a point). Against the files
  before it, every entry of the seven other cells of 1 ps or 1 fF and more moved by at most
  0.68% (MAJIxp5 SL tt) and 0.7 ps (BUFx8 R ss, 712 to 712.7 ps).
- **Round trip**: `make roundtrip` on commit "Liberty reader: one grammar regexp over the
  whole text, ..." read every shipped NLDM file (105 files; the 106th name is a link to one
  of them), parsed every cell, wrote it and read it again: all 105 give an identical tree,
  and each tree equals the one its whole text gives when read at once. In `make test` the
  same run over the shipped files (`roundtrip.test`) took 400 s on this machine.
- **Parser speed**: `make parser-speed` on the reader of commit "Review repairs 1: ...", 5
  runs each, alternating: read and write of the 22 MB AO RVT TT library took 1.20 s
  (minimum) and 1.22 s (median) against OpenSTA's `read_liberty` at 0.75 s and 0.77 s, so
  1.59 times OpenSTA at both, within the plan's bound of twice. Parsing every cell's body as
  well, with its tables checked, takes a further 4.85 s (minimum) and 4.92 s (median).
- **Reader fuzz** (a score, not a gate): `tclsh tests/reader_fuzz.tcl` on commit "Reader: a
  cell checked under one library's templates is checked again under another's; ..." (seed 11,
  2,000 one-character edits of the reader's small test library): 994 errors that name a line
  at the read, 60 table faults that name a line when the cell is parsed, 452 edits that leave
  the tree as it was, 494 other trees that write and read back the same, and no other end.
  With `-seed 23 -trials 1500` on the committed XOR2xp5 R tt file: 646, 185, 193, 476 and
  none. On the commit before it, the same run found 53 ends of another kind at seed 11; two
  of them (trials 356 and 358) came from one fault of the reader, the rest were table faults
  that the old script did not count as such. The fault: a parsed cell was kept under its body text alone, so the same body in a
  library with another template was not checked again (`liberty-table-other-template`).
- **An earlier make characterise** of the seven cells, `make -k -j8` on 8 cores, for commit "Characterise
  AOI22xp5, MAJIxp5, OAI21xp5, NAND2xp5 and INVx1 ...", after the logic deck changed (so every
  point was new): three runs, since the first was stopped to take FAx1 out
  and the second found two faults of the checks (below). Together they simulated 12,664 of
  the 13,671 grid points of the 63 files in about 3 min, 7 min 18 s (55 CPU-minutes) and 1 min
  55 s of wall time; the rest came from the cache. The faults: a delay below zero (AOI22xp5
  SL tt, -2.34 ps at 320 ps and the smallest load, where the slow input lets the output cross
  first) was refused as unphysical, and a singular matrix that gmin stepping then solved
  (MAJIxp5 R ss, DC deck) was refused as an error; both are now taken, with tests.
- **Seconds a point**, from the first of those runs (8 targets at once): AOI22xp5 R tt 588
  points in 180 s, 0.31 s a point; MAJIxp5 R tt 294 in 116 s, 0.39 s; OAI21xp5 R tt 245 in 65 s,
  0.27 s; from the second, NAND2xp5 R tt 98 in 19 s and INVx1 R tt 49 in 7.1 s. The probe took
  1.9 s a point for BUFx8 at a fixed 0.2 ps step.
- **Looped against alone**: `make loopcheck` (`make -j6`) on commit "trace: entries by index
  value, ...", whose decks are those of the committed files, simulated each of the 2,205
  cached points alone from the deck whose SHA-256 is its key: every printed measure of every
  point equals what the looped deck printed; 3 min 57 s wall.
- **Step**: at half the maximum step a point's delay and slew move by 0.0098% (BUFx8 R, slew
  320 ps, load 5.76 fF) and 0.036% (XOR2xp5 R, A with B low, slew 5 ps, load 0.36 fF), under the
  0.1% bound (`char-step-*` in `make test`). The same XOR2xp5 point simulated alone
  (`::udlibtk::characterise::point_alone` at 40, 80 and 160 steps a time constant, run on
  commit "README and review table: clean-clone CI run on 2 cores"): its fall slew is 8.424,
  8.400 and 8.397 ps, so a step of 1/40 moves it 0.28% against 1/80 and 0.32% against 1/160.
- **CI**: `.ci/run` on a clean clone of commit 7648e60 (empty HOME, CI=true) on 2 cores
  (`taskset -c 4,5`, with another CI run on two other cores): 42 min 22 s wall, `719 passed,
  0 failed` beside the six listed misses. Rebuild 73 to 79 s (8 ngspice runs, 245 grid points),
  the device tables 11 s, the scaled-table check 708 s (300 ngspice runs, 2,445 grid points),
  `make scale` and its comparison 20 s, tests 1,152 s (460 ngspice runs, 118 grid points;
  `roundtrip.test` 564 s, `scalecheck.test` 152 s with the planted fault), sign-off 525 s with
  `SIGNOFF OPEN` (the seven cells left out of `tt_0p60`, each listed; faults 393 s of it), diff
  36 s. The tests run one file after another, so more cores do not shorten that step. The
  budget is 60 minutes on 2 cores, and the plan's target 50.
- **A cell left out of a corner** (review rows DR-7 and MR-2): commit 3d4695a, whose tests
  and sources are those of b1784eb but for one shared proc and the heads of the two fit files, in a copy with
  `liberty/ss/MAJIxp5_ASAP7_75t_R.lib` deleted, its `present` row added and `make map` run
  again (the R adder then maps onto 24 cells with no MAJIxp5): `.ci/run` on cores 4 and 5,
  15 min 4 s, `453 passed, 0 failed`; `udlibtk pending` printed the row, and sign-off gave
  `SIGNOFF OPEN`, which CI printed as not signed off and passed.
- **Merge and round trip**: `make merge` writes the nine libraries (about 124 KB each, 7
  cells) in about 0.25 s. The round trip of each flavour (report_dcalc over 39 arcs of 19
  instances at the SDC and seven fixed points, 48,754 lines, and `sta::write_liberty`) takes
  about 0.45 s.
- **The study's runs**: `make fits` ran 18 ngspice decks in about 9 s; `make study-runs`
  simulated 531 of its 648 points in 130 s on 4 cores (9 came from an earlier trial run and
  108 from the committed tt runs' cache).
- **The envelope** (`make envelope` and `make envelope-check` at commit ade3d3d, on the merged
  files of the committed libraries): the three envelopes in 1.3 s, the path check of 20 paths
  in each flavour (12 `sta` runs) in 1.0 s, with the counts of "The worst-case envelope"
  above. The envelope's margin over the latest corner runs from 0 ps (a[2] to sum[2], one
  stage with no pin load after it) to 23.03 ps (R, cin to sum[3] fall), all of it from ff's
  greater pin capacitance. With the planted fault, at commit ce0915e, the envelope fell short
  of ss and of tt on all 60 paths (120 shortfalls), by up to 146.4 ps.
- **Sign-off with the fault**: `signoff run signoff/udlibtk.toml` (signoff 1.6c) in the work
  tree at commit c519c82, after `make rebuild`: `SIGNOFF PASS`, with faults 1 of 1
  (`envelope_keeps_faster`: the command exited with 2 and printed "the envelope is faster
  than a corner", 8 s), and the arcs and reference figures as above.
- **The diff report**: `make diff` from the sign-off run of commit 4ff357c above, in 26 s on
  one core: the kit medians 2.633949%, 3.946123% and 1.850836% at tt, ss and ff, equal to
  sign-off's to 8.4e-15 percentage points; against fresh ngspice the medians at grid points
  are 0.206% (delay) and 0.161% (slew) at tt, and between points 0.635% and 0.378%; sign-off
  gave no bend items (`reports/diff.md` gives every corner).

## Layout

    bin/udlibtk       the command line (tclsh)
    tcl/              the package, one part a file: liberty cells netlist switchlevel logic
                      header cache ngspice deck stimulus measure timing stamp start
                      characterise trace pending
                      edit merge envelope report device delay ivtable study_runs anchors
                      study scale scale_file scalecheck scale_pincap scale_lib libcmds
    fits/             committed fits, study runs, anchors, scale fits, the scaled-table
                      check's results and the 0.60 V pin capacitances (generated by make fits,
                      make study-runs, make anchors, make scale-fit, make scalecheck-full,
                      make scale-fault-shift and make scale-pincap)
    designs/          the adder, its SDC and the Yosys mapping driver (map.tcl)
    sta/              scripts for the sta shell: report_dcalc of every arc and its round trip,
                      the envelope's path check (envelope.tcl, arrivals.tcl)
    corners.tcl       the corner table
    templates/        SPICE deck templates (char.sp, logic.sp, iv.sp, ivtable.sp)
    cells/            cell lists
    liberty/CORNER/   committed per-cell libraries (generated by make characterise, and tt_0p60 by
                      make scale; each says so)
    signoff/          udlibtk.toml, udlibtk.limits.toml (locked), pending (the open list)
    tests/            tcltest files; cases/ (inputs the project writes), fixtures/, faults/
                      (planted faults); loopcheck.tcl, roundtrip.tcl, parser_speed.tcl,
                      start_spread.tcl and reader_fuzz.tcl (run outside make test)
    reports/          short reports, each generated, with the command that made it
    doc/              design_review.rst: the design review's rows and what covers them
    build/            ignored: cache, run folders, rebuilt sample, merged libraries (build/lib),
                      device tables (build/ivtables), each arc's fit (build/scale/fit)
