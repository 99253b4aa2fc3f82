symmetry: VREFP + VREFN - 2 VCM at the amplifier outputs
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice
.include common/code_bits.spice

vcode CODE_VALUE 0 512
ven_source EN_SOURCE 0 {dvdd}
ren EN_SOURCE EN 1k
xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN EN EN VOUT dac10_analog

* Every node gets 1 TOhm to ground: the floating inner nodes of the off stacks in the shifters and
* decoders otherwise defeat Newton at every DC point, and 1 TOhm moves no figure here.
.options rshunt=1e12

.control
op
let sym = 1000 * (v(xdut.vrefp) + v(xdut.vrefn) - 2 * v(vcm))
let vrefp = v(xdut.vrefp)
let vrefn = v(xdut.vrefn)
echo "sym_mv = $&sym"
echo "vrefp_v = $&vrefp"
echo "vrefn_v = $&vrefn"

* AMPLIFIER OFFSETS
* Each reference amplifier's own input error, to show that mismatch reaches both of them.
let refp_offset = 1000 * (v(xdut.vrefp) - v(vrefin))
let refn_offset = 1000 * (v(xdut.vmid) - v(vcm))
echo "refp_offset_mv = $&refp_offset"
echo "refn_offset_mv = $&refn_offset"
.endc
.end
