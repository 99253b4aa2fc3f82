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

RESULTS_TABLE

## Set-up

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Yosys and Tcl with tcllib, and
`signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Build every view and run the benches at the typical corner:

    make

Run everything that CI runs (the measurement tests and `signoff run` on every configuration):

    make test

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells, and the script that types out the ladder sheets |
| spice/ | upper levels: `dac10_analog`, `dac10`, and the generated `ladder_array` |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one a bench |
| scripts/ | synthesis and netlisting of the sequencer, and the measurements that benches post |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | measurement tests and their cases |
