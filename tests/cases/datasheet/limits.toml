[[spec]]
name = "dnl"
about = "DNL"
min = -0.5
max = 0.5
unit = "LSB"

[[spec]]
name = "settle_rise"
about = "rise"
max = 300
unit = "ns"

[[spec]]
name = "pm_buf"
about = "margin"
min = 60
unit = "deg"
