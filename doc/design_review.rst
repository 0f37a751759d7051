Design review: the rows and what covers them
============================================

This is the project's record of the design review of the udlibtk plan. Rows DR-1 to DR-21,
and DR-24, DR-25 and DR-28 to DR-34 of its third round, are the review's own; each gives the failing case, its severity, the fix taken into this tree
or the reason for none, and the test or run that covers it, or ``open`` with the row of
``signoff/pending`` that keeps it. Rows SC-1 to SC-8 come from a review of the scaled library, and row ME-1, at the end, from a fault of the transition measure found later. Rows TR-1 to TR-7 come from a review of the trace command
and its parts, made while they were built. It was made from the issue and the plan alone,
with failing cases worked through them by probes on this machine, and stopped at seven
findings. Test names are tcltest names under ``tests/``; ``make test`` runs them all, and
``.ci/run`` runs ``make test`` and sign-off.

Severities of DR-1 to DR-11 are the first round's (each reviewer stopped at five serious
faults). DR-17 to DR-21, DR-24, DR-25 and DR-28 to DR-34 carry the severities the review gives them. The review gives none
for DR-12 to DR-16; those below are assessed here from the failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The planted threshold fault would be absorbed by a scaling fit with VDD-dependent terms.
     - serious (limits)
     - VDD dependence only from the flavour's I-V fit: four to six terms an arc that do not vary
       with the supply. With SL given R's threshold, the fault's four SL arcs fitted afresh miss
       by 11.09 times the bound at 0.60 V; without it, 0.30.
     - ``scalecheck-fault-sl-uses-r-threshold``; sign-off's ``faults`` check
       (``sl_uses_r_threshold``)
   * - DR-2
     - One shipped header per cell breaks merge (XOR2xp5 and BUFx8 at R ff) and gives OpenSTA
       Warning 1140.
     - serious (ordinary)
     - One header per flavour and corner from the AO file; other files checked to agree in
       value; files named ``udlibtk_CELL_CORNER``; links resolved.
     - ``header-threshold-refused``, ``header-threshold-refused-other-order``,
       ``header-ff-bufx8-xor2-accepted``, ``header-ff-link-resolved``, ``sta-read-tt``,
       ``sta-read-ss``, ``sta-read-ff``, ``merge-bufx8-xor2-ff``, ``merge-threshold-refused``,
       ``merge-unit-refused``, ``merge-template-refused`` (each in both orders),
       ``merge-conditions-renamed-accepted``, ``make-merge``
   * - DR-3
     - Subset and the writer drop the driver waveform's template (Warning 1256).
     - serious (limits)
     - The written header keeps every template a kept group uses, library-level ones too.
     - ``header-values-from-ao``, ``sta-read-*``, ``subset-ao-cell`` (OpenSTA reads it with
       no warning and ``waveform_template_name`` is kept), ``subset-drops-unused-template``
   * - DR-4
     - FAx1 and AOI22xp5 break 50 KB in the kit's layout.
     - serious (budget)
     - 4 significant digits, unindented rows without blanks after the commas, index lines
       left out where equal to the template's; a file still over the limit leaves out its
       default groups (row DR-24).
     - ``liberty-size-over``, ``liberty-size-committed``, ``liberty-compact-layout``,
       ``liberty-num-digits``, ``layout-*``
   * - DR-5
     - Default groups on binate inputs contradict the function.
     - serious (ordinary)
     - One default per input, ``non_unate`` where the states' senses differ, each entry the
       greatest of the states.
     - ``char-default-xor-b-slower``, ``char-default-xor-notb-slower``,
       ``char-default-xor-mixed``, ``char-default-xor-mixed-other-order``,
       ``char-default-sense``; sign-off's liberty check
   * - DR-6
     - Path correlation compares SPICE in an arbitrary state with STA's slowest.
     - serious (ordinary)
     - Not built yet.
     - open: ``part:sta/path-correlation``
   * - DR-7
     - A listed miss at one corner breaks the checks that span corners.
     - serious (limits)
     - The mapping uses only cells with a file at tt, ss and ff and passes the rest to ABC as
       ``-dont_use``; ``udlibtk pending`` fails a missing file that has no
       ``udlibtk:liberty:CELL/CORNER/present`` row. With NAND2xp5 left out, ABC stops on an
       assertion instead of mapping (listed miss). The envelope's part is not built yet.
     - ``mapped-cells-present``, ``mapped-dont-use-present-set``, ``mapped-dont-use-mapping``,
       ``pending-present-missing``, ``pending-present-listed``, ``pending-present-stale``;
       listed miss ``test:mapped-without-nand2``; open: ``part:envelope``. The sign-off verdict
       of a clone with a file deleted was not run.
   * - DR-8
     - CI silently needs characterisation-sized work.
     - serious (budget)
     - Only ``make characterise`` writes ``liberty/``; ``make rebuild`` characterises BUFx8 R
       and XOR2xp5 R at tt from a cold cache for sign-off's ``rebuilt`` check; ``make merge``
       reads the committed files as they stand; ``.ci/run`` prints the ngspice runs of each
       step.
     - clean-clone ``.ci/run`` (README, Figures: CI), which prints the ngspice runs of the
       scaled-table check
   * - DR-9
     - A whole-deck cache loses work.
     - serious (budget)
     - Per-point keys; the looped deck holds only uncached points and stores each as it
       finishes.
     - ``cache-cut-resume``, ``cache-new-index-point``, ``cache-key-is-the-deck``,
       ``cache-alone-equals-looped``
   * - DR-10
     - The parser cannot meet its speed with a command per token.
     - serious (budget)
     - One regular expression checks the whole text against the statement grammar; each
       cell's body is cut out by Tcl's list parser and kept as text until touched; the library
       level and touched cells are rewritten by ``regsub`` into Tcl list syntax. No Tcl command
       runs per token. Read and write of the 22 MB AO library took 1.59 times OpenSTA's
       ``read_liberty`` at the minimum of five and at the median (within the bound of twice).
       Parsing every cell's body as well, with its tables checked, adds 4.9 s, which a
       command that reads every table pays.
     - ``make parser-speed`` (report "Parser speed beside OpenSTA"); ``roundtrip-*`` and
       ``liberty-lazy-*``
   * - DR-11
     - Bulk in the repository.
     - serious (budget)
     - Merged libraries, the envelope and plots live in ``build/``; per-cell files are small
       and written deterministically.
     - ``determinism-warm-twice``
   * - DR-12
     - Scale anchors inside the range extrapolate badly at its low end.
     - high (limits)
     - Anchors at 0.55 and 0.80 V, the ends of the range; the check runs 0.55 and 0.80 V at
       every point off the anchors, and a cell with a table that misses there is left out.
     - ``scalecheck-off-points``; ``fits/scalecheck_*.txt`` (``make scalecheck-full``)
   * - DR-13
     - Tracing one BUFx8_R ``cell_rise`` entry to its deck took four steps and reading source.
     - high (ordinary)
     - ``udlibtk trace``; ``.measure`` names are Liberty's (``cell_rise_Y``,
       ``fall_transition_Y``, ``pin_charge_rise_A``), from one table in ``tcl/deck.tcl``.
     - ``trace-run-bufx8-inner``, ``trace-cached-deck-and-measure``, ``trace-not-cached``,
       ``trace-default-state-B``, ``trace-default-state-notB``,
       ``trace-default-state-per-table``, ``trace-pin-capacitance``, ``trace-wrong-*``,
       ``trace-shipped-file-refused``, ``trace-sta-shell``
   * - DR-14
     - A damaged cache file is used (an exponent edited, a last line cut).
     - high (errors)
     - A cache file ends with the SHA-256 of its body, written last, and is used only whole.
       Each delay and slew is checked on read to be its printed target time less its
       trigger time, and a pin capacitance is made from the charges stored beside it. A file
       that fails is an error naming it and saying that deleting it runs the point again;
       a damaged cached DC deck names its file too.
     - ``cache-integrity-undamaged``, ``cache-integrity-exponent``,
       ``cache-integrity-exponent-restamped``, ``cache-integrity-cut``,
       ``cache-integrity-rerun``, ``cache-integrity-logic``
   * - DR-15
     - Outputs replace a link, a FIFO or a device; ``-out DIR`` writes into the folder.
     - medium (errors)
     - Every output path is checked before anything runs: a directory, a device, a pipe or a
       missing folder is an error naming the path (``udlibtk::output_path``).
     - ``outputs-directory``, ``outputs-fifo``, ``outputs-missing-folder``,
       ``outputs-device`` (the check alone, on ``/dev/null``)
   * - DR-16
     - A +10% edit of a committed table passes ``make test``; the determinism test writes into
       ``liberty/``.
     - high (errors)
     - Each characterised file's first comment carries the SHA-256 of its body, and
       ``make test`` fails a committed file whose body no longer matches, naming it. The
       determinism test characterises into ``build/rebuilt/`` and compares bytes with
       ``liberty/``.
     - ``liberty-body-committed``, ``liberty-body-edited``, ``determinism-warm-twice``
       (which leaves a dirty ``liberty/`` file as it was)
   * - DR-17
     - One factor per table cannot meet 5% or 2 ps at 0.60 V.
     - high (ordinary)
     - Scaling is entry by entry, each with its own model value at its slew and load.
     - ``scalecheck-scaled-entry-hand``; ``reports/scale.md``
   * - DR-18
     - Terms fitted on R alone leave SL failing, so the planted fault proves nothing.
     - high (ordinary)
     - Terms fitted per flavour and arc; the fault's arcs are fitted afresh on SL's own tables
       and anchors, with and without the fault, and the clean fit gives the committed terms.
     - ``scalecheck-fault-sl-uses-r-threshold``; sign-off's ``faults`` check
   * - DR-19
     - The output-path rule broke the atomic writer and CI's rebuild.
     - medium (modes)
     - A link is followed to its target; the temporary file is written beside the target and
       renamed there, so the link stays a link. Make targets under ``build/`` make their own
       folder.
     - ``outputs-link``, ``outputs-make-folders``; a clean-clone ``.ci/run``, which empties
       ``build/rebuilt`` before ``make rebuild``
   * - DR-20
     - Trace cannot name the deck behind a scaled entry, and would show a new deck as the one
       that made an old entry after a change of ngspice or models.
     - medium (ordinary)
     - Each library's first comment lists its deck inputs and a digest of every point's key;
       trace recomputes them and refuses a library whose inputs changed, naming each. A scaled
       entry is traced in its tt base, then through its arc's terms, both model values and t50,
       with the base and fit file checked against the SHA-256 its first comment records.
     - ``trace-ngspice-version-changed``, ``trace-deck-code-changed``,
       ``trace-comment-edited``, ``trace-committed-stamps``, ``trace-scaled-*``
   * - DR-21
     - If every writer stamps a digest, an ``edit`` of a committed file passes ``make test``.
     - low (errors)
     - The first comment names the writing command; ``make test`` accepts only
       ``characterise`` and ``scale`` under ``liberty/``.
     - ``liberty-body-other-writer``, ``liberty-body-no-writer``
   * - DR-24
     - A timing group of the AOI22xp5 R tt file is 2,003 bytes and the rest of the file 7,367,
       so FAx1's 24 groups come to about 55 KB, 62 KB with power; sharing groups whose states
       agree within 1% never applies (the closest pair differs by 10.8%).
     - high (budgets)
     - ``values`` rows are written without a blank after each comma, and a file still over
       the limit is written without its default groups, since every state keeps its own
       ``when`` group and OpenSTA times the slowest of them. Sharing groups is gone. Every
       FAx1 file leaves out its six defaults and is 40,150 to 40,422 bytes; with the groups
       power will add, the largest mock-ups are 47,828 bytes (FAx1 SL ff) and 47,454 bytes
       (AOI22xp5 L ff).
     - ``layout-mockup-with-power`` (each committed FAx1 and AOI22xp5 file with the groups
       power will add: a ``power_lut_template``, an ``internal_power`` group per input and
       output, a ``leakage_power`` group per input vector), ``layout-fax1-no-default``,
       ``layout-rows-without-blanks``, ``timing-defaults-unused``, ``liberty-size-committed``
   * - DR-25
     - The start is not neutral: MAJIxp5 R tt, B rising with A = 1 and C = 0, 5 ps, 0.72 fF,
       is 11.91 ps from the operating point and 11.26 ps 275 ps after C fell, because
       ``N_9_1`` floats at that vector. FAx1 floats a net at every vector and ngspice finds no
       operating point at 001, 010 and 011 (A B CI) in R at tt.
     - high (modes)
     - A run starts from the operating point of its first vector where ngspice finds it
       (every run of the seven other cells, so their decks are as before). Otherwise each
       vector one input change away whose operating point is found gives a history: a short
       transient of that change, at the run's smallest slew and load, read when a point's
       second edge would start. Every node of the cell gets ``.ic`` at those levels (``.ic``
       on the floating nets alone left the operating point unfound at 001 in R tt, even at
       the levels the history gave), the start is a comment and the ``.ic`` lines in the
       deck head, so it is in the cache key and ``trace`` prints it, and each history's entry
       is run and the greater written. The start test also steps 20 maximum steps on from the
       operating point: with a 10 TOhm shunt on every node (a probe) ngspice found one at 001
       in R tt from which no step converged. With the decks' settings of row DR-28 every start
       holds in all nine FAx1 flavour and corner pairs, so every committed run starts from its
       operating point and none from a history; the history path is covered by tests with a
       stand-in for the start test. Sign-off's own FAx1 decks (``signoff run --only arcs`` on
       the R tt file alone, and the full run) start each transient from ngspice's operating
       point of its first vector, with no ``.ic``; all 84 of its R tt operating points were
       found, each after dynamic gmin stepping, and FAx1 passes at all nine pairs. Not closed:
       ``reports/start.md`` shows how far the operating-point start can be from a history.
       MAJIxp5 R tt ``cell_fall`` (B rising with A = 1, C = 0, 5 ps, 0.72 fF) is 10.158 ps
       from the operating point and 9.475 ps after A fell (-6.72%); FAx1 R tt SN's
       ``cell_fall`` (CI with A = 0, B = 0, 5 ps, 0.72 fF) is 13.26 ps from the operating
       point and 12.16 ps after CI fell from 001 (-8.30%). Writing the slower of the
       operating point and the histories in every run would be the pessimistic convention.
     - ``start-fax1-runs-op``, ``start-histories-where-op-fails``, ``start-no-history``,
       ``start-other-cells-op``, ``start-history-head``,
       ``start-history-point``, ``start-slower-both-orders``, ``switchlevel-*``;
       ``reports/start.md`` (``make start-report``) gives the spreads
   * - DR-28
     - ``reset`` removes every breakpoint, so a ``stop after N`` set once does not bound the
       next point's transient, and one left from an earlier point cuts the next at its own
       count.
     - medium (limits)
     - After each point's ``reset``, ``delete all`` and ``stop after N``, N twice the points
       the maximum step alone gives (5,450 points of the committed cells and the study took
       at most 1.083 times that). A transient cut there is an error naming the deck, the
       point and its limit, read before the measures that fail after it. The limit caught
       what it is for: with the undamped trapezoidal rule FAx1 R tt point
       ``B_A0CI1_from101_0_1`` crawled at steps of about 1e-15 s, and the run stopped there
       with that error. The decks now use the damped rule (``xmu=0.4``) and a current tolerance of
       100 pA (``abstol=1e-10``), with which it and the three other FAx1 points that stalled
       or stopped under other settings finish within 1.1 times the points of the maximum step
       alone.
     - ``ngspice-limit-lines``, ``ngspice-limit-in-block``, ``ngspice-limit-shrinking-step``,
       ``ngspice-limit-first-smaller``, ``ngspice-limit-one-short``
   * - DR-29
     - On the study's runs, per-entry terms a L(V) + b H(V) fitted on 0.55, 0.70 and 0.80 V
       miss the 5%/2 ps bound at 0.60 V by 1.47 (R) to 6.54 (SL) times, and a third free term
       per entry meets it but absorbs the planted fault.
     - high (ordinary)
     - A switch-level transient of each arc (``tcl/scale.tcl``): the stages and the series
       chains of each stage from the netlist (``switchlevel::stages``), device currents from
       R's I-V tables placed by each flavour's fitted threshold, and per arc the strengths of
       each network, a node parasitic, a Miller term and a stack-node term, none varying with
       the supply, fitted on the 0.70 V entries and the anchors. A stage whose node carries no
       load keeps its pull-down at the netlist's fins, since only the ratio of strength to
       capacitance shows there, so a two-stage arc has six or seven terms (eight where the
       inner node is FAx1's loaded CON). The Miller term of the last stage loads its driver
       stage too: without it BUFx8 SL missed at 0.60 V (1.08 of the bound, ``rise_transition``
       at 320 ps and 5.76 fF). Against the study's direct runs at 0.600, 0.665 and 0.735 V,
       which the fit never saw (``reports/scale_model.md``, from the fit of ``make
       scale-fit`` with this tree's code), the worst is 0.64 (R), 0.59 (L) and 0.67 (SL) of
       the bound, all at BUFx8; INVx1 and NAND2xp5 stay within 0.28. The probe's miss,
       NAND2xp5 R A ``fall_transition`` at 320 ps and 0.36 fF, is 0.19 with the stack-node
       term. Not closed: 64 of the 147 arcs do not reproduce their own fitted values within
       the bound, and scaled from 0.70 V FAx1 R misses its 0.55 V anchor by up to 2.07 times
       (CON through B with A high and CI low, ``rise_transition`` at 5 ps and 0.72 fF), which
       ``test:scale-fit-arcs-within-bound`` keeps.
     - ``scale-fit-files``, ``scale-fit-recovers``, ``scale-stages-*``; the scaled-table check
       (``make scalecheck``, ``fits/scalecheck_*.txt``)
   * - DR-30
     - An explicit step on a stack's internal node (time constant about 0.14 ps against a
       1.7 ps step) gives 143.6 ps where the converged answer is 109.55 ps, and a clamped
       lookup raises no error.
     - high (limits)
     - The stages of an edge are stepped together by the trapezoidal rule with Newton on the
       node voltages: 300 equal steps over the driver waveform and three time constants of the
       networks that conduct at the edge's end, with the driver waveform's own corners added
       to the grid, run on at the same step until the output has crossed its far slew
       threshold. The steps that start at the waveform's first and last corners are backward
       Euler, and a stage that a Miller term joins to the output is stepped twice, so that
       both nodes meet (rows SR-1 and SR-2). A device table read outside its range is an
       error naming the point and the range.
     - ``scale-step-count`` (eleven SL arcs at the first slew and the largest load, 0.55 V,
       both edges, within 0.1%: worst 0.065% in the fit files' check), ``scale-lookup-outside``,
       ``scale-outside-table``,
       ``scale-hand-step-inv`` (a step into 46.08 fF against the integral of C dV / I over
       each table, within 1%)
   * - DR-31
     - Near a zero delay (NAND2xp5 SL A ``cell_fall`` at 320 ps and 0.72 fF) the ratio rule
       turns each 0.1 ps of model error into 0.7 ps and can flip the sign.
     - high (limits)
     - A delay is scaled as the delay plus the input's threshold time, which is taken off
       again; a model time that is not positive is an error naming the entry. The fit file
       holds model times (delay plus t50) for this.
     - ``scale-scaled-delay``, ``scale-scaled-sign``, ``scalecheck-scaled-entry-hand`` (the
       entry at 0.72 fF: -0.9086 ps at 0.70 V, 6.485 ps at 0.60 V); both entries are in CI's
       sample (NAND2xp5 SL A with B high, every grid point at 0.60 V)
   * - DR-32
     - Each flavour's own table read at its own threshold cancels the threshold, so SL's
       fitted threshold leaves every scaled byte unchanged.
     - high (ordinary)
     - One reference table per polarity, R's sweep at the corner (``make ivtables``); a
       flavour's current is its factor times the reference at the gate voltage moved by its
       threshold less R's. The factor is fitted on the flavour's own sweep over Vgs 0.3 to
       0.8 V and Vds 0.05 to 0.8 V by least squares on the relative error: 1.029 and 1.035
       (L and SL nfet), 1.042 and 1.059 (pfet), RMS 0.4 to 1.2%, worst 4.5%. The plan's
       figures (1.022 to 1.055) came from least squares on the current itself. The tables
       span Vgs from -0.6 V (a turned-off device above a stack node) and Vds to 1.2 V.
     - ``scale-threshold-moves-sl`` (SL's threshold moved 10 mV in a copy of
       ``fits/devices.txt`` moves SL's model value, R's stays), ``ivtable-*``; the fault
       patch: ``scalecheck-fault-sl-uses-r-threshold``
   * - DR-33
     - The fault's refit needs SL's anchors, which sat only in the ignored cache.
     - high (budgets)
     - Anchors committed per flavour (``fits/anchors_FLAVOUR.txt``, ``make anchors``): every
       cell at 0.55 and 0.80 V on the 3 x 3 points, each deck's SHA-256 and the SHA-256 of
       every source of the decks; reading fails on a changed source.
     - ``anchors-*``; the fault inside ``signoff run`` (its time in README, Figures: CI)
   * - DR-34
     - One edge of 2,000 explicit steps took about 0.2 s in Tcl, so a fit of all arcs was ten
       to thirty-five times over its budget.
     - high (budgets)
     - 300 implicit steps an edge, an output stopped a step after its far threshold, and the
       fit on the 3 x 3 subset at three supplies (54 edges an evaluation) with eight
       Gauss-Newton iterations at most, stopped when an iteration's three damped trials all
       cost more. The committed fit, on 8 cores: 147 arcs in 30 min 3 s, 224 CPU-minutes with
       the model values and the step-count check; the fits alone 199.9 CPU-minutes, 33.0 ms an
       edge on the average with every core busy, 53 s an arc at the median and 302 s at most.
       That is twice the plan's 1.6 CPU-hour target, because two-stage arcs step their driver
       twice. CI integrates only a fixed sample again (``scale-model-values-again``) and reads
       the committed values; in a clean-clone ``.ci/run`` on 4 cores the ``ivtables`` step took
       11 s and ``scale.test`` 15 s, and the whole run 22 min on 4 cores and 22 min 44 s on 2.
     - ``.ci/run`` prints the ``ivtables`` step's time and the tests' time;
       ``reports/scale_model.md``
   * - TR-1
     - The deck trace prints is the single-point deck whose SHA-256 is the key, while the
       cached value came from the looped deck; a fault in the loop (a side input or window
       left from the previous point) would show a consistent deck and value that no printed
       deck made.
     - high (ordinary)
     - No change to the loop: every point's block is the same text in both decks and sets
       every parameter it uses, and a run of every committed point alone gave the looped
       values exactly. ``-run`` simulates the printed deck itself.
     - ``make loopcheck`` on commit "trace: entries by index value, ...": 2,205 of 2,205
       points identical in every printed measure; ``cache-alone-equals-looped``;
       ``trace-run-bufx8-inner``
   * - TR-2
     - The deck-input digest as the issue lists it misses inputs (the ``.measure`` text, the
       OSDI, the header and index values, VDD and temperature, the code that writes decks),
       so a stale deck would be printed as "not cached".
     - high (limits)
     - The first comment lists the corner, the OSDI, the shipped header and index files and a
       digest of every point's cache key, which covers the deck-writing code; a change of
       that digest alone is refused as changed deck code. Decks include the model file by
       name, so keys do not depend on where the kit lies.
     - ``trace-deck-code-changed``, ``trace-ngspice-version-changed``,
       ``trace-committed-stamps``, ``trace-keys-kit-location``
   * - TR-3
     - A default group's delay and slew at one entry can come from different states (XOR2xp5
       R tt, B at 40 ps and 0.36 fF: ``cell_rise`` from ``!A``, ``rise_transition`` from
       ``A``), and a state found by matching text would confirm a writer that took the faster
       state; a pin capacitance is a median and a greatest over 14 points.
     - high (ordinary)
     - Trace rebuilds every reduced entry from all the points behind it with the writer's own
       procs, names the state per table, reports an entry its decks do not give as an error,
       and ``-run`` runs every point behind it. ``rise_capacitance`` and
       ``fall_capacitance`` are traced too.
     - ``trace-default-state-per-table``, ``trace-default-faster-refused``,
       ``trace-pin-capacitance``
   * - TR-4
     - A fresh clone has no cache, and the decks depend on the cell's DC logic run.
     - medium (limits)
     - Trace runs the cell's DC logic deck when it is not cached (one run of about a second,
       through the same checks as characterisation) and says so; an uncached entry prints
       every state's deck and runs nothing else. The DC values are not copied into the
       library, since the run is cheap and its output would then have two sources.
     - ``trace-not-cached``
   * - TR-5
     - Merged, subset, edited, gzip'd and scaled libraries lose or falsify the record.
     - medium (modes)
     - A gzip copy traces as the file; an entry whose index or value was edited is refused
       or reported as differing, and a committed file whose body changed fails
       ``make test`` (DR-16). An edited file says so in its first comment and trace refuses
       it. A merged or subset library's first comment carries each cell's record with the
       SHA-256 of the cell's group, which trace checks before it shows the decks.
     - ``trace-gzip-copy``, ``trace-index-changed``, ``trace-default-faster-refused``,
       ``liberty-body-edited``, ``edit-trace-refuses``, ``merge-record-every-cell``,
       ``trace-merged``, ``trace-merged-cell-changed``
   * - TR-6
     - An index pair given as positions traces a valid but wrong entry when counted from the
       other base; ``~B`` or ``(!B)`` fail as a wrong ``when``.
     - medium (ordinary)
     - Entries are chosen by ``-index_1`` and ``-index_2`` values on the table's own axes;
       ``when`` is compared as a condition of the inputs; ``-default`` chooses the group with
       no ``when``, and a pin with several groups needs one of the two.
     - ``trace-wrong-index``, ``trace-swapped-index``, ``trace-when-forms``,
       ``trace-when-function``, ``trace-group-ambiguous``, ``trace-when-not-a-group``,
       ``trace-index-match-limit``
   * - TR-7
     - "Reproduces to its printed digits" is undefined for entries of fewer than 4 digits and
       for values at a rounding boundary; no kit file has a slew derate other than 1.
     - low (limits)
     - An entry is reproduced when the writer's formatter gives its text; a fresh value
       within 1e-5 of the cached one across a boundary is said to be so; the report prints
       the arithmetic from ngspice's value. The derate's direction is tested on the measure
       code that both the writer and trace call.
     - ``trace-verdict-digits``, ``ngspice-point-derate``

Review of edit, merge, subset and the mapped design
---------------------------------------------------

Rows MR-1 to MR-8 come from a review of the edit, merge and subset commands, ``make merge``,
the mapped adder and the report_dcalc round trip, made from the issue and the plan alone
once they were built, with each failing case shown by a run in a scratch copy. It stopped at
eight findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - MR-1
     - The round trip passed with every ``when`` deleted, with the last two rows of every
       table swapped, and with every entry of the cells the adder does not use doubled: the
       reports reached 5 to 80 ps and 5.76 fF at most, printed no ``when``, and covered only
       the cells in use.
     - serious
     - Each arc's header names its ``when`` values; the report is made again at seven fixed
       points set on every pin and net, one in each index interval and one past the last;
       OpenSTA's ``sta::write_liberty`` of both libraries is compared.
     - ``mapped-dcalc-reaches-every-index``, ``mapped-dcalc-fault-no-when``,
       ``mapped-dcalc-fault-last-rows``, ``mapped-dcalc-fault-unused-cells``
   * - MR-2
     - In a copy with MAJIxp5 R's ss file deleted and its row listed, ``pending.test`` and
       ``mapped.test`` failed, since they took every file to exist; sign-off then gives
       ``SIGNOFF OPEN``, which CI counted as a failure.
     - serious
     - The tests derive their expectations from the cells present at every corner and the
       rows on the list; ``udlibtk verdict`` passes CI on ``SIGNOFF OPEN`` only when every
       open item is one sign-off lets stand and is listed, and prints it as not signed off.
       In the review's copy run (MAJIxp5 R at ss) ``mapped.test`` passed but for its listed
       miss; the whole of ``.ci/run`` on such a copy is recorded in the README.
     - ``pending-present-committed``, ``pending-present-listed``, ``verdict-*``,
       ``mapped-dont-use-mapping``; with NAND2xp5 left out ABC stops: listed miss
       ``test:mapped-without-nand2``
   * - MR-3
     - ``make merge`` kept MAJIxp5 in ``udlibtk_R_ss.lib`` after its file was deleted, since
       a prerequisite that disappears remakes nothing; ``make map`` rewrote the committed
       netlists whenever a merged library was newer.
     - medium
     - Each merged library depends on a list of its inputs, rewritten only when the list
       changes; ``make map`` remaps each time it is asked, and only then.
     - ``make-merge-file-deleted``
   * - MR-4
     - ``edit -multiply -by 1`` cut a shipped table's 5 and 6 digit entries to 4 digits, and
       ``-by 1.0002`` reported 49 entries multiplied while 20 stayed as they were.
     - medium
     - A product keeps its entry's digits, four at least; the output counts the entries
       changed and names those left unchanged.
     - ``edit-by-one-committed``, ``edit-by-one-shipped``, ``edit-by-factor-unchanged``
   * - MR-5
     - Merge took ``time_unit : "1.0ps"`` (OpenSTA: unknown unit suffix, read as 1 s) and
       refused ``(0.001,pf)`` against ``(1,ff)``.
     - medium
     - Units are read only in Liberty's spellings and compared by scale; another spelling is
       refused, and so is one scale spelled two ways, since merge does not pick.
     - ``merge-unit-spelling-refused``, ``merge-unit-same-scale-refused``,
       ``merge-unit-spellings-opensta``, ``merge-unit-spellings-refused``
   * - MR-6
     - A merged cell whose ``timing_sense`` was changed, with its ``cell sha256`` line made
       to match, was accepted and traced as agreeing.
     - minor
     - A merged cell is compared with the group in its source file; with the source absent,
       both digests must match; trace's report says which check it made.
     - ``merge-record-fooled``, ``merge-record-source-absent``,
       ``trace-merged-report-says-source``
   * - MR-7
     - Edit wrote libraries OpenSTA warns about: ``related_pin`` deleted, ``direction`` set
       to ``inptu``, a negative capacitance, one table of a delay and transition pair.
     - minor
     - Each is refused, naming the attribute and why; ``-delete`` takes a list so a pair
       goes in one command.
     - ``edit-delete-related-pin``, ``edit-delete-direction``, ``edit-set-direction``,
       ``edit-set-timing-sense``, ``edit-set-timing-type``, ``edit-negative-capacitance``,
       ``edit-negative-transition``, ``edit-delete-pair``
   * - MR-8
     - The tests were thinner than the issue's list: the DR-7 case the issue names
       (NAND2xp5) stands as a listed miss, and no test ran the round trip on a copy with a
       cell left out.
     - minor
     - The NAND2xp5 case stays in as a listed miss; MAJIxp5 is the case that maps, and the
       copy run is recorded in the README. The round trip on that copy's netlist was not
       made a test.
     - ``mapped-dont-use-mapping``; listed miss ``test:mapped-without-nand2``

Review of the textbook study
----------------------------

Rows TS-1 to TS-8 come from a review of the I-V sweeps and fits, the delay equation, the
study runs and their report, made from the issue and the plan alone once they were built,
with each failing case shown by a run in a scratch copy (altered model cards included). It
stopped at eight findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - TS-1
     - The fit's residual limit cannot see I_H, the point the equation uses: a curve with 25%
       added only at the I_H points is accepted at a 1% residual, and the committed fits'
       I_eff reads up to 17% above the sweeps'.
     - serious
     - No new limit was set after seeing results. The report gives every relation on the
       sweeps' own I_eff beside the fit's, and the fit's I_eff error per device and supply.
       The case is a test that fails, listed.
     - listed miss ``test:device-fit-sees-ieff-points``; ``study-report-current``
   * - TS-2
     - The closed-form sensitivities were set only beside ngspice delays, so the fit's error
       was counted as the relation's (nmos R: closed form -1.72, sweeps' I_eff -1.43,
       delays -1.14).
     - serious
     - Each relation has three columns: the fit, the sweeps' I_eff (centred on 0.70 V from
       sweeps at 0.665 and 0.735 V) and ngspice. A threshold step run (a work-function
       change of the card) was not made.
     - ``study-report-current``, ``device-ieff-by-hand-off-list``
   * - TS-3
     - The three flavours are not three thresholds: the cards differ in mobility and other
       parameters too.
     - medium
     - The report lists the card parameters that differ, read from the model file, and says
       that no threshold-only run was made.
     - ``study-report-current``
   * - TS-4
     - The NAND2 fall exponents used the single-nfet equation, not the stack.
     - medium
     - They come from the stack's I_eff, a centred difference at 0.665 and 0.735 V.
     - ``study-report-current``, ``delay-stack-*``
   * - TS-5
     - The spread left out entries that move from 26 to 0.1 ps or change sign, and read
       "can" on nine points.
     - medium
     - Two columns count sign changes and left-out entries that move more than 2 ps; "can"
       reads "not ruled out".
     - ``study-report-current``, ``study-spread-orders``
   * - TS-6
     - A changed deck template, corner temperature or ``.spiceinit`` line left the committed
       fits and runs in use.
     - medium
     - Both files record the SHA-256 of every source their decks come from and the ngspice
       version, and a reader refuses a mismatch, naming the file.
     - ``device-fits-stale``, ``device-fits-stale-project``, ``device-fits-ngspice-version``,
       ``study-source-changed``, ``study-kit-file-changed``, ``study-ngspice-changed``
   * - TS-7
     - The report named a commit, with a modified work tree, that cannot make its figures.
     - minor
     - Both files name the commit they were made at; they were written again at a clean
       commit.
     - README, "The textbook study"
   * - TS-8
     - The SS and FF thresholds mix process with temperature.
     - minor
     - The columns name their temperature; process-only thresholds at 25 C were not run.
     - ``study-report-current``

Review of the envelope and the diff report
------------------------------------------

Rows EV-1 to EV-10 come from a review of the envelope, its path check, its planted fault and
the diff report, made from the issue and the plan alone while they were built, with each
failing case shown by a probe on the committed libraries, the kit's tables and OpenSTA in a
scratch folder. It stopped at ten findings. The envelope's cases are under
``tests/cases/envelope/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - EV-1
     - The plan does not say how the envelope takes pin capacitance. At all 48 input pins
       ss < tt < ff (MAJIxp5 SL pin C: 0.9581, 1.049 and 1.19 fF), and an envelope that keeps
       ss's capacitance times the R adder's ``cout`` fall at 206.353 ps against 227.125 ps
       with the greatest.
     - serious
     - Each ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` is the greatest of
       the corners and ``max_capacitance`` the least; the header says so and the counts name
       the corner each came from (ff, for all 16 pins a flavour).
     - ``envelope-capacitance`` (both orders), ``envelope-make``
   * - EV-2
     - Keeping the greater entry does not bound a path where a delay falls as the input slew
       rises (440 entries of 112 committed tables; AOI22xp5 SL ff B1 ``cell_fall`` -1.022 ps
       at 160 ps and -10.8 ps at 320 ps). An INVx1 into AOI22xp5 B1 (SL tt, 39.5 fF on the
       inverter): with a second corner whose inverter ``rise_transition`` is halved, so that no
       entry of it is greater, that corner arrives at 124.798 ps and an envelope of greater
       entries at 118.761 ps.
     - serious
     - After the greater entry of the corners, each entry is the greatest at its point or any
       point of no greater ``index_1`` and ``index_2``, so no table of the envelope falls with
       either index; the same case then arrives at 127.196 ps. The counts give the entries so
       raised (R: 89 ``rise_transition`` and 57 ``fall_transition``).
     - ``envelope-falls-path`` (``tests/cases/envelope/falls_SL.v``),
       ``envelope-falls-with-slew``
   * - EV-3
     - On the committed libraries no tt or ff entry is greater than ss's, so an envelope that
       returned ss unchanged would pass ``make envelope`` and the path check.
     - serious
     - A test makes a corner above ss on the carry path (tt with every MAJIxp5 R delay times
       1.6, through ``udlibtk edit``): the envelope takes entries from it and its arrivals are
       met. The planted fault, which keeps the lesser value, turns the envelope into ff and
       fails the check by up to 146.4 ps.
     - ``envelope-other-corner-wins``, ``envelope-fault-keeps-faster``, sign-off fault
       ``envelope_keeps_faster``
   * - EV-4
     - Several libraries read into one ``sta`` session with no corners time every path with
       the last one read, while ``get_lib_cells`` names the first, and print no warning.
     - serious
     - One fresh ``sta`` process a library (``sta/arrivals.tcl``); any warning fails the
       check.
     - ``envelope-path-check-R``, ``-L``, ``-SL`` (the four columns differ on every path)
   * - EV-5
     - Read at the first corner's grid points only, the envelope can lie below a corner on a
       finer grid between two of those points (19.33 ps against 25 ps in the test's case).
     - minor
     - None yet: every committed and every shipped file has one grid at all corners, so the
       case does not arise in ``make envelope``. A grid of every corner's points would close
       it. The case stands as a listed miss.
     - open: ``test:envelope-bounds-finer-grid``
   * - EV-6
     - The corners' headers differ in operating conditions, ``voltage_map``, ``nom_*`` and the
       voltage groups, so an envelope that refused as merge refuses would refuse every input.
     - minor
     - Only units, thresholds, slew derate and driver waveforms are compared, by value as
       merge compares them; the header is the first corner's, and its first comment names
       every corner with its operating conditions and SHA-256.
     - ``envelope-threshold-refused`` (both orders), ``envelope-unit-refused``,
       ``envelope-make``, ``envelope-path-check-*`` (OpenSTA reads it with no warning)
   * - EV-7
     - Matching our timing groups to the kit's by the text of ``when`` would list a third of the
       diff's tables as present on one side only: 360 match only with their literals
       reordered, and 208 have no kit group of that ``when`` (NAND2xp5 and OAI21xp5 states
       where the kit has a default group alone; XOR2xp5 defaults where it has states alone).
     - serious
     - ``when`` is matched by its Boolean function. Against the kit, as sign-off's reference
       pairs them, our default group meets the entrywise greatest of the kit's states and the
       kit's default group stands in for a state it lacks; the report names each stand-in.
       All 26,460 entries a corner then equal one of sign-off's reference rows.
     - ``report-diff-when-function``, ``report-diff-one-side``, ``report-kit-tt-signoff``;
       CI's ``diff`` step
   * - EV-8
     - A median of three entries cannot check sign-off's median: a draw of three falls outside
       half to twice the full median in 21.4% of draws.
     - minor
     - The tt median of all 26,460 entries must equal sign-off's figure within 1e-9
       percentage points; the two middle entries are worked by hand, and a third entry on a
       negative kit delay checks the sign. With rise and fall swapped the median is 21.32%,
       twice it 5.19% and half it 1.30%, each far outside. CI's ``diff`` step holds every
       corner to the same bound against that run's figures.
     - ``report-kit-tt-signoff``, ``report-kit-tt-by-hand``, ``report-kit-tt-swapped``,
       ``report-agreement-median``
   * - EV-9
     - The relative error runs away where a kit entry is near zero or below it: AOI22xp5 SL tt
       B1 ``cell_fall`` at (320 ps, 0.72 fF), ours 4.731 ps against the kit's 0.02534 ps, is
       +18,567%; dividing by the signed kit value gives NAND2xp5 SL ss -6,339% where ours is
       the slower.
     - minor
     - The error is divided by the magnitude, so it keeps its sign; an entry against 0 is
       counted apart and listed; entries under 1 ps are counted in the report; the histograms
       have bins below -20% and from 20%; beside each worst relative error the report gives the
       largest difference in ps. The worst entry is still ranked by relative error, as the
       issue asks, and the report says why it is so large.
     - ``report-diff-against-zero``, ``report-histogram-edges``,
       ``report-kit-tt-by-hand``
   * - EV-10
     - Sign-off's ``ngspice_ps`` holds two values for 720 of the 3,240 items, the least and
       the greatest over a default group's side states. Against the first the median error is
       6.18% and the worst 221.9% (XOR2xp5 SL ff slew B-Y fall: table 26.38 ps, ngspice 8.196
       to 26.41 ps); against the greatest 0.26% and 4.05%.
     - serious
     - The greatest value is taken, since our default entry is the greatest of its states; the
       report says so and gives the median against the least beside it (6.62% on the 360 grid
       items whose values differ).
     - ``report-signoff-items``

The new user's trial
--------------------

Row NU-1 comes from a trial of the project as a new user would make it, on a clean clone of
``ab7e976`` with two cores: the README's two commands, then each command with a wrong name, a
wrong path and a shell quoting mistake. Its other findings were repairs without a design
change; each has a test named in the closing record of that work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - NU-1
     - ``udlibtk edit ... -out F`` with ``F`` its own input was accepted by ``edit``,
       ``write``, ``subset`` and ``merge``, and overwrote a committed file under
       ``liberty/``.
     - serious
     - Every command that writes a Liberty file or report checks its output against each of
       its inputs before anything is read: the file the output reaches, links followed and the
       path spelled any way, and a hard link by its device and inode, is refused when it is an
       input. Only ``characterise`` and ``scale`` write under ``liberty/``; ``edit``,
       ``write``, ``subset``, ``merge``, ``envelope``, ``diff`` and ``study`` refuse it,
       naming the path.
     - ``outputs-input-same-path``, ``outputs-input-link``, ``outputs-input-spelling``,
       ``outputs-input-hard-link``, ``outputs-committed-spelling``,
       ``outputs-liberty-folder``, ``report-diff-command-out``, ``report-diff-out-liberty``

Review of the scale model
-------------------------

Rows SR-1 to SR-5 come from a review of the scale model once it was built (issue "the
switch-level model behind scale"), made from the issue and the plan alone, with each failing
case shown by a tclsh probe on the committed fit files and device tables. It stopped at five
findings. The figures of the fixes are from the fit committed with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - SR-1
     - FAx1 R SN, A rising with B and CI low, 5 ps, 46.08 fF, 0.55 V: 465.03 ps at 300 steps
       against 462.16 ps at 1,200 (0.62%). The window was set by the slower of both networks
       (4,996 ps, 16.65 ps a step), and the stack node swung up and down on alternate steps,
       the trapezoidal rule's ringing on a stiff node.
     - medium (limits)
     - The window takes the time constants of the networks that conduct at the edge's end, and
       the steps that start at the driver waveform's first and last corners are backward
       Euler. At the largest load every arc of the step-count list stays within 0.1% (worst
       0.065%, XOR2xp5 SL A with B low).
     - ``scale-step-count``; the ``# steps`` line of each fit file
   * - SR-2
     - The Miller term's push on a driver stage used the output's slope of the step before,
       so two-stage arcs converged to first order: BUFx8 R A, input falling, 320 ps, 5.76 fF,
       0.55 V, transition 33.48 ps at 300 steps and 33.92 ps at 1,200 (1.29%).
     - medium (limits)
     - The driver stage and the stages after it are stepped twice, the second time with the
       output's slope of this step. Across BUFx8, XOR2xp5, FAx1 and the one-stage cells at
       0.55 V (nine points an arc, the committed terms of the earlier fit), the worst went
       from 1.5% to 0.82%. Not closed: at the smallest load and the last slew, two-stage arcs
       still differ by up to 0.99% between 300 and 1,200 steps, because the output switches in
       about 10 steps of the input's ramp.
     - ``scale-step-count``; open: ``test:scale-step-count-smallest-load``
   * - SR-3
     - The step-count check had one entry, NAND2xp5 A at 5 ps, 46.08 fF and 0.55 V, the
       easiest case for the integrator; over nine points an arc, 15 of 49 R arcs and 10 of 48
       SL arcs missed 0.1% at 300 against 1,200 steps.
     - medium (errors)
     - The check runs a fixed list of eleven arcs (one and two stages, stacks two and three
       deep) at the largest load and first slew and at the smallest load and last slew, both
       edges, and each fit file records both worsts; the README states them as such.
     - ``scale-step-count``, ``scale-step-count-smallest-load`` (a listed miss)
   * - SR-4
     - The fit file's check supplies are 0.55, 0.665, 0.735 and 0.80 V at the anchors'
       own points, while the plan checks 0.60, 0.65 and 0.75 V at every grid point of a fixed
       sample and 0.55 and 0.80 V off the anchor subset.
     - medium (ordinary)
     - None here. The fit file holds every grid point at 0.60 V; the 0.55 and 0.80 V lines
       serve the report's table of every cell at its anchors, which says the fit saw them.
       The scaled-table check, with its sample and its own direct runs, comes with the scaled
       library.
     - ``make scalecheck`` (every grid point at 0.60, 0.65 and 0.75 V; 0.55 and 0.80 V off the
       anchors)
   * - SR-5
     - The fit ran eight iterations on every arc although its later ones changed nothing:
       BUFx8 R and NAND2xp5 R A refitted with 8 and 16 iterations gave the same terms to 13
       digits, every trial after the eighth rejected; 180 CPU-minutes for 147 arcs against a
       1.6 CPU-hour target.
     - low (budgets)
     - The fit stops when an iteration's three damped trials all cost more, and each arc line
       records its iterations, evaluations, rejected and failed trials (a trial the model
       cannot run is counted, not hidden). The fit now takes 27 to 79 evaluations an arc and 4 to 8 iterations (56 arcs still use all 8); the
       two-pass driver stages of SR-2 raised an edge's cost, so the whole fit is 199.9
       CPU-minutes.
     - ``scale-fit-recovers``; the arc lines of ``fits/scale_*.txt``


Review of the scaled library
----------------------------

Rows SC-1 to SC-8 come from a review of the scaled library, its check and its planted fault
(issue "scale: the library at 0.60 V"), made from the issue, the plan and a page of the
decisions taken, by a reviewer who read no code. Each failing case was worked by reasoning and
arithmetic from those documents; none was simulated. It stopped at eight findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - SC-1
     - The committed check results and 0.60 V capacitances were bound to nothing: a refit of
       FAx1 SL without a new full check would write it from an old pass, and only 15 of the
       147 arcs are in CI's sample.
     - high (errors)
     - The results record the SHA-256 of the fit file, which records the tt libraries, model
       code and anchors; reading them fails on another fit file. Each scaled file's first
       comment names the fit file, the results file and the capacitance file with their
       SHA-256, and CI makes ``liberty/tt_0p60`` again and compares it byte for byte. The
       capacitance file records each cell's deck inputs; its reader checks their form only,
       since CI has no 0.60 V cache to compare them with.
     - ``scalecheck-results-other-fit``, ``scalecheck-stamp``, CI's ``scale`` step
   * - SC-2
     - A cell newly left out would keep its old ``tt_0p60`` file, whose digests still match.
     - high (errors)
     - ``make scale`` writes the folder whole and puts it in place of the old one; the
       command refuses a cell that the results leave out; a test requires every left-out cell
       to have no file and its present row, and every other cell its file.
     - ``scalecheck-left-out-listed``, ``scalecheck-left-out-refused``, CI's ``scale`` step
       (``diff -r``)
   * - SC-3
     - CI's sample could fail only when a run did not reproduce: a cell that misses is left
       out and then only reported.
     - medium (errors)
     - INVx1, NAND2xp5 and AOI22xp5, the fault's cells, must be written, so a miss there
       fails CI; a written table over the bound fails; a cell left out that misses nothing
       fails. BUFx8 is in the sample and is left out in R and SL, each with its row.
     - ``scalecheck-judge-*``
   * - SC-4
     - The fault had no unpatched control, so a fresh fit that differed from the committed
       one could fail for another reason; its time rested on a warm cache.
     - medium (budgets)
     - Sign-off runs the command unpatched as its control, and it passes (0.30 of the bound);
       the command prints the fresh terms beside the committed ones, equal without the
       fault. CI's ``scalecheck`` step runs the sample's direct points before sign-off, so the
       fault's points are cached. ``reports/scale.md`` gives the fault at every supply.
     - ``scalecheck-fault-sl-uses-r-threshold``; sign-off's ``faults`` check; the fault's
       time in README, Figures: CI
   * - SC-5
     - At 0.55 and 0.80 V only the interior points (positions 2 and 6) were to be checked,
       while the recorded misses lie on the last row.
     - medium (limits)
     - The full check takes every point off the anchors at 0.55 and 0.80 V (40 a table);
       CI's sample takes positions 2, 6 and 7 of both axes, the last row and column among
       them.
     - ``scalecheck-off-points``
   * - SC-6
     - A Miller term lifts the output past the rail, where a table of Vds from 0 V could not
       be read.
     - medium (limits)
     - None needed: the device tables span Vds 0 to 1.2 V and a negative Vds is read by
       exchanging source and drain, as the model already did.
     - ``scale-lookup-exchange``, ``scale-lookup-outside``
   * - SC-7
     - CI's sum could pass 50 minutes on 2 cores with the sample's 2,325 points.
     - medium (budgets)
     - Measured, not assumed: ``.ci/run`` prints the sample's ngspice runs and time and each
       step's time.
     - README, Figures: CI
   * - SC-8
     - The factor model(0.60)/model(0.70) alone does not give a delay entry near 0 ps, and
       ``-run`` of the base deck sets a 0.70 V value beside a 0.60 V entry.
     - low (ordinary)
     - Trace prints the base entry, t50, both model values and the arithmetic; ``-run``
       simulates the direct deck at the scaled supply.
     - ``trace-scaled-delay-by-hand``, ``trace-scaled-run-invx1``
   * - ME-1
     - FAx1 SN's slews counted a glitch before the edge: R tt, CI falling, A high, B low,
       5 ps, 0.72 fF, 46.69 against 21.95 ps.
     - high (limits)
     - Transitions are timed on the output's final edge.
     - ``edge-fax1-r-tt-sn-final-edge``, ``edge-measure-*``
