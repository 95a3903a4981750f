# Didas dual reference buffer

The dual reference buffer drives the capacitor DAC of a SAR ADC on SKY130. It takes a 1.0 V reference (VREF_IN) and delivers two low-impedance outputs, VREF_OUT at VREF_IN and VCM at VREF_OUT/2, each recharged within half an LSB of a 10-bit conversion after every bit cycle. Each output is a replica buffer stage: a cascoded symmetrical OTA with a PMOS input pair drives the common gate G of a replica follower N1, which closes the loop at V1, and of an output follower N2 scaled from N1 in whole fingers, which drives the pin.

Didas is the sizing tool of the project, written in Tcl. This release holds the top cell dual_refbuf: the core cell dual_refbuf_core with a cap_mim_m3_1 decoupling array from each output to VSS (56 fingers of 30 um, about 107 pF as extracted at tt) and the pins on its left edge. The core holds the two replica buffer stages (refbuf_stage_vref and refbuf_stage_vcm), the res_xhigh_po divider that feeds the VCM stage from V1 of the VREF stage with its matching load and bypass (refbuf_divider), and the bias branch that shares the one IBIAS input (refbuf_bias). They are sized by `didas size` from the CACE datasheet and go through generated netlists, schematics and Magic layouts to sign-off, with the benches of every specification row (dc with its 40-sample Monte Carlo, ota, settle, psrr and noise), the decoupling bench decap and the power-up bench startup, which sign-off runs on the extracted top cell at every corner. No ideal capacitor stands on an output: the testbenches hold only the ideal VREF_IN source, the IBIAS source and the DAC's switches and capacitors, which are kit MIM capacitors that move with the capacitor corner. The same benches serve the sizing closure of `didas size` on the top cell's schematic. The block takes IBIAS from 0.9 uA to 1.1 uA (the ibias condition of the datasheet), and every binding row is held at both ends of that range by the project's own rows of signoff/dual_refbuf.toml. The datasheet doc/dual_refbuf.rst takes its sizing tables from the sizing file and its results tables from a snapshot of a whole sign-off run, doc/results/dual_refbuf.csv, which names the run. The later Didas steps are listed in signoff/pending until they are built.

## Commands

The two commands below are run from the top of the repository.

| Command | What it does |
|---|---|
| `make` | Writes the Didas budget of cace/dual_refbuf.yaml into build/didas/budget.txt, builds the device tables and mismatch coefficients under build/didas/, sizes the stages with `didas size` at the knobs of the recorded closure into build/didas/sizing/dual_refbuf.tcl (report in build/didas/size.txt), types out the netlists, xschem schematics and symbols of the five cells of the core and of the top cell dual_refbuf into build/xschem/ (the netlist of the core and of the top cell carries the subcircuits of the cells inside it), draws the layouts of the cells, the core and the top cell into build/gds/ with Magic, and writes the tables of the datasheet into build/doc/tables/. It changes no committed file. |
| `make test` | Builds as `make` does, installs CACE 2.13.0 from PyPI into build/cace-venv, then runs the tcltest suite (`tclsh tests/all.tcl`), which closes on a line `N passed, N failed`. |

`tclsh bin/didas budget DATASHEET` prints the budget of a CACE datasheet: the load charge, droop, slew current, unity-gain frequency, output transconductance and half-LSB decoupling of both outputs, and the current budget at ss and the hottest temperature against the supply_current limit. The settling budget needs no kit and no corner, so a datasheet without them (tests/cases/study_budget.yaml, the worked budget of the sub-nW reference study) gets the settling budget and a line that says why the current budget is not made; a datasheet with a supply_current row but no kit or corner is refused. The current budget takes gm/ID from the EKV interpolation at a fixed inversion level of each device until the device tables of Didas exist. Every reader of Didas refuses a key given twice, a number that is not finite, a condition whose minimum, typical and maximum are out of order, a sizing file with a length within 0.1 um of a model bin edge, and a matching coefficient that is not finite and above zero, with one line that names the file.

`tclsh bin/didas tables` writes the gm/ID tables of both 5 V FETs at every corner and temperature into build/didas/tables, and `tclsh bin/didas pelgrom` writes the mismatch coefficients into build/didas/pelgrom; both take `-j WORKERS` and `-o FOLDER`, and `make` runs both. `make plots` draws the two figures of the datasheet from them into doc/figures/. `tclsh bin/didas-benchmark ?WORKERS?` reports the wall time and the ngspice runs of both steps, the time that one run a Monte Carlo sample would take, the wall time of `didas size` at the recorded knobs and of `didas prove` with its Monte Carlo at tt on the tables it built, and the ngspice runs, seconds and workers that the closure record gives.

`tclsh bin/didas size DATASHEET` sizes both stages, the divider and the bias from a datasheet, with `-tables FOLDER`, `-pelgrom FILE`, `-o SIZING`, `-report FILE`, `-predictions FILE`, `-j WORKERS`, and either `-closure FOLDER -record FILE` (simulate and close the design on the benches of benches/ on the top cell's schematic at every corner: the settling at the least IBIAS, the peaking and the PSRR at both ends of its range and the supply current at the greatest) or `-knobs FILE` (size at recorded knobs). `make closure` runs the closure and writes didas/sizing/closure.tcl, which records the knobs, the log, and the ngspice runs, seconds and workers of the run that made it (153 runs in 1233 s with 7 workers on a shared 8-core machine for this release), and `make test-slow` runs tests/slow/closure.test, the closure at 9 and 10 bits; CI runs neither. `tclsh bin/didas schematic SIZING DIRECTORY` types out the netlists, schematics and symbols. `make prove` runs `didas prove`, which compares the predictions of the sizing with ngspice at every corner, with a 300-sample Monte Carlo at tt, into build/didas/prove.txt (657 ngspice runs, 165 s with 4 workers on a shared 8-core machine, not in CI). It exits 1 on any miss that didas/sizing/prove_misses.txt does not list, one comparison a row with its reason, and it reports a listed comparison that passes so that the list can be narrowed.

Two more targets write the study figures of doc/. `make headroom` runs an .op of each extracted stage at the nine corners and the ten crossings of signoff/crossings.toml and writes doc/headroom.rst. `make review` runs the decks of the second design review in benches/review/, whose figures doc/design_review.rst quotes.

The sizing file, the netlists, schematics and symbols, and the tables of the datasheet are generated views. Each is committed (didas/sizing/dual_refbuf.tcl, xschem/ and doc/tables/), and the [[rebuilt]] entries of signoff/dual_refbuf.toml compare every committed copy with the one that the build has just written, so a generator change whose views are not committed fails sign-off. The layouts, the benches and every test read the views in build/. `make views` copies the built views over the committed ones after a deliberate change. After a whole sign-off run, `make datasheet-results SIGNOFF_COMMAND="signoff run signoff/dual_refbuf.toml -j 4 -v"`, with the command as it was run, renews doc/results/dual_refbuf.csv from its report, and `make views` then the results tables.

`make cases` draws the stage generator's wide-finger case (tests/cases/sizing_didas.tcl, fingers up to 47 um wide) into build/cases/ with its netlist, and `signoff run signoff/layout_cases.toml --only drc,lvs,pex` gives it the kit's DRC (latch-up rules included), LVS and extraction; that configuration has no bench, so only those three checks are run on it.

`make crossings` runs every bench but decap without mismatch and the dc bench with its 40 samples at the ten crossings of the ranges that signoff/crossings.toml adds as corners (passives against transistors, slow and cold at 3.6 V, fast and hot at 3.0 V); CI runs only tests/crossing.test, the dc bench on the first 3 samples of one crossing. Its sample 3 ended in an ngspice error without node damping on the sizing before the IBIAS range and converges without it on this one (crossing-1.3), and on the top cell the 3 sigma of vcm_error over those 3 samples reads -3.63 mV while 40 samples there meet the row (crossing-1.1); both are listed misses of tests/misses.txt. A wrong call of any step of `bin/didas` prints its usage in one line and exits 1.

`bash .ci/run` is the continuous integration: it installs what is missing, builds every netlist and layout from source, runs `make test`, runs the DRC, LVS and extraction of the layout case, prints signoff/pending and runs `signoff run signoff/dual_refbuf.toml`.

## Tools

The project needs the tools below on PATH, and the sky130A kit under PDK_ROOT.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification rows on the extracted netlists at every corner |
| magic, netgen, klayout | layout generation, extraction and the checks that signoff runs |
| ngspice 45 | every bench |
| xschem | the generated schematics and symbols |
| tclsh 8.6 with tcllib | Didas and the tests |

Only a run of `signoff run signoff/dual_refbuf.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is not a sign-off.

## Repository

The folders are listed below.

| Folder | Content |
|---|---|
| didas/ | the Tcl package: the datasheet and limits readers, the budget, the device tables and their lookup, the mismatch fits, the resistor temperature term, the parallel ngspice runner, the bench runner, the sizing and its closure, the proof, the sizing file and its reader, the netlist writer, the headroom report, the settling figures of the settle bench, the writer of whole-or-nothing outputs, and the two plot scripts; didas/sizing/ holds the committed copy of the generated sizing file, the closure record and the proof's listed misses |
| bin/ | the commands of the package (didas, didas-headroom, didas-benchmark, didas-datasheet) |
| cace/ | the CACE datasheet of the buffer, the input of Didas |
| xschem/ | committed copies of the generated netlists, schematics and symbols of the five cells of the core and of the top cell dual_refbuf |
| layout/ | the Magic Tcl generators of the stages, the divider, the bias branch, the core and the top cell, and their common procedures |
| benches/ | ngspice benches of the top cell, read by signoff and by the closure of `didas size` (dc, ota, settle with its post script settle.tcl, psrr, decap, startup, and noise, which noise.tcl runs on the extracted netlist with a 4kT/R source from res_xhigh_po_noise.spice across every res_xhigh_po body), and the decks of the design review |
| signoff/ | dual_refbuf.toml (the sign-off, which lists the top cell and the core), crossings.toml, layout_cases.toml, stages.toml (the two stages for `signoff extract` alone, read by the headroom report), the locked limits copy and pending |
| doc/ | the datasheet (dual_refbuf.rst) with its figures in doc/figures/, its generated tables in doc/tables/ (bin/didas-datasheet) and the sign-off snapshot they are written from in doc/results/, the design review table (design_review.rst) and the headroom report (headroom.rst) |
| tests/ | tcltest files, tests/cases (own inputs), tests/fixtures (taken from elsewhere), tests/faults (patches of deliberate test bugs for the [[fault]] entries) |
