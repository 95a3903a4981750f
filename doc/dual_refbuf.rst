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
sets the loop. The input pair sits in its own n-well tied to its sources
(TAIL), because the gate-to-well capacitance of the large matched pair
otherwise couples VDD into V1 and the divider mid-point.

The VCM stage takes its input from a res_xhigh_po divider between V1 of the
VREF stage and VSS, so VCM follows the VREF path without its load. The two
halves of the divider are interleaved segments with one centroid, and the
mid-point carries a MIM bypass capacitor. Because the divider current flows
in N1 and not in N2, VREF_OUT carries a matching load of R_div/k from the same
segments, and N2 then carries k times the divider current at every resistor
corner and temperature. A bias branch shares the one IBIAS input between both
stages. In each stage the gates of N3 and N4 (net NB) are fed from the
IBIAS diode through about 1 Mohm of res_xhigh_po_0p35, which forms a pole
with their gate capacitance of 40 kHz to 55 kHz. It keeps the VDD ripple
that a bias mirror of short channel passes into IBIAS off both outputs at
200 kHz. Every device is a kit device
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po_0p69, res_xhigh_po_0p35 and
cap_mim_m3_1).

This release holds the top cell dual_refbuf, which contains the core cell
dual_refbuf_core and a cap_mim_m3_1 array from each output to VSS (section
9). The core contains the stages refbuf_stage_vref and refbuf_stage_vcm,
the divider refbuf_divider and the bias branch refbuf_bias. Every device is
sized by ``didas size`` from the CACE datasheet, the device tables and the
matching coefficients (section 11). The schematic views are written by
``didas schematic`` and the layouts by the Magic generators of layout/.
Both the top cell and the core are laid out and signed off (section 3).

2 Pins
------

The pins of the top cell are listed below. Every pin is labelled at the
left edge of the top cell, in the channel between the two arrays, and the
table gives its layer and its lower and upper edge in y, in the cell's
coordinates (the cell spans y = 0.9 um to 608.0 um), as read from the GDS
that ``make layouts`` writes.

========  ========  ========  ===================  ===============================================
Pin       Type      Layer     y at the left edge   Description
========  ========  ========  ===================  ===============================================
VDD       supply    metal 2   301.43 to 303.43 um  3.0 V to 3.6 V
VSS       ground    metal 3   304.03 to 308.63 um  substrate tie and bottom plates of both arrays
IBIAS     input     metal 2   309.23 to 309.73 um  bias current into the block, 0.9 uA to 1.1 uA
VREF_IN   input     metal 2   312.53 to 313.03 um  1.0 V reference from the bandgap
VREF_OUT  output    metal 4   278.43 to 298.43 um  buffered VREF_IN
VCM       output    metal 4   320.43 to 340.43 um  VREF_OUT/2
========  ========  ========  ===================  ===============================================

The core keeps the same six ports on its own left side. The nets V1_VREF,
V1_VCM, MID and the gates of both stages are labelled in metal 2 in the top
cell for probing, as XCORE_V1_VREF, XCORE_V1_VCM, XCORE_MID, XCORE_XVREF_G
and XCORE_XVCM_G. A bench whose top cell is XTOP reads them as
v(xtop.xcore.v1_vref), v(xtop.xcore.mid) and v(xtop.xcore.xvref.g).

Every branch of the block is mirrored from IBIAS, so its currents, and with
them its settling, loop and supply current, scale with the bias input. The
CACE datasheet gives IBIAS as 1.0 uA typical with a minimum of 0.9 uA and a
maximum of 1.1 uA, and every binding row holds over that range (section 4).

3 Conditions
------------

The figures of the results tables in section 4 come from the sign-off run
that the sentence before each table names, a run of ``signoff run
signoff/dual_refbuf.toml``. Sign-off runs DRC, LVS and extraction on the top
cell dual_refbuf and on the core dual_refbuf_core, which cover the stages,
the divider and the bias branch inside them, and extracts with parasitic
capacitance only (section 9). It simulates the benches of benches/ on the
extracted netlist of the top cell, arrays and wiring included, at the nine
corners of the specification (tt; ss, ff, sf and fs, each cold and hot, from
3.0 V to 3.6 V and from -40 C to 125 C). The rows with 40 samples add
mismatch at tt with fixed seeds. Every bench takes the bias current from
``.param ibias`` (1 uA), and the project's rows of the IBIAS range run the
same benches at 0.9 uA and 1.1 uA with ``at = {ibias = ...}``.

Each output is decoupled by its MIM array alone, and no ideal capacitor
stands on an output. The DAC loads of the settle bench are kit MIM
capacitors whose side gives the load at tt, so that they move with the
capacitor corner as the arrays do. The DAC's switches (ideal switches of
100 ohm) and the VREF_IN source stay ideal. IBIAS comes from an ideal
source, except in the psrr bench, which feeds it from a pfet_g5v0d10v5
mirror on VDD (section 5).

Every bench except the start-up bench starts Newton iteration from .nodeset
values on the outputs, the divider mid-point and both V1 nodes (1.0 V and
0.5 V). Newton iteration from these values alone does not converge, so
ngspice reaches the operating point by gmin stepping, and ngspice's node
damping keeps each step of that search within 10 V (section 10). If the
operating point then leaves an output more than 50 mV from its level, the
control block runs a pseudo-transient of 1 ms from zero (ngspice's optran),
the state that a power-up reaches, and sign-off notes that fallback. One of
the 40 mismatch samples of the sign-off run of the working checkout before
the fallback existed (sample 7) ended on a state with VREF_OUT 0.5 V high
and VCM near 0 V, which is why the fallback is there. The start-up bench
has no fallback, because it judges that state (section 10). The .nodeset
start replaced the pseudo-transient of every run because it takes about a
third of the time. On the first-cut schematic core at tt and ff_hot both
gave the ota, psrr and noise figures within 0.1 dB, 0.05 dB and 0.01 %, the
settle figures within 0.001 mV, and the dc offsets within 0.015 mV at all
nine corners.

4 Specification and results
---------------------------

The rows of the locked limits are listed below with the worst figure of a
sign-off run and the corner where it was found. A row with 40 samples is
judged as the mean plus and minus 3 sigma at tt. The tables of this section
are written by ``make`` from doc/results/dual_refbuf.csv, which ``make
datasheet-results`` takes from the report of a whole sign-off run.

.. include:: tables/results_locked.rst

The stretch rows of the limits and of the project's configuration are
printed and gate nothing. They are listed below.

.. include:: tables/results_stretch.rst

The project adds the binding rows below in signoff/dual_refbuf.toml. The first
is the second review's level against idle, and the next two hold the loop's
peaking to about 60 degrees of phase margin. The rows named with _ibias hold
each binding row at the ends of the IBIAS range: the settling and the level
against idle at 0.9 uA, the supply current at 1.1 uA, and the offsets (with
and without mismatch), the OTA gains, the peaking and the PSRR at both. The
row psrr_bias_current holds the current that the psrr bench's mirror
delivers from its 1 uA reference inside the range. The rows vref_startup and
vcm_startup, with their _ibias rows at both ends of the range, hold each
output 2 ms after a power-up from zero (section 10), and vref_decoupling and
vcm_decoupling hold the capacitance that the top cell adds to each output at
tt (section 9).

.. include:: tables/results_own.rst

The rows of the IBIAS range are listed below again with their worst figure
at each end of the range and the corner where it was found. The locked
rows above give the same figures at 1 uA.

.. include:: tables/results_ibias.rst

.. include:: tables/results_summary.rst

The VCM stage, sized for its offset and PSRR rows with a sink current in N4
of a few IBIAS units and a loop that crosses at about 90 to 150 kHz,
recovers a load at 1.0 V too slowly. The matched devices and the MIM fingers
at G make the core larger than the area row, which judges the core alone.
The top cell with its arrays covers 443,698 um2 (section 9).

The psrr bench feeds IBIAS from a pfet_g5v0d10v5 mirror on VDD for the
binding rows. The project's configuration adds two stretch rows with an
ideal IBIAS source in its place, vref_psrr_200k_ideal and
vcm_psrr_200k_ideal, which the table of stretch rows lists.

The settle rows run the extracted top cell at every corner, so the arrays
and the DAC loads read high at ss and low at ff. The hardest case is ss_hot
at 0.9 uA, where the sign-off run gave a residual of 0.423 mV and a level
against idle of 0.430 mV (vref_settle_ibias and vref_level_ibias). On the
same sizing, the extracted core with an ideal 114.2 pF and a MIM load of
5.75 pF had read 0.302 mV and 0.307 mV there (a run of the earlier
tests/decoupling.test in the working checkout, before the top cell was laid
out). Beside its array each output of the top cell carries about 5.3 pF of
wiring (section 9). tests/decoupling.test now runs that case on the
extracted top cell and checks the droop against charge sharing with the
extracted output.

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
settle    eight DAC events every 5 us on two top cells: cell A takes the full load
          at 0 V on VREF_OUT and a load at 0 V on VCM, cell B a load that changes
          in size on VREF_OUT and a load at 1.0 V on VCM; benches/settle.tcl prints
          the residuals, the level against idle, the loaded offset and the droop
psrr      VDD ripple at DC (1 Hz) and 200 kHz with VREF_IN still; the bias current
          comes from a pfet_g5v0d10v5 mirror on VDD (W = 16 um, L = 3 um) fed
          from ibias, whose delivered current it prints, and a second top cell on
          an ideal source of ibias gives the 200 kHz figures without that path
noise     output noise from 1 Hz to 200 kHz; benches/noise.tcl runs the deck on
          the extracted netlist with a 4kT/R noise source across every
          res_xhigh_po body (benches/res_xhigh_po_noise.spice), because the kit
          writes the body as a voltage-dependent resistance that ngspice gives
          no thermal noise
decap     the top cell and its core side by side under the same bias with an AC
          current into the same output of both, and Im(Y_top - Y_core)/(2 pi f)
          at 10 MHz as the capacitance that the top cell adds (section 9)
startup   power-up from zero with VDD ramped to the corner's supply in 20 us,
          each output 2 ms after the ramp against an operating point of the same
          deck at the intended state, and the start-up time (section 10)
========  ==========================================================================

The settle bench takes the DAC load of a full event from ``.param cload``
(5.12 pF). Each DAC load is one kit MIM whose side gives its value at tt (a
side of 50.45 um for 5.12 pF, past the 30 um of a drawn finger), so that it
moves with the capacitor corner as the arrays do. The closure of ``didas
size`` runs the dc, settle, ota and psrr benches of benches/ on the
schematic of the top cell (section 11).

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
(chapter 3.1 and section 4.1), 43.9 nA, 176 nA, 35 kHz, 393 pF and 1.57 nF.
``tclsh bin/didas budget tests/cases/study_budget.yaml`` prints them and
exits 0, and states that the current budget is not made, because that
datasheet names no kit and no corner (tests/budget.test budget-1.3).

7 Device data
-------------

``tclsh bin/didas tables`` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 of W =
10 um in ngspice at tt, ss, ff, sf and fs and at -40 C, 27 C and 125 C, and
writes one table per device, corner and temperature into build/didas/tables.
The models of both devices are binned in length with edges at 0.6, 0.8, 1,
2, 4, 8 and 20 um, and a device drawn exactly on an edge simulates with
whichever bin the rounding of its length picks. The grid therefore holds
lengths inside the bins that the sizing uses, L = 1.1, 1.5 and 1.9 um, 2.1,
3 and 3.9 um, 4.1, 6 and 7.9 um, and 8.1, 12 and 16 um. It also holds VGS
from 0 to 3.3 V in 25 mV steps, VDS of 0.1, 0.2, 0.4, 0.7, 1.2, 2.0 and
3.3 V and VSB of 0 to 2.0 V in 0.5 V steps. Each point holds ID, gm, gmb,
gds, cgg, cgs, cgd and vth per um of width. One ngspice run covers both
devices, every length and the three temperatures of one corner. The lookup
interpolates in L between the lengths of one bin only, in VDS and VSB, and
in gm/ID along VGS. It refuses a point outside the grid, a length on a bin
edge and a length between the last length of its bin and the edge. The
step compares the table with a single-device .op at L = 3 um, tt and
125 C, and in the run of ``make all`` in the working checkout of this
release gm, gds and cgg agreed within 0.25 %.

The figure below shows gm/ID against ID/W at L = 3 um, \|VDS\| = 1.2 V and
VSB = 0 V. It was drawn by ``make plots`` (didas/plot_tables.py) from the
tables of that run. The five corners lie on one curve, because a corner
shifts the threshold and gm/ID against ID/W does not depend on it. In weak
inversion the nfet reaches about 18.5 /V at 27 C and 14 /V at 125 C, which
is less than the EKV estimate of the budget (section 6) takes. The sizing
takes its gm/ID from these tables.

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

The divider is a string of equal res_xhigh_po segments in two halves, and
VREF_OUT carries a matching load of the same segments. The total resistance
comes from 1 % of N1's current at 1.0 V, and the segment count a half is
the least even count from 8 whose segments are at most 150 um long and for
which the matching load of 2 x segments / k segments is whole and even, k
being the units of N4 over N3 of the VREF stage. The segments stand side by
side, so
the bound keeps the divider about as tall as it is wide (at k = 4 the count
alone gave 8 segments of 539 um, a divider 551 um tall). The
table below gives the divider of the sizing file, with the resistance of
both halves and the divider current at the nominal resistor corner and
27 C from the model card, the MIM bypass of the mid-point and the shift of
VCM when one segment of the upper half is shorted.

.. include:: tables/divider.rst

The segments stand in one row inside a substrate ring: a dummy at each end,
half of the load segments inside each dummy, and the two halves interleaved
as a palindrome between them, so that both halves and the load share one
centroid. The generator stops if the centroid of either half or of the
load differs from the other half's by more than one grid step.

tests/divider.test runs the extracted core at tt and reads a divider ratio
of 0.500065 against the half that the segment counts give (a run of the
test file alone in the working checkout of this release, on the sizing
file of this release). With the matching load, the divider current no
longer moves VREF_OUT. The same test scales the body of every segment by
the model card's temperature term and compares VREF_OUT - VREF_IN of the
extracted core with and without the divider and load. It reads 0.0071 mV
against 0.0071 mV at ff_hot and -0.0216 mV against -0.0217 mV at ss_cold.

ngspice gives res_xhigh_po the same resistance at every temperature. The
table below, from the same run of tests/divider.test, gives the divider
resistance as ngspice has it and as the card's tc1 and tc2 move it, and the
divider current against N1's current in the schematic core at each corner.

=========  =====  ======  ============  ===========  ============  ===========  ===========
Corner     R      T (C)   R, ngspice    I, ngspice   R, card       I, card      I / I(N1)
=========  =====  ======  ============  ===========  ============  ===========  ===========
tt         nom    27      27.21 Mohm    36.75 nA     27.07 Mohm    36.93 nA     0.88 %
ss_cold    high   -40     31.29 Mohm    31.96 nA     36.97 Mohm    27.04 nA     0.66 %
ss_hot     high   125     31.29 Mohm    31.96 nA     23.93 Mohm    41.78 nA     1.01 %
ff_cold    low    -40     23.13 Mohm    43.24 nA     26.88 Mohm    37.20 nA     0.88 %
ff_hot     low    125     23.13 Mohm    43.24 nA     18.39 Mohm    54.39 nA     1.29 %
sf_cold    nom    -40     27.21 Mohm    36.75 nA     31.89 Mohm    31.36 nA     0.74 %
sf_hot     nom    125     27.21 Mohm    36.76 nA     21.22 Mohm    47.12 nA     1.14 %
fs_cold    nom    -40     27.21 Mohm    36.75 nA     31.89 Mohm    31.36 nA     0.76 %
fs_hot     nom    125     27.21 Mohm    36.76 nA     21.22 Mohm    47.12 nA     1.12 %
=========  =====  ======  ============  ===========  ============  ===========  ===========

The fault entries of the divider patch layout/refbuf_divider.tcl with
tests/faults/shorted_divider.patch, which shorts one segment of the upper
half in metal 1. They must fail LVS of the core, vcm_error_pvt and
vcm_error, and the sign-off step of the CI run reports each of them. With
N segments a half, the hand shift of VCM is VREF_IN / (2 (2N - 1)), which
the divider table gives. The fault entry half_width_input draws the VREF
stage's pair_in at half the width of its partner
(tests/faults/half_width_input.patch on didas/size.tcl), about
n UT ln 2 = 25 mV of offset, and must fail vref_offset.

9 Top cell
----------

layout/dual_refbuf.tcl draws the top cell dual_refbuf, 730.92 um x
607.04 um. The core stands on the right with its ports on its left side. On
the left, the VREF_OUT array stands below a channel that carries the lines
to the pins, and the VCM array above it. Each array holds 56 cap_mim_m3_1
fingers of 30 um x 30 um in 7 columns of 8 rows. In each column the top
plates are joined in metal 4 into one strip, which runs on to a metal-4
strap of 20 um width along the channel side of the array. The strap runs to
the output's pin at the left edge, 249.3 um long (12.5 squares) for
VREF_OUT and 261.3 um long (13.1 squares) for VCM. The bottom plates lie in
one metal-3 sheet of VSS under both arrays and the channel, which is joined
to the core's VSS port. VDD, IBIAS and VREF_IN drop to metal 2 beside the
core and run under the sheet to their pins. The sign-off run of the working
checkout at commit 564a4c4 gives the top cell an area of 443,698 um2
against 283,123 um2 of the core, so the arrays and their channel add 57 %.

The decap bench (section 5) gives the capacitance that the top cell adds to
each output over its core. The table below lists it at each capacitor
corner from a run of ``signoff sim signoff/dual_refbuf.toml decap`` at the
nine corners in the working checkout, beside the arrays alone as the kit's
model reads them (the table of capacitors in section 11). The capacitor
corner is high at ss, low at ff and nominal at tt, sf and fs, and the
corners that share a capacitor corner gave the same figure to 1 fF. The
sign-off run gave the same figures at tt.

=================  ===============  ==========  ==========  ======================
Capacitor corner   Corners          VREF_OUT    VCM         Arrays by the model
=================  ===============  ==========  ==========  ======================
nominal            tt, sf, fs       107.095 pF  107.089 pF  101.8 pF
high               ss               119.520 pF  119.513 pF  114.2 pF
low                ff               95.326 pF   95.319 pF   90.0 pF
=================  ===============  ==========  ==========  ======================

The bench reads about 5.3 pF above the arrays at each capacitor corner,
which is the wiring and does not move with the corner. By hand at tt
(didas/decoupling.tcl on the GDS that ``make layouts`` writes, in a run of
tests/decap.test in the working checkout), the 56
fingers give 56 x 2 fF/um2 x (30.15 um)^2 = 101.811 pF by the kit's model.
The metal 4 of VREF_OUT lies over the VSS sheet on 58,243 um2 and along
4,093 um of edge, which at Magic's densities of metal 4 over metal 3
(84.03 aF/um2 and 70.52 aF/um) adds 4.894 pF and 0.289 pF. The sum,
106.993 pF, lies 0.1 % under the bench. The same sum for VCM gives
106.989 pF against 107.089 pF. Magic counts metal 4 over metal 3 also where
the MIM plate lies between them, so about 4.1 pF of each output's 5.3 pF of
wiring lies over the plates. tests/decap.test runs the bench at tt and holds
it within 3 % of the hand figure, and fails on half and on double the
bench's figure. All 26 of its tests passed in that run. The rows vref_decoupling and vcm_decoupling hold at least
100 pF at tt, and the settle rows judge the arrays at every other corner.

The resistance of each strap is bounded by hand from the kit's metal-4 sheet
resistance of 0.046 ohm/sq at the nominal corner and 0.053 ohm/sq at the
high one, with tc1 = 3.424e-3 /K and tc2 = -7.739e-7 /K2 from 30 C. It is
0.57 ohm (VREF_OUT) and 0.60 ohm (VCM) at the nominal corner, and 0.87 ohm
and 0.91 ohm at the high corner and 125 C. With a whole column strip in
series the path stays under 1.6 ohm. 2 us after an event the array draws
about 60 nA (fourth design review, finding 2), so the strap adds at most
about 0.1 uV to the residual against the 0.49 mV of the row.

Sign-off therefore extracts the wiring as capacitance alone (parasitics
"c"). Resistance extraction of the core gives about 67,000 resistors and a
settle run of more than 20 minutes (fourth design review, finding 2), which
CI cannot afford, and by the bound above it would not move the residual at
2 us. The IR drop of the wiring does move the offsets (fourth design
review, finding 3), so the dc rows on a resistance extraction, with an IR
term in the offset budget, are not built yet and stand in signoff/pending
(didas:rc).

10 Start-up
-----------

The start-up bench (benches/startup.sp) powers the extracted top cell up
from zero. VDD ramps from 0 V to the corner's supply in 20 us with every
node at 0 V, the bias current on and VREF_IN at 1.0 V from the start. The
level of each output is taken from an operating point of the same deck at
the full supply, started from .nodeset values at the intended state, with
no power-up fallback. An operating point with an output more than 50 mV
from 1.0 V or 0.5 V prints no figure, so that sign-off fails the run. The
bench prints the distance of each output from its level 2 ms after the
ramp, and the start-up time, which is the last entry into 0.49 mV of the
level, counted from the start of the ramp.

The rows vref_startup and vcm_startup hold that distance to at most
0.49 mV at the nine corners, and vref_startup_ibias and vcm_startup_ibias at
0.9 uA and 1.1 uA (section 4). A level taken from the end of the same
transient would read about zero on a latched state, because such a state
stands still. tests/startup.test therefore runs the bench on a stand-in top
cell that latches with VREF_OUT 0.5 V high and VCM near 0 V. The bench must
print 499.955 mV and 479.956 mV, the hand figures of that state, and fail
both rows (startup-1.1), while the last 1 ms of the same transient moves by
less than 1 uV (startup-1.2). A stand-in whose operating point is not at
the intended state must print no figure (startup-1.3 and startup-3.1).
The rows are judged without mismatch. A run of ``signoff sim
signoff/dual_refbuf.toml startup --corner tt --samples 40`` in the working
checkout at commit 00ee83d powered up all 40 mismatch samples of the
default seed to their own levels, the farthest 2.3e-7 mV off after 2 ms,
with start-up times of 33.0 us to 35.6 us (VREF_OUT) and 501.6 us to
505.5 us (VCM).

The start-up times are listed below from the run logs of the sign-off run
of the working checkout at commit 564a4c4, at 1.0 uA and at 0.9 uA, which
gave the slowest start-up of the IBIAS range at every corner. They are
printed by the bench and judged by no row.

=========  ================  ================  ================  ================
Corner     VREF_OUT, 1.0 uA  VREF_OUT, 0.9 uA  VCM, 1.0 uA       VCM, 0.9 uA
=========  ================  ================  ================  ================
tt         34.5 us           36.5 us           503.9 us          505.8 us
ss_cold    40.0 us           42.2 us           634.2 us          636.6 us
ss_hot     37.1 us           39.8 us           672.4 us          674.3 us
ff_cold    31.4 us           33.1 us           359.4 us          361.5 us
ff_hot     30.5 us           32.5 us           392.4 us          393.9 us
sf_cold    34.8 us           36.6 us           466.0 us          468.5 us
sf_hot     34.5 us           36.8 us           515.1 us          516.9 us
fs_cold    36.3 us           38.2 us           501.3 us          503.3 us
fs_hot     33.0 us           35.4 us           527.3 us          528.9 us
=========  ================  ================  ================  ================

VCM follows the divider's mid-point MID, whose time constant is the two
halves in parallel, a quarter of 27.21 Mohm as ngspice has it (section 8),
with the bypass of 10.9 pF at tt. By hand this gives tau = 6.80 Mohm x
10.9 pF = 74.2 us. MID follows a ramp of 0.5 V in 20 us, so it stands
0.5 V x tau / 20 us x (1 - exp(-20 us / tau)) = 0.438 V short at the end of
the ramp and enters 0.49 mV at 20 us + tau ln(0.438 V / 0.49 mV) = 524 us,
against 503.9 us at tt. The resistance of the divider is highest at ss,
where VCM takes longest.

Every bench must also find its operating point without an ngspice error at
the crossings of the ranges, which the nine corners of sign-off leave out.
signoff/crossings.toml includes the sign-off configuration and adds each
crossing as a corner of its own, so that ``signoff sim`` can run it. At ff
with high resistance and capacitance, 3.6 V and -40 C, one of the 40
mismatch samples of the dc bench (sample 25 of the default seed) was voided
by the ngspice error "7.16722e+203, 2 out of range for ^" in the body of a
divider segment, raised during dynamic gmin stepping.

Newton iteration from the .nodeset values of the benches converges at none
of the nine corners and not at that crossing, so ngspice finds every
operating point by gmin stepping. One step of that search can throw a
divider segment kilovolts out. There the body resistance of res_xhigh_po in
the kit's model falls through zero, and the next step overflows. Every bench
therefore sets ngspice's node damping (``.options nodedamping=1``), which
shortens a Newton step of an operating point where a node would move by
more than 10 V. The damping changes the path of the search but not the test
of its convergence. The five benches gave the same figures before and after
the change, to every printed digit, at the nine corners and at the crossing.
The dc bench did so on all 40 samples at the crossing and on 38 of the 40
samples at tt, where two samples moved by 1e-8 mV. Sample 25 now converges
in dynamic gmin stepping and prints 0.16804 mV for VREF_OUT - VREF_IN and
-0.822041 mV for VCM - VREF_OUT/2, the figures that ngspice had reached
after the error by true gmin stepping. On the core closed again on the
top cell's schematic, before the IBIAS range, sample 25 converges without
damping, and samples 3, 4 and 23 of the first 40 end in the same error
without it. tests/crossing.test runs the dc bench at this crossing on the
first 3 samples, which hold sample 3, and fails if a run is voided or a row
is missed. It also runs the deck of sample 3 without node damping, which
must still end in the error. On the sizing of this release sample 3
converges without damping (crossing-1.3), and on the top cell the 3 sigma
of vcm_error over the first 3 samples reads past 3 mV while 40 samples meet
the row (crossing-1.1). Both stand in tests/misses.txt.

The crossings are listed below with the dc figures without mismatch and the
sample standard deviation of the 40 mismatch samples. They come from ``make
crossings JOBS=4`` in the working checkout of the release before the IBIAS
range, on the extracted core with ideal 100 pF on each output, and were not
run again on this sizing or on the top cell. That target then ran
``signoff sim signoff/crossings.toml dc ota psrr noise settle --corner NAMES
--samples 0`` (the five benches without mismatch) and ``signoff sim
signoff/crossings.toml dc --corner NAMES`` (the dc bench on its 40 samples),
where NAMES lists the ten corners of the table. Neither run reported an
ngspice error or a warning, and every operating point was found by dynamic
gmin stepping, without a fall-back to another kind of stepping or to the
power-up.

==================  =======  =======  ======  =====  ==============  ================  ==============  ============
Corner              Process  VDD (V)  T (C)   R, C   VREF_OUT -      VCM -             Sigma of        Sigma of
                                                     VREF_IN (mV)    VREF_OUT/2 (mV)   VREF_OUT (mV)   VCM (mV)
==================  =======  =======  ======  =====  ==============  ================  ==============  ============
ff_rchigh_cold_3v6  ff       3.6      -40     high   -0.010          0.084             0.772           0.747
ff_rchigh_hot_3v6   ff       3.6      125     high   0.059           0.095             0.772           0.761
ff_rchigh_cold_3v0  ff       3.0      -40     high   -0.132          0.071             0.777           0.750
ff_rchigh_hot_3v0   ff       3.0      125     high   -0.067          0.083             0.777           0.764
ss_rclow_cold_3v0   ss       3.0      -40     low    -0.140          0.068             0.778           0.750
ss_rclow_hot_3v0    ss       3.0      125     low    -0.079          0.078             0.776           0.763
ss_rclow_cold_3v6   ss       3.6      -40     low    -0.027          0.080             0.772           0.747
ss_rclow_hot_3v6    ss       3.6      125     low    0.030           0.089             0.771           0.760
ff_hot_3v0          ff       3.0      125     low    -0.067          0.083             0.777           0.764
ss_cold_3v6         ss       3.6      -40     high   -0.027          0.080             0.772           0.747
==================  =======  =======  ======  =====  ==============  ================  ==============  ============

Every binding row of the limits and of the project held at every crossing.
The widest 3 sigma bounds were 2.44 mV for VREF_OUT (ss_rclow_cold_3v0) and
2.41 mV for VCM (ff_rchigh_hot_3v6). The worst residual of VREF_OUT was
0.107 mV and its level against idle 0.105 mV, both at ss_rclow_cold_3v6, and
the PSRR at 200 kHz was at most -49.04 dB (VREF_OUT) and -45.28 dB (VCM). The
stretch row of VCM settling stayed unmet, as at the nine corners, with
3.52 mV at ss_rclow_hot_3v0. A power-up deck on the schematic core, which
tests/startup.test then held, was run at the ten crossings on the sizing
before the closure on the top cell, with their conditions filled in by a
script of that working checkout that is not committed. After 1 ms VREF_OUT
stood within 0.2 mV of VREF_IN and VCM within 0.1 mV of VREF_OUT/2 at every
crossing, without an ngspice error. The start-up bench of the top cell has
not been run at the crossings.


11 Sizing
---------

``tclsh bin/didas size cace/dual_refbuf.yaml`` sizes both stages, the
divider and the shared bias from the datasheet, the device tables and the
matching coefficients, and writes the sizing file, from which the
netlists, schematics and layouts are generated. ``make`` runs it at the
knobs that the closure recorded in didas/sizing/closure.tcl and writes the
sizing file into build/didas/sizing/, the netlists, schematics and symbols
into build/xschem/ and the report into build/didas/size.txt. Sign-off
compares each of those views with its committed copy
(didas/sizing/dual_refbuf.tcl and xschem/). The step works as follows.

- Every current is a whole number of IBIAS units, because every branch
  mirrors IBIAS in repeated fingers: N1 of each stage, the tail of each
  OTA with its mirror ratio, and N4 of the VCM stage from the charge of a
  1.0 V load over a quarter of the window. The current budget below gives
  the branches.
- The offset of each output is split over the input pair, the NMOS load
  mirror, the PMOS output mirror, N1 and N2, and N3 and N4, each referred to
  the output by its gm over the pair's. The areas are those of least total
  gate area for which \|mean\| + 3.8 x sigma stays inside 3 mV. The VCM
  split also holds the divider halves and half of the VREF follower terms.
  The loads and mirrors take the longest length of the tables, and the
  gm/ID of every device is read back from the tables at its drawn density.
- No drawn length of a 5 V FET lies within 0.1 um of a model bin edge
  (section 7). The cascodes are drawn at 1.2 um, the input pairs, N1 and
  N2 at 9 um, and the fixed bias devices at 2.5, 4.5 and 9 um, above the
  edges at 2, 4 and 8 um. A length chosen on the 0.5 um grid within 0.1 um
  of an edge steps to the next grid point above, and a sizing with a
  device within 0.1 um of an edge is refused.
- The capacitor at G is set so that the loop crosses at no more than the
  inverse of the sum of the non-dominant time constants (the load node,
  the mirror node and V1), and it is made of 30 um x 30 um MIM fingers.
- The gate line filter of N3 and N4 in each stage is made of the fewest
  equal res_xhigh_po_0p35 segments, none longer than 20 um, that give
  1 Mohm. The length of each comes from the model card with its effective
  width and heads, because below 0.69 um the card narrows the body (the
  table of filters below gives the segments). The report gives the pole
  with the gate capacitance of N3 and N4 from the tables at tt, which the
  same table lists. The segments stand in the top row of the capacitor
  array, right of its last finger.
- The decoupling on each output is the fewest 30 um x 30 um MIM fingers
  whose capacitance at tt, as the kit's model reads it (2 fF/um2 x
  (W + 0.15 um) x (L + 0.15 um)), is at least the datasheet's decoupling
  condition of 100 pF. The table of capacitors below gives each array at tt
  and at the capacitor corners.
- The current budget takes every branch at the greatest IBIAS of the
  datasheet (1.1 uA) and holds it at 94 % of the supply_current row,
  because the extracted core draws about 6 % more than the design currents
  at ff_hot. A datasheet with 20 uA of supply ends with a message naming
  supply_current and writes no sizing file.
- The closure (``make closure``) simulates the schematic of the top cell
  with the benches of benches/ at the nine corners, so that the
  decoupling arrays and the DAC load move with the capacitor corner, and
  the psrr bench's IBIAS comes from a pfet_g5v0d10v5 mirror on VDD. The
  ota bench's peaking above 1.25 dB at either end of the IBIAS range grows
  the capacitor at G. The VREF sink current then moves from the f_ug-rule
  point (49 units, clipped to the 18 that the current budget allows) to
  the least whole number of units whose worst residual and level against
  idle at the least IBIAS (0.9 uA) stay under 2^-(N+1) x VREF_IN / m at
  every corner, with m = 1.4 (0.349 mV), while one unit fewer does not.
  Every design is judged at every corner, because the worst corner moves
  with the sink current. The psrr bench then must show 6 dB of margin on
  both rows with the mirror at both ends of the range, and the dc bench of
  the top cell at the greatest IBIAS must stay under the supply_current
  row at every corner.

The devices of the VREF stage in the sizing file are listed below. W and L
are those of one finger, and the fingers are repeated instances of one
finger each. The comp role is the MIM capacitor at G and the filter role
the gate line filter, whose fingers are its segments in series.

.. include:: tables/refbuf_stage_vref.rst

The devices of the VCM stage are listed below in the same form.

.. include:: tables/refbuf_stage_vcm.rst

The shared bias branch of the core is listed below.

.. include:: tables/bias.rst

The MIM arrays are listed below with their capacitance as the kit's model
reads it, at tt and at the high and low capacitor corners.

.. include:: tables/capacitors.rst

The gate line filters are listed below with their resistance from the model
card at the nominal resistor corner and 27 C, and the pole that it makes
with the gate capacitance of N3 and N4 at tt (from build/didas/size.txt).

.. include:: tables/filters.rst

The offset split of the sizing is listed below (sigma in mV at tt, from
build/didas/size.txt, the report that ``make`` writes with the sizing
file).

.. include:: tables/offsets.rst

The current budget of the sizing is listed below (uA at the greatest IBIAS
of 1.1 uA, from the same report), against the supply_current row.

.. include:: tables/currents.rst

The closure is compared below before and after it was closed over the
IBIAS range. Before, it judged every bench at the nominal 1 uA, with the
wide-swing bias of the first cut (``make closure JOBS=5`` of the previous
release, 90 ngspice runs in 387 s with 5 workers on a shared 8-core
machine). After, it closes the settling at 0.9 uA, judges the peaking and
the PSRR at 0.9 uA and 1.1 uA and the supply current at 1.1 uA, with the
wide-swing bias resized for the 6 uA branch and the divider's segments
held to 150 um (``didas size -closure`` with 7 workers in the working
checkout of this release, 153 ngspice runs in 1233 s on a shared 8-core
machine, recorded with its run count in didas/sizing/closure.tcl). That run had 30 divider segments a half with a
load of 15, before the load was held even (32 and 16 in the sizing file).
The divider's total resistance is the same, and the runs with 8 and with
30 segments gave the same log to four digits.

===============================  =========================  ===============================
Figure                           Before (1 uA)              After (0.9 uA to 1.1 uA)
===============================  =========================  ===============================
MIM fingers at G, VREF and VCM   18 and 26                  18 and 26
VREF sink units tried            18, 14, 16, 15             18, 14, 16, 15
closed at                        15 units                   16 units
worst residual or level          0.280 mV (ss_hot)          0.231 mV (ss_hot, 0.9 uA)
one unit fewer                   0.491 mV (ss_hot)          0.474 mV (ss_hot, 0.9 uA)
VREF PSRR at 200 kHz, mirror     -52.0 dB (ff_hot)          -56.5 dB (sf_hot, 0.9 uA)
VCM PSRR at 200 kHz, mirror      -46.7 dB (ff_hot)          -53.9 dB (ff_hot, 1.1 uA)
supply current, top cell         not simulated              76.9 uA (ff_hot, 1.1 uA)
branches of the current budget   65 uA at 1 uA              72.6 uA at 1.1 uA
===============================  =========================  ===============================

The residual is not monotonic in the sink current. At 18 units the worst
corner is ff_hot (0.307 mV at 0.9 uA, ringing), and from 16 units down it
is ss_hot, where N2 recovers too slowly. The 15 units of the previous
record read 0.474 mV at ss_hot with 0.9 uA, past the 0.349 mV target, which
is why the closure adds a unit. The psrr bench's mirror is drawn at
L = 3 um, because at L = 1.5 um it delivered 1.176 uA from its 1 uA
reference at ff_hot, outside the IBIAS range (section 5). The closure
judges settling and the level against idle with the margin m, the peaking
at its row and the PSRR with 6 dB of margin. The offsets are held by the
sizing's rule of \|mean\| + 3.8 x sigma, and the OTA gain by sign-off on
the extracted core.

The cascodes of each OTA (ncas and pcas) carry 1 uA a finger at any tail
current, so that the wide-swing mirrors keep their VDS. The wide-swing bias
VBPC comes from bias_pcdiode (W = 1.25 um, L = 9 um), the weakest PMOS of
the stage, so that it leaves the VREF OTA's output mirror, at 3 uA a
finger, more than 100 mV above its VDSAT at every corner and crossing, and
bias_casbot (W = 1.25 um, L = 8.5 um) sets VCAS low enough for bias_cas at
fs, -40 C and 3.0 V and high enough for N1 and N2 at sf, 125 C and 3.0 V.
With the bias of the first cut the VREF mirror sat up to 14 mV into triode
and bias_cas had 38 mV against the 50 mV rule of doc/headroom.rst, which
``make headroom`` now reports at the nine corners and the ten crossings.

The shared bias mirror (share_pdiode, share_vref and share_vcm) runs at
L = 9 um. At L = 2 um its output conductance let VDD ripple into both IBIAS
currents, which the slow loops pass to the outputs at 200 kHz: the VCM
schematic read -39.0 dB at ff_hot, and quieting the core bias alone brought
it to -52.8 dB.

12 Proof
--------

``make prove`` runs ``didas prove``, which compares the predictions that
didas size writes into build/didas/predictions.tcl with ngspice on the
schematic at the nine corners: gm and current of the matched roles from an
.op of the core, the crossing of each loop from a loop gain by double
injection on the stage, the supply current, and the offset sigma of each
output from 300 mismatch samples of each stage and of the divider at tt. A
prediction passes within 25 % of the simulation. The supply current is
predicted at the typical IBIAS of 1 uA, at which the proof's dc bench runs.
The run of ``make prove JOBS=7`` on the sizing of this release in the
working checkout (657 ngspice runs in 82 s with 7 workers on a shared
8-core machine) gave 17 misses in 353 comparisons. The main figures are
listed below.

====================================  ==========  ============  ============  =======
Quantity                              Corner      Prediction    Simulation    Ratio
====================================  ==========  ============  ============  =======
sigma of VREF_OUT - VREF_IN           tt          0.777 mV      0.781 mV      0.99
sigma of VCM - VREF_OUT/2             tt          0.782 mV      0.671 mV      1.17
gm of N2, VREF stage                  tt          253 uS        259 uS        0.98
gm of the input pair, VREF stage      tt          33.6 uS       34.6 uS       0.97
gm of the PMOS output mirror, VREF    tt          35.7 uS       35.5 uS       1.00
supply current                        ff_hot      66.0 uA       70.2 uA       0.94
VREF loop crossing                    tt          426 kHz       310 kHz       1.38
VREF loop crossing                    ss_cold     503 kHz       326 kHz       1.55
VCM loop crossing                     ss_cold     209 kHz       129 kHz       1.62
====================================  ==========  ============  ============  =======

The misses are the loop crossing of the VREF stage at eight corners (all
but ff_hot) and of the VCM stage at all nine, because the capacitance model
of G leaves out the OTA output and the mirror path. They are listed, one
comparison a row, in didas/sizing/prove_misses.txt, so that ``make prove``
exits 0 with them and 1 on any other miss, and they stand in
signoff/pending. The simulated phase margin of the loops lies between 52.1
and 62.7 degrees. The 300-sample Monte Carlo at all nine corners takes
about an hour on 2 cores, so the proof runs it at tt, and neither the proof
nor the closure runs in CI.
