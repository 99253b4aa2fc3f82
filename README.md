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

Every figure below comes from the CI run of commit 5100f83 (`.ci/run` on a clean clone, 68 minutes on
8 cores that were also running other simulations). The runs are at the corners tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -40 C, res and cap high) and fast_hot (ff, 3.6 V, 100 C, res and cap low). The
leaf cells are simulated from their schematics, the upper levels carry estimated wire loads, and the
sequencer runs as kit cells. The coarse ladder core (ladder_core) is drawn and every macro bench
simulates its extraction, so the figures that depend on the ladder, the tap matrix and BUS are on the
extracted core. The commits after 5100f83 change the model's mismatch draw, which no CI bench uses, the
code that runs the decks of three benches, the plot script and documents. The CI run of c54b8dd,
which carries those changes, printed the same worst figure for every row at every corner and caught
the same faults. The datasheet (doc/datasheet.md) gives every row at every corner, with the curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| DNL, all 1024 codes | within 0.5 LSB | -0.0005 LSB | fast_hot | met |
| INL, 33 boundaries, 16 samples | within 2 LSB | -0.97 LSB | slow_cold | met |
| INL stretch, same run | within 1 LSB | -0.97 LSB | slow_cold | met |
| VREFP + VREFN - 2 VCM, 20 samples | within 10 mV | -2.38 mV | slow_cold | met |
| Full-scale rise to 1 LSB, 5 pF | 300 ns | 231 ns | slow_cold | met |
| Full-scale fall to 1 LSB, 5 pF (and 1023 to 256) | 300 ns | 234 ns | slow_cold | met |
| Step to code 557 and back, 5 pF (own row) | 300 ns | 207 ns | slow_cold | met |
| Power-down release to 2 LSB, codes 1023, 512, 557 | 2000 ns | 1954 ns | slow_cold | met |
| Active supply current, 3.3 V | 1.3 mA | 0.824 mA | tt | met |
| Power-down supply current, 3.6 V, 100 C | 2 uA | 0.628 uA | fast_hot | met |
| Function, nine codes after wake-up | 4 LSB | 0.43 LSB (tt), 0.74 LSB (all) | slow_cold | met |
| Phase margin, refp_amp | 60 deg | 85.0 deg | fast_hot | met |
| Phase margin, refn_amp | 60 deg | 69.0 deg | fast_hot | met |
| Phase margin, outbuf, lowest over 0.7 to 2.3 V | 60 deg | 60.2 deg | fast_hot | met |
| Bias start-up | 300 ns | 184 ns | fast_hot | met |
| Supply ramp, enables, AVDD current, VOUT (own rows) | 0.3 V, 2 uA, 100 mV | 67 uV, 0.24 uA, 36 mV | slow_cold, fast_hot | met |
| Model against transistors, 32 codes | 0.5 LSB | 0.013 LSB | slow_cold | met |
| Sequencer bench, reset test, route | 0 | 0, 0, 0 | | met |
| Sequencer slack, 5 % derate | 0 ns | 0.104 ns | fast | met |

In the same run `signoff run signoff/dac.toml` ended SIGNOFF PASS and caught its three planted faults
(refn_amp's Miller capacitor too small, the column switches at the fine unit's length, EN_REF without
its register). The core configuration caught its own, the strip interleave off by one.

The core configuration (`signoff run signoff/core.toml`) signs off ladder_core alone with SIGNOFF PASS:
zero DRC errors in Magic's and KLayout's decks, an LVS match, and the ratio of the two ladder halves on
the extracted core within its own limit. The core measures about 996 x 101 um (100,860 um2).

![ladder_core layout](doc/ladder_core_layout.png)

Everything open is listed with its reason in `signoff/pending`, which CI prints. The design notes give
each figure's history and the runs outside CI (`make crossings`, `make buffer`).

## Set-up

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Yosys and
Tcl with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Build every view and run the benches at the typical corner:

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
