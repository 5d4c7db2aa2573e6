# Switch driver layout

set cell sw_driver
set widest_p 1.2
set top_p 7.7
set devices {
    {XMONN sg13_hv_nmos 0.6 1 1 on}
    {XMOFFN sg13_hv_nmos 0.6 0.45 2 off}
    {XMENBN sg13_hv_nmos 0.6 0.45 3 enb}
    {XMENN sg13_hv_nmos 0.6 0.45 4 en}
    {XMONP sg13_hv_pmos 1.2 1 1 on}
    {XMOFFP sg13_hv_pmos 1.2 0.4 2 off}
    {XMENBP sg13_hv_pmos 1.2 0.4 3 enb}
    {XMENP sg13_hv_pmos 1.2 0.4 4 en}
}
set gate_columns {{XMONN XMONP in 2} {XMOFFN XMOFFP on 1} {XMENBN XMENBP on 1} {XMENN XMENP off 2}}
source layout/pad_driver.tcl
