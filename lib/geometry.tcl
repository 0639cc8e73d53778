namespace eval geometry {

    # Lengths are in nm on Magic's 5 nm grid.

    # HV DEVICE RANGE
    variable width_min      300
    variable width_max      10000
    variable length_min     [dict create n 450 p 400]
    variable length_max     10000
    variable grid           5

    # UNIT CELL
    variable contact        160
    variable contact_margin 70
    variable source_drain   340
    variable endcap         180
    variable head_offset    240
    variable head           470
    variable strip_inset    20
    variable strip_height   260

    # A lone 0.26 um strip must be 0.35 um long to keep the 0.09 um2 of M1.d
    variable strip_length_min 350
    variable pad_width      200
    variable pad_height     450

    # ARRAYS
    variable column_gap     640
    variable strap_gap      400
    variable link_low       200
    variable link_high      500

    # Dummy plates are wide Metal1, so they keep the 0.6 um of M1.f from
    # other nets.
    variable dummy_gap_low  600
    variable dummy_gap_high 1100
    variable row_pitch_gap  640
    variable row_dummy_gap  860
    variable track_low      200
    variable track_high     500
    variable track_two_low  900
    variable track_two_high 1200

    # GUARD RINGS
    variable ring_width     300
    variable ring_contact_end 140
    variable ring_gap_n     600
    variable ring_gap_p     1000
    variable nwell_margin   620

    # Magic grows THKOX 270 nm around hv diffusion and rounds it to 280 nm
    variable thick_oxide_margin 280

    # BLOCK
    # Elements of facing columns stand this far apart, poly to poly, and
    # arrays this far apart, outline to outline.
    variable pair_gap       1000
    variable array_gap      2000
}
