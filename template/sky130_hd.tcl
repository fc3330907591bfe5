# sky130 hd row template

namespace eval template {

    # row and site, from the hd technology LEF
    variable row_height     2.72
    variable site_name      unithd
    variable site_width     0.46
    variable rail_width     0.48
    variable track_pitch    0.34
    variable track_offset   0.17

    # wells and implants, as measured on sky130_fd_sc_hd__inv_1 by template/measure_inv1.tcl
    variable nwell_y        {1.305 2.91}
    variable nwell_overhang 0.19
    variable psdm_y         {1.355 2.91}
    variable nsdm_y         {-0.19 1.015}
    variable npc_y          {0.975 1.345}
    variable hvtp_y         {1.25 2.72}

    # Every hd cell carries hvtp across its whole width up to VPWR, so a cell
    # without it leaves hvtp.1 and hvtp.2 notches against hd cells in the row
    # above. Our cells draw an hvtp band of the minimum width along VPWR, and
    # their pMOS gates stay 0.18 um below it.
    variable hvtp_band_y    {2.34 2.72}
    variable hvtp_gate_gap  0.18

    # no taps inside cells; the block places this cell in every column
    variable tap_cell       sky130_fd_sc_hd__tapvpwrvgnd_1

    # device floors
    variable min_width      0.42
    variable min_length     0.15

    # The restore pMOS must lose every fight with a pass chain of depth D_max,
    # so its channel is long and it is never scaled with drive strength.
    variable restore_width  0.42
    variable restore_length 0.5
}
