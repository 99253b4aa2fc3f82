core_ratio: ratio of the two coarse ladder halves at DC, fine ladders attached

* SUPPLY AND REFERENCES
* Each end of the ladder is driven through 10 Ohm of source resistance, at the nominal 2.3 V and 0.7 V.
vavdd AVDD 0 {vdd}
vrefp_source VREFP_SOURCE 0 2.3
rrefp VREFP_SOURCE VREFP 10
vrefn_source VREFN_SOURCE 0 0.7
rrefn VREFN_SOURCE VREFN 10

* CORE
* Column 0 is selected, so every SEG line is the bottom tap of its segment. Row 0 is on and joins BUS to VREFN.
xdut AVDD 0 VREFP VREFN C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21
+ C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 VREFN C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 BUS AVDD 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ ladder_core

* FINE LADDERS
* Every segment carries its fine ladder. At DC that is its string of 32 units, since the column
* switches carry no current, so the string is drawn here with the fine units' kit size.
.subckt fine_string BOT TOP VSS
xr0 T1 BOT VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr1 T2 T1 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr2 T3 T2 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr3 T4 T3 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr4 T5 T4 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr5 T6 T5 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr6 T7 T6 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr7 T8 T7 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr8 T9 T8 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr9 T10 T9 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr10 T11 T10 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr11 T12 T11 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr12 T13 T12 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr13 T14 T13 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr14 T15 T14 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr15 T16 T15 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr16 T17 T16 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr17 T18 T17 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr18 T19 T18 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr19 T20 T19 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr20 T21 T20 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr21 T22 T21 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr22 T23 T22 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr23 T24 T23 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr24 T25 T24 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr25 T26 T25 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr26 T27 T26 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr27 T28 T27 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr28 T29 T28 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr29 T30 T29 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr30 T31 T30 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
xr31 TOP T31 VSS sky130_fd_pr__res_high_po W=5.73 L=3.12 mult=1 m=1
.ends fine_string
xfine0 VREFN C1 0 fine_string
xfine1 C1 C2 0 fine_string
xfine2 C2 C3 0 fine_string
xfine3 C3 C4 0 fine_string
xfine4 C4 C5 0 fine_string
xfine5 C5 C6 0 fine_string
xfine6 C6 C7 0 fine_string
xfine7 C7 C8 0 fine_string
xfine8 C8 C9 0 fine_string
xfine9 C9 C10 0 fine_string
xfine10 C10 C11 0 fine_string
xfine11 C11 C12 0 fine_string
xfine12 C12 C13 0 fine_string
xfine13 C13 C14 0 fine_string
xfine14 C14 C15 0 fine_string
xfine15 C15 C16 0 fine_string
xfine16 C16 C17 0 fine_string
xfine17 C17 C18 0 fine_string
xfine18 C18 C19 0 fine_string
xfine19 C19 C20 0 fine_string
xfine20 C20 C21 0 fine_string
xfine21 C21 C22 0 fine_string
xfine22 C22 C23 0 fine_string
xfine23 C23 C24 0 fine_string
xfine24 C24 C25 0 fine_string
xfine25 C25 C26 0 fine_string
xfine26 C26 C27 0 fine_string
xfine27 C27 C28 0 fine_string
xfine28 C28 C29 0 fine_string
xfine29 C29 C30 0 fine_string
xfine30 C30 C31 0 fine_string
xfine31 C31 VREFP 0 fine_string

.control
op
let upper = v(VREFP) - v(C16)
let lower = v(C16) - v(VREFN)
let ratio_ppm = 1e6 * (upper / lower - 1)
echo "ratio_ppm = $&ratio_ppm"
.endc
.end
