symmetry: VREFP + VREFN - 2 VCM at the amplifier outputs
.include ../spice/dac10_analog.spice
.include common/macro_bench.spice
.include common/code_bits.spice

vcode CODE_VALUE 0 512
ven_source EN_SOURCE 0 {dvdd}
ren EN_SOURCE EN 1k
vrange_source RANGE_SOURCE 0 0
rrange RANGE_SOURCE EN_RANGE 1k
xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN EN EN EN_RANGE VOUT dac10_analog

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

* SECOND RANGE
* The same draw with the range select high, reported beside the first range's figures.
let level = v(dvdd)
alter vrange_source dc = level
op
let sym_range = 1000 * (v(xdut.vrefp) + v(xdut.vrefn) - 2 * v(vcm))
let vrefp_range = v(xdut.vrefp)
let vrefn_range = v(xdut.vrefn)
let refp_offset_range = 1000 * (v(xdut.vrefp) - v(xdut.refp_in))
echo "sym_range_mv = $&sym_range"
echo "vrefp_range_v = $&vrefp_range"
echo "vrefn_range_v = $&vrefn_range"
echo "refp_offset_range_mv = $&refp_offset_range"
.endc
.end
