# ==========================================================================
# sky130A.tcl  SkyWater 130 nm kit description
# ==========================================================================

# Paths may name $PDK_ROOT and {cell}; nothing else in the code names a kit.

variable kit {
    name             sky130A
    signoff_kit      sky130hd
    model_library    $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    sections         {tt tt ss ss}
    mismatch         {tt tt_mm ss ss_mm}
    netlist          build/extracted/{cell}.spice
    netlist_kind     extracted
    lef              $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    header           $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    supplies         {VPWR vdd VPB vdd VGND 0 VNB 0}
    power_pin        VPWR
    ground_pin       VGND
    model_max_temp   125
    spiceinit        {}
    max_step         50e-12
    print_step       10e-12
    corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25  role reference settle 8e-9}
        ss_125C_1v60 {process ss vdd 1.60 temp 125 role missing   settle 12e-9}
        ss_150C_1v40 {process ss vdd 1.40 temp 150 role missing   settle 16e-9}
    }
    cells {
        sky130_fd_sc_hd__dfrtp_4
    }
}

# ==========================================================================
# Index grids
# ==========================================================================

# Slews run geometrically up to the header's default_max_transition. Loads
# run geometrically up to where Q's rise transition reaches that slew at
# ss_150C_1v40 (1.5 ns near 0.33 pF, from the timing deck of that corner
# at 0.2, 0.3 and 0.4 pF).

dict set kit grid slews {0.01 0.02306 0.05318 0.1226 0.2828 0.6522 1.5}
dict set kit grid loads sky130_fd_sc_hd__dfrtp_4 \
    {0.0005 0.001474 0.004346 0.01281 0.03777 0.1114 0.33}
