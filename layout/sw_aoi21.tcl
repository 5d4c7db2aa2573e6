# AND-OR-invert layout

# The b and a stack runs from vss on the left, and the mid node of the a and b
# pair from the first two columns to the c device
set cell sw_aoi21
set devices {
    {XMNB sg13_hv_nmos 1 0.45 1 vss stack}
    {XMNA sg13_hv_nmos 1 0.45 2 stack y}
    {XMNC sg13_hv_nmos 0.6 0.45 3 vss y}
    {XMPB sg13_hv_pmos 2 0.4 1 vs mid}
    {XMPA sg13_hv_pmos 2 0.4 2 vs mid}
    {XMPC sg13_hv_pmos 2 0.4 3 mid y}
}
set gates {{1 b 1} {2 a 1} {3 c 1}}
set spines {{y 3 {}}}
set ports {a b c y vs vss}
source layout/sw_inv.tcl
