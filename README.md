# kendal-ladder

kendal-ladder is a 10-bit threshold DAC hard macro in SKY130 for the decision slicer of an optical-link
receiver. Link training steps the slicer's offset every few hundred nanoseconds, so the figure that
matters most is settling: a full-scale step must settle to 1 LSB (1.5625 mV) within 300 ns into 5 pF.
The output spans 0.7 to 2.2984 V about a VCM of 1.5 V, on an AVDD of 3.0 to 3.6 V from -40 to 100 C.

A self-adjusted reference makes VREFN the mirror of VREFP about VCM. refp_amp copies VREFIN to the top
of a 32-segment coarse ladder of res_high_po, and refn_amp holds the ladder mid-point at VCM by driving
its bottom, so the two ladder halves are its input and feedback resistors. A fine ladder of 32 units
hangs across every coarse segment, a transmission-gate tap matrix selects the tap onto BUS, and a
class-AB buffer drives VOUT. A beta-multiplier bias feeds the three amplifiers, and a SystemVerilog
sequencer releases the bias, the references and the buffer in turn. There is no trim.

```
 VREFIN -> refp_amp -> VREFP --+------ coarse ladder, 32 segments, fine ladder on each ------+-- VREFN <- refn_amp <- VCM
                               |      CB across each half, VMID = C16 -----------------------|------------^ (-)
                               v
      fine tap i of segment j -> column TG i -> SEG[j] -> row TG j -> BUS -> outbuf -> VOUT (5 pF)
 CODE[4:0] -> level shifters -> column decoder        CODE[9:5] -> level shifters -> row decoder
 PD, CLK, RST_N -> sequencer -> EN_BIAS, EN_REF, EN_BUF -> level shifters -> bias, references, outbuf
```

## Results

Every figure below comes from the CI run of commit cac775c (`.ci/run` on a clean clone, CIWALL minutes on
8 cores). The runs are at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, res and cap high)
and fast_hot (ff, 3.6 V, 100 C, res and cap low). The leaf cells are simulated from their schematics,
the upper levels carry estimated wire loads, and the sequencer runs as kit cells. The coarse ladder core
(ladder_core) is drawn and every macro bench simulates its extraction, so the figures that depend on the
ladder, the tap matrix and BUS are on the extracted core. The Margin column is each worst figure's
distance to its limit, in the row's unit and as a percentage of the limit. The table is printed by
`tclsh scripts/datasheet_table.tcl -summary` from the run's values.csv, and the datasheet
(doc/datasheet.md) gives every row at every corner, with the curves.

TABLE_CI

In the same run `signoff run signoff/dac.toml` ended SIGNOFF_VERDICT and caught its three planted faults
(refn_amp's Miller capacitor too small, the column switches at the fine unit's length, EN_REF without
its register). The core configuration caught its own, the strip interleave off by one.

The INL stretch row, which gates nothing, is missed since the output buffer's fold was changed for its
loop margin: the worst of the 16 fixed samples went from -0.97 to -1.13 LSB. The real-number model,
whose spread now agrees with the transistor samples, holds 1 LSB on 93.5 to 95.2 % of its seeds and
2 LSB on all of them (datasheet, Real-number model).

Aims beyond the rows, on the schematic amplifiers with the extracted core:

| Aim | Figure | Status |
|---|---|---|
| wake-up within 1.8 us at slow_cold, every code | WAKE_AIM | met |
| VOUT within 2 LSB when READY rises, every corner | READY_AIM | met |
| outbuf's margin 65 deg or more, every corner and crossing | PM_AIM | met |
| full-scale steps and the step to 557 within 200 ns at slow_cold | STEP_AIM | STEP_STATUS |
| CI within 45 minutes on 8 cores | CIWALL minutes | CI_STATUS |
| `make` within 15 minutes on 8 cores | MAKE_AIM | MAKE_STATUS |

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

Build every view and run the macro's benches at the typical corner, side by side (about MAKE_MIN minutes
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
