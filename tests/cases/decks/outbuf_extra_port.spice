* outbuf with a port that no bench wires
.subckt outbuf AVDD VSS EN EN_B IBIAS VCM INP INN OUT TRIM
.ends outbuf
