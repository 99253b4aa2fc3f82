# LADDER SIZES
# Shared by the sheet generator and the layout script.
# Fine unit: 5.73 um wide keeps the head term near 2.6 %, so a unit is about 250 Ohm at 0.7 % sigma.
set fine_w 5.73
set fine_l 3.12
# Coarse segment: four 1 kOhm strips in parallel, about 250 Ohm, 0.1 % sigma, beside the 8 kOhm fine string.
# The short strips halve the ladder halves against CB, which sets the tail of a falling step.
set coarse_w 5.73
set coarse_l 16.9
set coarse_strips 4
# Column switch: the PMOS carries the top of the range, the NMOS the bottom and mid-scale.
set col_wn 2
set col_wp 4
# Row switch: twice the column switch, so the path at the ends stays under 5 kOhm.
set row_wn 4
set row_wp 8
set switch_l 0.5
# CB: matched MIM units across each half, each 35 x 35 um (about 2.5 pF), about 9.9 pF a half.
set cb_units 4
set cb_side 35
