# The design review's rows and what covers them

Each row of the design review of the udlibtk plan (DR-1 to DR-11), with the test or run that
covers its fix in this tree, or the part that is not built yet. Test names are tcltest names
under `tests/`; `make test` runs them all, and `.ci/run` runs `make test` and sign-off.

| row | fault | covered by | state |
|---|---|---|---|
| DR-1 | the planted threshold fault would be absorbed by the scaling fit | the scale command, its check and the fault `sl_uses_r_threshold.patch` are not built yet | open: `brief:corner/tt_0p60` (with its scaled-table check), `brief:fault/sl_uses_r_threshold` |
| DR-2 | one shipped header per cell breaks merge and OpenSTA | `header-threshold-refused` and `header-threshold-refused-other-order` (a header with one threshold changed is refused, naming both files); `header-ff-bufx8-xor2-accepted` (BUFx8_R's INVBUF file and XOR2xp5_R's 2025 SIMPLE file at ff agree with the AO header and each other); `header-ff-link-resolved`; `sta-read-tt`, `sta-read-ss`, `sta-read-ff` (all per-cell files of a corner read in OpenSTA together with no warning; each library is named `udlibtk_CELL_CORNER`) | header part built; the merge part is open: `brief:commands/merge` |
| DR-3 | subset and the writer drop the driver waveform's template | `header-values-from-ao` (the written header keeps exactly the delay template and `waveform_template_name`, the one `normalized_driver_waveform` uses); `sta-read-*` (no Warning 1256) | writer part built; subset is open: `brief:commands/subset` |
| DR-4 | FAx1 and AOI22xp5 break 50 KB | `liberty-size-over` (a fixture of 50,001 bytes fails), `liberty-size-committed` (every committed file passes), `liberty-compact-layout`, `liberty-num-digits` | built for BUFx8 (7.9 KB) and XOR2xp5 (19.4 KB); FAx1 and AOI22xp5 are open: `brief:cells/FAx1`, `brief:cells/AOI22xp5` |
| DR-5 | default groups on binate inputs contradict the function | `char-default-xor-b-slower` and `char-default-xor-notb-slower` (XOR2xp5's A default is `non_unate` and equals the entry-wise larger of its `!B` and `B` tables, in both orders of which state is slower), `char-default-xor-mixed` and `char-default-xor-mixed-other-order`, `char-default-sense`; sign-off's liberty check (senses fit the function) | built |
| DR-6 | path correlation compares SPICE in an arbitrary state with STA's slowest | path correlation is not built yet | open: `brief:sta/path-correlation` |
| DR-7 | a listed miss at one corner breaks the checks that span corners | the mapping with `abc -dont_use` and the envelope are not built yet; the test that deletes one cell's ss file comes with them | open: `brief:sta/mapped-design`, `brief:envelope` |
| DR-8 | CI silently needs characterisation-sized work | only `make characterise` writes `liberty/` (no rule remakes a committed file from timestamps); `make rebuild` characterises BUFx8 R and XOR2xp5 R at tt from a cold cache of their own and sign-off's `rebuilt` check compares them with the committed files; `.ci/run` prints the count of ngspice runs and grid points of each step; a clean-clone `.ci/run` on 2 cores (`taskset -c 0,1`, commit "logic: when and sdf_cond share one condition builder") took 2 min 31 s wall: rebuild 4 ngspice runs and 245 grid points, tests 18 runs and 16 points, within the 60-minute budget | built; the scaled checks' fixed count comes with the scale command |
| DR-9 | a whole-deck cache loses work | `cache-cut-resume` (a deck cut after two of four points keeps them and resumes with only the other two), `cache-new-index-point` (a new slew index runs only its own point), `cache-key-is-the-deck`, `cache-alone-equals-looped` | built |
| DR-10 | the parser cannot meet its speed with a command per token | the reader rewrites the text into Tcl list syntax with `regsub` and lets Tcl's list parser build the tree (`tcl/liberty.tcl`); the side-by-side timing against OpenSTA's `read_liberty` is not measured yet | open: `brief:parser/speed` |
| DR-11 | bulk in the repository | `determinism-warm-twice` (BUFx8 R and XOR2xp5 R at tt characterised twice into `liberty/` from a warm cache leave `git status` clean); `.gitignore` keeps `build/` (cache, run folders, merged libraries) out | built |
