# writes the GDS and LEF views of one generated cell
set cell $::env(BITCALM_CELL)
set gds $::env(BITCALM_GDS)
set lef $::env(BITCALM_LEF)

load $cell
gds write $gds
lef write $lef
quit -noprompt
