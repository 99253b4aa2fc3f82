* outbuf with its ports in another order than the sheet's
.subckt outbuf OUT INN INP VCM IBIAS EN_B EN VSS AVDD
.ends outbuf
