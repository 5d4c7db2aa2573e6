# Level shifter layout, output low at power-up

set cell level_shifter_low
source layout/level_shifter.tcl
