small_steps: steps up from a code and back, one LSB unless size says more, 5 pF
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice

* CODES
* Each case sets .param base. The code starts there, goes up by size at t1 and back at t2, each held
* for hold: 320 ns for the one-LSB steps, which the glitch impulse's 300 ns window needs, and longer
* for the larger steps of the settling curve (make step-sizes).
.param base=511 size=1 hold=0.32u edge=1n
.param from={base} up={size} held={hold}
.param to={from + up}
.param t1=0.1u t2={t1 + held} tstop={t1 + 2 * held}
.param b0 = {dvdd * (floor(from / 1) - 2 * floor(from / 2))} n0 = {dvdd * (floor(to / 1) - 2 * floor(to / 2))}
.param b1 = {dvdd * (floor(from / 2) - 2 * floor(from / 4))} n1 = {dvdd * (floor(to / 2) - 2 * floor(to / 4))}
.param b2 = {dvdd * (floor(from / 4) - 2 * floor(from / 8))} n2 = {dvdd * (floor(to / 4) - 2 * floor(to / 8))}
.param b3 = {dvdd * (floor(from / 8) - 2 * floor(from / 16))} n3 = {dvdd * (floor(to / 8) - 2 * floor(to / 16))}
.param b4 = {dvdd * (floor(from / 16) - 2 * floor(from / 32))} n4 = {dvdd * (floor(to / 16) - 2 * floor(to / 32))}
.param b5 = {dvdd * (floor(from / 32) - 2 * floor(from / 64))} n5 = {dvdd * (floor(to / 32) - 2 * floor(to / 64))}
.param b6 = {dvdd * (floor(from / 64) - 2 * floor(from / 128))} n6 = {dvdd * (floor(to / 64) - 2 * floor(to / 128))}
.param b7 = {dvdd * (floor(from / 128) - 2 * floor(from / 256))} n7 = {dvdd * (floor(to / 128) - 2 * floor(to / 256))}
.param b8 = {dvdd * (floor(from / 256) - 2 * floor(from / 512))} n8 = {dvdd * (floor(to / 256) - 2 * floor(to / 512))}
.param b9 = {dvdd * (floor(from / 512) - 2 * floor(from / 1024))} n9 = {dvdd * (floor(to / 512) - 2 * floor(to / 1024))}
vd0 D0 0 pwl(0 {b0} {t1} {b0} {t1+edge} {n0} {t2} {n0} {t2+edge} {b0})
vd1 D1 0 pwl(0 {b1} {t1} {b1} {t1+edge} {n1} {t2} {n1} {t2+edge} {b1})
vd2 D2 0 pwl(0 {b2} {t1} {b2} {t1+edge} {n2} {t2} {n2} {t2+edge} {b2})
vd3 D3 0 pwl(0 {b3} {t1} {b3} {t1+edge} {n3} {t2} {n3} {t2+edge} {b3})
vd4 D4 0 pwl(0 {b4} {t1} {b4} {t1+edge} {n4} {t2} {n4} {t2+edge} {b4})
vd5 D5 0 pwl(0 {b5} {t1} {b5} {t1+edge} {n5} {t2} {n5} {t2+edge} {b5})
vd6 D6 0 pwl(0 {b6} {t1} {b6} {t1+edge} {n6} {t2} {n6} {t2+edge} {b6})
vd7 D7 0 pwl(0 {b7} {t1} {b7} {t1+edge} {n7} {t2} {n7} {t2+edge} {b7})
vd8 D8 0 pwl(0 {b8} {t1} {b8} {t1+edge} {n8} {t2} {n8} {t2+edge} {b8})
vd9 D9 0 pwl(0 {b9} {t1} {b9} {t1+edge} {n9} {t2} {n9} {t2+edge} {b9})

ven_source EN_SOURCE 0 {dvdd}
ren EN_SOURCE EN 1k
.param range=0
vrange_source RANGE_SOURCE 0 {dvdd * range}
rrange RANGE_SOURCE EN_RANGE 1k
xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN EN EN EN_RANGE VOUT dac10_analog

.tran 0.5n {tstop} 0 1n

.control
set wr_vecnames
set wr_singlescale
save vout avdd xdut.vrefp xdut.vrefn en_range code0 code1 code2 code3 code4 code5
save code6 code7 code8 code9 xdut.inv xdut.a0 xdut.a1 xdut.a2 xdut.a3 xdut.a4
save xdut.col0 xdut.col1 xdut.col2 xdut.col3 xdut.col4 xdut.col5 xdut.col6 xdut.col7 xdut.col8 xdut.col9
save xdut.col10 xdut.col11 xdut.col12 xdut.col13 xdut.col14 xdut.col15 xdut.col16 xdut.col17 xdut.col18 xdut.col19
save xdut.col20 xdut.col21 xdut.col22 xdut.col23 xdut.col24 xdut.col25 xdut.col26 xdut.col27 xdut.col28 xdut.col29
save xdut.col30 xdut.col31 xdut.colb0 xdut.colb1 xdut.colb2 xdut.colb3 xdut.colb4 xdut.colb5 xdut.colb6 xdut.colb7
save xdut.colb8 xdut.colb9 xdut.colb10 xdut.colb11 xdut.colb12 xdut.colb13 xdut.colb14 xdut.colb15 xdut.colb16 xdut.colb17
save xdut.colb18 xdut.colb19 xdut.colb20 xdut.colb21 xdut.colb22 xdut.colb23 xdut.colb24 xdut.colb25 xdut.colb26 xdut.colb27
save xdut.colb28 xdut.colb29 xdut.colb30 xdut.colb31 xdut.row0 xdut.row1 xdut.row2 xdut.row3 xdut.row4 xdut.row5
save xdut.row6 xdut.row7 xdut.row8 xdut.row9 xdut.row10 xdut.row11 xdut.row12 xdut.row13 xdut.row14 xdut.row15
save xdut.row16 xdut.row17 xdut.row18 xdut.row19 xdut.row20 xdut.row21 xdut.row22 xdut.row23 xdut.row24 xdut.row25
save xdut.row26 xdut.row27 xdut.row28 xdut.row29 xdut.row30 xdut.row31 xdut.rowb0 xdut.rowb1 xdut.rowb2 xdut.rowb3
save xdut.rowb4 xdut.rowb5 xdut.rowb6 xdut.rowb7 xdut.rowb8 xdut.rowb9 xdut.rowb10 xdut.rowb11 xdut.rowb12 xdut.rowb13
save xdut.rowb14 xdut.rowb15 xdut.rowb16 xdut.rowb17 xdut.rowb18 xdut.rowb19 xdut.rowb20 xdut.rowb21 xdut.rowb22 xdut.rowb23
save xdut.rowb24 xdut.rowb25 xdut.rowb26 xdut.rowb27 xdut.rowb28 xdut.rowb29 xdut.rowb30 xdut.rowb31
run
wrdata small_steps.txt v(vout) v(avdd) v(xdut.vrefp) v(xdut.vrefn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(xdut.inv) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)
+ v(xdut.col0) v(xdut.col1) v(xdut.col2) v(xdut.col3) v(xdut.col4) v(xdut.col5) v(xdut.col6) v(xdut.col7) v(xdut.col8) v(xdut.col9)
+ v(xdut.col10) v(xdut.col11) v(xdut.col12) v(xdut.col13) v(xdut.col14) v(xdut.col15) v(xdut.col16) v(xdut.col17) v(xdut.col18) v(xdut.col19)
+ v(xdut.col20) v(xdut.col21) v(xdut.col22) v(xdut.col23) v(xdut.col24) v(xdut.col25) v(xdut.col26) v(xdut.col27) v(xdut.col28) v(xdut.col29)
+ v(xdut.col30) v(xdut.col31) v(xdut.colb0) v(xdut.colb1) v(xdut.colb2) v(xdut.colb3) v(xdut.colb4) v(xdut.colb5) v(xdut.colb6) v(xdut.colb7)
+ v(xdut.colb8) v(xdut.colb9) v(xdut.colb10) v(xdut.colb11) v(xdut.colb12) v(xdut.colb13) v(xdut.colb14) v(xdut.colb15) v(xdut.colb16) v(xdut.colb17)
+ v(xdut.colb18) v(xdut.colb19) v(xdut.colb20) v(xdut.colb21) v(xdut.colb22) v(xdut.colb23) v(xdut.colb24) v(xdut.colb25) v(xdut.colb26) v(xdut.colb27)
+ v(xdut.colb28) v(xdut.colb29) v(xdut.colb30) v(xdut.colb31) v(xdut.row0) v(xdut.row1) v(xdut.row2) v(xdut.row3) v(xdut.row4) v(xdut.row5)
+ v(xdut.row6) v(xdut.row7) v(xdut.row8) v(xdut.row9) v(xdut.row10) v(xdut.row11) v(xdut.row12) v(xdut.row13) v(xdut.row14) v(xdut.row15)
+ v(xdut.row16) v(xdut.row17) v(xdut.row18) v(xdut.row19) v(xdut.row20) v(xdut.row21) v(xdut.row22) v(xdut.row23) v(xdut.row24) v(xdut.row25)
+ v(xdut.row26) v(xdut.row27) v(xdut.row28) v(xdut.row29) v(xdut.row30) v(xdut.row31) v(xdut.rowb0) v(xdut.rowb1) v(xdut.rowb2) v(xdut.rowb3)
+ v(xdut.rowb4) v(xdut.rowb5) v(xdut.rowb6) v(xdut.rowb7) v(xdut.rowb8) v(xdut.rowb9) v(xdut.rowb10) v(xdut.rowb11) v(xdut.rowb12) v(xdut.rowb13)
+ v(xdut.rowb14) v(xdut.rowb15) v(xdut.rowb16) v(xdut.rowb17) v(xdut.rowb18) v(xdut.rowb19) v(xdut.rowb20) v(xdut.rowb21) v(xdut.rowb22) v(xdut.rowb23)
+ v(xdut.rowb24) v(xdut.rowb25) v(xdut.rowb26) v(xdut.rowb27) v(xdut.rowb28) v(xdut.rowb29) v(xdut.rowb30) v(xdut.rowb31) v(en_range)
.endc
.end
