# Design notes

Each design failure met while building the macro, with its cause and fix. Figures come from schematic
simulations at block level unless a note says otherwise.

## Reference amplifiers

- refn_amp crossover was too low: 3.8 MHz at slow_cold with a 2.5 pF Miller capacitor, because the
  input pair runs in weak inversion and its gm came out below the hand estimate. We cut the Miller
  capacitor to 1.73 pF, which gave 5.4 MHz with 78 degrees of margin.
- VREFP spread was too wide: 5 mV sigma with a 4/1 PMOS load and a 20/2 pair in refp_amp. An 8/2 load,
  a 40/2 pair and a 120/2 output device brought it to 2.0 mV.
- refp_amp phase margin fell to 66 degrees at fast_hot after that resize. A 6.1 pF Miller capacitor with
  about 2.6 kOhm in series (a left-half-plane zero) brought it back to 79 degrees.
- Every DC point of a loop with refn_amp needed gmin stepping. Its two PMOS cascodes had their gates
  on the tail bias (about 0.9 V), so they sat in deep triode near Vds = 0 and Newton swapped their
  source and drain from one iteration to the next. They added no output resistance either, so we
  removed them and tied the fold nodes straight to the NMOS mirror. The DC sweep now converges at every
  point, and the loop margin moved by less than a degree (77.3, 79.3 and 75.1 degrees at tt,
  slow_cold and fast_hot in `stab_refn`).
- A symmetric OTA for refn_amp was dropped on hand numbers. With devices large enough for the offset,
  its three mirror poles came out near 10 MHz. The folded first stage has one mirror in the signal path,
  and its output sits one NMOS Vgs above VSS, which is the level that the NMOS output gate needs, so no
  systematic offset is left.

## CB across the ladder halves

The trade was run at block level with a ladder stand-in of kit resistors and lumped tap capacitance.

| CB | refn PM tt / slow_cold / fast_hot | VREFN recovery from 2 pC, tt / slow_cold / fast_hot |
|---|---|---|
| 4.0 pF | 58.2 / 60.9 / 53.6 deg | 183 / 225 / 218 ns |
| 7.0 pF | 71.4 / 73.0 / 67.9 deg | 180 / 206 / 159 ns |
| 9.9 pF | 76.4 / 77.8 / 73.3 deg | 142 / 115 / 150 ns |

- A smaller CB lets the ladder's own RC into the feedback factor, so refn_amp loses phase and rings at
  4 pF. We kept 9.9 pF, the only value that met both the margin and the 200 ns recovery.
- The step from 1023 to 256 leaves a tail that CB sets, not refn_amp. The loop moves the charge that
  reaches VMID onto the lower CB, and that error relaxes through the ladder halves (about 50 ns at tt).
  The quarter-way tap took 207 to 366 ns to return within 0.4 mV at block level. This step is in the
  settle bench, and the row that it feeds stays open while it misses.

## Output buffer

- Offset of -37 mV at fast_hot in the first cut. The PMOS cascode bias diode set its gate too low and
  the fold source had too much Vdsat, so the left fold branch went into triode. Both cascode-bias
  diodes were resized and the fold-source Vdsat lowered.
- The class-AB control was starved because its PMOS had its bulk on AVDD while its replica's bulk was
  on its source. The bulks are now tied to the sources.
- The idle current moved with the input level (37 to 131 uA), because the fold branch current fell as
  the NMOS pair took the tail. A device that adds half the steered current to the fold sources holds it
  at 120 to 180 uA.
- The first loop had 5 to 38 degrees of margin, with plain Miller compensation and a slow L=8 mirror.
  Cascode Miller compensation and an L=3 mirror fixed it.
- Where both pairs conduct the margin fell to 36 to 56 degrees, since the input gm nearly doubles
  there. Larger compensation capacitors and less pair degeneration brought it above 60 degrees.
- The tail steering threshold came out too high with the switch's bulk on AVDD. The bulk is now on its
  source.
- Still open at block level: the offset sigma is about 2.2 mV a pair (1 mV planned) because the bottom
  mirror dominates, and the slew at slow_cold is 10.3 V/us (15 V/us planned), traded for margin at
  mid-scale.

## Bias, level shifter and decoder

- The level shifter came up with OUT_B at 0.75 V when AVDD rose with DVDD at 0 V, because NB floated
  with only the PMOS skew to set it. An NMOS keeper, gated by the other latch node, now holds NB low, so
  every enable comes up disabled.
- The first bias cut (4/2 mirror devices) gave a current sigma of 14 % at slow_cold. Larger core devices
  did not help and slowed the start-up. L=4 on the PMOS mirror roughly halved the spread.
- After that change the bias took 307 to 321 ns to start at slow_cold and at two crossings. A strong
  injector (1/1) overshot by 2 to 3.5 times and then relaxed slowly. A weak 0.42/2 injector, a doubled
  kick-off mirror and a smaller hold capacitor bring the worst start to 211 ns.
- The decoder's static current was misread as 12 to 82 nA from the end of a transient, which was still
  the tail of the switching current. Its operating point gives 0.6 nA at slow_cold.

## Macro benches

- Every DC point of the macro needed dynamic gmin stepping (about 40 s an operating point), and a 1024
  code sweep would have taken hours. The cause is the inner nodes of off transistor stacks in the
  shifters and decoders, which float at DC, so Newton fails from the previous point. The DC and AC
  benches now put 1 TOhm from every node to ground (rshunt), which converges each point directly and
  moves no figure.
- In the first macro run the enables stuck near 0.5 V and nothing woke up. The shifter takes the
  complement of IN through an NMOS (gate on DVDD, source on IN), and its 1/0.5 keeper held NB low
  so hard that a kit flop on IN could not lift NB through that NMOS. IN was clamped and OUT never
  rose. The block bench had driven IN through 2 kOhm from an ideal source, which hid it. The keeper
  is now 0.42/4, the block bench drives IN from a kit buffer, and the shifter switches at every corner
  and at ss, -40 C, AVDD 3.6 V, DVDD 1.62 V, still powering up disabled with DVDD at 0 V.
- With the shifter mended, the sequencer at transistor level still fell back to power-down each time
  EN_BUF was due, and the whole wake-up restarted. The state register took an illegal value and
  decoded to power-down. The cause was the gated clock, which came from a latch and an and2_0 and
  drove all sixteen flops with slow edges, so the fast paths from one flop to the next failed hold.
  The RTL logic passed in Icarus with unit delays, which cannot show it. The clock gate is now the
  kit's integrated clock gate sky130_fd_sc_hd__dlclkp_4, and the macro wakes at tt with VOUT at its
  code by about 1.7 us.
- The output buffer defeats DC continuation too. Every DC point of a circuit that holds outbuf needs
  gmin stepping, even for an input step of 1 nV, and in the macro that costs about 20 s a point. No
  single device is the cause, and no tolerance, solver or iteration setting helps. Bisection points at
  the class-AB gate nodes GP and GN, whose level is set only by two cascode sources working against
  each other through the floating class-AB pair, so Newton's Jacobian is badly conditioned there. The
  fix is a defined common-mode path for GP and GN, which changes the buffer's loop and needs its margin
  and settling run again. Until then the 1024-code DNL sweep and the INL sweeps cannot finish in CI,
  their benches are cut short by a time limit, and both rows stay open.

## Crossings

Block benches were run once outside CI at these crossings of the plan, on the schematics. The macro
itself has not been run at any crossing.

| Block | Crossing | Outcome |
|---|---|---|
| refp_amp, refn_amp | ss, -40 C, AVDD 3.0 V, res and cap low | works: margins 82.7 and 71.7 deg, refn crossover 7.3 MHz |
| outbuf | ss, -40 C, AVDD 3.0 V, res and cap low | works: margins 61.9 to 75.0 deg at 0.7, 1.5 and 2.3 V |
| bias | ss, -40 C, 3.0 V, res low; ff, 100 C, 3.0 V; ss, -40 C, 3.6 V; ff, 100 C, 3.6 V, res high | starts within 211 ns at every one |
| level_shift | ss, -40 C, AVDD 3.6 V, DVDD 1.62 V; ff, 100 C, AVDD 3.0 V, DVDD 1.62 V | switches within 2.3 ns and powers up disabled |
| decoder5 | ss, -40 C, 3.6 V; ff, 100 C, 3.0 V | worst delay 1.24 ns, one output selected |

The level shifter's crossing at ss, -40 C, AVDD 3.6 V, DVDD 1.62 V was run again after its keeper was
resized, with a kit buffer on IN (`benches/blocks/level_shift.sp`).

## Settling, first attempt

The `settle` bench on the macro schematic, with estimated wire loads and the bench drivers, gave:

| Corner | 0 to 1023 | 1023 to 0 | 1023 to 256 |
|---|---|---|---|
| tt | 209 ns | 254 ns | 283 ns |
| slow_cold | 259 ns | 314 ns | 339 ns |
| fast_hot | 167 ns | 197 ns | 221 ns |

The falling steps miss 300 ns at slow_cold. At block level the buffer alone took about 200 ns there,
its slew is 10.3 V/us against the 15 V/us of the plan, and the VREFN tail through CB adds to it on a
falling step (115 ns for 2 pC at block level, more for the step to 256). The buffer's slew and the CB
tail are the two places to take time out next. This is the first recorded attempt at the row.

## Bench run times

Each bench was timed once at tt with `signoff sim`, alone on the machine unless noted, to plan the CI
schedule.

| Bench | One run at tt |
|---|---|
| dnl, inl | cannot finish (gmin stepping at every code), cut at 3 and 2 minutes |
| symmetry | 45 s a sample, 60 samples in all |
| settle | 3.1 min |
| wake | 17.4 min, with two other macro transients running |
| supply | 13.3 min, with two other macro transients running |
| function | 23.3 min, with two other macro transients running |
| stab_refp, stab_refn, stab_buf | about 30 s each |
| startup | about 10 s |

The sequencer's clock sets the time step of every macro transient, which is why wake, supply and
function cost far more than settle for the same simulated time.

The whole CI run on a clean clone took about 46 minutes on 8 cores, most of it the three macro
transients with the sequencer at slow_cold. The plan aimed at 30 minutes, so these benches are the
first place to look for time.
