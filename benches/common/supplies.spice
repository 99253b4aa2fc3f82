* SUPPLIES
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* BENCH REFERENCES
* Both come from the bench through 100 Ohm and a 100 pF pin decoupling capacitor.
vrefin_source REFIN_SOURCE 0 2.3
rrefin REFIN_SOURCE VREFIN 100
crefin VREFIN 0 100p
vvcm_source VCM_SOURCE 0 1.5
rvcm VCM_SOURCE VCM 100
cvcm VCM 0 100p
