# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
# with LEF_GDS, LEF_CELL and LEF_OUT set; LEF_POWER and LEF_GROUND name the rails (vdd, vss)

set gds $env(LEF_GDS)
set cell $env(LEF_CELL)
set out $env(LEF_OUT)
set power vdd
set ground vss
if {[info exists env(LEF_POWER)]} { set power $env(LEF_POWER) }
if {[info exists env(LEF_GROUND)]} { set ground $env(LEF_GROUND) }

gds read $gds
load $cell
select top cell

# ports come from the pin-purpose labels in the top cell
set first [port first]
if {$first < 0} {
    puts stderr "lef: $cell has no port labels"
    exit 1
}
for {set index $first} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    if {$name eq $power} {
        port $index use power
    } elseif {$name eq $ground} {
        port $index use ground
    } else {
        port $index use signal
    }
    if {$index == [port last]} break
}

# each pin is its label's own box and the rest of its net goes under OBS
property LEFclass BLOCK
property LEFsymmetry "X Y"
lef write $out -pinonly
quit -noprompt
