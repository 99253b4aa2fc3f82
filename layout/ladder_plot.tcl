# Run from the project root after layout/ladder_core.tcl, on an X display (Magic's PNM plot takes its
# layer colours from the display styles, which -dnull does not load):
#   xvfb-run -a magic -d XR -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ladder_plot.tcl
# Writes build/layout/ladder_core.pnm, 2000 pixels wide.

addpath build/layout
load ladder_core
select top cell
expand
plot pnm build/layout/ladder_core.pnm 2000
quit -noprompt
