inl: output at the 33 coarse boundaries, codes 0, 32, ... 992 and 1023
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice
.include common/code_bits.spice

* Step s of the sweep selects code 32 s, and the last step code 1023 for the 33rd boundary.
vstep STEP 0 0
bcode CODE_VALUE 0 v = v(STEP) < 31.5 ? 32 * floor(v(STEP) + 0.25) : 1023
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
dc vstep 0 32 1
wrdata inl.txt v(code_value) v(vout)
.endc
.end
