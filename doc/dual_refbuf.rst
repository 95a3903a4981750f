Dual reference buffer datasheet
===============================

1 Design
--------

The dual reference buffer drives the capacitor DAC of a SAR ADC on SKY130. It
takes a 1.0 V reference at VREF_IN and delivers VREF_OUT at VREF_IN and VCM at
VREF_OUT/2. Each output is a replica buffer stage. A cascoded symmetrical OTA
with a PMOS input pair drives the common gate G of a replica follower N1 and
its sink N3, which close the loop at V1, and of an output follower N2 and its
sink N4, scaled from N1 and N3 in whole fingers, which drive the pin. NMOS
cascodes on the follower drains keep VDD out of G, and a MIM capacitor at G
sets the loop. Every device is a 5 V kit device (nfet_g5v0d10v5,
pfet_g5v0d10v5 and cap_mim_m3_1).

This release holds the two stages, refbuf_stage_vref and refbuf_stage_vcm,
sized by a first-cut sizing file from the hand figures of the budget. The
divider that will feed the VCM stage from V1 of the VREF stage, the core
cell, the top cell with its two 100 pF MIM arrays and the Didas sizing are
not built yet, and each stands in signoff/pending.

2 Pins
------

The pins of the block are listed below. The stages have the pins VDD, VSS,
IBIAS, IN and OUT each, and both take their own 1 uA until the core cell
shares one IBIAS input.

========  ========  ===============================================
Pin       Type      Description
========  ========  ===============================================
VDD       supply    3.0 V to 3.6 V
VSS       ground    substrate tie
IBIAS     input     bias current into the block, 1 uA nominal
VREF_IN   input     1.0 V reference from the bandgap
VREF_OUT  output    buffered VREF_IN
VCM       output    VREF_OUT/2
========  ========  ===============================================

3 Conditions
------------

Every figure below comes from the sign-off step of the CI run of this
release, ``signoff run signoff/dual_refbuf.toml`` within ``bash .ci/run`` on
a clean clone, on 2026-12-24. It simulates the benches of benches/ on the
netlists that sign-off extracts from the stage layouts, at the nine corners
of the specification (tt; ss, ff, sf and fs, each cold and hot, from 3.0 V to
3.6 V and from -40 C to 125 C). The rows with 40 samples add mismatch at tt
with fixed seeds.

Until the divider and the top cell exist, the testbenches hold three ideal
stand-ins. The VCM stage input is half of the VREF stage's V1 from an ideal
controlled source, each output carries an ideal 100 pF, and the settle bench
switches its loads with ideal switches of 100 ohm. The settle bench feeds
VCM from V1 of the fully loaded VREF stage without a bypass, so VCM sees the
dips of V1, which the divider's bypass capacitor will smooth.

4 Specification and results
---------------------------

The rows of the locked limits are listed below with the worst figure of the
CI run and the corner where it was found. A row with 40 samples is judged as
the mean plus and minus 3 sigma at tt.

==================  ======================================  ==============  ==============  ==========  =========
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  =========
vref_offset         VREF_OUT - VREF_IN, 40 samples          -3 to 3 mV      11.12 mV        tt          unmet
vref_offset_pvt     VREF_OUT - VREF_IN                      -3 to 3 mV      0.047 mV        ff_hot      met
vcm_error           VCM - VREF_OUT/2, 40 samples            -3 to 3 mV      12.30 mV        tt          unmet
vcm_error_pvt       VCM - VREF_OUT/2                        -3 to 3 mV      0.082 mV        ff_hot      met
vref_ota_gain       VREF OTA gain at 1 Hz in the loop       >= 60 dB        80.50 dB        fs_cold     met
vcm_ota_gain        VCM OTA gain at 1 Hz in the loop        >= 60 dB        84.52 dB        sf_hot      met
vref_settle         VREF_OUT residual from 2 us             <= 0.49 mV      0.037 mV        fs_hot      met
vref_psrr_200k      VREF_OUT over VDD at 200 kHz            <= -40 dB       -75.20 dB       sf_hot      met
vcm_psrr_200k       VCM over VDD at 200 kHz                 <= -40 dB       -63.35 dB       fs_cold     met
supply_current      current from VDD, bias included         <= 80 uA        60.88 uA        ff_hot      met
==================  ======================================  ==============  ==============  ==========  =========

The stretch rows are printed and gate nothing. They are listed below.

==================  ======================================  ==============  ==============  ==========  ============
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  ============
vref_psrr_dc        VREF_OUT over VDD at DC                 <= -60 dB       -80.48 dB       fs_cold     met
vcm_psrr_dc         VCM over VDD at DC                      <= -60 dB       -79.64 dB       fs_cold     met
vref_noise          VREF_OUT noise, 1 Hz to 200 kHz         <= 100 uV       46.48 uV        sf_hot      met
vcm_noise           VCM noise, 1 Hz to 200 kHz              <= 100 uV       49.51 uV        sf_hot      met
vcm_settle          VCM residual from 2 us, worse load      <= 0.49 mV      0.402 mV        ss_hot      met
vref_offset_loaded  final VREF_OUT - VREF_IN under load     -3 to 3 mV      0.047 mV        ff_hot      met
core_area           core cell without decoupling            <= 100000 um2   not measured                pending
==================  ======================================  ==============  ==============  ==========  ============

The project adds the binding rows below in signoff/dual_refbuf.toml. The first
is the second review's level against idle, and the other two hold the loop's
peaking to about 60 degrees of phase margin.

==================  ======================================  ==============  ==============  ==========  =========
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  =========
vref_level          VREF_OUT - idle from 2 us, varied load  <= 0.49 mV      0.037 mV        fs_hot      met
vref_peak           peaking of V1 over VREF_IN              <= 1.25 dB      0.096 dB        ff_hot      met
vcm_peak            peaking of V1 over the VCM input        <= 1.25 dB      0.041 dB        ff_hot      met
==================  ======================================  ==============  ==============  ==========  =========

The offset rows miss by about four times. Without mismatch the offsets stay
under 0.1 mV at every corner, and the 40-sample sigma at tt is 3.7 mV for
VREF_OUT and 4.0 mV for VCM (``signoff sim signoff/dual_refbuf.toml dc
--corner tt`` in the working checkout of this release, on the same layouts). The first-cut devices are sized for speed and
headroom, not for matching, and the offset split of the Didas sizing is the
part that will set their areas.

5 Benches
---------

The benches are plain ngspice decks in benches/ that print each figure as
"name = number". They are listed below.

========  ==========================================================================
Bench     Content
========  ==========================================================================
dc        operating point, offsets of both outputs and the current from VDD
ota       OTA gain at 1 Hz inside each loop, and the peaking of V1 over the input
settle    eight DAC events every 5 us on four stages (VREF_OUT with a full load and
          with a load that changes in size, VCM with a load at 0 V and one at 1.0 V);
          benches/settle.tcl prints the residuals, the level against idle, the
          loaded offset and the droop from the waveforms
psrr      VDD ripple at DC (1 Hz) and 200 kHz, bias currents and VREF_IN held still
noise     output noise from 1 Hz to 200 kHz
========  ==========================================================================

The residual of an output is the largest distance from its final value, from
2 us after an event up to the next event, where the final value is the last
sample before the next event. It is taken over the seven events after the
first. The level against idle is the largest distance from the level before
the first event, from 2 us after each of the eight events.

6 Budget
--------

``tclsh bin/didas budget cace/dual_refbuf.yaml``, which ``make`` runs into
build/didas/budget.txt, gives the budget below from the conditions of the
CACE datasheet (N = 10, a 2 us window, VREF_IN = 1.0 V, 512 x 10 fF and
100 pF on each output). The VCM load steps by 0.5 V from either 0 V or
1.0 V.

==================================  ==========  ==========
Quantity                            VREF_OUT    VCM
==================================  ==========  ==========
worst load charge                   5.12 pC     2.56 pC
droop on 100 pF                     48.7 mV     24.4 mV
slew current, 10 % of the window    25.6 uA     12.8 uA
f_ug, eps = 2^-11                   674 kHz     674 kHz
output gm at f_ug                   445 uS      445 uS
f_ug from the droop                 407 kHz     346 kHz
output gm from the droop            269 uS      228 uS
decoupling for half-LSB droop       10.5 nF     5.24 nF
==================================  ==========  ==========

The f_ug rule assumes a full-scale step. A follower that only has to bring
its own droop back to half an LSB needs ln(droop / (LSB/2)) in place of
ln(2^11), which gives the lower figures. The current budget at ss and 125 C
takes gm/ID from the EKV interpolation with n = 1.3 (18.1 /V for a follower
at an inversion coefficient of 0.3, 13.9 /V for an OTA input pair at 1). With
the followers from their droop it sums to 59.6 uA against 80 uA, and with
both at the f_ug rule to 81.4 uA, which is the overrun of the design review's
finding 4. The same code gives the worked budget of the sub-nW reference study
(chapter 3.1 and section 4.1), 43.9 nA, 176 nA, 35 kHz, 393 pF and 1.57 nF,
which tests/budget.test holds.

7 Device data
-------------

``tclsh bin/didas tables`` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 of W =
10 um in ngspice at tt, ss, ff, sf and fs and at -40 C, 27 C and 125 C, and
writes one table per device, corner and temperature into build/didas/tables.
The grid holds L = 0.5, 1, 2, 4, 8 and 16 um, VGS from 0 to 3.3 V in 25 mV
steps, VDS of 0.1, 0.2, 0.4, 0.7, 1.2, 2.0 and 3.3 V and VSB of 0 to 2.0 V in
0.5 V steps. Each point holds ID, gm, gmb, gds, cgg, cgs, cgd and vth per um
of width. One ngspice run covers both devices, every length and the three
temperatures of one corner. The lookup interpolates in L, VDS and VSB, and
in gm/ID along VGS, and refuses a point outside the grid. The step compares
the table with a single-device .op at tt and 125 C, and in the run of
``make all`` in the working checkout of this release gm, gds and cgg agreed
within 0.28 %.

The figure below shows gm/ID against ID/W at L = 2 um, \|VDS\| = 1.2 V and
VSB = 0 V. It was drawn by ``make plots`` (didas/plot_tables.py) from the
tables of that run. The five corners lie on one curve, because a corner
shifts the threshold and gm/ID against ID/W does not depend on it. In weak
inversion the nfet reaches about 19 /V at 27 C and 14 /V at 125 C, which is
less than the EKV estimate of the budget (section 6) takes. The sizing takes
its gm/ID from these tables.

.. image:: figures/gm_id.png

``tclsh bin/didas pelgrom`` runs single-device Monte Carlo on the tt_mm
section with fixed seeds, 250 copies of each of four sizes of a device in one
netlist, and fits sigma = A / sqrt(area) through the origin. VT is the
threshold of the operating point at \|VGS\| = 1.2 V and \|VDS\| = 0.1 V,
the resistor is read at 0.1 V and the MIM capacitor at 1 MHz. The
coefficients of the run of ``make all`` in the working checkout of this
release are listed below, for one device.

==============  ======================  ===================  ================  =========
Device          Sizes (um)              Coefficient          Fit error         Largest
                                                                               residual
==============  ======================  ===================  ================  =========
nfet_g5v0d10v5  1 x 1 to 8 x 8          A_VT 8.27 mV um      0.04 mV um        1.8 %
pfet_g5v0d10v5  1 x 1 to 8 x 8          A_VT 12.03 mV um     0.10 mV um        5.3 %
res_xhigh_po    0.35 x 8 to 0.35 x 512  A_R 4.57 % um        0.03 % um         3.4 %
cap_mim_m3_1    8 x 8 to 64 x 64        A_C 0.451 % um       0.011 % um        12.8 %
==============  ======================  ===================  ================  =========

A second Monte Carlo of 300 diode-connected pairs of W = 10 um and L = 2 um
at 20 nA, in weak inversion where the beta term is small, gives a sigma of
the VGS difference of 2.67 mV (nfet) and 3.78 mV (pfet), against 2.61 mV and
3.80 mV from the fits. The MIM fit lies about 4 % under the model card's
coefficient, because the card takes its area from W + 0.15 um and L + 0.15
um, and the sizing must allow for that. The figure below was drawn by ``make
plots`` (didas/plot_pelgrom.py) from the same run.

.. image:: figures/pelgrom.png

ngspice leaves out the temperature coefficient of res_xhigh_po, because its
body is a resistor whose value depends on its own voltage. Didas takes tc1
and tc2 of the body from the model card (didas/resistor.tcl). For a
0.35 um x 50 um resistor at tt, tests/resistor.test reads 368.6 kohm from
ngspice at -40 C, 27 C and 125 C, against 432.0 kohm, 366.8 kohm and
287.5 kohm from the card.
