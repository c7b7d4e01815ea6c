# counts Magic's full-rule DRC errors of one generated cell, by rule
set cell $::env(BITCALM_CELL)

load $cell
select top cell
drc style drc(full)
drc check
drc catchup
puts "bitcalm drc total = [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "bitcalm drc rule = [llength $boxes] $why"
    foreach box $boxes {
        puts "bitcalm drc box = $box"
    }
}
quit -noprompt
