* a netlist without the buffer
.subckt bias AVDD VSS EN EN_B IREFP IREFN IBUF
.ends bias
