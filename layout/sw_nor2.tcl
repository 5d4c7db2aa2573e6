# Two-input NOR layout

# The series stack runs from vs on the left to y on the right
set cell sw_nor2
set devices {
    {XMNA sg13_hv_nmos 0.6 0.45 1 vss y}
    {XMNB sg13_hv_nmos 0.6 0.45 2 vss y}
    {XMPA sg13_hv_pmos 2 0.4 1 vs mid}
    {XMPB sg13_hv_pmos 2 0.4 2 mid y}
}
set gates {{1 a 1} {2 b 1}}
set spines {{y 2 {}}}
set ports {a b y vs vss}
source layout/sw_inv.tcl
