# Magic: the LEF abstract of the whole IP from its GDS; run in build/lef by `make lef`
gds read ../gds/gyrotrack.gds
load gyrotrack
select top cell
lef write gyrotrack.lef -hide
quit -noprompt
