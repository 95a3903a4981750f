Design review table of the dual reference buffer
=================================================

1 Scope
-------

This table follows every finding of the design review of the architecture and
every case of its second review. Each entry gives the failing case, its
severity, the fix and the test or run that covers it. Where the covering part
is not built yet, the entry names that part, and the part stands in
signoff/pending until it exists. A figure quoted below names the run that made
it. The CI run is ``bash .ci/run``, whose sign-off step is
``signoff run signoff/dual_refbuf.toml`` on the extracted stage netlists.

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
     - Not built. The divider (pending row didas:cell:refbuf_divider) with
       the dc bench (didas:bench:dc) will cover it through vref_offset_pvt
       and vcm_error_pvt at ff_hot and ss_cold. The hand temperature term
       is a test of the Didas tables step (didas:tables).
   * - 2
     - VDD couples into G through the gate-drain capacitance of the
       follower drains, so the 200 kHz PSRR misses -40 dB.
     - high
     - NMOS cascodes cas1 and cas2 on the N1 and N2 drains, with their gate
       VCAS taken from a stack referenced to VSS (bias_castop and
       bias_casbot), and two 30 um x 25 um MIM capacitors at G. Both are
       built in both stages and pass DRC and LVS in the CI run.
     - The psrr bench (didas:bench:psrr) is not written yet. It will cover
       the finding through vref_psrr_200k and vcm_psrr_200k at every
       corner, which stand in signoff/pending until then.
   * - 3
     - The droop at the pin kicks G through Cgs of N2, so the recovery is
       set by the OTA loop and the residual grows past the one-pole figure.
     - high
     - The settling budget is to carry two poles and the kick fraction,
       and the residual is the largest error from 2 us up to the next
       event. The first-cut stages put two 30 um x 25 um MIM capacitors at
       G, which lowers the kick fraction.
     - Not built. The settle bench (didas:bench:settle) will cover it
       through vref_settle, and the Didas proof (didas:prove) through its
       prediction of the residual.
   * - 4
     - Two followers at 445 uS, the replicas, the bias and two OTAs of
       60 uS need 81.4 uA at ss_hot, past the 80 uA row.
     - high
     - The VCM follower is sized for VCM's binding rows only, and each
       OTA is to get its own line in the current budget. The first-cut
       sizing gives N4 12 fingers of about 1 uA in the VCM stage against
       18 in the VREF stage. The current budget itself is not built.
     - Not built. supply_current needs the dc bench (didas:bench:dc), and
       the current table against .op is part of the Didas budget and
       proof (didas:budget, didas:prove).
   * - 5
     - The settle_9bit fault cannot fail, because the f_ug rule settles
       both 9 and 10 bits far inside 0.49 mV.
     - medium
     - The sizing closes on the simulated residual with a target of
       2^-(N+1) x VREF_IN / m and a fixed margin m.
     - Not built. The fault entry (didas:fault:settle_9bit) and the Didas
       sizing closure (didas:size) will cover it.
   * - 6
     - The offset is judged without the DAC load, which draws 1.02 uA on
       average from N2.
     - medium
     - The settle bench prints the loaded offset for the stretch row
       vref_offset_loaded. Case 3 of the second review below shows that
       Didas must not add the average-current term to the offset budget.
     - Not built. The settle bench (didas:bench:settle) will cover it.
   * - 7
     - The OTA gain measured on the bare OTA has neither its bias nor its
       output level, and fails a good circuit.
     - high
     - benches/ota.sp measures the gain inside each stage's own loop,
       A = v(G)/(v(input) - v(V1)) at 1 Hz, with G and V1 labelled in the
       stage layouts.
     - Covered by vref_ota_gain and vcm_ota_gain on the extracted stages at
       all nine corners in the CI run. In the run of ``bash .ci/run`` on a
       clean clone of this release, the least figures were 80.5 dB (VREF stage, fs_cold) and 84.5 dB
       (VCM stage, sf_hot) against 60 dB.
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
     - Not built. The Didas proof (didas:prove) and the sizing
       (didas:size) will cover it.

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
     - Not built. The settle bench (didas:bench:settle) must switch loads
       at 0 V and at 1.0 V onto VCM and report the worse residual, and
       the Didas sizing (didas:size) must size N4 to remove the charge of
       a 1.0 V load within the settling window. Both rules stand in those
       pending rows.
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
     - Not built. The settle bench (didas:bench:settle) must also report
       VREF_OUT from 2 us after each event against its idle level, from
       the first event and with changing load sizes, and the Didas sizing
       (didas:size) must close on the worse of this and the locked
       figure. Both rules stand in those pending rows.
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
     - Not built. The Didas sizing (didas:size) must leave the
       average-current term out of the mean offset of its offset split and
       take the loaded offset from the settle bench, whose stretch row
       vref_offset_loaded stays. The rule stands in the pending row
       didas:size. The covering figure will be settle.vref_offset_mv
       (didas:bench:settle).
