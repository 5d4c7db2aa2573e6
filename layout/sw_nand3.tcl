# Three-input NAND layout

# The series stack runs from vss on the left to y on the right
set cell sw_nand3
set devices {
    {XM6 sg13_hv_nmos 1.5 0.45 1 vss stack2}
    {XM5 sg13_hv_nmos 1.5 0.45 2 stack2 stack1}
    {XM4 sg13_hv_nmos 1.5 0.45 3 stack1 y}
    {XM3 sg13_hv_pmos 1 0.4 1 vs y}
    {XM2 sg13_hv_pmos 1 0.4 2 vs y}
    {XM1 sg13_hv_pmos 1 0.4 3 vs y}
}
set gates {{1 c 1} {2 b 1} {3 a 1}}
set spines {{y 3 {}}}
set ports {a b c y vs vss}
source layout/sw_inv.tcl
