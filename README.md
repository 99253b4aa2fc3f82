# kendal-ladder

kendal-ladder is a 10-bit threshold DAC hard macro in SKY130 for the decision slicer of an optical-link
receiver. Link training steps the slicer's offset every few hundred nanoseconds, so the figure that
matters most is settling: a full-scale step must settle to 1 LSB (1.5625 mV) within 300 ns into 5 pF.
The output spans 0.7 to 2.2984 V about a VCM of 1.5 V, on an AVDD of 3.0 to 3.6 V from -40 to 100 C.

A self-adjusted reference makes VREFN the mirror of VREFP about VCM. refp_amp copies VREFIN to the top
of a 32-segment coarse ladder of res_high_po, and refn_amp holds the ladder mid-point at VCM by driving
its bottom, so the two ladder halves are its input and feedback resistors. A fine ladder of 32 units
hangs across every coarse segment, a transmission-gate tap matrix selects the tap onto BUS, and a
class-AB buffer drives VOUT. The columns run in serpentine order (the odd segments' fine taps reversed,
the column code inverted for odd rows), so a one-LSB step across a row boundary changes only the row
gate. A beta-multiplier bias feeds the three amplifiers, and a SystemVerilog
sequencer releases the bias, the references and the buffer in turn. There is no trim.

A second output range, selected by the DVDD input RANGE, spans VCM +- 0.2 V in steps of 0.390625 mV for
the fine threshold search near the eye centre. refp_amp then takes the quarter tap of a res_high_po
divider from VCM to VREFIN, which the self-adjusted loop mirrors to VREFN = VCM - 0.2 V, and outbuf runs
on its NMOS input pair alone. The sequencer registers RANGE, and a change while awake drops READY until
the output has moved.

```
 VREFIN ----+--------------------+
 VCM -------+-- range_divider ---+-- select (RANGE) -> refp_amp -> VREFP
 VREFP ------------------------+------ coarse ladder, 32 segments, fine ladder on each ------+-- VREFN <- refn_amp <- VCM
                               |      CB across each half, VMID = C16 -----------------------|------------^ (-)
                               v
      fine tap i of segment j -> column TG i -> SEG[j] -> row TG j -> BUS -> outbuf -> VOUT (5 pF)
                                                         (one input pair in range 1) ^
 CODE[4:0], CODE[5] -> level shifters -> column decoder (inverts when CODE[5] is 1)
 CODE[9:5] -> level shifters -> row decoder
 PD, CLK, RST_N, RANGE -> sequencer -> EN_BIAS, EN_REF, EN_BUF, EN_RANGE -> level shifters -> bias, references,
                                                                                   divider and select, outbuf
```

## Results

Every figure below comes from the CI run of commit ed98db2 (`.ci/run` on a clean clone, 139 minutes
on 8 cores), the first with the second output range. The runs are at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, res and cap high)
and fast_hot (ff, 3.6 V, 100 C, res and cap low). The leaf cells are simulated from their schematics,
the upper levels carry estimated wire loads, and the sequencer runs as kit cells. The coarse ladder core
(ladder_core) is drawn and every macro bench simulates its extraction, so the figures that depend on the
ladder, the tap matrix and BUS are on the extracted core. The Margin column is each worst figure's
distance to its limit, in the row's unit and as a percentage of the limit. The table is printed by
`tclsh scripts/datasheet_table.tcl -summary` from the run's values.csv, and the datasheet
(doc/datasheet.md) gives every row at every corner, with the curves.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| DNL at all 1024 codes, transistors | within +-0.5 LSB | -0.0006371 LSB | fast_hot | 0.4994 LSB (99.9 %) | met |
| INL, endpoint fit at the 33 coarse boundaries, under mismatch | within +-2 LSB | 1.003 LSB | fast_hot | 0.9971 LSB (49.9 %) | met |
| INL stretch goal, same run (stretch) | within +-1 LSB | 1.003 LSB | fast_hot | -0.00294 LSB (-0.3 %) | missed |
| Vrefp + Vrefn - 2 VCM under mismatch | within +-10 mV | 3.188 mV | slow_cold | 6.812 mV (68.1 %) | met |
| full-scale rising step to within 1 LSB, 5 pF | at most 300 ns | 201.3 ns | slow_cold | 98.72 ns (32.9 %) | met |
| full-scale falling step to within 1 LSB, 5 pF | at most 300 ns | 220.8 ns | slow_cold | 79.24 ns (26.4 %) | met |
| power-down release to output within 2 LSB, with the sequencer | at most 2000 ns | 1211 ns | slow_cold | 789 ns (39.4 %) | met |
| active supply current at 3.3 V | at most 1.3 mA | 0.9943 mA | tt | 0.3057 mA (23.5 %) | met |
| power-down supply current at 3.6 V and 100 C | at most 2 uA | 0.5573 uA | fast_hot | 1.443 uA (72.1 %) | met |
| whole macro woken by the sequencer, output error against the ideal transfer, typical | at most 4 LSB | 0.4568 LSB | tt | 3.543 LSB (88.6 %) | met |
| whole macro woken by the sequencer, output error against the ideal transfer | at most 4 LSB | 0.7277 LSB | slow_cold | 3.272 LSB (81.8 %) | met |
| phase margin of the Vrefp buffer loop | at least 60 deg | 83.68 deg | fast_hot | 23.68 deg (39.5 %) | met |
| phase margin of the Vrefn amplifier loop | at least 60 deg | 69.72 deg | fast_hot | 9.721 deg (16.2 %) | met |
| phase margin of the output buffer loop into 5 pF | at least 60 deg | 67.78 deg | fast_hot | 7.785 deg (13.0 %) | met |
| bias start-up time from enable and from a supply ramp | at most 300 ns | 192.2 ns | fast_hot | 107.8 ns (35.9 %) | met |
| real-number model against the transistors at 32 codes | at most 0.5 LSB | 0.01364 LSB | slow_cold | 0.4864 LSB (97.3 %) | met |
| sequencer self-checking bench around the model, failures | at most 0 | 0 | tt | 0 | met |
| sequencer reset test in Icarus, unknown outputs | at most 0 | 0 | tt | 0 | met |
| sequencer setup and hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1394 ns | tt | 0.1394 ns | met |
| sequencer routed with no violation | at most 0 | 0 | tt | 0 | met |
| DNL at all 1024 codes, second range, transistors | within +-0.5 LSB | 0.0008307 LSB | fast_hot | 0.4992 LSB (99.8 %) | met |
| INL, endpoint fit at the 33 coarse boundaries, second range, under mismatch | within +-2 LSB | 0.3539 LSB | fast_hot | 1.646 LSB (82.3 %) | met |
| step from code 0 to 557 and back to within 1 LSB, 5 pF | at most 300 ns | 146.7 ns | slow_cold | 153.3 ns (51.1 %) | met |
| full-scale rising step to within 1 LSB, second range, 5 pF | at most 200 ns | 298.5 ns | slow_cold | -98.54 ns (-49.3 %) | missed |
| full-scale falling step to within 1 LSB, second range, 5 pF | at most 200 ns | 273.1 ns | slow_cold | -73.11 ns (-36.6 %) | missed |
| size of the one-LSB steps 511 to 512 and back, 5 pF | 0.5 to 1.5 LSB | 0.9993 LSB | fast_hot | 0.4993 LSB (99.9 %) | met |
| size of the one-LSB steps up from 63, 255, 495, 527, 600, 767 and 959 and back, 5 pF | 0.5 to 1.5 LSB | 0.9987 LSB | tt | 0.4987 LSB (99.7 %) | met |
| excursion outside the band between the two levels, steps 511 to 512 and back | at most 4 LSB | 0.237 LSB | fast_hot | 3.763 LSB (94.1 %) | met |
| excursion outside the band between the two levels, steps up from 63, 255, 495, 527, 600, 767 and 959 and back | at most 4 LSB | 0.7 LSB | tt | 3.3 LSB (82.5 %) | met |
| one-LSB step to within 0.5 LSB, 511 to 512 and back, 5 pF | at most 60 ns | 29.55 ns | slow_cold | 30.45 ns (50.7 %) | met |
| one-LSB step to within 0.5 LSB, up from 63, 255, 495, 527, 600, 767 and 959 and back, 5 pF | at most 60 ns | 43.86 ns | slow_cold | 16.14 ns (26.9 %) | met |
| peak of the column lines that are off before and after, steps 511 to 512 and back | at most 0.3 V | 0.001033 V | fast_hot | 0.299 V (99.7 %) | met |
| peak of the column lines that are off before and after, steps up from 63, 255, 495, 527, 600, 767 and 959 and back | at most 0.3 V | 0.001031 V | fast_hot | 0.299 V (99.7 %) | met |
| peak of the column lines that are off before and after, steps 496 to 528 and back | at most 0.3 V | 0.00223 V | fast_hot | 0.2978 V (99.3 %) | met |
| size of the one-LSB steps up from 63, 255, 495, 511, 527, 600, 767 and 959 and back, second range, 5 pF | 0.5 to 1.5 LSB | 1.002 LSB | fast_hot | 0.4984 LSB (33.2 %) | met |
| excursion outside the band between the two levels, the same steps, second range | at most 4 LSB | 1.111 LSB | tt | 2.889 LSB (72.2 %) | met |
| one-LSB step to within 0.5 LSB, the same steps, second range, 5 pF | at most 60 ns | 76.43 ns | slow_cold | -16.43 ns (-27.4 %) | missed |
| largest enable level at the shifter outputs, AVDD ramp with DVDD at 0 V, then DVDD ramp with PD high | at most 0.3 V | 0.0003427 V | fast_hot | 0.2997 V (99.9 %) | met |
| largest AVDD current after the ramp, DVDD absent then ramping, PD high | at most 2 uA | 0.2876 uA | fast_hot | 1.712 uA (85.6 %) | met |
| largest VOUT during the AVDD ramp and the DVDD ramp, PD high | at most 100 mV | 47.12 mV | slow_cold | 52.88 mV (52.9 %) | met |
| power-down release to output within 2 LSB, with the sequencer, codes 0, 512 and 557 | at most 2000 ns | 1185 ns | slow_cold | 815.3 ns (40.8 %) | met |
| output error against the ideal output when READY rises, code 1023 | within +-2 LSB | -0.5528 LSB | slow_cold | 1.447 LSB (72.4 %) | met |
| output error against the ideal output when READY rises, codes 0, 512 and 557 | within +-2 LSB | 0.7292 LSB | slow_cold | 1.271 LSB (63.5 %) | met |
| READY's rise after PD falls, code 1023 | 1630 to 1660 ns | 1645 ns | slow_cold | 14.73 ns (0.9 %) | met |
| READY's rise after PD falls, codes 0, 512 and 557 | 1630 to 1660 ns | 1645 ns | slow_cold | 14.73 ns (0.9 %) | met |
| RANGE 0 to 1 while awake, code 557, to within 2 LSB of the second range | at most 2000 ns | 422.4 ns | slow_cold | 1578 ns (78.9 %) | met |
| RANGE 1 to 0 while awake, code 557, to within 2 LSB of the first range | at most 2000 ns | 349.8 ns | slow_cold | 1650 ns (82.5 %) | met |
| output error when READY rises again after RANGE 0 to 1, in the second range's LSB | within +-2 LSB | 5.12e-07 LSB | slow_cold | 2 LSB (100.0 %) | met |
| output error when READY rises again after RANGE 1 to 0 | within +-2 LSB | 1.28e-07 LSB | slow_cold | 2 LSB (100.0 %) | met |
| active supply current at 3.3 V, second range | at most 1.3 mA | 0.8897 mA | tt | 0.4103 mA (31.6 %) | met |
| power-down supply current at 3.6 V and 100 C, RANGE held high | at most 2 uA | 0.5537 uA | fast_hot | 1.446 uA (72.3 %) | met |
| phase margin of the Vrefp buffer loop, second range | at least 60 deg | 72.86 deg | fast_hot | 12.86 deg (21.4 %) | met |
| phase margin of the Vrefn amplifier loop, second range | at least 60 deg | 68.48 deg | fast_hot | 8.484 deg (14.1 %) | met |
| real-number model against the transistors at 32 codes, second range | at most 0.5 LSB | 0.05481 LSB | slow_cold | 0.4452 LSB (89.0 %) | met |

In the same run `signoff run signoff/dac.toml` ended SIGNOFF OPEN, with all five planted faults caught. The three rows that fail are the second
range's full-scale steps and its one-LSB steps at slow_cold, each pending after three recorded attempts
(design notes, Second output range). The core configuration caught its own fault, the strip interleave
off by one. The steering-gate fault now aims at the row range_gm_ratio, which joined after this run and
was run by hand (datasheet, Electrical characteristics).

The INL stretch row, which gates nothing, is missed in this run by 0.003 LSB (1.003 LSB at fast_hot),
where the run before gave 0.97 LSB and the one before that -1.13 LSB. The fixed samples draw other
mismatch whenever the netlist gains devices, and outbuf gained its range devices here. The real-number
model, whose spread agrees with the transistor samples, holds 1 LSB on 93.5 to 95.2 % of its seeds and
2 LSB on all of them (datasheet, Real-number model); in the second range it holds 1 LSB on all of its
1000 seeds at each corner (`make model-mc`).

Aims beyond the rows, on the schematic amplifiers with the extracted core:

| Aim | Figure | Status |
|---|---|---|
| wake-up within 1.8 us at slow_cold, every code | 1212 ns | met |
| VOUT within 2 LSB when READY rises, every corner | 0.73 LSB at worst | met |
| outbuf's margin 65 deg or more, every corner and crossing | 67.8 deg at worst (67.3 deg over the crossings, run on cac775c) | met |
| full-scale steps and the step to 557 within 200 ns at slow_cold | 206.5, 218.4, 146.4 ns (rise, fall, mid) | missed |
| excursion of the one-LSB steps within 2 LSB, every corner | 0.68 LSB at worst | met |
| one-LSB steps settled to 0.5 LSB within 30 ns, every corner | 43.8 ns at worst (767 at slow_cold); 29.4 ns at worst at 511/512 | missed |
| second range's full-scale steps within 150 ns, every corner | 298.5 ns at worst (slow_cold rise); the 200 ns row is pending | missed |
| CI within 45 minutes on 8 cores, and within 60 with the second range | 139 minutes (82.5 of spec check, 55 of faults, CI run of ed98db2) | missed |
| `make` within 15 minutes on 8 cores | 16.6 minutes on a clean clone after 53d298d; not timed since the range-change bench joined its groups | missed |

The core configuration (`signoff run signoff/core.toml`) signs off ladder_core alone with SIGNOFF PASS:
zero DRC errors in Magic's and KLayout's decks, an LVS match, and the ratio of the two ladder halves on
the extracted core within its own limit. The core measures about 996 x 101 um (100,860 um2).

![ladder_core layout](doc/ladder_core_layout.png)

Everything open is listed with its reason in `signoff/pending`, which CI prints. The design notes give
each figure's history, the CPU time of every bench, and the runs outside CI (`make crossings`,
`make buffer`, `make mismatch`, `make step-sizes`).

## Set-up

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Yosys and
Tcl with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Build every view and run the macro's benches at the typical corner, in four groups side by side on 8
cores (16.6 minutes on a clean clone before the second range; its range-change bench adds about 20
minutes of one run, and it has not been timed since; we estimate about 25). The model bench and the supply ramp, whose rows sit at other
corners, run in CI only:

    make

Run everything that CI runs (the measurement tests and `signoff run` on every configuration):

    make test

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells, the ladder sizes, and the script that types out the ladder sheets |
| layout/ | the Magic Tcl script that draws ladder_core, and the one that plots it |
| spice/ | upper levels: `dac10_analog`, `dac10`, and the generated `ladder_array` |
| rtl/ | the sequencer |
| model/ | the real-number model of the macro, its typical parameters, its mismatch sigmas and its resistor mismatch deck |
| flow/ | the sequencer's configuration of the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench; block benches and the crossings' configuration |
| scripts/ | synthesis and netlisting of the sequencer, the linearity bench, and the measurements that benches post |
| signoff/ | the macro's and the core's configurations, the locked limits and the pending list |
| doc/ | datasheet with its curves, design review table, design notes and pictures of the sheets |
| tests/ | measurement tests, their cases, and the planted faults |
