# kendal-ladder: 10-bit threshold DAC

kendal-ladder is a 10-bit voltage-output DAC hard macro in SKY130 that sets the threshold of the decision
slicer in an optical-link receiver. It is built for fast steps. A full-scale step settles to 1 LSB
within 300 ns into 5 pF at every corner, so link training can move the slicer offset every few hundred
nanoseconds. The output spans 0.7 to 2.2984 V about a common mode of 1.5 V, in steps of 1.5625 mV, on a
3.0 to 3.6 V analog supply from -40 to 100 C. There is no trim. A second output range (RANGE = 1)
spans 1.3 to 1.6996 V in steps of 0.390625 mV for the fine threshold search.

## Function

The transfer is

    VOUT = VREFN + CODE x (VREFP - VREFN) / 1024,    VREFP = VREFIN,    VREFN = 2 VCM - VREFP

with VREFIN = 2.3 V and VCM = 1.5 V from the system, so VREFN is 0.7 V and one LSB is 1.5625 mV. With
RANGE = 1, refp_amp copies the quarter tap of a divider from VCM to VREFIN in place of VREFIN,

    VREFP = VCM + (VREFIN - VCM) / 4,    VREFN = 2 VCM - VREFP,

so VREFP is 1.7 V, VREFN 1.3 V and one LSB 0.390625 mV.

VREFN is made by a self-adjusted reference. refp_amp, a two-stage Miller buffer in unity gain, copies
VREFIN to the top of a coarse ladder of 32 res_high_po segments. refn_amp, a two-stage Miller inverting
amplifier, drives the bottom of the ladder and holds its midpoint at VCM. The two ladder halves are then
its input and feedback resistors, and VREFN mirrors VREFP about VCM. Matched MIM capacitors across the
halves hold the loop's feedback factor at high frequency and absorb the charge of a falling step.

A fine ladder of 32 units hangs across every coarse segment, so both halves are loaded alike at every
code. CODE[4:0] selects a column of transmission gates in every fine ladder and CODE[9:5] a row gate that
joins one segment to BUS. The columns run in serpentine order: the odd segments take their fine taps in
reverse and the column decoder inverts CODE[4:0] when CODE[5] is 1, so a one-LSB step across a row
boundary keeps its column and changes only the row gate. The code level shifters break before they make,
so no decoder output pulses while a code changes. A class-AB buffer with complementary input pairs drives VOUT. A beta-multiplier
bias with a start-up leg feeds the three amplifiers, and a sequencer on DVDD releases the bias, the
references and the buffer in turn after power-down.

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

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.62 to 1.98 V | sequencer and code inputs |
| VSS | supply | 0 V | ground of both domains |
| VREFIN | input | analog | top reference, 2.3 V (VCM + 0.8 V) |
| VCM | input | analog | common mode, 1.5 V |
| CODE[9:0] | input | DVDD | code, binary, CODE[9] the MSB |
| RANGE | input | DVDD | output range, asynchronous: 0 for 0.7 V + CODE x 1.5625 mV, 1 for 1.3 V + CODE x 0.390625 mV |
| PD | input | DVDD | power-down, active high, asynchronous |
| CLK | input | DVDD | sequencer clock, 50 MHz |
| RST_N | input | DVDD | reset, active low, asynchronous |
| VOUT | output | analog | threshold output, into the slicer's 5 pF |
| READY | output | DVDD | high once VOUT is within 2 LSB of its code after a wake-up or a RANGE change |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 100 | C |
| VREFIN | | 2.3 | | V |
| VCM | | 1.5 | | V |
| CLK | | 50 | | MHz |
| Load on VOUT | | 5 | | pF |

RST_N must be held low until AVDD is valid. The code inputs and the sequencer's pins are at DVDD levels,
and level shifters on AVDD take them to the analog blocks.

## Wake-up

PD and RST_N clear the sequencer asynchronously, so a pulse of any length drops every enable and READY.
After PD falls, a two-flop synchroniser passes the release to the state machine, which then counts its
phases on the gated 50 MHz clock and stops the clock once READY is set.

| Event | Gated clock edge after PD falls | Time at 50 MHz | Outputs high |
|---|---|---|---|
| Release seen by the synchroniser | 1 and 2 | 0 to 40 ns | none |
| Bias released | 3 | 40 to 60 ns | EN_BIAS |
| References released | 19 | 360 to 380 ns | EN_BIAS, EN_REF |
| Buffer released | 35 | 680 to 700 ns | EN_BIAS, EN_REF, EN_BUF |
| Ready | 83 | 1640 to 1660 ns | all, and READY |

RANGE passes a two-flop synchroniser. A change while the macro is awake drops READY three gated edges
later, keeps the bias, the references and the buffer on, and raises READY again 64 gated edges after
that, once VOUT has moved to the new range. A change in the reference phase restarts that phase, and a
change in power-down takes effect at the next wake-up, ahead of the references. A RANGE pulse shorter
than a clock period is either ignored or taken and undone, and READY stays low until the count after the
last change is complete.

The time range is set by where PD falls within the clock period. The bias and reference phases are 16
cycles each and the buffer phase 48 cycles. READY is a count, not a measurement of VOUT. The count is set
from the slowest wake-up, at slow_cold, where VOUT is within 2 LSB about 430 ns before READY rises, so a
slicer may take its threshold as soon as READY is high. The `wake` bench holds the VOUT error at READY's
rising edge within 2 LSB at every corner and at codes 0, 512, 557 and 1023. An illegal state returns to OFF on the next edge. The
sequencer and its timing are checked by `seq_bench` (Icarus, around the real-number model) and `seq_flow`
(the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5 % derate).

VOUT is within 2 LSB of its code 1212 ns after PD falls, worst at slow_cold, and its error when READY
rises is at most 0.73 LSB (`wake` bench at codes 0, 512, 557 and 1023, CI run of 53d298d, schematic cells
with the extracted core). The `wake` bench runs with Gear integration and clock edges of 0.2 ns, because
with the trapezoidal rule and 1 ns edges the simulated sequencer of kit cells can count wrong at
fast_hot.

## Electrical characteristics

Every figure in this section comes from the CI run of commit ed98db2 (`.ci/run` on a clean clone,
`signoff run signoff/dac.toml`), the first with the second output range. The row range_gm_ratio joined
the configuration after that run: `signoff sim` of outbuf_range gave 0.975, 0.972 and 0.974 at tt,
slow_cold and fast_hot against at least 0.9. The leaf cells are simulated from their schematics with the kit's
models, the upper levels carry estimated wire loads, and the sequencer runs as kit standard cells. The
coarse ladder core is drawn, and every macro bench simulates its extraction in place of its sheet, so
the figures that depend on the ladder, the tap matrix and BUS are on the extracted core. The corners are
tt (3.3 V, DVDD 1.8 V, 27 C), slow_cold (ss, 3.0 V, DVDD 1.62 V, -40 C, resistors and capacitors high)
and fast_hot (ff, 3.6 V, DVDD 1.98 V, 100 C, resistors and capacitors low).

Each cell holds the worst figure of the row at that corner. INL and reference symmetry are taken under
mismatch (16 and 20 samples), and the other rows on the nominal devices. The table is printed by
`scripts/datasheet_table.tcl` from the run's values.csv. Its Netlist column is the sign-off tool's label
for the leaf cells, whose sheets are simulated, and the ladder core inside them is the extraction. The
sequencer rows run at no analog corner and are listed under tt, where the specification places them.
seq_slack is the worst of setup and hold at the digital slow and fast corners. The wake rows of the
project's own cover codes 0, 512 and 557 beside the locked row's code 1023.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| DNL at all 1024 codes, transistors | within +-0.5 LSB | 0.0001704 | 0.0001398 | -0.0006371 | schematic |
| INL, endpoint fit at the 33 coarse boundaries, under mismatch | within +-2 LSB | -0.8477 | 0.7894 | 1.003 | schematic |
| INL stretch goal, same run (stretch) | within +-1 LSB | -0.8477 | 0.7894 | 1.003 | schematic |
| Vrefp + Vrefn - 2 VCM under mismatch | within +-10 mV | 3.154 | 3.188 | 3.022 | schematic |
| full-scale rising step to within 1 LSB, 5 pF | at most 300 ns | 161.6 | 201.3 | 155 | schematic |
| full-scale falling step to within 1 LSB, 5 pF | at most 300 ns | 160.3 | 220.8 | 139.6 | schematic |
| power-down release to output within 2 LSB, with the sequencer | at most 2000 ns | 984.3 | 1211 | 908.1 | schematic |
| active supply current at 3.3 V | at most 1.3 mA | 0.9943 |  |  | schematic |
| power-down supply current at 3.6 V and 100 C | at most 2 uA |  |  | 0.5573 | schematic |
| whole macro woken by the sequencer, output error against the ideal transfer, typical | at most 4 LSB | 0.4568 |  |  | schematic |
| whole macro woken by the sequencer, output error against the ideal transfer | at most 4 LSB | 0.4568 | 0.7277 | 0.4064 | schematic |
| phase margin of the Vrefp buffer loop | at least 60 deg | 87.73 | 92.03 | 83.68 | schematic |
| phase margin of the Vrefn amplifier loop | at least 60 deg | 72.19 | 74.73 | 69.72 | schematic |
| phase margin of the output buffer loop into 5 pF | at least 60 deg | 69.76 | 71.45 | 67.78 | schematic |
| bias start-up time from enable and from a supply ramp | at most 300 ns | 125.6 | 136.2 | 192.2 | schematic |
| real-number model against the transistors at 32 codes | at most 0.5 LSB | 0.01153 | 0.01364 | 0.01247 | schematic |
| sequencer self-checking bench around the model, failures | at most 0 | 0 |  |  | configured |
| sequencer reset test in Icarus, unknown outputs | at most 0 | 0 |  |  | configured |
| sequencer setup and hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1394 |  |  | configured |
| sequencer routed with no violation | at most 0 | 0 |  |  | configured |
| DNL at all 1024 codes, second range, transistors | within +-0.5 LSB | 0.0001884 | 0.0002259 | 0.0008307 | schematic |
| INL, endpoint fit at the 33 coarse boundaries, second range, under mismatch | within +-2 LSB | -0.2844 | -0.2865 | 0.3539 | schematic |
| step from code 0 to 557 and back to within 1 LSB, 5 pF | at most 300 ns | 131.9 | 146.7 | 125.2 | schematic |
| full-scale rising step to within 1 LSB, second range, 5 pF | at most 200 ns | 213.7 | 298.5 | 169.4 | schematic |
| full-scale falling step to within 1 LSB, second range, 5 pF | at most 200 ns | 209.6 | 273.1 | 162.9 | schematic |
| size of the one-LSB steps 511 to 512 and back, 5 pF | 0.5 to 1.5 LSB | 0.9996 | 0.9994 | 0.9993 | schematic |
| size of the one-LSB steps up from 63, 255, 495, 527, 600, 767 and 959 and back, 5 pF | 0.5 to 1.5 LSB | 0.9987 | 0.9994 | 0.9989 | schematic |
| excursion outside the band between the two levels, steps 511 to 512 and back | at most 4 LSB | 0.1659 | 0.1633 | 0.237 | schematic |
| excursion outside the band between the two levels, steps up from 63, 255, 495, 527, 600, 767 and 959 and back | at most 4 LSB | 0.7 | 0.6359 | 0.6741 | schematic |
| one-LSB step to within 0.5 LSB, 511 to 512 and back, 5 pF | at most 60 ns | 19.98 | 29.55 | 15.34 | schematic |
| one-LSB step to within 0.5 LSB, up from 63, 255, 495, 527, 600, 767 and 959 and back, 5 pF | at most 60 ns | 35.73 | 43.86 | 32.93 | schematic |
| peak of the column lines that are off before and after, steps 511 to 512 and back | at most 0.3 V | 0.0008431 | 0.0006804 | 0.001033 | schematic |
| peak of the column lines that are off before and after, steps up from 63, 255, 495, 527, 600, 767 and 959 and back | at most 0.3 V | 0.000858 | 0.0007035 | 0.001031 | schematic |
| peak of the column lines that are off before and after, steps 496 to 528 and back | at most 0.3 V | 0.001708 | 0.001147 | 0.00223 | schematic |
| size of the one-LSB steps up from 63, 255, 495, 511, 527, 600, 767 and 959 and back, second range, 5 pF | 0.5 to 1.5 LSB | 1.001 | 1.002 | 1.002 | schematic |
| excursion outside the band between the two levels, the same steps, second range | at most 4 LSB | 1.111 | 0.9161 | 1.027 | schematic |
| one-LSB step to within 0.5 LSB, the same steps, second range, 5 pF | at most 60 ns | 42.58 | 76.43 | 38.58 | schematic |
| largest enable level at the shifter outputs, AVDD ramp with DVDD at 0 V, then DVDD ramp with PD high | at most 0.3 V |  | 0.0002038 | 0.0003427 | schematic |
| largest AVDD current after the ramp, DVDD absent then ramping, PD high | at most 2 uA |  | 0.114 | 0.2876 | schematic |
| largest VOUT during the AVDD ramp and the DVDD ramp, PD high | at most 100 mV |  | 47.12 | 33.57 | schematic |
| power-down release to output within 2 LSB, with the sequencer, codes 0, 512 and 557 | at most 2000 ns | 970.7 | 1185 | 887.9 | schematic |
| output error against the ideal output when READY rises, code 1023 | within +-2 LSB | -0.3105 | -0.5528 | -0.4059 | schematic |
| output error against the ideal output when READY rises, codes 0, 512 and 557 | within +-2 LSB | 0.4575 | 0.7292 | 0.1576 | schematic |
| READY's rise after PD falls, code 1023 | 1630 to 1660 ns | 1645 | 1645 | 1645 | schematic |
| READY's rise after PD falls, codes 0, 512 and 557 | 1630 to 1660 ns | 1645 | 1645 | 1645 | schematic |
| RANGE 0 to 1 while awake, code 557, to within 2 LSB of the second range | at most 2000 ns | 385.2 | 422.4 | 292 | schematic |
| RANGE 1 to 0 while awake, code 557, to within 2 LSB of the first range | at most 2000 ns | 234.5 | 349.8 | 164.5 | schematic |
| output error when READY rises again after RANGE 0 to 1, in the second range's LSB | within +-2 LSB | 2.56e-07 | 5.12e-07 | 0 | schematic |
| output error when READY rises again after RANGE 1 to 0 | within +-2 LSB | 1.257e-07 | 1.28e-07 | 0 | schematic |
| active supply current at 3.3 V, second range | at most 1.3 mA | 0.8897 |  |  | schematic |
| power-down supply current at 3.6 V and 100 C, RANGE held high | at most 2 uA |  |  | 0.5537 | schematic |
| phase margin of the Vrefp buffer loop, second range | at least 60 deg | 75.31 | 78.44 | 72.86 | schematic |
| phase margin of the Vrefn amplifier loop, second range | at least 60 deg | 71.92 | 75.31 | 68.48 | schematic |
| real-number model against the transistors at 32 codes, second range | at most 0.5 LSB | 0.04632 | 0.05481 | 0.05038 | schematic |

## Curves

The curves below are drawn by `make plots` (scripts/plots.tcl, gnuplot) from the folders of the CI run of
53d298d, except the model's distribution, which comes from `make model-mc`, the settling against step
size, from `make step-sizes`, and the carry step, from single runs named beside it.

![DNL against code](plots/dnl.png)

DNL at all 1024 codes on the nominal devices (`dnl` bench, schematic cells with the extracted core). The
whole transfer comes from one operating point of the macro for the taps and the buffer's DC transfer at
each tap voltage.

![INL against code](plots/inl.png)

INL against the endpoint line on the nominal devices, from the same transfer. It stays within 0.05 LSB.
The INL row of the table is the worst of 16 mismatch samples at the 33 coarse boundaries (0.97 LSB),
and most of it is the buffer's offset changing between its PMOS and NMOS pairs, since the taps alone
(`ladder_inl_lsb`) stayed within -0.26 to +0.29 LSB in the same samples.

![Full-scale steps](plots/settle.png)

Full-scale steps into 5 pF at the three corners, with the error against the final value and the 1 LSB
band (`settle` bench, schematic cells with the extracted core). The slowest, slow_cold, settles in
206 ns rising and 218 ns falling. The step from 1023 to 256, held by the recovery of VREFN, takes
208 ns there, and the step to 557 and back 146 ns at worst.

![Tap switch resistance](plots/switch_r.png)

Resistance of the selected column and row switches in series against code at -40, 27 and 100 C (`model`
bench, the ladder array with 1 MOhm from BUS to ground, schematic cells with the extracted core). At slow_cold it peaks at about 10 kOhm near code 640, where the tap is near 1.7 V and neither
device of the gates has much overdrive on a 3.0 V supply. At tt and fast_hot it stays below 5.5 kOhm.

![Reference symmetry](plots/symmetry.png)

VREFP, VREFN and VREFP + VREFN - 2 VCM across the 20 mismatch samples at each corner (`symmetry` bench,
schematic cells with the extracted core). refp_amp's offset moves VREFP and VREFN by equal and opposite
amounts, so it leaves the symmetry alone. The symmetry error is about twice refn_amp's offset, which
moves the midpoint about which VREFN mirrors VREFP, plus the mismatch of the two ladder halves.

![Wake-up](plots/wake.png)

VOUT at code 1023 after PD falls, with PD and the three enables (`wake` bench, the whole macro with the
sequencer as kit cells, schematic cells with the extracted core). READY rises 1645 ns after PD.

![Supply current](plots/supply.png)

AVDD current at code 512 through a wake-up at 0.3 us and a power-down at 2.7 us (`supply` bench,
schematic cells with the extracted core). The active current of AVDD and DVDD together is 0.996 mA at tt
and 1.60 mA at fast_hot (3.6 V, 100 C). In power-down it is 0.36 uA at tt and 0.56 uA at fast_hot.

### One-LSB steps

The `small_steps` bench steps one LSB up from a base code and back into 5 pF (schematic cells with the
extracted core): the major carry 511/512, row carries at 63, 255, 767 and 959, column carries at 495 and
527, and a step with no carry at 600. Its rows gate every step's size (1 +- 0.5 LSB), the excursion
outside the band between the two levels (at most 4 LSB), the time to settle within 0.5 LSB (at most
60 ns) and the peak of the column lines that are off before and after (at most 0.3 V), at every corner.
One more run, the 32-LSB step 496 to 528 and back, is gated on the column lines alone. The glitch impulse is the area between VOUT and its new level over the 300 ns
after each code edge of the major carry, the worse of the two; it is reported, not gated. The table
is from the runs of the CI run of 53d298d.

| Figure (worst over the steps) | tt | slow_cold | fast_hot |
|---|---|---|---|
| step size | 0.999 to 1.000 LSB | 0.999 to 1.000 LSB | 0.999 to 1.001 LSB |
| excursion outside the band | 0.68 LSB (959) | 0.60 LSB (959) | 0.65 LSB (959) |
| settling to 0.5 LSB | 35.7 ns (959) | 43.8 ns (767) | 32.9 ns (959) |
| glitch impulse at 511/512 | 0.035 nV s | 0.051 nV s | 0.028 nV s |
| peak of the column lines that stay off, one-LSB steps | 0.86 mV | 0.70 mV | 1.03 mV |
| the same, row step 496 to 528 | 1.7 mV | 1.1 mV | 2.2 mV |

![Carry step before and after](plots/carry_step.png)

The step 511 to 512 at slow_cold and fast_hot, before the serpentine column order (binary order, design
at 504fd48) and after it, from single `small_steps` runs of each design at base 511 (`signoff sim`,
schematic cells with the extracted core). Before, VOUT left
the band by 18 LSB at slow_cold and 44 LSB at fast_hot and took 126 to 164 ns to settle within 0.5 LSB,
with a glitch impulse of 1.2 to 1.3 nV s.

![Settling against step size](plots/step_sizes.png)

Time to settle within 1 LSB against step size, up and back, at the three corners, from `make
step-sizes` (the `small_steps` bench with each level held 600 ns, schematic cells with the extracted
core, outside CI). Each size steps across mid-scale: 511 to 512, 510 to 514, 496 to 528, 448 to 576 and
256 to 768, and 0 to 1023 for full scale. The curve only reports; the rows gate the one-LSB steps and,
through the `settle` bench, the full-scale steps and the step to 557. The full-scale points at slow_cold,
206.5 ns rising and 218.4 ns falling, are the `settle` bench's own figures for 0 to 1023 and 1023 to 0
in a single run of that bench on the same design.

| Step (LSB) | tt up / down (ns) | slow_cold up / down (ns) | fast_hot up / down (ns) |
|---|---|---|---|
| 1 | 10.5 / 7.8 | 12.4 / 9.7 | 5.0 / 6.7 |
| 4 | 26.3 / 22.9 | 39.4 / 35.0 | 20.1 / 17.1 |
| 32 | 46.4 / 45.0 | 70.6 / 68.1 | 36.1 / 34.6 |
| 128 | 69.9 / 110.6 | 77.0 / 136.2 | 65.0 / 89.7 |
| 512 | 177.3 / 147.0 | 199.4 / 191.8 | 144.6 / 116.5 |
| 1023 | 167.0 / 153.2 | 206.5 / 218.4 | 157.6 / 138.4 |

## Second output range

With RANGE = 1 the output spans 1.3 to 1.6996 V in steps of 0.390625 mV, a quarter of the first range
about the same VCM, for the fine threshold search near the eye centre. The ladder, the tap matrix and
the decoders are shared. refp_amp takes the quarter tap of a divider from VCM to VREFIN, and outbuf
runs on its NMOS input pair alone, with the whole tail, so the transfer has no handover between pairs
inside the span. Every figure in LSB below is in the second range's LSB.

| Figure (CI run of ed98db2, schematic cells with the extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| DNL, all 1024 codes | 0.00019 | 0.00023 | 0.00083 |
| INL at the 33 boundaries, worst of 16 mismatch samples | -0.284 | -0.287 | 0.354 |
| Vrefp + Vrefn - 2 VCM, worst of 20 samples (reported, not gated) | -3.31 mV | -3.39 mV | -3.68 mV |
| full-scale rise to 1 LSB, 5 pF | 213.7 ns | 298.5 ns | 169.4 ns |
| full-scale fall to 1 LSB (and 1023 to 256), 5 pF | 86.8 (209.6) ns | 131.3 (273.1) ns | 73.2 (162.9) ns |
| one-LSB steps to 0.5 LSB, worst of eight bases | 42.6 ns | 76.4 ns | 38.6 ns |
| one-LSB steps, worst excursion | 1.11 | 0.92 | 1.03 |
| model against the transistors, 32 codes | 0.046 | 0.055 | 0.050 |

The full-scale steps miss the row of 200 ns at tt and slow_cold, and the one-LSB steps miss 60 ns at the
upper row carries at slow_cold. Both are set by charge that a code change puts into the ladder: the
references' recovery for the full-scale steps, and the row gate's channel charge at a row carry. That
charge is the same in millivolts in both ranges, so it is four times as many LSB here. Both rows are in
`signoff/pending` with three recorded attempts each (design notes, Second output range).

A RANGE change while the macro is awake moves both references by 0.6 V. At code 557 (CI run of
ed98db2, `range_change` bench, the sequencer as kit cells):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| RANGE 0 to 1, VOUT within 2 LSB of its new level | 385 ns | 422 ns | 292 ns |
| RANGE 1 to 0, VOUT within 2 LSB of its new level | 235 ns | 350 ns | 164 ns |
| READY's rise after the change | 1325 ns | 1445 ns | 1325 ns |
| VOUT error when READY rises, either way | 0.0 LSB | 0.0 LSB | 0.0 LSB |
| level after 0 to 1 against the ideal 1.5176 V | -0.25 LSB | -0.02 LSB | -2.05 LSB |
| active supply current in the second range | 0.890 mA | | |
| power-down current with RANGE held high | | | 0.554 uA |

The output swings by up to 0.19 V while the references move (the plot below), and READY is low through
it. At slow_cold the transistor-level sequencer counts 70 gated edges after the change where the RTL
counts 64, so READY rises 120 ns later than at the other corners; the cause is not found yet, and READY
is late rather than early.

The divider draws about 2 uA from VREFIN (1.8 to 2.2 uA over the corners) and returns it through a
string of its own to VSS, so VCM carries 0.01 uA at most. It conducts only while RANGE and EN_REF are
both high. These pin currents move VOUT by 0.05 mV through the 100 Ohm sources of the bench, and the
divider's noise at VREFP is 59 to 88 uV rms from 10 Hz to 100 MHz (block bench range_divider, `make
range`).

![Second range, DNL and INL](plots/range_linearity.png)

![Second range, full-scale steps](plots/settle_range.png)

![RANGE change at code 557](plots/range_change.png)

## Schematics

The leaf cells are xschem sheets drawn in signal-flow order, with the reason for each size beside the
device. The pictures are made by `make sheets-png`.

![bias](sheets/bias.png)

Beta-multiplier bias with its start-up leg and the enable switches.

![refp_amp](sheets/refp_amp.png)

refp_amp, the two-stage Miller buffer that copies VREFIN to VREFP.

![refn_amp](sheets/refn_amp.png)

refn_amp, the two-stage Miller amplifier that drives VREFN and holds the ladder midpoint at VCM.

![outbuf](sheets/outbuf.png)

outbuf, the class-AB buffer with complementary folded input pairs, steered from VCM.

![level_shift](sheets/level_shift.png)

level_shift, the DVDD to AVDD shifter, which settles disabled while DVDD is absent.

## Layout

The coarse ladder core (ladder_core) is drawn in Magic by a Tcl script. The 128 strips of the 32
segments are interleaved so that a linear gradient moves every segment alike, with two dummy strips at
each end and the CB units placed in common centroid. It passes Magic's and KLayout's DRC decks with no
error and matches its schematic in Netgen, and every macro bench simulates its extraction.

![ladder_core layout](ladder_core_layout.png)

The fine segments, the tap decoders, the level shifters and the amplifiers are still schematics. The
plan for drawing them:

- The 32 fine segments are one cell, placed as a column above each coarse segment. The odd segments
  take their taps in reverse (the serpentine column order), so they are placed as mirrored copies of
  the cell: the 32 column lines and their 32 complements then run straight across the whole array,
  with no crossover inside an odd segment and no extra load on the column lines beyond their 0.2 pF
  wire estimate.
- The column decoder's true and complement outputs both run the full width, since the inversion for
  the odd rows is done in the decoder, not in the array.
- The row gates' channel charge sets the slowest one-LSB steps, the row carries near the top of the
  range (design notes, One-LSB steps and the serpentine column order), so their NMOS and PMOS charge is
  to be balanced when the core is next drawn.

## Real-number model

`model/dac10_model.sv` is a real-number SystemVerilog model of the macro for system simulation. It solves
the loaded ladder from the 32 segment and 1024 unit resistances, sets VREFN from refn_amp's loop
equation with the actual halves, and adds the buffer's offset against input level, its slew, its
settling time constant, the tap switch resistance, the recovery of VREFN after a BUS charge step and
the three enables. With en_range high it models the second range: VREFP follows the range divider's
measured tap plus refp_amp's offset at that level, the divider's current moves both reference pins
through their 100 Ohm sources, and the buffer takes its own offset table, slew and time constant for the
NMOS pair alone.

| Port or parameter | Type | Function |
|---|---|---|
| code | input logic [9:0] | code |
| en_bias, en_ref, en_buf | input logic | enables from the sequencer |
| en_range | input logic | second output range (RANGE) |
| vout | output real | output voltage |
| vrefp, vrefn | output real | references |
| PARAMS | string | parameter file, such as model/params_tt.txt |
| SEED | int | 0 for the nominal devices, otherwise the seed of the mismatch draw |

The parameter file of each corner is written by the `model` bench from block runs at that corner.
model/params_tt.txt is committed. The mismatch sigmas of each corner are in model/sigmas.txt (tt),
model/sigmas_slow_cold.txt and model/sigmas_fast_hot.txt (`make model-sigmas`), from 8 ladder samples,
60 symmetry samples and 44 samples of the buffer's offset bench at that corner. The buffer's offset is
drawn as a whole curve from 0.7 to 2.3 V, from the measured curves' modes, because the step between its
pairs sets INL.

The `model` bench compares the model with the transistor macro at 32 codes that cover the whole range
and the carries at the binary boundaries (CI run of 53d298d, schematic cells with the extracted core).
The transistor side is the buffer alone at the taps of one macro operating point, which must give the
macro's own output at code 557 within 0.05 LSB (0.0004 to 0.0009 LSB in this run):

| Corner | err_lsb, largest difference | Code | Model DNL / INL, nominal | Largest tap switch resistance |
|---|---|---|---|---|
| tt | 0.0115 LSB | 0 | 0.00017 / 0.015 LSB | 5.4 kOhm |
| slow_cold | 0.0136 LSB | 0 | 0.00014 / 0.0080 LSB | 10.1 kOhm |
| fast_hot | 0.0125 LSB | 0 | -0.00059 / 0.086 LSB | 3.9 kOhm |

The specification's limit is 0.5 LSB. The largest difference falls at code 0 at every corner, the
bottom of the buffer's range.

`make model-mc` draws 1000 seeds at each corner and takes INL at the 33 coarse boundaries and DNL at all
codes. These figures come from the model, run outside CI on the parameter files that the `model` bench
of the whole `signoff run` of d7098ea wrote at each corner (the circuits of the CI run of cac775c), with
each yield's 95 % Clopper-Pearson interval:

| Corner | Worst INL over the seeds | Within 2 LSB | Within 1 LSB | Worst DNL |
|---|---|---|---|---|
| tt | -1.73 LSB | 100 % (99.63 to 100) | 95.1 % (93.57 to 96.35) | 0.038 LSB |
| slow_cold | -1.69 LSB | 100 % (99.63 to 100) | 95.2 % (93.69 to 96.44) | 0.042 LSB |
| fast_hot | -1.75 LSB | 100 % (99.63 to 100) | 93.5 % (91.79 to 94.95) | 0.036 LSB |

![Model INL distribution](plots/model_mc.png)

In the CI run of cac775c the 16 transistor samples of the `inl` row gave -1.13, -1.13 and -1.08 LSB at
worst, which 96.6, 97.7 and 95.0 % of the model's seeds stay within; the model's INL sigma is 0.94 to
1.05 times that of those 16 samples at each corner. In the CI run of 53d298d the same seeds drew other
mismatch, since the shifters and the decoder gained devices, and gave 0.86, -0.77 and 0.97 LSB. The INL
stretch row of 1 LSB is held on about 95 % of dies, so a draw of 16 samples may meet it or miss it, while
the 2 LSB row holds on every seed.

## Mismatch summary

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| INL, worst of the 16 fixed samples | 0.86 LSB | -0.77 LSB | 0.97 LSB | `inl` row, CI run of 53d298d |
| INL within 1 LSB, model | 95.1 % | 95.2 % | 93.5 % | `make model-mc`, 1000 seeds |
| VREFP + VREFN - 2 VCM, worst of the row's 20 | 4.28 mV | 4.43 mV | 4.04 mV | `symmetry` row, CI run of 53d298d |
| same, sigma over 60 samples | 1.62 mV | 1.70 mV | 1.56 mV | `make mismatch-runs` |
| same, abs(mean) + 3 sigma over 60 samples | 5.1 mV | 5.3 mV | 4.8 mV | `make mismatch-runs` |
| refp_amp offset sigma, 60 samples | 1.87 mV | 1.85 mV | 1.89 mV | `make mismatch-runs` |
| refn_amp offset sigma, 60 samples | 0.79 mV | 0.84 mV | 0.76 mV | `make mismatch-runs` |
| outbuf offset sigma at 0.7 / 1.5 / 2.3 V, 60 samples | 2.82 / 1.57 / 1.91 mV | 3.03 / 1.83 / 1.99 mV | 2.70 / 1.43 / 1.91 mV | `make buffer-offset` |

The figures over 60 samples come from the netlist of cac775c, whose draw the symmetry row's 20 samples
then shared; that draw understated refn_amp's spread, and the 3 sigma figure over 60 samples is the one
to budget against the 10 mV limit. The row's draw in 53d298d, 4.0 to 4.4 mV at worst, lies within it. Every sample figure is from schematic cells with the
extracted core.
