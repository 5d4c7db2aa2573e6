# Two-input NAND layout

# The series stack runs from vss on the left to y on the right
set cell sw_nand2
set devices {
    {XM4 sg13_hv_nmos 1 0.45 1 vss stack}
    {XM3 sg13_hv_nmos 1 0.45 2 stack y}
    {XM2 sg13_hv_pmos 1 0.4 1 vs y}
    {XM1 sg13_hv_pmos 1 0.4 2 vs y}
}
set gates {{1 b 1} {2 a 1}}
set spines {{y 2 {}}}
set ports {a b y vs vss}
source layout/sw_inv.tcl
