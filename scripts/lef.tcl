# Magic: write the LEF abstract of one cell from its GDS
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/lef.tcl
set cell $::env(ERVA_CELL)
set gds $::env(ERVA_GDS)
set out $::env(ERVA_LEF)
set site $::env(ERVA_SITE)

gds readonly true
gds read $gds
load $cell
select top cell

property LEFclass $::env(ERVA_CLASS)
property LEFsite $site
property LEFsymmetry "X Y"

foreach {name use direction} $::env(ERVA_PINS) {
    port $name use $use
    port $name class $direction
}

lef write $out -pinonly
quit -noprompt
