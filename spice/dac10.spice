.include ../build/seq/dac_sequencer.spice
.include dac10_analog.spice

.subckt dac10 AVDD DVDD VSS VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ RANGE PD CLK RST_N VOUT READY
xseq CLK RST_N PD RANGE EN_BIAS EN_REF EN_BUF EN_RANGE READY DVDD VSS dac_sequencer
xana AVDD DVDD VSS VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ EN_BIAS EN_REF EN_BUF EN_RANGE VOUT dac10_analog

* WIRE LOADS
cen_bias EN_BIAS VSS 20f
cen_ref EN_REF VSS 20f
cen_buf EN_BUF VSS 20f
cen_range EN_RANGE VSS 20f
.ends dac10
