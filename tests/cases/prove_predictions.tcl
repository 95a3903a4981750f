# =============================================================================
# prove_predictions.tcl  Example predictions for the prove tests
# =============================================================================
# The format is the one didas size writes.  The values are the first-cut
# schematic's own ngspice figures at each corner, rounded to two digits,
# with the gm of N2 of the VREF stage raised by 30 % and the f_ug of the VCM
# loop lowered by 30 % at every corner, so that the comparison has misses.
# The offsets are the 300-sample spreads at tt, rounded.

corners {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

devices {
    refbuf_stage_vref {
        tail {
            tt      {gm 2.3e-05 id 2.2e-06}
            ss_cold {gm 2.5e-05 id 2.1e-06}
            ss_hot  {gm 1.9e-05 id 2.2e-06}
            ff_cold {gm 2.9e-05 id 2.5e-06}
            ff_hot  {gm 2.2e-05 id 2.6e-06}
            sf_cold {gm 2.6e-05 id 2.2e-06}
            sf_hot  {gm 1.9e-05 id 2.2e-06}
            fs_cold {gm 2.6e-05 id 2.1e-06}
            fs_hot  {gm 2.1e-05 id 2.3e-06}
        }
        pair_in {
            tt      {gm 2.0e-05 id 1.1e-06}
            ss_cold {gm 2.1e-05 id 1.0e-06}
            ss_hot  {gm 1.6e-05 id 1.1e-06}
            ff_cold {gm 2.6e-05 id 1.3e-06}
            ff_hot  {gm 2.0e-05 id 1.4e-06}
            sf_cold {gm 2.2e-05 id 1.1e-06}
            sf_hot  {gm 1.6e-05 id 1.1e-06}
            fs_cold {gm 2.2e-05 id 1.1e-06}
            fs_hot  {gm 1.7e-05 id 1.2e-06}
        }
        load_in {
            tt      {gm 1.3e-05 id 1.1e-06}
            ss_cold {gm 1.5e-05 id 1.0e-06}
            ss_hot  {gm 9.8e-06 id 1.1e-06}
            ff_cold {gm 1.7e-05 id 1.3e-06}
            ff_hot  {gm 1.2e-05 id 1.4e-06}
            sf_cold {gm 1.6e-05 id 1.1e-06}
            sf_hot  {gm 9.9e-06 id 1.1e-06}
            fs_cold {gm 1.5e-05 id 1.1e-06}
            fs_hot  {gm 1.0e-05 id 1.2e-06}
        }
        sink_in {
            tt      {gm 3.7e-05 id 3.2e-06}
            ss_cold {gm 4.4e-05 id 3.0e-06}
            ss_hot  {gm 2.9e-05 id 3.2e-06}
            ff_cold {gm 5.1e-05 id 3.7e-06}
            ff_hot  {gm 3.4e-05 id 4.1e-06}
            sf_cold {gm 4.6e-05 id 3.2e-06}
            sf_hot  {gm 2.9e-05 id 3.2e-06}
            fs_cold {gm 4.4e-05 id 3.0e-06}
            fs_hot  {gm 3.0e-05 id 3.4e-06}
        }
        mirror_out {
            tt      {gm 3.3e-05 id 3.2e-06}
            ss_cold {gm 3.6e-05 id 3.0e-06}
            ss_hot  {gm 2.8e-05 id 3.2e-06}
            ff_cold {gm 4.2e-05 id 3.7e-06}
            ff_hot  {gm 3.3e-05 id 4.1e-06}
            sf_cold {gm 3.8e-05 id 3.2e-06}
            sf_hot  {gm 2.8e-05 id 3.2e-06}
            fs_cold {gm 3.7e-05 id 3.0e-06}
            fs_hot  {gm 3.0e-05 id 3.4e-06}
        }
        n1 {
            tt      {gm 4.2e-05 id 2.2e-06}
            ss_cold {gm 5.2e-05 id 2.1e-06}
            ss_hot  {gm 3.1e-05 id 2.2e-06}
            ff_cold {gm 5.9e-05 id 2.5e-06}
            ff_hot  {gm 3.6e-05 id 2.6e-06}
            sf_cold {gm 5.4e-05 id 2.2e-06}
            sf_hot  {gm 3.2e-05 id 2.2e-06}
            fs_cold {gm 5.2e-05 id 2.2e-06}
            fs_hot  {gm 3.2e-05 id 2.2e-06}
        }
        n2 {
            tt      {gm 4.9e-04 id 2.0e-05}
            ss_cold {gm 6.1e-04 id 1.9e-05}
            ss_hot  {gm 3.7e-04 id 1.9e-05}
            ff_cold {gm 7.0e-04 id 2.3e-05}
            ff_hot  {gm 4.3e-04 id 2.3e-05}
            sf_cold {gm 6.3e-04 id 2.0e-05}
            sf_hot  {gm 3.7e-04 id 2.0e-05}
            fs_cold {gm 6.1e-04 id 1.9e-05}
            fs_hot  {gm 3.8e-04 id 2.0e-05}
        }
        n3 {
            tt      {gm 2.5e-05 id 2.2e-06}
            ss_cold {gm 3.1e-05 id 2.1e-06}
            ss_hot  {gm 1.9e-05 id 2.1e-06}
            ff_cold {gm 3.4e-05 id 2.5e-06}
            ff_hot  {gm 2.2e-05 id 2.5e-06}
            sf_cold {gm 3.2e-05 id 2.2e-06}
            sf_hot  {gm 2.0e-05 id 2.1e-06}
            fs_cold {gm 3.1e-05 id 2.1e-06}
            fs_hot  {gm 2.0e-05 id 2.2e-06}
        }
        n4 {
            tt      {gm 2.3e-04 id 1.9e-05}
            ss_cold {gm 2.8e-04 id 1.9e-05}
            ss_hot  {gm 1.8e-04 id 1.9e-05}
            ff_cold {gm 3.1e-04 id 2.2e-05}
            ff_hot  {gm 2.0e-04 id 2.3e-05}
            sf_cold {gm 2.8e-04 id 2.0e-05}
            sf_hot  {gm 1.8e-04 id 1.9e-05}
            fs_cold {gm 2.8e-04 id 1.9e-05}
            fs_hot  {gm 1.8e-04 id 2.0e-05}
        }
    }
    refbuf_stage_vcm {
        tail {
            tt      {gm 2.3e-05 id 2.2e-06}
            ss_cold {gm 2.5e-05 id 2.1e-06}
            ss_hot  {gm 2.0e-05 id 2.2e-06}
            ff_cold {gm 2.9e-05 id 2.6e-06}
            ff_hot  {gm 2.3e-05 id 2.7e-06}
            sf_cold {gm 2.7e-05 id 2.3e-06}
            sf_hot  {gm 2.0e-05 id 2.2e-06}
            fs_cold {gm 2.6e-05 id 2.2e-06}
            fs_hot  {gm 2.1e-05 id 2.4e-06}
        }
        pair_in {
            tt      {gm 2.0e-05 id 1.1e-06}
            ss_cold {gm 2.2e-05 id 1.1e-06}
            ss_hot  {gm 1.6e-05 id 1.1e-06}
            ff_cold {gm 2.7e-05 id 1.4e-06}
            ff_hot  {gm 2.1e-05 id 1.5e-06}
            sf_cold {gm 2.3e-05 id 1.1e-06}
            sf_hot  {gm 1.6e-05 id 1.1e-06}
            fs_cold {gm 2.2e-05 id 1.1e-06}
            fs_hot  {gm 1.7e-05 id 1.2e-06}
        }
        load_in {
            tt      {gm 1.3e-05 id 1.1e-06}
            ss_cold {gm 1.5e-05 id 1.1e-06}
            ss_hot  {gm 1.0e-05 id 1.1e-06}
            ff_cold {gm 1.8e-05 id 1.4e-06}
            ff_hot  {gm 1.2e-05 id 1.5e-06}
            sf_cold {gm 1.6e-05 id 1.1e-06}
            sf_hot  {gm 1.0e-05 id 1.1e-06}
            fs_cold {gm 1.6e-05 id 1.1e-06}
            fs_hot  {gm 1.0e-05 id 1.2e-06}
        }
        sink_in {
            tt      {gm 3.8e-05 id 3.3e-06}
            ss_cold {gm 4.4e-05 id 3.1e-06}
            ss_hot  {gm 2.9e-05 id 3.3e-06}
            ff_cold {gm 5.3e-05 id 4.0e-06}
            ff_hot  {gm 3.6e-05 id 4.3e-06}
            sf_cold {gm 4.7e-05 id 3.3e-06}
            sf_hot  {gm 3.0e-05 id 3.3e-06}
            fs_cold {gm 4.5e-05 id 3.1e-06}
            fs_hot  {gm 3.1e-05 id 3.5e-06}
        }
        mirror_out {
            tt      {gm 3.4e-05 id 3.3e-06}
            ss_cold {gm 3.7e-05 id 3.1e-06}
            ss_hot  {gm 2.9e-05 id 3.3e-06}
            ff_cold {gm 4.4e-05 id 4.0e-06}
            ff_hot  {gm 3.5e-05 id 4.3e-06}
            sf_cold {gm 3.9e-05 id 3.3e-06}
            sf_hot  {gm 2.9e-05 id 3.3e-06}
            fs_cold {gm 3.8e-05 id 3.1e-06}
            fs_hot  {gm 3.1e-05 id 3.5e-06}
        }
        n1 {
            tt      {gm 3.9e-05 id 2.1e-06}
            ss_cold {gm 4.9e-05 id 2.1e-06}
            ss_hot  {gm 3.0e-05 id 2.1e-06}
            ff_cold {gm 5.6e-05 id 2.4e-06}
            ff_hot  {gm 3.4e-05 id 2.5e-06}
            sf_cold {gm 5.1e-05 id 2.2e-06}
            sf_hot  {gm 3.0e-05 id 2.1e-06}
            fs_cold {gm 4.9e-05 id 2.1e-06}
            fs_hot  {gm 3.1e-05 id 2.2e-06}
        }
        n2 {
            tt      {gm 2.4e-04 id 1.3e-05}
            ss_cold {gm 2.9e-04 id 1.2e-05}
            ss_hot  {gm 1.8e-04 id 1.3e-05}
            ff_cold {gm 3.4e-04 id 1.5e-05}
            ff_hot  {gm 2.1e-04 id 1.5e-05}
            sf_cold {gm 3.0e-04 id 1.3e-05}
            sf_hot  {gm 1.8e-04 id 1.3e-05}
            fs_cold {gm 3.0e-04 id 1.3e-05}
            fs_hot  {gm 1.8e-04 id 1.3e-05}
        }
        n3 {
            tt      {gm 2.5e-05 id 2.1e-06}
            ss_cold {gm 3.0e-05 id 2.1e-06}
            ss_hot  {gm 1.9e-05 id 2.1e-06}
            ff_cold {gm 3.4e-05 id 2.4e-06}
            ff_hot  {gm 2.2e-05 id 2.5e-06}
            sf_cold {gm 3.1e-05 id 2.2e-06}
            sf_hot  {gm 1.9e-05 id 2.1e-06}
            fs_cold {gm 3.1e-05 id 2.1e-06}
            fs_hot  {gm 2.0e-05 id 2.2e-06}
        }
        n4 {
            tt      {gm 1.5e-04 id 1.3e-05}
            ss_cold {gm 1.8e-04 id 1.2e-05}
            ss_hot  {gm 1.2e-04 id 1.3e-05}
            ff_cold {gm 2.0e-04 id 1.5e-05}
            ff_hot  {gm 1.3e-04 id 1.5e-05}
            sf_cold {gm 1.9e-04 id 1.3e-05}
            sf_hot  {gm 1.2e-04 id 1.3e-05}
            fs_cold {gm 1.8e-04 id 1.3e-05}
            fs_hot  {gm 1.2e-04 id 1.3e-05}
        }
    }
}

loops {
    vref {
        tt      {fug 1.7e+06}
        ss_cold {fug 1.7e+06}
        ss_hot  {fug 1.2e+06}
        ff_cold {fug 2.1e+06}
        ff_hot  {fug 1.6e+06}
        sf_cold {fug 1.9e+06}
        sf_hot  {fug 1.4e+06}
        fs_cold {fug 1.9e+06}
        fs_hot  {fug 1.4e+06}
    }
    vcm {
        tt      {fug 1.2e+06}
        ss_cold {fug 1.2e+06}
        ss_hot  {fug 9.1e+05}
        ff_cold {fug 1.6e+06}
        ff_hot  {fug 1.2e+06}
        sf_cold {fug 1.4e+06}
        sf_hot  {fug 1.0e+06}
        fs_cold {fug 1.4e+06}
        fs_hot  {fug 1.0e+06}
    }
}

supply {
    tt      6.7e-05
    ss_cold 6.5e-05
    ss_hot  6.6e-05
    ff_cold 7.7e-05
    ff_hot  8.1e-05
    sf_cold 6.8e-05
    sf_hot  6.7e-05
    fs_cold 6.5e-05
    fs_hot  7.0e-05
}

offset {
    vref {sigma_mv 3.9}
    vcm  {sigma_mv 4.0}
}
