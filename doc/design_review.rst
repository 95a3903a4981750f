Design review table of the dual reference buffer
=================================================

1 Scope
-------

This table follows every finding of the design review of the architecture,
every case of its second review, every finding of its third review, every
item of the reliability probe of the landed release, the findings of the
fourth review and of the review of the signed-off core that were repaired on
the top cell's schematic (section 6), the items of the review of the
re-sized core that the release before the top cell's layout repaired
(section 7), and the two findings of the fourth review that this release
repairs with the top cell (section 8). Each entry gives the failing case,
its severity, the fix and the test or run that covers it. Where the
covering part is not built yet, the entry names that part, and the part
stands in signoff/pending until it exists. A figure quoted below names the
run that made it. The CI run of sections 2 to 7 is ``bash .ci/run`` on a
clean clone of the release that built the fix, whose sign-off step was
``signoff run signoff/dual_refbuf.toml`` on the extracted core netlist with
an ideal 100 pF on each output, at the nine corners, with 40 mismatch
samples at tt for the offset rows. The figures of sections 2 to 5 come from
the CI runs of the releases that built those fixes, before the sizing was
closed again on the top cell, and sections 6 and 7 give the figures of the
releases that repaired them. Section 8 gives the figures of the sign-off
run of this release on the extracted top cell.

The severities are used as follows.

========  ==============================================================
Severity  Meaning
========  ==============================================================
high      a binding row fails on a correct-looking design, or a correct
          design fails a row
medium    a figure or a fault entry cannot show what it is meant to show
low       a margin or a report is weaker than stated
========  ==============================================================

2 Findings of the first review
------------------------------

The findings of the first review are listed below by number.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - Divider current in N1 moves with the resistor corner, so VREF_OUT
       drifts past the 3 mV offset row at ff_hot. ngspice also drops the
       temperature coefficient of res_xhigh_po.
     - high
     - The divider current is to be held to at most 2 % of N1's, and
       Didas is to add the model card's tc1 and tc2 to the systematic
       offset. Neither is built yet.
     - The divider is built, with the matching load that the third review
       put in place of the 2 % rule (section 4, finding 1). In the CI run
       the dc bench on the extracted core gave vref_offset_pvt between
       -0.193 mV (ss_cold) and +0.100 mV and vcm_error_pvt between
       +0.069 mV and +0.106 mV (ff_hot) over the nine corners. The
       temperature term of the model card is in
       didas/resistor.tcl, and tests/resistor.test shows the flat ngspice
       resistance beside the card's value at -40 C, 27 C and 125 C.
   * - 2
     - VDD couples into G through the gate-drain capacitance of the
       follower drains, so the 200 kHz PSRR misses -40 dB.
     - high
     - NMOS cascodes cas1 and cas2 on the N1 and N2 drains, with their gate
       VCAS taken from a stack referenced to VSS (bias_castop and
       bias_casbot), and two 30 um x 25 um MIM capacitors at G. Both are
       built in both stages and pass DRC and LVS in the CI run.
     - vref_psrr_200k and vcm_psrr_200k from benches/psrr.sp at all nine
       corners in the CI run. The worst figures were -49.2 dB (VREF_OUT,
       ss_hot) and -44.6 dB (VCM, ff_cold) against -40 dB. The psrr bench
       runs inside the closure of didas size, which asks 6 dB of margin on
       the schematic (-53.3 dB and -47.4 dB). The input pair sits in a well
       tied to its sources and the shared bias mirror runs at L = 8 um,
       because the matched pair's well and the bias currents were the
       paths that the large devices opened. The per-path budget of didas
       size misses the bias path and stands in signoff/pending
       (didas:size:psrr_budget). tests/benches.test (benches-3.1) checks
       the bench against the hand figures of an ideal stand-in.
   * - 3
     - The droop at the pin kicks G through Cgs of N2, so the recovery is
       set by the OTA loop and the residual grows past the one-pole figure.
     - high
     - The settling budget is to carry two poles and the kick fraction,
       and the residual is the largest error from 2 us up to the next
       event. The first-cut stages put two 30 um x 25 um MIM capacitors at
       G, which lowers the kick fraction.
     - vref_settle from benches/settle.sp, the largest error from 2 us
       after each event up to the next, at all nine corners in the CI run.
       The worst figure was 0.239 mV (ss_hot) against 0.49 mV. The
       closure of didas size closes the VREF sink current on the simulated
       worst-corner residual and level of the schematic (0.217 mV at
       ss_hot), and its report prints the kick fraction Cgs2/C_G (0.11).
       The proof predicts the loop crossing but not the residual itself.
   * - 4
     - Two followers at 445 uS, the replicas, the bias and two OTAs of
       60 uS need 81.4 uA at ss_hot, past the 80 uA row.
     - high
     - The VCM follower is sized for VCM's binding rows only, and each
       OTA has its own line in the current budget of didas size, which
       holds the branches at 85 % of the row. The sizing gives N4 6 units
       of 1 uA in the VCM stage against 13 in the VREF stage.
     - supply_current from benches/dc.sp, both IBIAS inputs fed from VDD,
       at all nine corners in the CI run. The worst figure was 67.5 uA
       (ff_hot) against 80 uA, with the bias branch of the core. ``didas
       budget cace/dual_refbuf.yaml``
       prints the current budget at ss and 125 C. With both followers at
       the f_ug rule it sums to 81.4 uA, over the row, and with each
       follower sized from its own droop to 59.6 uA. tests/budget.test
       (budget-2.5) checks a follower line and the 81.4 uA against a hand
       calculation. The
       budget of didas budget takes gm/ID from the EKV interpolation; didas
       size takes it from the device tables, and the proof holds the
       supply current within 9 % of the .op at every corner.
   * - 5
     - The settle_9bit fault cannot fail, because the f_ug rule settles
       both 9 and 10 bits far inside 0.49 mV.
     - medium
     - The sizing closes on the simulated residual with a target of
       2^-(N+1) x VREF_IN / m and a fixed margin m.
     - tests/slow/closure.test runs the closure at 9 and 10 bits (``make
       test-slow``), which CI does not run; the closure of the sizing of
       this release is the 10-bit case on the top cell's schematic
       (0.280 mV at ss_hot against 0.349 mV). The 9-bit case is a listed
       miss: in its run in the working checkout (``didas size`` with
       -closure on a 9-bit copy of the datasheet, 108 ngspice runs in
       711 s with 3 workers) the closure stopped at 14 units with
       0.491 mV at ss_hot, because 13 units read 0.759 mV against the
       0.698 mV target, so whole IBIAS units are too coarse a step to
       save the fault.
       The fault entry (didas:fault:settle_9bit) is not written and stands
       in signoff/pending.
   * - 6
     - The offset is judged without the DAC load, which draws 1.02 uA on
       average from N2.
     - medium
     - The settle bench prints the loaded offset for the stretch row
       vref_offset_loaded. Case 3 of the second review below shows that
       Didas must not add the average-current term to the offset budget.
     - The stretch row vref_offset_loaded from benches/settle.sp, the
       final value before the next event minus VREF_IN under a 5.12 pF
       load every 5 us. In the CI run it lay between -0.192 mV (ss_cold)
       and +0.102 mV.
   * - 7
     - The OTA gain measured on the bare OTA has neither its bias nor its
       output level, and fails a good circuit.
     - high
     - benches/ota.sp measures the gain inside each stage's own loop,
       A = v(G)/(v(input) - v(V1)) at 1 Hz, with G and V1 labelled in the
       stage layouts.
     - Covered by vref_ota_gain and vcm_ota_gain on the extracted core at
       all nine corners in the CI run. The least figures were 66.8 dB
       (VREF stage, sf_hot) and 90.1 dB (VCM stage, sf_hot) against
       60 dB. The cascodes of each OTA carry 1 uA a finger at any tail
       current; with the first cut's three fingers at the VREF OTA's
       6 uA its PMOS mirror went into triode and the gain fell to
       60.1 dB.
   * - 8
     - One wide instance against repeated fingers gives a different sf and
       fs threshold shift, about 1.3 mV apart.
     - high
     - The netlist writer types every ratioed device as repeated nf=1
       instances of its layout finger, and the layout draws the same
       fingers.
     - tests/fingers.test holds VREF_OUT - VREF_IN of the schematic and of
       the extracted VREF stage within 0.2 mV at sf_cold, sf_hot, fs_cold
       and fs_hot. In a run of ``tclsh tests/fingers.test`` on the layouts
       of this release the largest difference was 0.1 uV (fs_cold,
       -33.1 uV against -33.2 uV). tests/schematic.test
       checks the repeated fingers and that no own subcircuit carries m=.
   * - 9
     - A sigma estimated from 40 samples spreads by about 11 %, so the
       proof's 25 % bar fails a correct prediction in about 4 % of seeds.
     - medium
     - The proof's Monte Carlo runs 300 samples, and the sizing keeps
       \|mean\| + 3 x 1.18 x sigma inside 3 mV.
     - ``didas prove`` runs 300 samples of each stage and of the divider at
       tt. In its run in the working checkout the sigma of VREF_OUT was
       predicted at 0.778 mV against 0.781 mV simulated, and that of VCM at
       0.782 mV against 0.708 mV. tests/prove.test checks the 25 % bar
       just past it in both directions.

The headroom that the first review found sound is reported for the extracted
stages in doc/headroom.rst, which ``make headroom`` writes.

3 Cases of the second review
----------------------------

The second review read the architecture and the specification without
simulation. Each of its cases was run as the shortest simulation that shows it,
on the schematic netlist of one stage with ideal 100 pF of decoupling, a
5.12 pF load and ideal switches in the testbench. The run is
``make review`` (``tclsh benches/review/run.tcl``), and tests/review.test checks
its peaks against charge sharing, its shift of the mean level against the
hand term and its residual against a run at half the time step. The cases are
listed below by number.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Result of the run and fix
     - Covering test or run
   * - 1
     - The settle bench switches only loads precharged to 0 V, so VCM is
       never tested with a load at 1.0 V that pushes charge into it. N2
       cannot sink, and no binding row sets N4's current, so a weak N4 lets
       VCM creep up under repeated loads.
     - high
     - The first-cut VCM stage holds it. N4 carries 11.9 uA at tt, ss_cold
       and ss_hot, so a 1.0 V load cannot hold VCM up, and the final value
       after five events stays within 0.001 mV of idle. The 1.0 V load
       still gives the worse residual at every corner run (0.106 mV at tt,
       0.024 mV at ss_cold and 0.384 mV at ss_hot, against 0.062 mV,
       0.012 mV and 0.254 mV after a 0 V load). The peaks of 24.0 mV to
       24.1 mV agree with the 24.4 mV of charge sharing.
     - benches/settle.sp switches a load at 0 V onto one VCM stage and a
       load at 1.0 V onto another, and prints the worse residual as
       vcm_residual_mv (stretch row vcm_settle). In the CI run the worst
       was 3.42 mV at sf_hot, unmet and pending. tests/settle.test picks
       the worse with either load the larger. didas size gives N4 of the
       VCM stage the charge of a 1.0 V load over a quarter of the window
       (6 uA), which removes the charge but leaves the slow VCM loop to
       recover.
   * - 2
     - The residual is taken against the level just before the next
       identical event, after the first event is dropped. A slow OTA lets
       G settle high after repeated dips, so VREF_OUT ends each cycle above
       its idle level while the residual row still passes.
     - high
     - The first-cut VREF stage does not show it. With ten binary loads
       (5.12 pF halving down to 0.01 pF, one each 5 us) the largest
       distance of VREF_OUT from its idle level, from 2 us after each event
       up to the next and counted from the first event, is 0.004 mV at tt
       and 0.037 mV at ss_hot. The final values return to idle within
       0.001 mV. Dropping the first event would have hidden the largest
       window (0.019 mV at ss_hot without it).
     - benches/settle.sp prints vref_level_mv, the largest distance of
       VREF_OUT from its idle level from 2 us after each of eight events,
       counted from the first, under loads of 5.12, 5.12, 5.12, 0.32,
       2.56, 0.08, 1.28 and 0.02 pF. It is the binding row vref_level of
       signoff/dual_refbuf.toml at 0.49 mV. In the CI run the worst was
       0.240 mV (ss_hot). The closure of didas size closes on the worse of
       this and the locked residual; it was the level that bound at 13
       units (0.217 mV on the schematic).
   * - 3
     - The offset budget lowers VREF_OUT by n UT ln(1 + Iavg/I4) for the
       average DAC current. At 125 C this term alone uses the whole 3 mV,
       although a settled output carries no such shift.
     - high
     - The case holds. At ss_hot the VREF stage gives -0.008 mV without
       load, and the final values before each event under a 5.12 pF load
       every 5 us equal it to 0.001 mV from the fifth event on. The hand
       term is -2.47 mV (n = 1.3, UT = 34.3 mV, Iavg = 1.02 uA,
       I4 = 18 uA). It describes the shift of the level averaged over a
       whole period (-2.52 mV simulated), not the level that the DAC
       samples.
     - The loaded offset settle.vref_offset_mv (stretch row
       vref_offset_loaded) lay between -0.192 mV and +0.102 mV in the CI
       run. The offset split of didas size holds the OTA's finite gain,
       the divider current and the sf and fs threshold scaling as
       systematic terms, and no average-current term.

4 Findings of the third review
------------------------------

The third review read the changed plan after the first cut was measured,
with short simulations on copies of the first-cut VREF stage. Its findings
are listed below by number.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The divider current flows in N1 and not in N2, and it cannot be
       trimmed out in whole N3 fingers. A 25 Mohm divider moves VREF_OUT
       by +0.81 mV at tt and about +1.6 mV at ff_hot with the model card's
       temperature coefficient, which leaves a sigma of only 0.40 mV.
     - high
     - A res_xhigh_po of R_div/k from VREF_OUT to VSS, drawn from the same
       segments, so that N2 carries k times the divider current at every
       resistor corner and temperature. The 2 % rule and the finger trim
       are dropped.
     - tests/divider.test (divider-3.3) runs the extracted core at ff_hot
       and ss_cold with the body of every segment scaled by the model
       card's temperature term, and again without the divider and its
       load. VREF_OUT - VREF_IN read 0.0408 mV against 0.0409 mV at ff_hot
       and -0.0345 mV against -0.0381 mV at ss_cold, within the 0.1 mV of
       the test.
   * - 2
     - Matching area added to the OTA loads its internal nodes. Twenty
       times the matched area at the same currents gives 24.9 dB of
       peaking of V1 over the input at tt and a residual of 10.2 mV.
     - high
     - Budget lines for the V1 pole, the two mirror poles and the area of
       the capacitor at G, low gm/ID and long L for loads, sinks and
       mirrors, a higher N1 current, and the peaking of V1 over the input
       held to at most 1.25 dB at every corner.
     - The binding rows vref_peak and vcm_peak of
       signoff/dual_refbuf.toml, from benches/ota.sp, at all nine corners
       in the CI run. The worst figures were 0.509 dB (VREF stage, ff_cold)
       and 0.933 dB (VCM stage, ff_cold) against 1.25 dB. didas size sets
       the capacitor at G from the time constants of the load node, the
       mirror node and V1, and its closure grew it in steps to 21
       and 26 MIM fingers on the schematic's peaking. The proof's loop gain
       gave a phase margin of 52.5 to 63.7 degrees. tests/benches.test
       (benches-2.2) checks the peaking against the hand figure of an
       ideal stand-in with the larger bump at either end of the sweep.
   * - 3
     - VCM - VREF_OUT/2 cancels the VREF OTA's offset but not the offset
       between V1 and VREF_OUT, so budgeting the VCM stage and divider to
       the whole allowance fails vcm_error.
     - medium
     - VCM is budgeted as its own stage, the divider and half of the VREF
       follower terms.
     - The core feeds the VCM stage from the divider on V1 of the VREF
       stage, so vcm_error carries half of the offset between V1 and
       VREF_OUT and the divider's own mismatch. The offset split of didas
       size budgets VCM as its own stage, the divider and half of the VREF
       follower terms (0.229 mV). In the CI run the 40-sample figures of
       the extracted core at tt were 2.35 mV for vcm_error and 1.95 mV for
       vref_offset (mean plus 3 sigma), both met. The proof predicted the
       sigma of VCM at 0.782 mV against 0.708 mV simulated.
   * - 4
     - The 1.18 factor covers the spread of the sampled sigma but not of
       the sampled mean, so a design at the limit fails about one fixed
       seed in ten.
     - medium
     - The sizing holds \|mean\| + 3.8 x sigma inside 3 mV.
     - didas size shrinks its budget until the drawn devices hold
       \|mean\| + 3.8 x sigma inside 3 mV (2.97 mV and 2.98 mV), and
       tests/size.test (size-5.2) checks both outputs.
   * - 5
     - The expected droop ignores the capacitance of the pin itself, which
       grows with N2 and N4.
     - low
     - The expected droop includes the pin capacitance of the extracted
       netlist.
     - tests/benches.test (benches-6.2) at tt. The extracted core has
       0.660 pF at VREF_OUT (the imaginary part of its admittance over
       omega at 100 MHz, loops running, no decoupling). Charge sharing
       of 5.12 pF from 1.0 V then gives 48.40 mV, and the settle bench
       prints 47.59 mV, 1.7 % lower, inside the 2 % of the test. N2
       also delivers charge while the load is shared, which the hand
       figure leaves out.

5 Reliability probe of the landed release
-----------------------------------------

A reliability probe tried the landed release as a new user would, with bad
input to every command, and read the tests for checks that cannot fail. One
bench fault was found at a crossing of the specification's ranges. Each item
is listed below with its failing case, the fix and the tests that cover it.
Each covering test failed on the release before the fix, except where the
entry says otherwise. Every command now refuses bad input with exit status 1
and one line that names the file, the key and the bad value, and writes its
outputs under partial names (didas/output.tcl) that are renamed only when the
whole step has passed its own checks (tests/output.test).

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - ``didas size`` with -knobs, -o, -report, -predictions and -record
       exits 2 ("-record needs -closure") after it has written the first
       three outputs.
     - medium
     - Every option and pair of options is checked before any work (an
       option given twice, -record without -closure, -closure with
       -knobs, an output that is another output, the datasheet or an
       input, an output under a plain file, a closure folder that holds
       other files), and the outputs are written as one set.
     - tests/size.test size-8.1 to size-8.7 and size-8.12 to size-8.15.
   * - 2
     - ``didas tables`` with a failing .op check exits 1 but leaves 30
       tables, and ``didas size`` sizes from them.
     - high
     - The tables keep their partial names until the .op check passes and
       are removed when it fails. The table loader refuses a folder with a
       partial or a missing table and names it. ``didas pelgrom`` writes
       its two files the same way.
     - tests/tables.test tables-10.1 to tables-10.5, tests/size.test
       size-11.1, tests/pelgrom.test pelgrom-10.1 to pelgrom-10.3.
   * - 3
     - A sizing file without the VCM stage is accepted by ``didas
       schematic``, whose core netlist then instantiates a cell that it
       never writes.
     - medium
     - The sizing reader requires both stages and the core section and
       refuses an unknown stage. Every refusal of the reader names the
       file.
     - tests/sizing.test sizing-2.8 to sizing-2.11 (and the file named
       in every refusal of sizing.test), tests/schematic.test
       schematic-3.10 and schematic-3.11.
   * - 4
     - A closure record with vref_sink 0 dies on a divide by zero, and 1
       or 3 units pass below the rule's least of 4.
     - medium
     - Every knob of a record is a plain whole number within its range
       (vref_sink from the rule's least of 4 to what the current budget
       allows, vcm_sink from the VCM slew check to the current budget,
       vref_comp and vcm_comp from 0 to the rule comp_most of 64 MIM
       fingers), and the message names the record, the knob and the value.
     - tests/size.test size-7.5 to size-7.11 and size-9.1 to size-9.18,
       each bound just met and just passed on both sides.
   * - 5
     - Garbled datasheets (conditions as a list, parameters as a number,
       a spec as a word, supply_current without a unit, with only a
       minimum or with a maximum of -80 uA) fail with raw Tcl messages or
       pass, an output that cannot be written prints a Tcl trace, and a
       datasheet without a corner exits 0 with "Current budget: not made".
     - medium
     - The datasheet reader checks the type of every table, bound and
       unit and names the file, the key and the value. The current budget
       is always made, so a datasheet without a corner fails, and the
       supply_current maximum must be above zero. ``didas budget -o`` and
       ``didas schematic`` refuse an output that cannot be written before
       any work.
     - tests/budget.test budget-1.3 and budget-8.1 to budget-8.15,
       tests/schematic.test schematic-3.12 and schematic-3.13.
   * - 6
     - ``didas size -j 0`` and ``-j abc`` are accepted with -knobs, and the
       usage strings leave out -knobs, -record, -tables and -pelgrom.
     - low
     - -j is checked in every mode. One usage string of ``didas size``
       serves both places and names every option. A wrong call of any
       step prints that step's usage in one line and exits 1, and an
       unknown step is named.
     - tests/size.test size-8.8 to size-8.11, size-8.13 and size-8.14,
       tests/schematic.test schematic-3.5 and schematic-3.14.
   * - 7
     - bin/didas-headroom leaves out a role that is missing from the
       extraction, and the headroom reader skips devices of any other
       model without a word.
     - medium
     - A role of the sizing without a device in the extraction fails and
       is named with its cell, and a device of a model that the report
       does not know fails. Only the MIM capacitor is skipped.
     - tests/headroom.test headroom-1.6, headroom-2.4 to headroom-2.7,
       headroom-4.4 and headroom-5.1. ``make headroom`` wrote
       doc/headroom.rst unchanged in a run of the working checkout.
   * - 8
     - tests/layout.test counted the latch-up markers of Magic's full DRC
       on the wide-finger case (sizing_didas.tcl), which made the project
       write a DRC judge, and printed 0 for a GDS that did not exist.
     - medium
     - The count and its test (layout-1.7) are removed. ``make cases``
       draws the case with its netlist, and signoff/layout_cases.toml
       gives it the kit's DRC (latch-up rules included), LVS and
       extraction with ``--only drc,lvs,pex``, because that configuration
       has no bench.
     - The CI run, which runs that configuration before the sign-off.
   * - 9
     - schematic-1.5 and size-7.4 compared the committed views with what
       the commands write, but ``make`` rewrote those views before the
       tests, so both passed on a stale commit.
     - high
     - The build writes the sizing file and the netlists, schematics and
       symbols into build/, and the layouts, benches and tests read them
       there. Four [[rebuilt]] entries of signoff/dual_refbuf.toml compare
       every committed view with the one just built, and ``make`` changes
       no committed file. The two tests are removed.
     - The rebuilt check of the sign-off. A run with the committed views
       of the earlier release (whose first lines name another sizing
       path) failed it on all 15 files, and a run after ``make views``
       passed 16 of 16.
   * - 10
     - ``didas prove`` exits 0 whatever it misses, and prove-6.1 asserted
       that.
     - medium
     - The proof exits 1 on any miss that its list of known misses
       (didas/sizing/prove_misses.txt, one comparison a row with its
       reason) does not hold, and reports a listed comparison that passes.
     - tests/prove.test prove-6.1, prove-8.1 to prove-8.12 and prove-9.1
       to prove-9.12. ``make prove`` at 3 workers exited 0 with its 14
       listed loop-crossing misses and 1 with one of them taken off the
       list.
   * - 11
     - tests/misses.txt matched bare names, and fingers.test and
       measure.test had names outside any group (extracted-netlist).
     - low
     - Every test is named GROUP-N.M after its file, and the runner fails
       a test outside its file's group and a listed miss that is not a
       grouped name. A listed miss matches the whole name.
     - tests/runner.test runner-3.4, runner-3.5 and runner-4.1. runner-3.5
       (a shorter listed name does not list a longer failing one) also
       passed before the fix.
   * - 12
     - bin/didas-benchmark rebuilt the closure's run count from its log
       (107 against 98), and the closure's time was given as 13 minutes,
       about 16 minutes and about half an hour.
     - low
     - The closure counts the ngspice runs as it starts them and its
       record gives the runs, seconds and workers of the run that made it
       (98 runs in 1005 s with 4 workers on a shared 8-core machine). The
       benchmark reads the record, and the documents quote it.
     - tests/size.test size-10.1 (a stand-in ngspice counts one run a
       corner) and size-10.2.
   * - 13
     - The dc bench at ff with high resistance and capacitance, 3.6 V and
       -40 C voided sample 25 of its 40 with an ngspice error during
       dynamic gmin stepping.
     - high
     - Every bench sets ngspice's node damping, so that no step of the
       operating-point search throws a divider segment out of range. The
       figures at the nine corners did not change. The crossings are
       corners of signoff/crossings.toml and are listed in section 10 of
       the datasheet.
     - tests/crossing.test crossing-1.1 to crossing-1.3, which also runs
       the deck of sample 25 without damping and expects the error.


6 Fourth review and review of the signed-off core
--------------------------------------------------

After the core was signed off, one review read the plan for the top cell
(fourth review) and another worked cases on the extracted core of the CI
run at 20 to 22 points of the ranges (review of the signed-off core). The
findings that were repaired on the top cell's schematic, before its layout,
are listed below. Both reviews name the
same settling case, so it is one entry. Entries are numbered 4.N for the
fourth review, C.N for the review of the signed-off core and B.1 for the
model bin edges, which were found while checking C.2. The sizing was closed
again on the schematic of the top cell, and every figure of the core in
this section comes from that sizing. Findings 2 to 5 of the fourth review
and finding 3 of the review of the signed-off core belong to the top cell's
layout, the start-up bench and the hand-over views, which were not built
then. Findings 2 and 4 are repaired with the top cell's layout and the
start-up bench (section 8). Findings 3 and 5 of the fourth review and
finding 3 of the review of the signed-off core remain open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 4.1, C.1
     - The decoupling moves with its corner. An array drawn to 100 pF at
       tt reads about 112 pF at the cap-high corner of ss_hot, and one
       30 um finger reads 1.818 pF at tt, 2.040 pF at cap-high and
       1.608 pF at cap-low. With the sizing closed on ideal 100 pF, the
       settle bench on the extracted core read 0.507 mV (residual) and
       0.509 mV (level against idle) at ss_hot with an ideal 112.2 pF,
       against 0.49 mV. The residual at 2 us lies on the steep part of the
       recovery, and the closure had chosen its sink count where the
       residual is not monotonic in it.
     - high
     - ``didas size`` writes the two decoupling arrays into the sizing
       file from the datasheet's decoupling condition, as the fewest
       30 um fingers that read at least 100 pF at tt with the model's
       area rule (56 fingers, 101.8 pF at tt, 114.2 pF at cap-high and
       90.0 pF at cap-low), and ``didas schematic`` writes the
       top cell dual_refbuf. The closure runs its benches on that
       schematic, where the arrays and each DAC load are kit MIM and move
       with the capacitor corner (then copies in benches/top/, since
       replaced by the sign-off benches of benches/ themselves). It judges every
       design at every corner, because the worst corner moves with the
       sink current (sf_hot and fs_hot ring at many units, ss_hot recovers
       too slowly at few), and closes at the least passing count whose
       count one below fails. On the top cell the closure tried 18, 14,
       16 and 15 VREF sink units and closed at 15, with a worst level
       against idle of 0.280 mV at ss_hot against the 0.349 mV target,
       where 14 units read 0.491 mV. The sizing closed on ideal 100 pF
       had 13 units.
     - The closure record didas/sizing/closure.tcl (90 ngspice runs in
       387 s with 5 workers on a shared 8-core machine, and its log of
       every design tried).
       tests/decoupling.test decoupling-1.1 to decoupling-1.3 of that
       release ran the settle bench of the sign-off on the extracted core
       at ss_hot with an ideal 112.2 pF on each output: 0.269 mV residual
       and 0.268 mV level against idle, and a droop of 42.1 mV against
       43.6 mV by charge sharing (run of ``make test`` in the working
       checkout). With 100 pF the CI run gave 0.113 mV at ff_cold as the
       worst residual and 0.111 mV as the worst level. tests/size.test size-13.1 to
       size-13.7 (the array count, 55 fingers refused) and size-15.1 to
       size-15.7 (the search, with a failing count above the least
       passing one).
   * - C.2
     - The psrr bench fed IBIAS from an ideal source. With IBIAS from a
       pfet_g5v0d10v5 mirror of L = 2 um on the same VDD, a short-channel
       source that a constant-gm bias could give, vcm_psrr_200k read
       -38.6 dB at ff_hot against -40 dB.
     - medium
     - Both psrr benches of that release (benches/psrr.sp of the sign-off
       and benches/top/psrr.sp of the closure, since merged into one) fed
       IBIAS from a pfet_g5v0d10v5 mirror of W = 16 um and L = 1.5 um on
       VDD, off the model's bin edge at 2 um (L = 3 um since item 6 of
       section 7). A second cell on an ideal 1 uA source
       gives the stretch rows vref_psrr_200k_ideal and
       vcm_psrr_200k_ideal. The closure holds 6 dB of margin with the
       mirror. Without the filters the mirror took the closure past that
       margin: the psrr bench on the top cell gave -42.06 dB for
       VREF_OUT at fs_hot (a closure run of the working checkout before
       the filters), and on the previous sizing -37.7 dB for VCM at
       ff_hot on the schematic core. The gate line of N3 and N4 in both
       stages
       now runs through 7 segments of res_xhigh_po_0p35 (1.0 Mohm), which
       with their gate capacitance of a few pF forms a pole of tens of kHz.
     - The closure's psrr log in didas/sizing/closure.tcl: -52.03 dB
       (VREF_OUT, ff_hot) and -46.71 dB (VCM, ff_hot) with the mirror,
       and -65.61 dB and -57.99 dB with the ideal source.
       The rows vref_psrr_200k and vcm_psrr_200k of the sign-off run:
       -49.39 dB (fs_hot) and -45.31 dB (ff_cold) on the extracted core
       in the CI run, with -50.07 dB and -45.94 dB on the stretch rows
       of the ideal source. tests/size.test size-14.1 to size-14.5 and
       tests/schematic.test schematic-5.1 to schematic-5.5 (the filter),
       tests/benches.test benches-3.1 (the mirror source on stand-ins).
   * - B.1
     - Lengths on the model bin edges. The 5 V FET models are binned in
       length at 0.6, 0.8, 1, 2, 4, 8 and 20 um. The core drew its tails
       and four bias PMOS at 2 um, the cascodes at 1 um and the input
       pairs, N1 and N2 at 8 um, and the device tables sampled 1, 2, 4 and
       8 um, all on edges. With IBIAS from a mirror at L = 2 um the
       sign-off's compatibility mode gave -43.7 dB or -38.6 dB of VCM
       PSRR with the way the length was written.
     - medium
     - The tables sample 1.1, 1.5, 1.9, 2.1, 3, 3.9, 4.1, 6, 7.9, 8.1, 12
       and 16 um and interpolate only between samples of one bin. Every
       drawn length keeps 0.1 um from an edge (cascodes 1.2 um, tails and
       bias PMOS 2.5 um, pairs, N1 and N2 9 um), a length chosen on the
       0.5 um grid steps up off an edge, and ``didas size`` refuses a
       sizing with a length within 0.1 um of an edge.
     - tests/tables.test tables-6.7, tables-6.8 and tables-11.1 to
       tables-11.20, tests/size.test size-2.5 and size-12.1 to
       size-12.25 (size-12.16 shows the length choice stepping off an
       edge, and size-12.25 reads the built sizing). ``make prove
       JOBS=4`` on the re-sized schematic (657 ngspice runs) gave 17
       misses in 353 comparisons, all of them loop crossings on the list
       of the proof, and the offset sigma within 1 % (VREF_OUT) and 16 %
       (VCM) of 300 mismatch samples at tt.

The re-sizing changed the extracted core's devices and nodes, and with them
the case of item 13 of section 5. Sample 25 at ff_rchigh_cold_3v6 now
converges without node damping. Of the first 40 samples at that crossing,
samples 3, 4 and 23 still end in the ngspice error without damping (a run of
``signoff sim signoff/crossings.toml dc`` with 40 samples in the working
checkout, each deck then run again without damping), and all 40 pass with
it. tests/crossing.test now runs the first 3 samples and takes sample 3 as
its case.

7 Review of the re-sized core
-----------------------------

A review of the core closed on the top cell's schematic worked cases by
.op, transient and noise runs on that schematic and by Monte Carlo on the
extracted core, and a reliability probe tried bad input to every reader.
Its items are listed below by the number that the repair gives them. Each
covering test or run failed on the release before the repair and passed on
it, except where the entry says otherwise. The figures were made before the
top cell was laid out, on the extracted core with ideal decoupling or on
the top cell's schematic. Finding 3 (the slow recovery of VCM after a bias
or supply step and at power-up) was left to the start-up bench of the top
cell. That bench now gives the start-up time after a power-up at every
corner (section 8), and the recovery after a bias or supply step has no
bench yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - ``tclsh bin/didas budget tests/cases/study_budget.yaml`` exited 1
       with "key 'PDK' is missing, so corners cannot be checked" and
       printed none of the five figures of the sub-nW reference study.
     - medium
     - The command prints the settling budget of any datasheet. Only the
       current budget needs the kit and the corners, so a datasheet
       without them gets a line that says why the current budget is not
       made, and one with a supply_current row but no kit or corner is
       still refused.
     - tests/budget.test budget-1.3 runs the command on the study's case
       (exit 0, 43.9 nA, 176 nA, 35 kHz, 393 pF and 1.57 nF, the report
       file equal to what is printed), budget-1.4 to budget-1.8 (only a
       kit, only corners, a supply_current row without a kit or a corner,
       the buffer's full budget with -o).
   * - 2
     - A datasheet key given twice was accepted and the last one won
       (``typical: 10`` then ``typical: 20`` under dac_unit_cap gave a load
       of 10.2 pF, exit 0, from ``didas budget`` and ``didas size``).
     - medium
     - The datasheet reader scans the file's lines for a key repeated
       under one parent, in block and in flow mappings, and refuses it
       with the key, its parent and both line numbers.
     - tests/datasheet.test datasheet-1.1 to datasheet-1.9 (the issue's
       case, the top level, a condition, a spec bound, a flow mapping,
       look-alikes that must still read), tests/budget.test budget-9.1
       (both commands exit 1).
   * - 3
     - 1e999 passed the number check and ended in "domain error" (VREF_IN,
       DAC unit, decoupling) or in "inf GA left" with exit 0 (the
       supply_current maximum). A VDD minimum above its maximum was
       accepted. A byte-order mark gave "key 'name' is missing".
     - medium
     - Every number the reader takes must be finite, every condition
       holds minimum <= typical <= maximum, a budget figure that
       overflows is refused, and a leading byte-order mark is read as
       YAML allows.
     - tests/budget.test budget-9.2 to budget-9.9, tests/datasheet.test
       datasheet-2.1 to datasheet-2.7 and datasheet-3.1 to datasheet-3.5
       (the range of a condition, which the IBIAS range of item 6 uses).
   * - 4
     - ``didas schematic`` wrote W=inf for a width of 1e999, and 18 views
       for ncas_fb at L = 1, 2, 4 or 8 um, on model bin edges.
     - medium
     - The sizing reader, which the schematic, the layouts and every
       other step share, takes only finite numbers, sizes above zero, and
       no FET length within 0.1 um of a bin edge, by the same rule as
       ``didas size``. The sizing cases of the tests and the review's
       first cut moved their lengths 0.1 um off the edges, and the proof's
       test predictions were made again from the moved first cut by their
       committed generator (tests/cases/prove_predictions_make.tcl).
     - tests/sizing.test sizing-7.1 to sizing-7.18 (bad numbers through
       ``didas schematic``, nothing written), sizing-8.1 to sizing-8.22
       (each edge, lengths just inside and just outside the margin),
       sizing-9.1 to sizing-9.9.
   * - 5
     - A matching coefficient of 0 gave "domain error", 1e999 "integer
       value too large to represent", and -8.27 was sized from.
     - medium
     - The coefficients reader refuses a coefficient that is not finite
       and above zero, and a missing device, naming the file and the
       device.
     - tests/pelgrom.test pelgrom-6.3, pelgrom-6.4, pelgrom-6.6 to
       pelgrom-6.9 and pelgrom-11.1 to pelgrom-11.9 (through ``didas
       size``).
   * - 6
     - The block held its rows only at IBIAS = 1 uA. On the extracted core
       at ss_hot with the decoupling and the DAC load at their cap-high
       values (114.2 pF, 5.75 pF), the settle bench read 0.344 mV at 1 uA
       and 0.555 mV at 0.9 uA against 0.49 mV, and the psrr bench's mirror
       (L = 1.5 um) delivered 1.176 uA at ff_hot, at which the extracted
       core drew 80.47 uA against 80 uA.
     - high
     - The datasheet gives IBIAS a minimum of 0.9 uA and a maximum of
       1.1 uA. Every bench takes ``.param ibias``, and the project's rows
       with ``at = {ibias = ...}`` hold the settling and level at 0.9 uA,
       the supply current at 1.1 uA and the offsets, gains, peaking and
       PSRR at both ends. The closure settles at 0.9 uA, judges the
       peaking and PSRR at both ends and the top cell's supply current at
       1.1 uA, and takes its current budget at 1.1 uA with 94 % of the
       row. It closed at 16 VREF sink units (0.231 mV at ss_hot and
       0.9 uA; 15 units read 0.474 mV there), and the top cell's
       schematic draws 76.9 uA at ff_hot and 1.1 uA. The psrr bench's
       mirror is drawn at L = 3 um. On the previous release's schematic
       core it delivered 1.034 uA to 1.069 uA from 1 uA at the nine
       corners, where L = 1.5 um gave 1.072 uA to 1.176 uA and L = 2.5 um
       up to 1.109 uA (a scratch deck in the working checkout). The
       settle bench takes its DAC load from ``.param cload``.
     - The sign-off rows of the IBIAS range (section 4 of the datasheet,
       from the run that its snapshot names) and psrr_bias_current.
       tests/decoupling.test decoupling-2.1 to decoupling-2.3 of that
       release: 0.302 mV
       residual and 0.307 mV level at ss_hot, 0.9 uA, 114.2 pF and
       5.75 pF on the extracted core, where the same ``signoff sim`` call
       on the previous release's sizing read 0.555 mV and 0.561 mV (run
       in the working checkout). The closure record
       didas/sizing/closure.tcl. tests/benches.test benches-8.1 to
       benches-8.5, tests/size.test size-5.5, size-5.7, size-10.2 and
       size-10.3.
   * - 7
     - The noise bench left out the thermal noise of every res_xhigh_po
       body, which the kit writes as a voltage-dependent resistance that
       ngspice gives no noise. With plain resistors in place VCM noise at
       tt rose by 23 %.
     - medium
     - benches/noise.tcl runs the noise deck on the netlist that sign-off
       supplies, with a source of 4kT/R across every body
       (benches/res_xhigh_po_noise.spice), the body value taken from the
       model card at the corner, and refuses a netlist without a body or
       with a body line that it cannot read.
     - tests/noise.test: one 0p69 segment of 453.5 kohm reads
       86.73 nV/sqrt(Hz) against 86.70 nV/sqrt(Hz) from 4kTR at 27 C, and
       1.75 nV/sqrt(Hz) without the source; the unloaded 1 Mohm filter of
       seven 0p35 segments reads 57.60 uVrms from 1 Hz to 200 kHz
       against 57.58 uVrms by hand. The review's 31.7 uVrms for a plain
       1 Mohm is not the unloaded figure, which sqrt(4kTR x 200 kHz)
       gives as 57.6 uVrms, and was not reproduced. On the extracted core
       at tt VCM noise rose from 28.58 uV to 34.86 uV and VREF_OUT from
       21.94 uV to 22.08 uV (``signoff sim ... noise`` at the nine corners
       in the working checkout, before the closure over the IBIAS range);
       the stretch rows of the datasheet give the figures of this sizing.
   * - 8
     - The PMOS output mirror of the VREF OTA sat 11.3 mV into triode at
       sf, -40 C and 3.0 V and 8.3 mV at ff, -40 C and 3.0 V, and
       bias_cas had 29 mV against its 50 mV rule at fs_cold, by .op on
       the schematic core.
     - medium
     - bias_pcdiode goes from W = 1.0 um, L = 4.5 um to W = 1.25 um,
       L = 9 um, so that VBPC leaves the mirror more than 100 mV above
       its VDSAT, and bias_casbot from W = 1.0 um, L = 9 um to W = 1.25 um,
       L = 8.5 um, which lowers VCAS for bias_cas. ``make headroom`` runs
       the extracted stages at the nine corners and the ten crossings.
     - ``make headroom`` on the closed sizing (doc/headroom.rst, exit 0):
       every role of both stages keeps at least 109 mV at all 19 points
       (bias_cas 109 mV at fs_cold, the VREF mirror 111 mV at sf_cold),
       where the previous release failed it with -14 mV on the mirror.
       The point sf, -40 C, 3.0 V is in neither list; a grid of 30 points
       on the schematic stages (5 processes, 3 temperatures, 3.0 V and
       3.6 V) in the working checkout gave the mirror 111 mV there.
       tests/headroom.test headroom-4.5, headroom-5.2 to headroom-5.4,
       headroom-7.1 to headroom-7.8 and headroom-8.1 to headroom-8.5.
   * - 9
     - Datasheet section 8 gave 26 segments of 165.87 um with k = 13/4,
       while the sizing held 30 segments of 143.75 um and k = 15/4.
     - low
     - bin/didas-datasheet writes the sizing tables of the datasheet from
       the sizing file and the size report, and its results tables from
       doc/results/dual_refbuf.csv, a snapshot of a whole sign-off run
       that names the run. ``make`` writes them into build/doc/tables/,
       and a [[rebuilt]] entry compares them with doc/tables/.
     - New with the generator: tests/doctables.test (the worst pick in both orders, a missing,
       garbled or stale snapshot, the divider's count and k against the
       built netlists) and the [[rebuilt]] check of sign-off.

With the sizing closed over the IBIAS range the pins of the core's two rows
moved, and the divider's VSS stub and a stage's VSS stub came to stand
0.41 um apart, 0.13 um of metal 2 between them, which both DRC decks
refused (a sign-off run in the working checkout). The core generator had
taken both for one net, although each runs to a track of its own. It now
names each pin by its track when it sets the rows apart, and keeps two
stubs of one track either overlapping or at the metal 2 spacing
(tests/core_layout.test core-layout-5.1 to core-layout-5.3). The 16 sink
units also make k = 16 / 4, for which the least segment count of the
divider was 8 segments of 539 um, drawn side by side 551 um tall, and the
core grew from 277,131 um2 to 415,170 um2 (a sign-off run in the working
checkout). The sizing now keeps every divider segment at most 150 um long
and the matching load even, which gives 32 segments a half and a load of
16 (tests/size.test size-4.1 and size-4.5 to size-4.7). A load of 15,
which 30 segments gave, cannot stand half inside each end dummy: its
centroid lay 2.5 segment pitches from the halves' (tests/divider.test
divider-1.2 on that sizing), and the divider generator, which compared
only the halves, drew it. The generator now also stops on the load's
centroid (tests/core_layout.test core-layout-4.3). The case of
tests/crossing.test also moved: sample 3 at ff_rchigh_cold_3v6 converges
without node damping on this sizing, so crossing-1.3 stands in
tests/misses.txt.

8 Top cell
----------

This release lays out the top cell dual_refbuf with its two decoupling
arrays (datasheet section 9), moves every sign-off bench onto its extracted
netlist and adds the start-up bench (datasheet section 10). It repairs
findings 2 and 4 of the fourth review, which are listed below. The sign-off
run named below is the sign-off run of the working checkout at commit
564a4c4 (``signoff run signoff/dual_refbuf.toml -j 6 -v``, verdict PASS).

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 4.2
     - Resistance extraction cannot fit CI and gains nothing at 2 us.
       "rc" on the core gives about 67,000 resistors, a dc operating
       point of 124 s instead of 4 s and a settle run of more than
       20 minutes, about 5 hours of CI on 2 cores. The DAC charge shares
       through about (100 ohm + R_strap) x 4.9 pF, and 2 us after the
       event the array draws about 60 nA, so 10 ohm of strap adds 0.6 uV.
     - high
     - Sign-off extracts the core and the top cell with parasitics "c" and
       runs every bench on the extracted top cell, arrays and wiring
       included. Each strap is 20 um of metal 4, 12.5 squares long for
       VREF_OUT and 13.1 squares for VCM. The datasheet bounds its
       resistance by hand from the kit's sheet resistance and temperature
       terms, 0.57 ohm and 0.60 ohm at the nominal corner and 0.87 ohm
       and 0.91 ohm at the high corner and 125 C, under 1.6 ohm with a
       whole column strip in series, which adds at most about 0.1 uV to
       the residual at 2 us. The dc rows on a resistance extraction, with
       the IR term of finding 3, are not built yet and stand in
       signoff/pending (didas:rc).
     - The sign-off run: DRC and LVS of both cells (515 devices of the
       top cell and 403 of the core match), extraction with capacitance
       only (23,126 fF of wiring in the top cell, 12,378 fF in the core),
       and every bench on the extracted top cell, with the settle rows met
       at every corner (worst 0.423 mV, vref_settle_ibias at ss_hot and
       0.9 uA). The decap bench read 107.095 pF (VREF_OUT) and
       107.089 pF (VCM) at tt in the sign-off run, against 106.993 pF and
       106.989 pF by hand from the drawn area, the kit's area rule and
       Magic's densities of metal 4 over metal 3 (didas/decoupling.tcl in
       a run of tests/decap.test in the working checkout, whose 26 tests
       passed). At ss and ff it read
       119.520 pF and 95.326 pF for VREF_OUT (``signoff sim
       signoff/dual_refbuf.toml decap`` at the nine corners in the working
       checkout). tests/decap.test holds the bench within 3 % of the hand
       figure at tt and fails on half and on double the figure.
   * - 4.4
     - The start-up row cannot see a second state. Its level was taken
       against the final value of the same transient, and a latched
       state is static, so it reads about zero.
     - medium
     - The start-up bench powers the extracted top cell up from zero
       (VDD ramped to the corner's supply in 20 us, every node at 0 V,
       the bias current on) and takes each output 2 ms after the ramp
       against an operating point of the same deck started from .nodeset
       values at the intended state. It has no power-up fallback, and an
       operating point more than 50 mV from the intended state prints no
       figure, which fails the run. The rows vref_startup and vcm_startup
       hold at most 0.49 mV at the nine corners, and their _ibias rows at
       0.9 uA and 1.1 uA. The bench also prints the start-up time.
     - tests/startup.test startup-1.1 runs the bench on a stand-in top
       cell that latches with VREF_OUT 0.5 V high and VCM near 0 V, which
       must print 499.955 mV and 479.956 mV (the hand figures) and fail
       both rows. startup-1.2 shows that the last 1 ms of the same
       transient moves by less than 1 uV, so a level taken from it would
       pass. startup-1.3 and startup-3.1 show that a stand-in whose
       operating point is not at the intended state prints no figure. All
       ten tests of the file passed in a run of ``tclsh
       tests/startup.test`` in the working checkout, and the latched
       stand-in printed 499.955 mV and 479.956 mV. In the sign-off run the
       rows read at most 9.7e-8 mV (VREF_OUT, ss_cold) and 1.0e-6 mV
       (VCM, ss_hot) at 1 uA, and 1.0e-7 mV and 1.1e-6 mV at the ends of
       the IBIAS range. The start-up took 28.8 us to 42.2 us (VREF_OUT)
       and 357.8 us to 674.3 us (VCM) over the nine corners and the
       range. By hand VCM enters 0.49 mV at 524 us at tt, from the time
       constant of MID (6.80 Mohm with 10.9 pF, 74.2 us), against
       503.9 us simulated.
