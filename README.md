# udlibtk

udlibtk is a Tcl Liberty toolkit for sign-off engineers who want to see the SPICE behind every
table entry before they trust it. It characterises ASAP7 standard cells (R, L and SL flavours,
BSIM-CMG through `bsimcmg.osdi`) with ngspice and writes one NLDM Liberty library per cell and
corner that OpenSTA and Yosys read. Every number in a written table comes from the project's
own ngspice runs: the deck that made an entry is the SHA-256 key of its cache file, and the
`.measure` lines that made it are in that deck (`templates/char.sp`, filled by
`tcl/characterise.tcl`). Later parts (editing, merging, subsetting, scaling, the envelope,
diff reports and the path correlation) are listed as open in `signoff/pending`.

## On a fresh machine

    make          # the starter cells (cells/starter.list) at tt, into build/liberty/tt/; prints what it wrote
    make test     # the tests; the last line is "N passed, N failed"

`.ci/run` installs what it uses, checks the tools, prints the open list, rebuilds a sample from a
cold cache, runs `make test` and sign-off.

Other commands: `make characterise` (the committed libraries under `liberty/CORNER/`; the only
rule that writes them), `make rebuild` (BUFx8 R and XOR2xp5 R at tt from a cold cache, for
sign-off's `rebuilt` check), `bin/udlibtk read FILE`, `bin/udlibtk write IN OUT`,
`bin/udlibtk pending`. `make characterise RUN=srun` (or any batch engine's prefix) runs
each independent target under that engine. The same commands run in the `sta` shell after
`source tcl/udlibtk.tcl`, as `udlibtk characterise -cell ... -corner ... -out ...`.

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
- **Decks and runs** (`templates/char.sp`, `tcl/characterise.tcl`, `tcl/ngspice.tcl`): one deck
  per cell, flavour and corner loads the models once and loops over side states and the slew x
  load grid in one `.control` block (`alterparam`, `reset`, `tran`, `meas`). Inputs follow the
  header's `normalized_driver_waveform` scaled to each slew; both output edges come from one
  transient. The edges stand 12 estimated output time constants apart and each point is checked
  to have settled within 1% of the rail; the maximum step is 1/80 of that time constant.
  Each point is cached under the SHA-256 of the deck that would simulate it alone and stored as
  it finishes, so a cut run resumes with only the missing points. One run folder per worker,
  one ngspice thread a run, `make -j` over cell x corner targets; no wall-clock time-outs.
  Any ngspice error, failed or missing `.measure`, unknown warning or non-finite value is an
  error naming the deck (and line); nothing gets a default.
- **Liberty** (`tcl/liberty.tcl`): `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition`; a `timing ()` group per side state and one default per input (`non_unate`
  where the states' senses differ; each entry the slowest state for that output edge);
  `capacitance`, `rise_capacitance`, `fall_capacitance` by charge over swing (the median over
  slews at the smallest load, the greatest over states); `area` from the kit's LEF;
  `max_capacitance` the last load index; `pg_pin` groups. Values to 4 significant digits,
  `values` rows unindented, index lines left out where equal to the template's; the same runs
  give the same bytes.

## Figures

Each names the run that made it; runs were on this session's machine (8 cores).

- **Sign-off**: `signoff run signoff/udlibtk.toml` (signoff 1.6c), as `.ci/run` runs it on a
  clean clone of commit "logic: when and sdf_cond share one condition builder" after its cold
  `make rebuild`:
  `SIGNOFF PASS` — lock 2 of 2, liberty 66 of 66, logic 18 of 18, arcs 531 of 531 items (each
  delay and slew table at a grid point and between points within 5% or 2 ps of sign-off's own
  ngspice), reference 3 of 3, rebuilt 2 of 2. Sign-off notes that it compares capacitance
  only roughly; `pincap-second-simulation` (`make test`) sets BUFx8 R's committed 0.8397 /
  0.8396 fF beside 0.8383 / 0.8383 fF from a resistor-driven run.
- **Kit median** (sign-off's `reference`, median error of delays and slews against the kit's
  tables; plain netlist bound 25%), same run: tt 2.79%, ss 4.23%, ff 1.89%.
- **Committed file sizes** (bytes, `ls -l liberty/*/*.lib` after `make characterise`):
  BUFx8 7,938 to 7,978; XOR2xp5 19,377 to 19,452; all 18 under the 50,000-byte limit.

  | corner | BUFx8 R | BUFx8 L | BUFx8 SL | XOR2xp5 R | XOR2xp5 L | XOR2xp5 SL |
  |---|---|---|---|---|---|---|
  | tt | 7,938 | 7,953 | 7,959 | 19,401 | 19,402 | 19,437 |
  | ss | 7,948 | 7,965 | 7,978 | 19,448 | 19,419 | 19,406 |
  | ff | 7,956 | 7,965 | 7,955 | 19,452 | 19,377 | 19,446 |

- **make characterise**, `make -j8` on 8 cores: cold (an empty cache,
  `UDLIBTK_CACHE=/tmp/coldcache`) 3 min 29 s wall, 2,205 grid points in 36 ngspice runs (18 logic
  decks, 18 looped transient decks); warm, 6.9 s wall, 0 points simulated, `git status` clean.
- **Seconds a point**, from the same cold run's log (up to 8 targets at once): BUFx8 49 points
  in 45 to 64 s a target, 0.9 to 1.3 s a point; XOR2xp5 196 points in 80 to 100 s, 0.4 to 0.5 s
  a point. The probe took 1.9 s a point for BUFx8 at a fixed 0.2 ps step.
- **Step**: at half the maximum step a point's delay and slew move by 0.0098% (BUFx8 R, slew
  320 ps, load 5.76 fF) and 0.036% (XOR2xp5 R, A with B low, slew 5 ps, load 0.36 fF), under the
  0.1% bound (`char-step-*` in `make test`). The same XOR2xp5 point simulated alone
  (`::udlibtk::characterise::point_alone` at 40, 80 and 160 steps a time constant, run on
  commit "README and review table: clean-clone CI run on 2 cores"): its fall slew is 8.424,
  8.400 and 8.397 ps, so a step of 1/40 moves it 0.28% against 1/80 and 0.32% against 1/160.
- **CI**: `.ci/run` on a clean clone of commit "logic: when and sdf_cond share one condition
  builder", with an empty HOME, CI=true and `taskset -c 0,1` (2 cores): 2 min 31 s wall, last
  line `107 passed, 0 failed`. Its rebuild step ran 4 ngspice runs (245 grid points; BUFx8 R
  55 s and XOR2xp5 R 87 s, side by side), its tests 18 runs (16 grid
  points), and sign-off gave `SIGNOFF PASS` with lock 2 of 2 compared, the same item counts and
  kit medians as above; the budget is 60 minutes. A later clean clone, of commit "One
  missing-measure check at read time, charges included; ...", into a temporary folder
  (`d=$(mktemp -d); git clone -q . $d/p`, empty HOME, CI=true, `taskset -c 0,1`): 1 min 59 s
  wall, last line `111 passed, 0 failed`, the same rebuild and test run counts, `SIGNOFF PASS`
  with the same item counts and kit medians; there sign-off reports its `lock` check as not
  applicable, since the locked file is compared only from a clone beside the shared plan.

## Layout

    bin/udlibtk       the command line (tclsh)
    tcl/              the package: liberty cells netlist logic header deck ngspice characterise pending libcmds
    corners.tcl       the corner table
    templates/        SPICE deck templates
    cells/            cell lists
    liberty/CORNER/   committed per-cell libraries (generated by make characterise; each says so)
    signoff/          udlibtk.toml, udlibtk.limits.toml (locked), pending (the open list)
    tests/            tcltest files and fixtures
    reports/          short committed reports (review.md: the design review's rows)
    build/            ignored: cache, run folders, rebuilt sample
