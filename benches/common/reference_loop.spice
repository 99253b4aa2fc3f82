* REFERENCE LOOP AT CODE 512
* Bias, both reference amplifiers, the ladder with its tap matrix and the output buffer as in dac10_analog.
* Each amplifier's inverting input is a port of its own, so a deck can close the loop or break it.
* RANGE_SELECT is the DVDD-level range select.
.subckt reference_loop AVDD DVDD VSS VREFIN VCM RANGE_SELECT REFP_INN VREFP REFN_INN VMID VREFN VOUT
xlsc0 AVDD DVDD VSS VSS A0 AB0 level_shift
xlsc1 AVDD DVDD VSS VSS A1 AB1 level_shift
xlsc2 AVDD DVDD VSS VSS A2 AB2 level_shift
xlsc3 AVDD DVDD VSS VSS A3 AB3 level_shift
xlsc4 AVDD DVDD VSS VSS A4 AB4 level_shift
xlsc5 AVDD DVDD VSS VSS A5 AB5 level_shift
xlsc6 AVDD DVDD VSS VSS A6 AB6 level_shift
xlsc7 AVDD DVDD VSS VSS A7 AB7 level_shift
xlsc8 AVDD DVDD VSS VSS A8 AB8 level_shift
xlsc9 AVDD DVDD VSS DVDD A9 AB9 level_shift
xlsen AVDD DVDD VSS DVDD EN EN_B level_shift
xlsrange AVDD DVDD VSS RANGE_SELECT RANGE RANGE_B level_shift
xcol AVDD VSS A5 AB5 A0 A1 A2 A3 A4 AB0 AB1 AB2 AB3 AB4
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COL16 COL17 COL18 COL19 COL20 COL21 COL22 COL23 COL24 COL25 COL26 COL27 COL28 COL29 COL30 COL31
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ COLB16 COLB17 COLB18 COLB19 COLB20 COLB21 COLB22 COLB23 COLB24 COLB25 COLB26 COLB27 COLB28 COLB29 COLB30 COLB31
+ decoder5
xrow AVDD VSS VSS AVDD A5 A6 A7 A8 A9 AB5 AB6 AB7 AB8 AB9
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7 ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ ROWB16 ROWB17 ROWB18 ROWB19 ROWB20 ROWB21 ROWB22 ROWB23 ROWB24 ROWB25 ROWB26 ROWB27 ROWB28 ROWB29 ROWB30 ROWB31
+ decoder5
xbias AVDD VSS EN EN_B IREFP IREFN IBUF bias
xspan AVDD VSS EN EN_B RANGE RANGE_B VREFIN VCM REFP_IN range_divider
xrefp AVDD VSS EN EN_B IREFP REFP_IN REFP_INN VREFP refp_amp
xrefn AVDD VSS EN EN_B IREFN VCM REFN_INN VREFN refn_amp
xladder AVDD VSS VREFP VMID VREFN BUS
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COL16 COL17 COL18 COL19 COL20 COL21 COL22 COL23 COL24 COL25 COL26 COL27 COL28 COL29 COL30 COL31
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ COLB16 COLB17 COLB18 COLB19 COLB20 COLB21 COLB22 COLB23 COLB24 COLB25 COLB26 COLB27 COLB28 COLB29 COLB30 COLB31
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7 ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ ROWB16 ROWB17 ROWB18 ROWB19 ROWB20 ROWB21 ROWB22 ROWB23 ROWB24 ROWB25 ROWB26 ROWB27 ROWB28 ROWB29 ROWB30 ROWB31
+ ladder_array
xbuf AVDD VSS EN EN_B RANGE RANGE_B IBUF VCM BUS VOUT VOUT outbuf
cbus BUS VSS 0.1p
cvrefp VREFP VSS 50f
cvrefn VREFN VSS 50f
cvmid VMID VSS 50f
cvout VOUT VSS 0.1p
.ends reference_loop
