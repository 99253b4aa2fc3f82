dnl: DC transfer of the macro at all 1024 codes
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice
.include common/code_bits.spice

vcode CODE_VALUE 0 0
ven_source EN_SOURCE 0 {dvdd}
ren EN_SOURCE EN 1k
xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN EN EN VOUT dac10_analog

* Every node gets 1 TOhm to ground: the floating inner nodes of the off stacks in the shifters and
* decoders otherwise defeat Newton at every DC point, and 1 TOhm moves no figure here.
.options rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
dc vcode 0 1023 1
wrdata dnl.txt v(vout)
.endc
.end
