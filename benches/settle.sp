settle: full-scale and mid-scale steps into 5 pF
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice

* CODE SEQUENCE
* Codes 0, 1023, 0, 557, 0, 1023, 256, with edges every 600 ns from 0.2 us, each 1 ns long, to 3.8 us.
* CODE9 toggles at every edge, which is how the post step finds them.
.param t1=0.2u t2=0.8u t3=1.4u t4=2.0u t5=2.6u t6=3.2u edge=1n
vd0 D0 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t3} 0 {t3+edge} {dvdd} {t4} {dvdd} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd1 D1 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd2 D2 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t3} 0 {t3+edge} {dvdd} {t4} {dvdd} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd3 D3 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t3} 0 {t3+edge} {dvdd} {t4} {dvdd} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd4 D4 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd5 D5 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t3} 0 {t3+edge} {dvdd} {t4} {dvdd} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd6 D6 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd7 D7 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)
vd8 D8 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t5} 0 {t5+edge} {dvdd})
vd9 D9 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t2} {dvdd} {t2+edge} 0 {t3} 0 {t3+edge} {dvdd} {t4} {dvdd} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd} {t6} {dvdd} {t6+edge} 0)

ven_source EN_SOURCE 0 {dvdd}
ren EN_SOURCE EN 1k
.param range=0
vrange_source RANGE_SOURCE 0 {dvdd * range}
rrange RANGE_SOURCE EN_RANGE 1k
xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN EN EN EN_RANGE VOUT dac10_analog

.control
set wr_vecnames
set wr_singlescale
save vout code9 xdut.vrefn xdut.vmid en_range
tran 0.5n 3.8u 0 1n
wrdata settle.txt v(vout) v(code9) v(xdut.vrefn) v(xdut.vmid) v(en_range)
.endc
.end
