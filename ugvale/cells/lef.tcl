gds readonly true
gds read $env(UGVALE_GDS)
load $env(UGVALE_CELL)
select top cell

# Cell outline from the row canvas, because NWell and pSD reach past the cell edge
box 0um 0um $env(UGVALE_WIDTH)um $env(UGVALE_HEIGHT)um
property FIXED_BBOX [box values]

foreach {name direction use} $env(UGVALE_PINS) {
    port $name class $direction
    port $name use $use
}
property LEFclass $env(UGVALE_CLASS)
if {$env(UGVALE_SITE) ne ""} {
    property LEFsite $env(UGVALE_SITE)
}
property LEFsymmetry "X Y"
# A block hides its inside under one obstruction a layer, to keep its abstract small
if {$env(UGVALE_CLASS) eq "BLOCK"} {
    lef write $env(UGVALE_LEF) -toplayer -pinonly -hide
} else {
    lef write $env(UGVALE_LEF) -toplayer -pinonly
}
quit -noprompt
