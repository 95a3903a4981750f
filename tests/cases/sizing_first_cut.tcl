# =============================================================================
# sizing_first_cut.tcl  First-cut sizing of both stages, a test case
# =============================================================================
# Sized from the hand figures of the budget (N2 near 445 uS at 18 uA, OTA
# output transconductance above 60 uS) and the fixes of the design review.
# It was the project's sizing file before didas size, and the proof's tests
# keep it as an input whose figures they know.  Widths and lengths are in um
# and are those of one finger; fingers counts repeated nf=1 instances.  The
# divider has 36 segments a half of about 347 kohm, 25 Mohm in all, and its
# matching load 72 / 9 = 8 segments, k being 18 / 2.  Six 30 x 30 um MIM
# fingers (about 11 pF) bypass the divider mid-point.  Each output's
# decoupling array is 56 of the same fingers, the least that read 100 pF at tt.
# Each FET length that stood on a model bin edge (1, 2, 4 or 8 um) is drawn
# 0.1 um longer, in the bin above, since the sizing reader refuses a length
# within 0.1 um of an edge.

kit    sky130
origin {first cut from the hand figures of the budget and the review fixes}

stages {
    refbuf_stage_vref {
        input 1.0
        devices {
            bias_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_p       {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_pdiode  {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_pc      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_pcdiode {model pfet_g5v0d10v5  w 1.0   l 4.1   fingers 1}
            bias_nc      {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_ncdiode {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            bias_cas     {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_castop  {model nfet_g5v0d10v5  w 2.0   l 4.1   fingers 1}
            bias_casbot  {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            tail         {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 2}
            pair_fb      {model pfet_g5v0d10v5  w 10.0  l 2.1   fingers 4}
            pair_in      {model pfet_g5v0d10v5  w 10.0  l 2.1   fingers 4}
            load_fb      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            load_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            sink_fb      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 3}
            sink_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 3}
            ncas_fb      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            ncas_in      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            mirror_ref   {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 3}
            mirror_out   {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 3}
            pcas_ref     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            pcas_out     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            n1           {model nfet_g5v0d10v5  w 10.0  l 2.1   fingers 2}
            n2           {model nfet_g5v0d10v5  w 10.0  l 2.1   fingers 18}
            n3           {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 2}
            n4           {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 18}
            cas1         {model nfet_g5v0d10v5  w 10.0  l 1.1   fingers 2}
            cas2         {model nfet_g5v0d10v5  w 10.0  l 1.1   fingers 18}
            comp         {model cap_mim_m3_1    w 30.0  l 25.0  fingers 2}
        }
    }
    refbuf_stage_vcm {
        input 0.5
        devices {
            bias_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_p       {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_pdiode  {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_pc      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            bias_pcdiode {model pfet_g5v0d10v5  w 1.0   l 4.1   fingers 1}
            bias_nc      {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_ncdiode {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            bias_cas     {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_castop  {model nfet_g5v0d10v5  w 2.0   l 4.1   fingers 1}
            bias_casbot  {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            tail         {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 2}
            pair_fb      {model pfet_g5v0d10v5  w 10.0  l 2.1   fingers 4}
            pair_in      {model pfet_g5v0d10v5  w 10.0  l 2.1   fingers 4}
            load_fb      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            load_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
            sink_fb      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 3}
            sink_in      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 3}
            ncas_fb      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            ncas_in      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            mirror_ref   {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 3}
            mirror_out   {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 3}
            pcas_ref     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            pcas_out     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            n1           {model nfet_g5v0d10v5  w 10.0  l 2.1   fingers 2}
            n2           {model nfet_g5v0d10v5  w 10.0  l 2.1   fingers 12}
            n3           {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 2}
            n4           {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 12}
            cas1         {model nfet_g5v0d10v5  w 10.0  l 1.1   fingers 2}
            cas2         {model nfet_g5v0d10v5  w 10.0  l 1.1   fingers 12}
            comp         {model cap_mim_m3_1    w 30.0  l 25.0  fingers 2}
        }
    }
}
core {
    divider {
        model     res_xhigh_po_0p69
        w         0.69
        l         110.0
        segments  36
        dummies   1
        load      8
    }
    bypass {model cap_mim_m3_1 w 30.0 l 30.0 fingers 6}
    bias {
        share_in     {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
        share_n      {model nfet_g5v0d10v5  w 4.0   l 4.1   fingers 1}
        share_pdiode {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
        share_vref   {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
        share_vcm    {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
    }
}
decoupling {
    vref_out {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
    vcm      {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
}
