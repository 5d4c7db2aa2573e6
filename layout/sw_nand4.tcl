# Four-input NAND layout

# The series stack runs from vss on the left to y on the right
set cell sw_nand4
set devices {
    {XMND sg13_hv_nmos 2 0.45 1 vss stack3}
    {XMNC sg13_hv_nmos 2 0.45 2 stack3 stack2}
    {XMNB sg13_hv_nmos 2 0.45 3 stack2 stack1}
    {XMNA sg13_hv_nmos 2 0.45 4 stack1 y}
    {XMPD sg13_hv_pmos 1 0.4 1 vs y}
    {XMPC sg13_hv_pmos 1 0.4 2 vs y}
    {XMPB sg13_hv_pmos 1 0.4 3 vs y}
    {XMPA sg13_hv_pmos 1 0.4 4 vs y}
}
set gates {{1 d 1} {2 c 1} {3 b 1} {4 a 1}}
set spines {{y 4 {}}}
set ports {a b c d y vs vss}
source layout/sw_inv.tcl
