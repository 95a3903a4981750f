# =============================================================================
# sizing_didas.tcl  Copy of a sizing written by didas size
# =============================================================================
# Written by didas size from cace/dual_refbuf.yaml, with the device tables
# and matching coefficients that didas tables and didas pelgrom build.
# Widths and lengths are in um and are those of one finger; fingers counts
# repeated nf=1 instances.
# Each FET length that stood on a model bin edge (1, 2, 4 or 8 um) is drawn
# 0.1 um longer, in the bin above, since the sizing reader refuses a length
# within 0.1 um of an edge.

kit    sky130
origin {didas size}

stages {
    refbuf_stage_vref {
        input 1.0
        devices {
            bias_in      {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 1}
            bias_p       {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 1}
            bias_pdiode  {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_pc      {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 1}
            bias_pcdiode {model pfet_g5v0d10v5  w 1.0   l 4.1   fingers 1}
            bias_nc      {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_ncdiode {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            bias_cas     {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_castop  {model nfet_g5v0d10v5  w 2.0   l 4.1   fingers 1}
            bias_casbot  {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            tail         {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 4}
            pair_fb      {model pfet_g5v0d10v5  w 24.0  l 8.1   fingers 9}
            pair_in      {model pfet_g5v0d10v5  w 24.0  l 8.1   fingers 9}
            load_fb      {model nfet_g5v0d10v5  w 14.0  l 16    fingers 2}
            load_in      {model nfet_g5v0d10v5  w 14.0  l 16    fingers 2}
            sink_fb      {model nfet_g5v0d10v5  w 14.0  l 16    fingers 6}
            sink_in      {model nfet_g5v0d10v5  w 14.0  l 16    fingers 6}
            ncas_fb      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            ncas_in      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            mirror_ref   {model pfet_g5v0d10v5  w 21.5  l 14.0  fingers 2}
            mirror_out   {model pfet_g5v0d10v5  w 21.5  l 14.0  fingers 2}
            pcas_ref     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            pcas_out     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            n1           {model nfet_g5v0d10v5  w 20.5  l 8.1   fingers 4}
            n2           {model nfet_g5v0d10v5  w 20.5  l 8.1   fingers 13}
            n3           {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 4}
            n4           {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 13}
            cas1         {model nfet_g5v0d10v5  w 20.5  l 1.1   fingers 4}
            cas2         {model nfet_g5v0d10v5  w 44.5  l 1.1   fingers 6}
            comp         {model cap_mim_m3_1    w 30.0  l 30.0  fingers 21}
        }
    }
    refbuf_stage_vcm {
        input 0.5
        devices {
            bias_in      {model nfet_g5v0d10v5  w 8.0   l 16    fingers 1}
            bias_p       {model nfet_g5v0d10v5  w 8.0   l 16    fingers 1}
            bias_pdiode  {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_pc      {model nfet_g5v0d10v5  w 8.0   l 16    fingers 1}
            bias_pcdiode {model pfet_g5v0d10v5  w 1.0   l 4.1   fingers 1}
            bias_nc      {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_ncdiode {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            bias_cas     {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 1}
            bias_castop  {model nfet_g5v0d10v5  w 2.0   l 4.1   fingers 1}
            bias_casbot  {model nfet_g5v0d10v5  w 1.0   l 8.1   fingers 1}
            tail         {model pfet_g5v0d10v5  w 4.0   l 2.1   fingers 2}
            pair_fb      {model pfet_g5v0d10v5  w 24.0  l 8.1   fingers 14}
            pair_in      {model pfet_g5v0d10v5  w 24.0  l 8.1   fingers 14}
            load_fb      {model nfet_g5v0d10v5  w 20.5  l 16    fingers 3}
            load_in      {model nfet_g5v0d10v5  w 20.5  l 16    fingers 3}
            sink_fb      {model nfet_g5v0d10v5  w 20.5  l 16    fingers 9}
            sink_in      {model nfet_g5v0d10v5  w 20.5  l 16    fingers 9}
            ncas_fb      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            ncas_in      {model nfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            mirror_ref   {model pfet_g5v0d10v5  w 20.5  l 16    fingers 5}
            mirror_out   {model pfet_g5v0d10v5  w 20.5  l 16    fingers 5}
            pcas_ref     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            pcas_out     {model pfet_g5v0d10v5  w 4.0   l 1.1   fingers 3}
            n1           {model nfet_g5v0d10v5  w 23.5  l 8.1   fingers 8}
            n2           {model nfet_g5v0d10v5  w 23.5  l 8.1   fingers 12}
            n3           {model nfet_g5v0d10v5  w 8.0   l 16    fingers 4}
            n4           {model nfet_g5v0d10v5  w 8.0   l 16    fingers 6}
            cas1         {model nfet_g5v0d10v5  w 23.5  l 1.1   fingers 8}
            cas2         {model nfet_g5v0d10v5  w 47.0  l 1.1   fingers 6}
            comp         {model cap_mim_m3_1    w 30.0  l 30.0  fingers 25}
        }
    }
}
core {
    divider {
        model     res_xhigh_po_0p69
        w         0.69
        l         165.87
        segments  26
        dummies   1
        load      16
    }
    bypass {model cap_mim_m3_1 w 30.0 l 30.0 fingers 6}
    bias {
        share_in     {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 1}
        share_n      {model nfet_g5v0d10v5  w 7.0   l 14.0  fingers 1}
        share_pdiode {model pfet_g5v0d10v5  w 16.0  l 8.1   fingers 1}
        share_vref   {model pfet_g5v0d10v5  w 16.0  l 8.1   fingers 1}
        share_vcm    {model pfet_g5v0d10v5  w 16.0  l 8.1   fingers 1}
    }
}
decoupling {
    vref_out {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
    vcm      {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
}
