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

```
 VREFIN -> refp_amp -> VREFP --+------ coarse ladder, 32 segments, fine ladder on each ------+-- VREFN <- refn_amp <- VCM
                               |      CB across each half, VMID = C16 -----------------------|------------^ (-)
                               v
      fine tap i of segment j -> column TG i -> SEG[j] -> row TG j -> BUS -> outbuf -> VOUT (5 pF)
 CODE[4:0], CODE[5] -> level shifters -> column decoder (inverts when CODE[5] is 1)
 CODE[9:5] -> level shifters -> row decoder
 PD, CLK, RST_N -> sequencer -> EN_BIAS, EN_REF, EN_BUF -> level shifters -> bias, references, outbuf
```

## Results

Every figure below comes from the CI run of commit cac775c (`.ci/run` on a clean clone, 67 minutes on
8 cores). The runs are at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, res and cap high)
and fast_hot (ff, 3.6 V, 100 C, res and cap low). The leaf cells are simulated from their schematics,
the upper levels carry estimated wire loads, and the sequencer runs as kit cells. The coarse ladder core
(ladder_core) is drawn and every macro bench simulates its extraction, so the figures that depend on the
ladder, the tap matrix and BUS are on the extracted core. The Margin column is each worst figure's
distance to its limit, in the row's unit and as a percentage of the limit. The table is printed by
`tclsh scripts/datasheet_table.tcl -summary` from the run's values.csv, and the datasheet
(doc/datasheet.md) gives every row at every corner, with the curves.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| DNL at all 1024 codes, transistors | within +-0.5 LSB | 0.001248 LSB | tt | 0.4988 LSB (99.8 %) | met |
| INL, endpoint fit at the 33 coarse boundaries, under mismatch | within +-2 LSB | -1.128 LSB | tt | 0.8718 LSB (43.6 %) | met |
| INL stretch goal, same run (stretch) | within +-1 LSB | -1.128 LSB | tt | -0.1282 LSB (-12.8 %) | missed |
| Vrefp + Vrefn - 2 VCM under mismatch | within +-10 mV | -2.377 mV | slow_cold | 7.623 mV (76.2 %) | met |
| full-scale rising step to within 1 LSB, 5 pF | at most 300 ns | 205.8 ns | slow_cold | 94.23 ns (31.4 %) | met |
| full-scale falling step to within 1 LSB, 5 pF | at most 300 ns | 221.3 ns | slow_cold | 78.66 ns (26.2 %) | met |
| power-down release to output within 2 LSB, with the sequencer | at most 2000 ns | 1213 ns | slow_cold | 786.8 ns (39.3 %) | met |
| active supply current at 3.3 V | at most 1.3 mA | 0.996 mA | tt | 0.304 mA (23.4 %) | met |
| power-down supply current at 3.6 V and 100 C | at most 2 uA | 0.6298 uA | fast_hot | 1.37 uA (68.5 %) | met |
| whole macro woken by the sequencer, output error against the ideal transfer, typical | at most 4 LSB | 0.4568 LSB | tt | 3.543 LSB (88.6 %) | met |
| whole macro woken by the sequencer, output error against the ideal transfer | at most 4 LSB | 0.7277 LSB | slow_cold | 3.272 LSB (81.8 %) | met |
| phase margin of the Vrefp buffer loop | at least 60 deg | 84.25 deg | fast_hot | 24.25 deg (40.4 %) | met |
| phase margin of the Vrefn amplifier loop | at least 60 deg | 69.55 deg | fast_hot | 9.552 deg (15.9 %) | met |
| phase margin of the output buffer loop into 5 pF | at least 60 deg | 67.84 deg | fast_hot | 7.836 deg (13.1 %) | met |
| bias start-up time from enable and from a supply ramp | at most 300 ns | 184.2 ns | fast_hot | 115.8 ns (38.6 %) | met |
| real-number model against the transistors at 32 codes | at most 0.5 LSB | 0.01363 LSB | slow_cold | 0.4864 LSB (97.3 %) | met |
| sequencer self-checking bench around the model, failures | at most 0 | 0 | tt | 0 | met |
| sequencer reset test in Icarus, unknown outputs | at most 0 | 0 | tt | 0 | met |
| sequencer setup and hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1057 ns | tt | 0.1057 ns | met |
| sequencer routed with no violation | at most 0 | 0 | tt | 0 | met |
| step from code 0 to 557 and back to within 1 LSB, 5 pF | at most 300 ns | 206.7 ns | slow_cold | 93.34 ns (31.1 %) | met |
| largest enable level at the shifter outputs, AVDD ramp with DVDD at 0 V, then DVDD ramp with PD high | at most 0.3 V | 6.902e-05 V | slow_cold | 0.2999 V (100.0 %) | met |
| largest AVDD current after the ramp, DVDD absent then ramping, PD high | at most 2 uA | 0.2447 uA | fast_hot | 1.755 uA (87.8 %) | met |
| largest VOUT during the AVDD ramp and the DVDD ramp, PD high | at most 100 mV | 37.33 mV | slow_cold | 62.67 mV (62.7 %) | met |
| power-down release to output within 2 LSB, with the sequencer, codes 0, 512 and 557 | at most 2000 ns | 1187 ns | slow_cold | 813.2 ns (40.7 %) | met |
| output error against the ideal output when READY rises, code 1023 | within +-2 LSB | -0.5537 LSB | slow_cold | 1.446 LSB (72.3 %) | met |
| output error against the ideal output when READY rises, codes 0, 512 and 557 | within +-2 LSB | 0.7293 LSB | slow_cold | 1.271 LSB (63.5 %) | met |
| READY's rise after PD falls, code 1023 | 1630 to 1660 ns | 1646 ns | slow_cold | 14.26 ns (0.9 %) | met |
| READY's rise after PD falls, codes 0, 512 and 557 | 1630 to 1660 ns | 1646 ns | slow_cold | 14.25 ns (0.9 %) | met |

In the same run `signoff run signoff/dac.toml` ended SIGNOFF PASS and caught its three planted faults
(refn_amp's Miller capacitor too small, the column switches at the fine unit's length, EN_REF without
its register). The core configuration caught its own, the strip interleave off by one.

The INL stretch row, which gates nothing, is missed since the output buffer's fold was changed for its
loop margin: the worst of the 16 fixed samples went from -0.97 to -1.13 LSB. The real-number model,
whose spread now agrees with the transistor samples, holds 1 LSB on 93.5 to 95.2 % of its seeds and
2 LSB on all of them (datasheet, Real-number model).

Aims beyond the rows, on the schematic amplifiers with the extracted core:

| Aim | Figure | Status |
|---|---|---|
| wake-up within 1.8 us at slow_cold, every code | 1213 ns | met |
| VOUT within 2 LSB when READY rises, every corner | 0.73 LSB at worst | met |
| outbuf's margin 65 deg or more, every corner and crossing | 67.8 deg at worst (67.3 deg over the crossings) | met |
| full-scale steps and the step to 557 within 200 ns at slow_cold | 206, 221, 207 ns (rise, fall, mid) | missed |
| CI within 45 minutes on 8 cores | 67 minutes | missed |
| `make` within 15 minutes on 8 cores | about 18 minutes, estimated from the CI run's tt runs | missed |

The core configuration (`signoff run signoff/core.toml`) signs off ladder_core alone with SIGNOFF PASS:
zero DRC errors in Magic's and KLayout's decks, an LVS match, and the ratio of the two ladder halves on
the extracted core within its own limit. The core measures about 996 x 101 um (100,860 um2).

![ladder_core layout](doc/ladder_core_layout.png)

Everything open is listed with its reason in `signoff/pending`, which CI prints. The design notes give
each figure's history, the CPU time of every bench, and the runs outside CI (`make crossings`,
`make buffer`, `make mismatch`).

## Set-up

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Yosys and
Tcl with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Build every view and run the macro's benches at the typical corner, side by side (about 18 minutes
on 8 cores, estimated). The model bench and the supply ramp, whose rows sit at other corners, run in CI
only:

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
