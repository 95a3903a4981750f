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
sets the loop.

The VCM stage takes its input from a res_xhigh_po divider between V1 of the
VREF stage and VSS, so VCM follows the VREF path without its load. The two
halves of the divider are interleaved segments with one centroid, and the
mid-point carries a MIM bypass capacitor. Because the divider current flows
in N1 and not in N2, VREF_OUT carries a matching load of R_div/k from the same
segments, and N2 then carries k times the divider current at every resistor
corner and temperature. A bias branch shares the one IBIAS input between both
stages. Every device is a kit device (nfet_g5v0d10v5, pfet_g5v0d10v5,
res_xhigh_po_0p69 and cap_mim_m3_1).

This release holds the core cell dual_refbuf_core, which contains the stages
refbuf_stage_vref and refbuf_stage_vcm, the divider refbuf_divider and the
bias branch refbuf_bias, sized by a first-cut sizing file from the hand
figures of the budget. The top cell with its two 100 pF MIM arrays and the
Didas sizing are not built yet, and each stands in signoff/pending.

2 Pins
------

The pins of the core are listed below.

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

The nets V1_VREF, V1_VCM, MID and the gates of both stages (XVREF_G and
XVCM_G) are labelled in the core for probing.

3 Conditions
------------

Every figure below comes from the sign-off step of the CI run of this
release, ``signoff run signoff/dual_refbuf.toml`` within ``bash .ci/run`` on
a clean clone, on 2026-12-24. It simulates the benches of benches/ on the
netlist that sign-off extracts from the layout of the core, at the nine
corners of the specification (tt; ss, ff, sf and fs, each cold and hot, from
3.0 V to 3.6 V and from -40 C to 125 C). The rows with 40 samples add
mismatch at tt with fixed seeds.

Until the top cell exists, the testbenches hold an ideal 100 pF on each
output, and the settle bench switches its loads with ideal switches of
100 ohm. Every bench finds its operating point by a pseudo-transient of
1 ms from zero (ngspice's optran), which sign-off notes. Newton iteration,
gmin stepping and source stepping were tried first. On some corners and
mismatch samples they drove the divider's voltage-dependent resistors out
of range, which ngspice reports as an error, or ended on an operating point
with a stage off. tests/divider.test holds the offsets of the extracted core
after 1 ms within 0.02 mV of those after 3 ms at tt and ss_cold, and in its
run in the working checkout of this release they differed by 0.011 mV at
most (VCM at ss_cold). Runs of the dc decks of sign-off in the same checkout
gave the same offsets after 3 ms and after 10 ms within 0.001 mV at tt,
ss_cold, ff_cold and fs_cold.

4 Specification and results
---------------------------

The rows of the locked limits are listed below with the worst figure of the
CI run and the corner where it was found. A row with 40 samples is judged as
the mean plus and minus 3 sigma at tt.

==================  ======================================  ==============  ==============  ==========  =========
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  =========
vref_offset         VREF_OUT - VREF_IN, 40 samples          -3 to 3 mV      -11.87 mV       tt          unmet
vref_offset_pvt     VREF_OUT - VREF_IN                      -3 to 3 mV      0.044 mV        ff_hot      met
vcm_error           VCM - VREF_OUT/2, 40 samples            -3 to 3 mV      -10.63 mV       tt          unmet
vcm_error_pvt       VCM - VREF_OUT/2                        -3 to 3 mV      0.144 mV        ff_hot      met
vref_ota_gain       VREF OTA gain at 1 Hz in the loop       >= 60 dB        80.59 dB        fs_cold     met
vcm_ota_gain        VCM OTA gain at 1 Hz in the loop        >= 60 dB        84.74 dB        sf_hot      met
vref_settle         VREF_OUT residual from 2 us             <= 0.49 mV      0.021 mV        sf_hot      met
vref_psrr_200k      VREF_OUT over VDD at 200 kHz            <= -40 dB       -61.20 dB       ss_hot      met
vcm_psrr_200k       VCM over VDD at 200 kHz                 <= -40 dB       -47.73 dB       ff_cold     met
supply_current      current from VDD, bias included         <= 80 uA        69.50 uA        ff_hot      met
==================  ======================================  ==============  ==============  ==========  =========

The stretch rows are printed and gate nothing. They are listed below.

==================  ======================================  ==============  ==============  ==========  ============
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  ============
vref_psrr_dc        VREF_OUT over VDD at DC                 <= -60 dB       -80.56 dB       fs_cold     met
vcm_psrr_dc         VCM over VDD at DC                      <= -60 dB       -79.88 dB       fs_cold     met
vref_noise          VREF_OUT noise, 1 Hz to 200 kHz         <= 100 uV       45.64 uV        sf_hot      met
vcm_noise           VCM noise, 1 Hz to 200 kHz              <= 100 uV       45.58 uV        sf_hot      met
vcm_settle          VCM residual from 2 us, worse load      <= 0.49 mV      0.289 mV        sf_hot      met
vref_offset_loaded  final VREF_OUT - VREF_IN under load     -3 to 3 mV      0.044 mV        ff_hot      met
core_area           core cell without decoupling            <= 100000 um2   49985 um2       core        met
==================  ======================================  ==============  ==============  ==========  ============

The project adds the binding rows below in signoff/dual_refbuf.toml. The first
is the second review's level against idle, and the other two hold the loop's
peaking to about 60 degrees of phase margin.

==================  ======================================  ==============  ==============  ==========  =========
Row                 Figure                                  Limit           Worst           Where       Status
==================  ======================================  ==============  ==============  ==========  =========
vref_level          VREF_OUT - idle from 2 us, varied load  <= 0.49 mV      0.021 mV        sf_hot      met
vref_peak           peaking of V1 over VREF_IN              <= 1.25 dB      0.111 dB        ff_hot      met
vcm_peak            peaking of V1 over MID                  <= 1.25 dB      0.043 dB        ff_hot      met
==================  ======================================  ==============  ==============  ==========  =========

The offset rows miss by about four times. Without mismatch the offsets stay
under 0.15 mV at every corner. The 40 samples at tt give a mean of -0.49 mV
and a sigma of 3.79 mV for VREF_OUT, and a mean of -0.11 mV and a sigma of
3.51 mV for VCM, read off the least and greatest figures of the run. The
first-cut devices are sized for speed and headroom, not for matching, and
the offset split of the Didas sizing is the part that will set their areas.

5 Benches
---------

The benches are plain ngspice decks in benches/ that print each figure as
"name = number". They are listed below.

========  ==========================================================================
Bench     Content
========  ==========================================================================
dc        operating point, offsets of both outputs and the current from VDD
ota       OTA gain at 1 Hz inside each loop, and the peaking of V1 over the input;
          the VCM loop is driven by a small-signal current into MID, with VREF_IN
          still, because the bypass filters what VREF_IN would give MID
settle    eight DAC events every 5 us on two cores: core A takes the full load at
          0 V on VREF_OUT and a load at 0 V on VCM, core B a load that changes in
          size on VREF_OUT and a load at 1.0 V on VCM; benches/settle.tcl prints
          the residuals, the level against idle, the loaded offset and the droop
psrr      VDD ripple at DC (1 Hz) and 200 kHz, the bias current and VREF_IN still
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

8 Divider
---------

The divider has 36 segments a half of res_xhigh_po_0p69, 110 um long, about
347 kohm each and 25 Mohm in all. The matching load has 72 / k = 8 segments,
k being 18 / 2 fingers of N2 over N1. The segments stand in one row inside a
substrate ring: a dummy at each end, four load segments inside each dummy,
and the two halves interleaved as a palindrome between them, so that both
halves and the load share one centroid. The generator stops if the two
centroids differ by more than one grid step. Six 30 um x 30 um MIM fingers,
about 11 pF, bypass the mid-point. The VCM input pair couples VDD into the
mid-point, and a bypass of two fingers gave -40.8 dB of VCM PSRR at 200 kHz
at fs_cold on the schematic against -49.8 dB with six (a run of a
psrr deck on the schematic core in the working checkout of this release).

tests/divider.test runs the extracted core at tt and reads a divider ratio of
0.500066 against the 36 / 72 of the segment counts. With the matching load,
the divider current no longer moves VREF_OUT. The same test scales the body of
every segment by the model card's temperature term and compares VREF_OUT -
VREF_IN of the extracted core with and without the divider and load. It reads
0.0408 mV against 0.0409 mV at ff_hot and -0.0345 mV against -0.0381 mV at
ss_cold.

ngspice gives res_xhigh_po the same resistance at every temperature. The
table below, from a run of tests/divider.test in the working checkout of this
release, gives the divider resistance as ngspice has it and as the card's tc1
and tc2 move it, and the divider current against N1's current in the
schematic core at each corner.

=========  =====  ======  ============  ===========  ============  ===========  ===========
Corner     R      T (C)   R, ngspice    I, ngspice   R, card       I, card      I / I(N1)
=========  =====  ======  ============  ===========  ============  ===========  ===========
tt         nom    27      24.98 Mohm    40.03 nA     24.86 Mohm    40.22 nA     1.83 %
ss_cold    high   -40     28.73 Mohm    34.80 nA     33.95 Mohm    29.45 nA     1.38 %
ss_hot     high   125     28.73 Mohm    34.81 nA     21.98 Mohm    45.50 nA     2.10 %
ff_cold    low    -40     21.24 Mohm    47.09 nA     24.68 Mohm    40.52 nA     1.62 %
ff_hot     low    125     21.23 Mohm    47.09 nA     16.88 Mohm    59.24 nA     2.31 %
sf_cold    nom    -40     24.98 Mohm    40.03 nA     29.28 Mohm    34.15 nA     1.54 %
sf_hot     nom    125     24.98 Mohm    40.03 nA     19.49 Mohm    51.32 nA     2.35 %
fs_cold    nom    -40     24.98 Mohm    40.03 nA     29.28 Mohm    34.15 nA     1.59 %
fs_hot     nom    125     24.98 Mohm    40.03 nA     19.49 Mohm    51.32 nA     2.29 %
=========  =====  ======  ============  ===========  ============  ===========  ===========

The fault entries of the divider patch layout/refbuf_divider.tcl with
tests/faults/shorted_divider.patch, which shorts one segment of the upper
half in metal 1. In the sign-off step of the CI run, LVS of the core caught it
(36 x 110 um of schematic against 35 x 110 um of layout in XDIV), and so did
vcm_error_pvt, which read 7.18 mV at ff_hot against a hand shift of
VREF_IN / (4 x 36) = 6.9 mV. The entry on vcm_error itself cannot catch it
while the clean core fails that row, and it stands in signoff/pending.

9 Start-up
----------

ngspice's source stepping ends on an operating point with a stage off, so
tests/startup.test powers the schematic core up from zero at all nine
corners: VDD and VREF_IN ramp in 20 us with every node at 0 V and the bias
current on. In its run in the working checkout of this release, VREF_OUT
stood within 0.05 mV of VREF_IN after 0.5 ms at every corner. VCM settles
with the bypass time constant of the divider, about 70 us, and stood 2.1 mV
low after 0.5 ms at ss_cold and ss_hot, where the resistance is highest, and
within 0.15 mV of VREF_OUT/2 after 1 ms at every corner. No corner ended on a
second state.

