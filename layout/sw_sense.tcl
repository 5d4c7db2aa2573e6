# Switch state sense layout

# Four inverters, as in the pad driver, with off and onb taken back on the
# second gate track to the inverters they drive
set cell sw_sense
set devices {
    {XMOFFN sg13_hv_nmos 2 0.45 1 vss off}
    {XMNOTN sg13_hv_nmos 0.6 0.45 2 vss not_off}
    {XMONBN sg13_hv_nmos 0.6 0.45 3 vss onb}
    {XMONN sg13_hv_nmos 0.6 0.45 4 vss on}
    {XMOFFP sg13_hv_pmos 1.2 0.4 1 vs off}
    {XMNOTP sg13_hv_pmos 1.2 0.4 2 vs not_off}
    {XMONBP sg13_hv_pmos 4 0.4 3 vs onb}
    {XMONP sg13_hv_pmos 1.2 0.4 4 vs on}
}
set gates {{1 en 1} {2 off 2} {3 en 1} {4 onb 2}}
set spines {{off 1 2} {not_off 2 {}} {onb 3 2} {on 4 {}}}
set ports {en off not_off on vs vss}
source layout/sw_inv.tcl
