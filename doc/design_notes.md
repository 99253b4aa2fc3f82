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
- Wake-up took 1954 ns at slow_cold (code 1023), against 2000 ns. One `wake` run at slow_cold with
  VREFP, VREFN, VMID and both amplifiers' inner nodes saved showed two causes. refp_amp's first-stage
  node sits at AVDD in power-down and took about 390 ns after EN_REF to slew down through the 6.1 pF
  Miller capacitor, and VREFP then rose at 1.6 to 1.9 V/us, the tail current (about 12 uA at slow_cold)
  over the Miller capacitor. refn_amp's PMOS bias node, also held at AVDD, carries about 2,900 um2 of
  L=8 gate and was pulled down by one copy of the bias current, so it took about 1 us to settle. Until
  then refn_amp's output stayed off and VREFN floated up with the ladder to 2.0 V, which made code 0 the
  slowest case (1964 ns).
- refp_amp's tail is now 4 IBIAS (M9 16/2) with its mirror load doubled (M3, M4 16/2) to keep the
  current density of the output device. refn_amp's bias copy M1 is 16/2 and its PMOS diode M2 64/8, so
  the bias node moves four times faster while every PMOS current stays the same. The Miller capacitor
  stays at 6.1 pF, because 3.0 pF woke no faster and left 70.9 degrees at fast_hot. The two changes cost
  about 50 uA at tt. Each step was tried in a start-up deck of the analog macro with the enables at the
  sequencer's times (slow_cold, code 1023, time to 2 LSB): 1948 ns as built, 1729 ns with the refp tail
  doubled, 1541 ns with the refn bias leg as well. With both references mended the buffer's own start
  (about 540 ns after EN_BUF) set the wake-up.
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
- The offset of the output moved by 0.65 LSB at fast_hot where the buffer hands over from the PMOS pair
  to the NMOS pair (`benches/blocks/outbuf_transfer.sp`, error after the endpoint line). The fold
  sources and the PMOS cascode sat in triode at 3.6 V while the NMOS pair took the tail, and the steering
  point came from a divider off AVDD, so it moved with the supply. The steering switch now takes its gate
  from VCM, the AVDD divider is gone, and the fold sources (L=12 W=128), the PMOS cascodes (W=120) and
  the NMOS cascodes (W=80) are larger.
- The first version of that fix also halved the fold current, which lowered the offset but starved the
  fold on large steps. On the macro at slow_cold, VOUT swung between 0.4 and 1.4 V for the whole 600 ns
  after the fall to code 0, and the step to mid-scale took 433 ns. With the fold reference back at half
  the size of the fold sources, each fold source carries two IBIAS and the falling steps settle in 237 ns
  at slow_cold. With the start-up change below, the step is 0.009 and 0.073 LSB at tt and fast_hot
  (`make buffer`), and the lowest margin over the input range is 65.7 and 60.2 degrees.
- With the fold sources at L=12 W=128 the gate line VBT carries about 3,800 um2 of gate, and in
  power-down it was held at AVDD. At slow_cold its diode current (one IBIAS) took about 1 us to pull it
  down to its level, and the buffer stayed stuck with GP and GN both near 1.6 V and VOUT near 0.1 V for
  most of that time. The `function` bench at slow_cold read 0.55 V at code 0, 2.05 us after PD fell
  (96 LSB). Smaller fold sources (L=6 W=64) settled VBT in about 300 ns, but raised the offset sigma to
  3.2 mV and the falling step to 317 ns. The fold sources keep their size, VBT is now held at VSS in
  power-down, and MX11 cuts the source of the fold reference MB4 from AVDD there, so no current flows.
  On enable MB4 starts at full drive and VBT reaches its level in about 150 ns. MX11 is W=100, since at
  W=20 its drop moved the offset step at fast_hot to 0.15 LSB and the margin to 59.1 degrees.
- We tried a longer bottom mirror for offset. L=8 W=48 brought the PMOS-pair offset sigma to 1.08 mV but
  dropped the margin to 37.6 degrees at tt, because the gate capacitance at D1 pulls the mirror pole into
  the crossover. L=4 still gave 57.4 degrees, so the mirror stays at L=3 W=30. Source degeneration of the
  mirror has no headroom at fast_hot, where it carries about 70 uA with GN near 0.84 V.
- Offset under mismatch at slow_cold, 20 fixed-seed samples (`make buffer`): sigma 3.10 mV at 0.7 V
  (PMOS pair), 1.98 mV at 1.5 V and 1.73 mV at 2.3 V (NMOS pair), against 2.49, 1.30 and 1.37 mV in the
  first cut. The same bench and seeds gave 2.22, 1.47 and 1.22 mV before the start-up change of the fold
  reference (MX11 and the VBT pull-down). We have not traced that rise. Adding a device also reorders the
  mismatch draws of the sheet, and a sigma from 20 samples carries about 16 % of sampling error, but
  the rise at 0.7 V is larger than that. With half the fold current the figures were 1.94, 1.22 and
  0.85 mV, but that variant starved on large steps. The bottom mirror and the fold sources dominate,
  and every pair stays above the 1 mV of the plan, which is open.
- The input pairs are unchanged at 600 um2 (PMOS, each device) and 400 um2 (NMOS). Smaller pairs would
  return less charge to the ladder on a falling step, but the PMOS pair alone is about 0.7 mV of the
  offset sigma.
- Resistor widths the kit can't draw (RS1 and RS2 at 0.5 um, the degeneration at 2 um) were replaced.
  The degeneration resistors are now W=2.85 L=21.88 (2.64 kOhm), and the AVDD divider is gone.

### Ringing and margin

- stab_buf gave 60.2 degrees at fast_hot, and the falling full-scale step at slow_cold rang at 100 to 120
  MHz for its first 60 to 80 ns. One `settle` run at slow_cold with the class-AB nodes (GP, GN, B1, D1),
  the fold nodes (A1, A2, C1, C2), the tail nodes and BUS saved showed that the fold rings. In the first
  15 ns of a fall the NMOS pair dumps its tail into A1, the PMOS cascode MP5 cuts off and B1 falls onto
  D1, so the mirror turns off. The PMOS pair then puts its whole tail into C2. The mirror sinks only the
  cascode current (two IBIAS), so C2 rises from 0.26 to 0.52 V and cuts off the NMOS cascode MN10. CC2
  then no longer reaches GN, and both output devices conduct together. GP - GN moved by less than 50 mV,
  so the class-AB control held, and the cut-off pair changed the loop gain by only 2 to 3 dB. stab_buf
  at slow_cold shows the same loop as a resonance at 126 to 141 MHz, 12 to 15 dB below 0 dB.
- The fold now runs at three IBIAS a side (fold reference MB3 W=6), so the mirror sinks enough in a
  falling slew to keep MN10 on (at least 3 uA in the block bench, against 0.3 uA before). The class-AB
  references follow at 1.5 IBIAS (MB9 W=6, MB12 W=37.5), and MP7, MP8 and their replica MB11 are W=24,
  because at W=8 the extra cascode current pushed B1 up until MP5 was in triode at 2.3 V and fast_hot,
  and the transfer step there went to 0.71 LSB. CC1 and CC2 are W=L=26 for the margin where both pairs
  conduct. Summed upward motion of VOUT in the first 150 ns of the fall at slow_cold, as a ringing
  figure, went from 610 to 109 mV on the full-scale fall and from 2181 to 451 mV on 557 to 0.

![Falling full-scale step before and after](plots/settle_fall_ringing.png)

The falling full-scale step at slow_cold (`settle` bench, extracted core) as |VOUT - final| on a log
scale, before (left) and after (right) the fold change, with the 1 LSB band. The mended buffer enters
the band 187 ns after the code edge (234 ns before).

### Steps through the pair handover

- The rising step paused near 1.55 V because the tail current that the steering switch takes from the
  PMOS pair first discharges TN. With the NMOS tail off, TN floats up to about 1.3 V and must fall by
  about 0.3 V before the NMOS pair carries the tail (12 to 15 ns in the block bench at slow_cold). The
  PMOS pair also lost about a third of its tail to charging TP, which follows VOUT.
- The tail is now 6 IBIAS (MP0 W=150), for the slew current through the handover. A keep-alive current
  of 0.5 IBIAS in the NMOS tail removed most of the pause at block level, but the step to 1.57 V then
  dipped by 6 mV and took 236 ns, so it was not kept. The fold cannot carry a larger tail, since it must
  take the whole NMOS tail on a fall from 2.3 V and the stack of fold source, cascode, floating source and
  mirror leaves no room above three IBIAS at fast_hot. Seven IBIAS also needed gmin and source stepping
  at one level at ss, -40 C, 3.6 V.

Attempts, each with stab_buf's lowest margin over 0.7 to 2.3 V (tt / slow_cold / fast_hot, schematic)
and the `settle` figures at slow_cold (rise, fall, mid, extracted core):

| Attempt | Change | Margin | Steps at slow_cold |
|---|---|---|---|
| 0 | as built | 65.7 / 68.0 / 60.2 deg | 231, 234, 207 ns |
| 1 | fold boost MNF W=15 | 65.5 / 67.9 / 53.3 deg | 238, 235, 209 ns |
| 2 | 0.8 pF from GP to GN | not run | 231, 236, 207 ns |
| 3 | CC1, CC2 W=L=26 alone | 69.2 / 71.1 / 65.9 deg | not run (block steps 275 ns) |
| 4 | tail 6 IBIAS, MNF W=12, Cc 28, output 1.5x | 72.7 / 73.9 / 67.8 deg | 236, 231, 215 ns |
| 6 | fold 3 IBIAS, tail 6 IBIAS, class-AB 1.5x, Cc 25, mirror L=3.5 | 66.7 / 68.4 / 67.6 deg | 178, 227, 205 ns |
| 8 | as 6, tail 7 IBIAS, Cc 27 | 70.0 / 71.3 / 70.7 deg | 186, 226, 209 ns, gmin stepping at one crossing level |
| 9 | as 6, Cc 26, mirror L=3.5 W=25 | 68.9 / 70.7 / 68.6 deg | 197, 226, 208 ns, transfer step 0.71 LSB at fast_hot |
| 10 | as 9, mirror L=3 W=30, MP7, MP8, MB11 W=24 (kept) | 69.8 / 71.4 / 67.8 deg | 197.5, 226.3, 206.5 ns |

- A longer bottom mirror lowers the offset (L=4 W=40 gave 2.44, 1.35 and 1.42 mV at slow_cold) but costs
  1.3 to 2.3 degrees per half micron of length, so the mirror stays at L=3 W=30.
- The kept circuit gives 67.3, 69.3, 69.9 and 71.6 degrees at the four crossings (62.8, 66.0, 66.0 and
  68.0 before), so the 65 degree aim holds there too.
- On the buffer's own branch, before the reference change, the full-scale steps at slow_cold settled in
  197.5 ns rising and 186.7 ns falling, and the figures that missed the 200 ns aim were partial falls.
  With the mended references as well, the CI run of cac775c gives 205.8 ns rising (196.7 ns on the second
  rise), 193.9 ns falling, 221.3 ns from 1023 to 256, 162.5 ns to 557 and 206.7 ns back. On 557 to 0 (206.5 ns) VREFN is still 16 mV high 60 ns after
  the edge and 0.7 mV high at 200 ns, from the BUS charge, while the buffer alone settles the same step in
  102 ns. On 1023 to 256 (226.3 ns) VOUT undershoots by 13 mV at 160 ns with VREFN 10 mV low, and BUS was
  not saved in that run, so the tap's share of it was not traced. Both are held by the reference and the
  tap path, not by the buffer, and stay as the aim's best figures after ten attempts.
- Offset under mismatch at slow_cold (`outbuf_offset`, the same 20 fixed-seed samples) moved from 3.10,
  1.98 and 1.73 mV to 3.19, 1.80 and 1.87 mV at 0.7, 1.5 and 2.3 V, within the sampling error of 20
  samples. The transfer step after the endpoint line is 0.022, 0.014 and 0.105 LSB at tt, slow_cold and
  fast_hot (0.009, 0.006 and 0.073 before), within its 0.2 LSB. The active current at tt rose by 122 uA.
- outbuf's pair comments claimed 0.7 and 0.6 mV of offset, against 1.7 to 3.1 mV measured. They now give
  the reason for the pair size instead.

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
- Every DC point of a circuit that holds outbuf needed gmin stepping, so the 1024-code DC sweep could
  not finish. A trial outside signoff had pointed at XMP7, the floating PMOS of the left branch, but
  that trial ran ngspice in its own mode. signoff runs ngspice in HSPICE compatibility mode, and in that
  mode a DC sweep solves every point from scratch instead of from the last one. Removing XMP7, both
  floating pairs, or joining B1 to D1 changes nothing there. A bare folded cascode with one input pair
  already fails a cold start at some input levels, and in the macro the shifters and decoders need gmin
  stepping from a cold start as well (an operating point without the buffer still took about 10 s of
  gmin stepping). A sweep of the codes flips the shifters and decoders at every point in any mode, so a
  code sweep costs a cold start of the whole macro, about 20 s, at each of 1024 codes. Nodesets on the
  buffer's inner nodes did not help at macro level (16 of 16 points still needed gmin stepping).
- The DNL and INL benches now use the fact that no current flows through the selected switches at DC.
  One operating point of the macro gives all 1024 tap voltages, and the buffer with its own bias block
  and shifter is then solved at each tap voltage (`scripts/linearity.tcl`). At the nominal point the
  buffer alone must give the macro's own output at code 557 within 0.05 LSB, or the bench fails. It
  agreed within 0.0004 LSB at tt and 0.0005 LSB at fast_hot. Under mismatch the buffer deck draws its
  own devices, so the INL samples combine each ladder sample with an independent buffer sample of the
  same distribution. A run takes about 6 minutes for DNL and 1.5 minutes for one INL sample.

## Linearity

The nominal DNL is below 0.0005 LSB at every corner in the CI run of commit a09a000 (schematic cells,
extracted core), since identical units divide exactly
and the buffer's transfer is smooth. INL under mismatch in the CI run (`inl`, 16 fixed-seed samples a
corner, extracted core) spans -0.97 to +0.60 LSB at tt, -0.97 to +0.71 LSB at slow_cold and -0.94 to
+0.68 LSB at fast_hot, within the 2 LSB row and just within the 1 LSB stretch row. Before the start-up
change of the buffer a run at slow_cold spanned -0.56 to +0.67 LSB, of which the ladder alone
(`ladder_inl_lsb`, the taps without the buffer) was -0.26 to +0.20 LSB. The rest is the buffer's offset
changing between its pairs, so the buffer's offset is the lever for more INL margin.

Mismatch reaches every device class. We compared the spread across samples in the CI run of commit
a09a000 (schematic cells, extracted core) with a hand
estimate from the kit's coefficients (sample standard deviation):

| Quantity | Run | Sigma over samples | Estimate |
|---|---|---|---|
| INL of the tap at code 256 (ladder only) | `inl`, slow_cold, 16 samples | 0.097 LSB | 0.082 LSB from the body term of res_high_po (2.06 %um over 5.73 x 16.9 um, four strips a segment) |
| refp_amp offset (VREFP - VREFIN) | `symmetry`, tt, 20 samples | 2.06 mV | about 2.0 mV (pair 40/2 and load 8/2, load referred with a gm ratio near 0.35) |
| refn_amp offset (VMID - VCM) | `symmetry`, tt, 20 samples | 0.56 mV | about 0.6 mV (pair 120/4 in weak inversion, fold sources 40/8 and mirror 16/4 referred with a gm ratio near 0.2) |
| outbuf offset, 0.7 / 1.5 / 2.3 V | `make buffer`, slow_cold, 20 samples | 3.10 / 1.98 / 1.73 mV | bottom mirror and fold sources dominate |

The tap's estimate leaves out the head term of the resistors, which accounts for the spread above it.
A run of `symmetry` before the last buffer and shifter changes gave 1.05 mV for refn_amp with other
draws, so that figure is uncertain by about a factor of two. Every class still spreads, so none of them
reads as if it drew no mismatch, and the INL is not flattered that way.

### The model's spread against the transistor samples

The 16 transistor samples reached -0.97 LSB at every corner, while the model put 99.9 % of its 1000
seeds within 1 LSB. The sigmas were not small. The fixed seeds draw the same devices in decks with the
same instances, so the buffer of `inl` sample k is exactly that of `outbuf_offset` sample k, and the
macro of `inl` sample k is that of `symmetry` sample k (same VREFP to six digits). The 20 slow_cold
samples that the model's buffer sigmas came from therefore held the 16 INL samples' own buffers.

What the model missed is the shape of the buffer's offset between its pairs. `outbuf_offset` now also
sweeps the offset every 50 mV from 0.7 to 2.3 V. Every sample has the PMOS pair's offset, flat, up to
about 1.2 V, moves to the NMOS pair's value between 1.3 and 1.7 V, often with a dip near 1.55 V, and is
flat again above 1.8 V (doc/plots/buffer_shape.png). The old model spread the offset linearly between
0.7, 1.5 and 2.3 V, so its only kink sat in the middle of the step. Rebuilding each transistor sample
from its own three offsets in the old model's way cut the mean worst |INL| of the 16 samples from
0.45 to 0.27 to 0.38 LSB, which is the part that the model left out.

The model now draws the whole offset curve. Each mode is one offset-bench sample's curve at the 33
levels, less the mean curve, divided by sqrt(n - 1), and the model puts a normal weight on each mode,
so every drawn curve has the samples' covariance at every level. The modes come from samples 17 to 60,
since samples 1 to 16 draw the same buffers as the `inl` row, which then stays an independent check.
Each corner has its own sigma file (`make model-sigmas`). The reference amplifiers' sigmas come from 60
symmetry samples of that corner, because the first 20 fixed seeds understate refn_amp's spread (1.14,
1.65 and 2.17 mV of symmetry sigma for samples 1 to 20, 21 to 40 and 41 to 60 at slow_cold). The ladder's
sigmas (0.116 % a segment, 0.72 % a unit) do not depend on the corner.

With the corrected draw the model's INL sigma is 0.93 to 1.01 times that of the 16 samples at each
corner, inside the samples' 95 % chi-square interval, and the transistors' worst of 16 lies at the 96th
to 98th percentile of one seed, which the worst of 16 seeds reaches 26 to 45 % of the time. These
figures come from `make mismatch` on the buffer before its fold change (Output buffer); the figures on
the final buffer are in the next paragraph. The pair difference of the 16 `inl` samples (1.69 to
1.74 mV) is wider than that of samples 17 to 60 (1.25 to 1.37 mV), since seeds 1 to 20 happen to draw
wide pair differences. A model built from all 60 samples gave nearly the same yields.

On the final buffer we ran the comparison again (`make model-sigmas`, `make model-mc` and
`make mismatch-spread`, with the `inl` samples and the model bench's parameter files of the whole
`signoff run` of d7098ea in the work tree, 60 samples of `outbuf_offset` and 60 of `symmetry` at each
corner). The circuits of that run are those of the CI run of cac775c. The worst of the 16 transistor
samples is now -1.13, -1.13 and -1.08 LSB at tt, slow_cold and fast_hot, past the 1 LSB stretch row,
which gates nothing. The model's INL sigma is 1.05, 1.03 and 0.94 times that of the 16 samples, inside
their 95 % interval, and the worst of 16 lies at the 97th, 98th and 95th percentile of one seed, which
the worst of 16 seeds reaches 42, 31 and 56 % of the time. So the samples and the model agree, and the
stretch row is held on about 95 % of dies:

| Corner | Worst INL over 1000 seeds | Within 2 LSB | Within 1 LSB | Worst DNL |
|---|---|---|---|---|
| tt | -1.73 LSB | 100 % (99.63 to 100) | 95.1 % (93.57 to 96.35) | 0.038 LSB |
| slow_cold | -1.69 LSB | 100 % (99.63 to 100) | 95.2 % (93.69 to 96.44) | 0.042 LSB |
| fast_hot | -1.75 LSB | 100 % (99.63 to 100) | 93.5 % (91.79 to 94.95) | 0.036 LSB |

The intervals are 95 % Clopper-Pearson intervals of the binomial yield. The pair difference of the 16
`inl` samples (1.76 to 2.00 mV) is still wider than that of the block bench's samples 17 to 60 (1.34 to
1.43 mV), and its interval misses the model at tt and fast_hot. The fold change moved the buffer's
offset sigma at slow_cold from 2.96, 2.03 and 1.94 mV (44 samples) to 3.03, 1.89 and 2.08 mV, and with
it the mean worst |INL| of the samples from 0.47 to 0.51 LSB, which took sample 2 past 1 LSB.

Reference symmetry over 60 samples has a sigma of 1.62, 1.70 and 1.56 mV (|mean| + 3 sigma 5.1, 5.3 and
4.8 mV), against 1.08, 1.14 and 1.04 mV over the row's own 20, whose worst is -2.18, -2.38 and -2.12 mV.
refn_amp's offset sigma over 60 samples is 0.79, 0.84 and 0.76 mV, and refp_amp's 1.87, 1.85 and
1.89 mV, whose share cancels.

## Crossings

`make crossings` runs each block's shortest bench and the macro's `function` bench at the four crossings
of the plan, outside CI. It was run on this revision after the CI run (20.4 minutes, four crossings in
parallel). Every row was met:

| Block (bench) | ss, -40 C, 3.0 V, res/cap low | ff, 100 C, 3.0 V, DVDD 1.62 V | ss, -40 C, 3.6 V, DVDD 1.62 V | ff, 100 C, 3.6 V, res/cap high |
|---|---|---|---|---|
| refp_amp (stab_refp) | 88.3 deg | 87.9 deg | 90.4 deg | 89.4 deg |
| refn_amp (stab_refn) | 72.6 deg | 70.9 deg | 73.4 deg | 72.2 deg |
| outbuf (stab_buf, lowest over 0.7 to 2.3 V) | 62.8 deg | 66.0 deg | 66.0 deg | 68.0 deg |
| bias (startup) | 181.3 ns | 214.6 ns | 149.2 ns | 103.2 ns |
| level_shift (worst delay, powers up disabled) | 2.92 ns, yes | 3.10 ns, yes | 2.52 ns, yes | 2.69 ns, yes |
| macro (function, largest error) | 0.68 LSB | 0.55 LSB | 0.51 LSB | 0.52 LSB |

An earlier run, before the start-up change of outbuf and the shifter's power-up capacitor, gave the
same function errors within 0.01 LSB and shifter delays of 1.8 to 2.3 ns.

After the fold change of outbuf, stab_buf at the four crossings gives 67.3, 69.3, 69.9 and 71.6 degrees
(same order as the table), against the 65 degree aim. The crossings of stab_refp, stab_refn, startup,
level_shift and function were not run again after the reference and buffer changes. `make crossings`
now also runs `wake` at codes 1023 and 0 (Wake-up and READY), and the whole configuration runs at
reltol 1e-4.

## Supply ramp

- The `supply_ramp` bench ramps AVDD to 3.6 V in 10 us with DVDD at 0 V, then ramps DVDD with PD high
  and RST_N held low until 13.2 us. At slow_cold the enables rose to 1.39 V and VOUT to 337 mV, and AVDD
  drew 710 uA during the ramp. At ss and -40 C no latch device of the level shifter conducts until AVDD
  reaches about 1.95 V, so the latch resolves late and on its mismatch. The block bench of the shifter
  looked only at the end of its ramp, so it passed. A 14 fF MIM capacitor from NA to AVDD now presets
  the latch disabled while AVDD rises. At block level the outputs stay within 4 and 93 uV of their rails,
  and the delays at slow_cold grew from 0.47 to 0.60 ns and from 2.06 to 3.07 ns (limit 5 ns).
- With the code at 1023 while DVDD rose, one code shifter flipping drew about 0.18 mA for 30 ns at
  fast_hot. That is switching current, so the bench holds the code at 0 until PD falls.
- Gear integration removed some ringing of the trapezoidal rule on the AVDD current, but under Gear the
  sequencer stalled after EN_BIAS at fast_hot and the macro never woke. The deck uses the trapezoidal
  rule. The cause of the stall under Gear was not traced.
- When DVDD is lost on an awake macro, the enable shifters hold their state, and the macro stays awake
  with its current and VOUT unchanged (0.637 mA and 1.5002 V at slow_cold, with the shifter fix, run on a
  copy of the cells).

## Settling

The `settle` bench on the macro, with the bench drivers and 5 pF, steps 0 to 1023, back to 0, 0 to 557 and
back, 0 to 1023, and 1023 to 256. Each attempt at the falling step is recorded here.

| Attempt | Change | Run | 0 to 1023 | 1023 to 0 | 1023 to 256 | 0 to 557 and back |
|---|---|---|---|---|---|---|
| 1 | first cut, 500 Ohm coarse segments | schematic, slow_cold | 259 ns | 314 ns | 339 ns | (288 ns up, one run) |
| 2 | coarse strips half as long (250 Ohm segments) | schematic, slow_cold | 230 ns | 198 ns | 254 ns | 171, 188 ns |
| 2 | the same, core extracted | extracted core, slow_cold | 230 ns | 197 ns | 254 ns | 177, 188 ns |
| 3 | outbuf with its fold kept at two bias currents a side and its fold reference started from VSS | extracted core, slow_cold, CI run | 231 ns | 230 ns | 234 ns | 196, 207 ns |
| 4 | outbuf fold at three bias currents a side, tail of six (Output buffer, attempt 10) | extracted core, slow_cold, single run | 197.5 ns | 186.7 ns | 226.3 ns | 137.5, 206.5 ns |

- The first attempt's tail came from the charge that BUS returns to the ladder on a falling step. The
  settle bench now prints the kick on VREFN and VMID. At slow_cold VREFN jumps by about 113 mV and VMID by
  66 mV. Once refn_amp has pulled VMID back, the lower CB still holds the share of the kick that it took,
  and that error relaxes through the lower half with R_half times CB, about 75 ns in the first cut.
- The ladder current could double within the supply limit, so the coarse strips went from L=33.8 to
  L=16.9 um. Each half is now about 3.9 kOhm and the tail about 40 ns. The reference margins stayed at
  85.0 degrees (refp) and 69.2 degrees (refn) or more, and the symmetry at tt moved by less than 0.1 mV.
- A buffer variant with half the fold current took 600 ns (not settled) on the falling step at
  slow_cold, because the fold starved (see the output buffer notes).
- The aim of 250 ns on the schematic before extraction is met in attempt 3 at slow_cold, and the
  extracted core moves the figures by about 1 ns. The figures at every corner are in the README.

## One-LSB steps and the serpentine column order

The `small_steps` bench steps one LSB up from a base code and back, each level held 320 ns, into 5 pF
with the extracted core. The default run is the major carry, 511 to 512; the other cases are the
two-bit (63, 959) and four-bit (255, 767) row carries in both halves, five-bit column carries in an odd
(495) and an even row (527), and a step with no carry (600). The figures below are from single
`signoff sim` runs of the bench, schematic cells with the extracted core; the CI run's figures are in the
README and the datasheet.

| Attempt | Change | Run | 511/512 excursion | settle to 0.5 LSB | impulse | column and row lines that stay off, peak |
|---|---|---|---|---|---|---|
| before | binary column order (504fd48) | slow_cold | 18.0 LSB | 164 ns | 1.17 nV s | 3.0, 3.1 V |
| before | binary column order (504fd48) | fast_hot | 43.6 LSB | 126 ns | 1.27 nV s | 3.6, 3.7 V |
| 1 | odd fine segments reversed, column code inverted when CODE5 is 1 (8f99c87) | tt | 26.4 LSB | 147 ns | 1.1 nV s | 3.3, 3.3 V |
| 2 | the same, level shifters break before make | tt | 0.19 LSB | 19.4 ns | 0.034 nV s | 0.8, 2.0 mV |
| 2 | the same | slow_cold | 0.15 LSB | 30.0 ns | 0.052 nV s | 0.7, 1.4 mV |
| 2 | the same | fast_hot | 0.24 LSB | 15.2 ns | 0.028 nV s | 1.0, 2.3 mV |
| 3 | the same, inversion gates off while INV breaks before it makes | tt | 0.16 LSB | 20.0 ns | 0.035 nV s | 0.8, 2.0 mV |
| 3 | the same | slow_cold | 0.16 LSB | 29.4 ns | 0.051 nV s | 0.7, 1.6 mV |
| 3 | the same | fast_hot | 0.23 LSB | 15.3 ns | 0.028 nV s | 1.0, 2.4 mV |
| fault | binary column order with the break-before-make shifters (the planted fault) | tt | 2.35 LSB | 91.8 ns | 0.153 nV s | 0.9, 1.9 mV |
| fault | the same | slow_cold | 1.62 LSB | 111.7 ns | 0.161 nV s | 0.7, 1.5 mV |
| fault | the same | fast_hot | 2.97 LSB | 74.5 ns | 0.143 nV s | 1.1, 2.5 mV |

- Attempt 1 reversed the taps of the odd fine segments (xschem/ladder_gen.tcl) and gave the column
  decoder a select that inverts CODE[4:0] when CODE5 is 1, so a row carry keeps its column line. The
  glitch stayed (26.4 LSB at tt), and every one of the 32 column lines and the 32 row lines pulsed to the
  rail for about 1.5 ns at the code edge. The cause was in the level shifters, not the order. Their
  outputs were OUT = NOT NA and OUT_B = NOT NB. The latch node that the input pulls down falls within a
  few hundred picoseconds, and the other rises only once the cross-coupled PMOS has turned over, so for
  about 1.5 ns both OUT and OUT_B of a changing bit were high. decoder5 takes true and complement of each
  bit, so with both high every column (and every row) was selected at once: all SEG lines shorted to BUS
  through the fine ladders, whatever the order. This pulse was also in the binary order before.
- Attempt 2 takes OUT from NB and OUT_B from NA, each through two inverters. The output that turns off
  follows the fast node and the one that turns on follows the slow node, so a changing bit passes
  through both low, which selects no line of the decoders for that moment: break before make. The four
  new inverters are small (W 2/1, L 0.5) so that the latch keeps its speed. The enables share the
  shifter; their levels at power-up are unchanged (NB low, NA held high by CA). The shifter's block
  bench at the crossings ss, -40 C, 3.6 V, DVDD 1.62 V and ff, 100 C, 3.6 V, res/cap high (`signoff sim`
  of benches/crossings/crossings.toml, schematic) gives OUT_B falling 0.54 to 0.96 ns and OUT rising 1.2 to 1.8 ns
  after IN rises, and OUT falling 0.42 to 0.56 ns and OUT_B rising 2.1 to 2.2 ns after it falls: 0.7 to
  1.8 ns with both outputs low, against the skews below. With DVDD at 0 V both crossings hold OUT at
  0 V and OUT_B at AVDD.
- Each change alone leaves most of the glitch. The serpentine order with the old shifters gives 26 LSB
  at tt; the break-before-make shifters with the binary order (the planted fault, run on a patched copy)
  give 1.6 to 3.0 LSB, within the 4 LSB row, but 75 to 112 ns to settle, since all 32 SEG lines still
  move 31 LSB and return their charge through the fine ladders. The fault is therefore gated on the
  settling row, which it misses at every corner, and not on the excursion.
- The inversion select INV has a level shifter of its own, the same as A0 to A4's, so its path matches
  the column bits' (R5.2); nothing blanks the drivers. Its skew to A0 to A4 at the row carries is
  208 to 214 ps at tt, 343 to 363 ps at slow_cold and 159 to 223 ps at fast_hot (inv_skew_ps), and with
  break before make the column lines that are off before and after a carry peak at 0.6 to 1.1 mV and
  the row lines at 1.4 to 2.3 mV, against 3 to 3.7 V before. At the crossings (`signoff sim` of
  benches/crossings/crossings.toml, small_steps at 511, schematic cells with the extracted core) the skew is 357 ps at ss, -40 C, 3.0 V with
  res/cap low, 390 ps at ss, -40 C, 3.6 V with DVDD 1.62 V, 223 ps at ff, 100 C, 3.0 V with DVDD 1.62 V,
  and 160 ps at ff, 100 C, 3.6 V with res/cap high. The excursion there is 0.15 to 0.25 LSB and the
  settling 15.9 to 25.7 ns. At ss, -40 C, 3.6 V the off column lines peak at 34 mV, far below a gate's
  threshold; at the other crossings they stay below 1.1 mV.
- Attempt 3 mends the inversion stage itself. The runs of `make step-sizes` showed every column line
  pulsing to 3.0 to 3.4 V for about 2 ns on the 32-LSB step 496 to 528, and to 2.8 V at slow_cold on the
  4-LSB step 510 to 514: steps that flip CODE5 but not every column bit. In decoder5 each bit of X is a
  pair of transmission gates, A to X on INVB and AB to X on INV, whose PMOS gates took INV and INVB.
  While INV's shifter broke before it made, INV and INVB were both low, so both PMOS devices conducted
  and X and XB sat between A and AB: every predecode input high enough to pass, every column selected.
  At a one-LSB row carry this never showed, since A and AB of every bit are both low in the same window
  and X stays low. Each gate's PMOS now takes the local complement of its own NMOS gate (two small
  inverters, INVN and INVBN), so in that window every gate is off and X and XB hold. Single `signoff sim`
  runs with the mended decoder (schematic cells with the extracted core): 1.7 mV on the 32-LSB step at tt (excursion 1.07 to 0.65 LSB) and 0.7 mV on the 4-LSB
  step at slow_cold; the one-LSB rows moved by less than 5 ns. A row of the project's own now holds the
  off column lines below 0.3 V at every case of the bench and on the step 496 to 528.
- The `settle` bench at slow_cold with the three changes (single `signoff sim` run, schematic cells
  with the extracted core) gives 206.5 ns rising, 218.4 ns
  falling and 146.4 ns for the step to 557 and back, which was 206.7 ns in the CI run of cac775c. That
  step changes row and column at once; the lines were not saved in this run, so which of the three
  changes took the time off was not traced.
- Every row of the bench is met at the three corners (attempt 3, one `signoff sim` of the bench at the
  three corners). The worst cases are the row carries in the upper half, 767 and 959, whose rising step
  dips 0.4 to 0.7 LSB below the old level and then recovers in about 40 ns: 35.7 ns at tt (959), 43.8 ns
  at slow_cold (767) and 32.9 ns at fast_hot (959) to settle within 0.5 LSB. That misses the 30 ns aim
  at every corner; the 60 ns row holds. With attempt 2's decoder these were 40.5, 49.4 and 32.7 ns.
  At 959 and tt, VOUT is within 0.4 LSB of the new level 6 ns after the code edge, when the new row
  gate has turned on (ROW30 up and ROWB30 down at 3 to 3.5 ns), and then falls back to 0.37 LSB below
  the old level at about 15 ns before it relaxes. VREFP dips by 0.25 LSB in the same window. A run with
  BUS, SEG29 and SEG30 saved (`signoff sim` of this bench at 959 and tt, on a scratch copy of the deck
  with three more vectors, schematic cells with the extracted core) shows the row gates' charge: as row 29 turns off, SEG29 jumps by 13.7 LSB
  and BUS by 2.6 LSB; as row 30 turns on, SEG30 falls by 12.6 LSB and BUS to 3.1 LSB below its new
  level, and both then relax through the column switch and the fine ladder with about 12 ns (BUS is
  still 0.8 LSB low at 15 ns and 0.2 LSB at 30 ns), which VOUT follows. Near the top of the range the
  row gate's PMOS carries most of the channel charge, so turning a gate on takes charge from BUS and its
  SEG line. The row gates are in the drawn core, so balancing their charge (the NMOS and PMOS
  widths, or half-size dummies on SEG) belongs with the layout of the fine segments.

## Wake-up and READY

The wake-up row had 46 ns of margin at slow_cold (1954 ns at code 1023 in the CI run of a09a000), and
READY, a fixed count of 83 gated edges, rose at about 1646 ns, when VOUT was still 143 LSB low at code
1023 and 93 LSB high at code 0. With the references mended (see Reference amplifiers) the sequencer's
phases are now 16 cycles of bias, 16 of references and 48 of buffer, so EN_BUF comes at gated edge 35
(680 to 700 ns after PD) and READY stays at edge 83. Starting the buffer 0, 8 or 16 cycles after the
references gave 1201 to 1206 ns at slow_cold, so 16 cycles were kept.

`wake` now runs one code a run, with the code as a deck parameter. The locked row takes the default
run (code 1023) and rows of our own take codes 0, 512 and 557, so signoff runs the four side by side.
The post step also prints READY's rise after PD and the VOUT error at that rise, which rows of our own
hold within 2 LSB and within 15 ns of the count. Runs with `signoff sim` before the buffer change
(schematic cells, extracted core):

| Corner | Code | t_wake before | t_wake after | VOUT error at READY, before | after |
|---|---|---|---|---|---|
| slow_cold | 1023 | 1954 ns | 1212 ns | -143 LSB | -0.55 LSB |
| slow_cold | 0 | 1964 ns | 1187 ns | +93 LSB | +0.75 LSB |
| slow_cold | 512, 557 | 1855, 1824 ns | 1216, 1196 ns | | +0.10, +0.04 LSB |
| tt | 1023, 0, 512, 557 | 1343 ns at worst | 1019, 992, 1014, 1012 ns | | -0.30, +0.48, +0.09, +0.06 LSB |
| fast_hot | 1023, 0, 512, 557 | 1234 ns at worst | 992, 928, 992, 966 ns | | -0.41, +0.13, -0.09, -0.12 LSB |

READY still comes from a count, set by the slowest case, and VOUT is within 2 LSB about 430 ns before it
at slow_cold. The CI figures with the final buffer are in the README.

At the crossing ff, 100 C, AVDD 3.0 V, DVDD 1.62 V the sequencer as kit cells counted phases of 10, 8 and
28 cycles, and READY rose at 966 ns. The sequencer alone at that crossing counted right with reltol 1e-4,
with reltol 1e-5, or with a 0.2 ns step limit, and wrong with the default reltol of 1e-3 at a 1 or 0.5 ns
step. The old counts (32 and 32) lost edges there too, which the `function` bench could not show. The
first whole run with the final buffer (`signoff run` in the work tree, default reltol) then put READY at
1625 ns at fast_hot for all four codes, one edge early, which the ready_time rows caught. The sequencer
alone at fast_hot counted right at the default reltol and skipped from 29 to 31 and from 35 to 37 in the
buffer phase with chgtol at 1e-16: count_0 failed to fall in both, while the other bits took their new
values. Which way it goes moves with the step and the tolerances, and at reltol 1e-4 and 1e-5 it counts
right at every corner and crossing that was run, so we read it as the simulator's error on the kit
flops' fast internal nodes, not as a race of the circuit (STA gives 0.1 ns of hold slack at the fast
corner with a 5 % derate). The `wake` deck and the crossings then ran at reltol 1e-4, at 2.3 times the
run time. They now run at the default reltol with Gear integration and clock edges of 0.2 ns in place of
1 ns: the 1 ns ramp let the simulator take a 0.4 ns step across a clock edge, in which a counter flop
passed two states, and under the trapezoidal rule the flops' nodes rang from step to step. The
`function` and `supply` benches, which wake the macro with the sequencer too, take the same options.
Device bypass took a quarter off these runs but moved the wake-up figures, so it is not used. The
`supply_ramp` bench keeps the default, since none of its figures depends on the phase lengths. With the
break-before-make level shifters, `wake` at slow_cold (single `signoff sim` run, schematic cells with
the extracted core) gave 1212 ns at code 1023, 1147 to
1185 ns at the other codes, and READY at 1645 ns. The hold slack of 0.1 ns is thin, and the sequencer's netlist in the macro benches is the one
from synthesis, without the flow's clock tree and hold buffers.

| Crossing (`make crossings`, wake) | t_wake 1023 / 0 | VOUT error at READY 1023 / 0 |
|---|---|---|
| ss, -40 C, 3.0 V, res/cap low | 970 / 932 ns | -0.64 / +0.80 LSB |
| ff, 100 C, 3.0 V, DVDD 1.62 V, reltol 1e-4 | 1046 / 1084 ns | -0.44 / +0.64 LSB |
| ss, -40 C, 3.6 V, DVDD 1.62 V | 1049 / 992 ns | -0.40 / +0.57 LSB |
| ff, 100 C, 3.6 V, res/cap high | 1095 / 1053 ns | -0.28 / +0.58 LSB |

These crossing runs were made before the buffer change and, apart from the one marked, at the default
reltol.

## Second output range

RANGE = 1 spans VCM +- 0.2 V in 0.390625 mV steps for the fine threshold search. refp_amp's input
takes the quarter tap of a divider from VCM to VREFIN in place of VREFIN, and the self-adjusted loop
then puts VREFN at VCM - 0.2 V with no other change. The sequencer registers RANGE, and a level
shifter of its own takes the select to AVDD, so with DVDD absent the macro is in range 0.

### Divider

A plain divider from VCM to VREFIN can't meet its three budgets together: 0.1 mV at VOUT from its pin
current through the bench's 100 Ohm sources, 0.1 mV rms of noise at VOUT, and settling well inside the
2 us of a range change. Settling takes at least 8.5 Rth kT / vn^2 with Rth = (3/16) dV / I, about 0.8 us
with every budget at its limit. A first cut of 16 x 100 kOhm (0.49 uA, no filter) gave 124, 102 and
150 uV of noise at tt, slow_cold and fast_hot; a 0.5 pF filter brought that to 73 uV but took settling
to 1.4 to 1.7 us. We added a return string of the same res_high_po instance from VCM to VSS (15 units
against the divider's 8, so both draw the same current), which leaves the VCM pin with no net current.
VOUT then moves by 25 I through VREFIN's 100 Ohm in place of 150 I, so the divider runs at about 2 uA
with a tap resistance of 77 kOhm and a 0.4 pF filter. A capacitor from the divider's top to the tap
was tried and dropped: when the select switches, refp_amp's input (about 0.17 pF, at 2.3 V) shares its
charge with the tap, which then overshot to 1.72 to 1.78 V and settled in 1.42 us at slow_cold.

The kit's res_high_po has `isnoisy=0`, so the divider bench (`benches/blocks/range_divider.sp`, `make
range`) puts the thermal noise back as the Norton current of the tap's resistance.

| Figure (block bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| current from VREFIN | 1.955 uA | 1.796 uA | 2.163 uA |
| net current into VCM | 0.007 uA | 0.010 uA | 0.007 uA |
| VOUT shift from the pin currents | 0.050 mV | 0.046 mV | 0.055 mV |
| divider noise at VREFP, 10 Hz to 100 MHz | 72.5 uV | 59.1 uV | 88.1 uV |
| tap within 0.04 mV after RANGE rises | 355 ns | 515 ns | 261 ns |
| current with RANGE or EN low | 0.068 nA | 0.068 nA | 0.071 nA |

VREFN mirrors VREFP's noise, so the VREFP figure bounds the noise at VOUT at either end of the span.
The switches' drop puts the tap 0.08 to 0.12 mV low, a gain error of the range that the model takes
from its own measured ratio.

### Buffer on one pair

The span straddles VCM, where outbuf hands over between its pairs, and the pairs' offsets differ by
1.7 to 3.1 mV sigma, 5 to 8 LSB of range 1. In range 1 the steering gate's reference is switched from
VCM to VSS, so the NMOS pair takes the whole tail over the span. The NMOS tail and the steering mirror
went from L=2 W=40 to L=1 W=40, which doubles W/L and cuts the tail's Vdsat at the bottom of the span.
`benches/blocks/outbuf_range.sp` gives:

| Figure (block bench, schematic) | tt | slow_cold | fast_hot | ss_cold_3v0_rclow |
|---|---|---|---|---|
| gm at 1.30 V over gm at 1.50 V | 0.975 | 0.972 | 0.974 | 0.969 |
| phase margin at 1.3 / 1.5 / 1.7 V | 75.5 / 73.8 / 72.8 deg | 76.4 / 74.8 / 74.4 deg | 73.2 / 71.9 / 69.9 deg | 73.2 / 70.6 / 69.8 deg |
| bend after the endpoint line | 0.003 LSB | 0.001 LSB | 0.140 LSB | 0.003 LSB |

Two other tails were tried. L=2 W=80 gave a gm ratio of 0.976 but doubled the gate on TD, which slowed
the range-0 steps at slow_cold by 5 to 8 ns. The pair's bulk on its source in a deep n-well gave 0.995,
but the range-0 loop lost 3.3 deg at fast_hot (67.8 to 64.5 deg). With the L=1 tail, stab_buf in range 0
is unchanged (69.8, 71.5 and 67.8 deg) and so are the crossings (67.3 to 71.7 deg). No freed ladder
current goes to the buffer.

### Sequencer

A RANGE change restarts the gated clock through one kit cell, `o21a_1`, whose only asynchronous term is
RANGE against the registered select, while the other terms come from flops. It is one cell so that
synthesis cannot build an OR in which RANGE glitches an enable that the registered terms already hold
high. A first version held the clock only on READY low or RANGE against the select. A pulse caught by
the first synchroniser stage then stopped the clock with a stale sample. The stages' disagreement now
keeps the clock running until they agree, and `seq_bench` checks that nothing is left in the
synchroniser. A change while awake goes to a state of its own (CHANGE) that keeps every enable high and
counts RANGE_CYCLES (64) before READY rises again. The netlist grew from 59 cells and 14 flops to 76 and
18, and the library's leakage figures at ff_100C_1v95 rise from 750 to 974 nW. With the fault of EN_REF
without its register, seq_bench now counts 50 failures.

### Second operating point

The range-1 DC figures come from the same runs as range 0's: `dnl` and `inl` solve the macro and the
buffer alone a second time with the select high, `symmetry` runs a second operating point after an
`alter` of the select, and the `model` bench adds its range-1 decks. A first `dnl` run gave a range-1
DNL of +-0.31 LSB at codes 489 and 490 at tt. The buffer-alone point at 1.4913 V had needed true gmin
stepping and stopped 0.12 mV short of its solution, which reltol = 1e-3 allows at 1.5 V. The buffer
deck now runs at reltol = 1e-5, and the same point came out within 0.5 uV of its neighbours' line
(range-1 DNL 0.0012 LSB). Each of the 1024 points is a cold start and most need gmin stepping, as the
block benches of the buffer always did.

### Settling in range 1

The full-scale step of range 1 misses its 200 ns row. Runs of `settle --at range=1` at slow_cold
(schematic cells, extracted core) give 298.5 ns for the rise and 273.1 ns for 1023 to 256, where the
full-scale fall takes 131 ns. A run with VREFP and BUS saved shows why. BUS is within 5 LSB of its
level 120 ns after the edge, but VREFP dips 21 mV at the code change and overshoots by 5 mV (13 LSB) at
100 ns, and VREFN dips 18 mV on the step to 256. Both recover with a time constant of 40 to 60 ns. The
kick is the decoders' and the switches' charge as well as BUS's, so in millivolts it is about the same
as in range 0 (VREFN 22.7 mV on the full-scale fall at tt, against 55 mV at slow_cold in range 0), and
in the LSB of range 1 it is four times larger. The buffer alone settles its 0.4 V step to 1 LSB in
151 ns at slow_cold (the `model` bench's step deck, tau 21.5 ns), so it is close behind.

| Attempt (slow_cold, macro schematic) | Rise | 1023 to 256 |
|---|---|---|
| as built | 298.5 ns | 273.1 ns |
| a 3.6 kOhm load across VREFP and VREFN in range 1, so the reference amplifiers keep their range-0 currents | 304.2 ns | 310.3 ns |
| the buffer's tail doubled in range 1 by a switched copy of MP0 | 292.3 ns | 263.4 ns |
| 10 pF from VREFP and from VREFN to VSS | 299.6 ns | 268.9 ns |

The first attempt and the range-change runs below ran with outbuf's NMOS tail at an earlier size (before
its last change to L=1 W=40), the other rows of the table on the final netlists. None comes near 200 ns,
so the rows stay in `signoff/pending`. Meeting them needs less charge into the
references at a code change, which is the row gates' and the decoders' design, or reference loops of
about twice the bandwidth.

The one-LSB steps of range 1 meet their size and excursion rows, but their settling misses 60 ns at the
upper row carries at slow_cold (65.2 ns at 767, 76.4 ns at 959), where range 0 takes 43.8 ns. VREFP and
VREFN stay within 0.2 LSB. VOUT falls 0.6 LSB below its old level at the edge and recovers with a time
constant of about 42 ns, which is the new row's SEG node recovering through the fine ladder from the row
gate's channel charge. That charge is the same in millivolts in both ranges. The same three attempts at
959 gave 74.0 ns (the doubled tail), 76.1 ns (10 pF on each reference) and 86.8 ns (BUS at 1 pF, which
halved the excursion to 0.61 LSB). The row gates are in the drawn core, and balancing their charge is in
the datasheet's layout plan.

### Range change

`benches/range_change.sp` wakes the macro at code 557 with the sequencer, changes RANGE at 2.0 us and
takes VOUT's time into 2 LSB of the new range's level. The default run goes from range 0 to 1 and then
to power-down with RANGE still high, which gives range 1's active and power-down currents from the same
run. At tt VOUT settles in 385 ns (up) and 235 ns (down), and READY rises again 1325 ns after the
change. At slow_cold the figures are 422 and 350 ns, with READY 1445 ns after the change.

The transistor-level sequencer counts 70 gated edges in CHANGE at slow_cold, in both directions, where
the RTL in `seq_bench` and the netlist at tt and fast_hot count 64, so READY rises 1445 ns after the
change in place of 1325 ns (CI run of ed98db2). EN_RANGE moves once and READY falls once, so no extra
change was taken. The cause is not found yet. READY is late, not early, and the first wake-up's READY
is at 1646 ns at every corner.

### Planted fault

`tests/faults/steering_gate_left_on_vcm.patch` leaves the range select off outbuf's steering gate, so
the buffer still hands over between its pairs inside range 1's span. The fault is caught by the row
range_gm_ratio of the block bench outbuf_range, which runs in the macro's configuration: on a patched
copy the NMOS pair's transconductance at 1.30 V over that at 1.50 V fell to 0.035, 0.20 and 0.51 at
slow_cold, tt and fast_hot, against 0.972 to 0.975 unpatched (`signoff sim ... outbuf_range`, schematic).
The fault first aimed at inl_range. On a patched copy with outbuf's NMOS tail at its earlier size the
`inl` run at tt reached -2.15 and +2.09 LSB in range 1 (two of 16 samples outside 2 LSB), against -0.29
to +0.21 LSB unpatched, while the nominal transfer saw nothing (range-1 DNL 0.0001 LSB, INL 0.012 LSB).
In the CI run of ed98db2 that fault ran its 48 INL samples about one at a time, more than 50 minutes,
and on the final netlists its samples 4 and 13 at tt and 4 at slow_cold went past 2 LSB (up to 2.10
LSB), so it was caught, though narrowly. It now aims at the block bench, a run of seconds with a wide
margin.

## Bench run times

CPU minutes by bench and corner in the CI run of ed98db2 (a clean clone with shared/ beside it, an
empty HOME and CI=true), 8 cores, eight runs at a time, the first with the second output range. Each
run uses one ngspice thread, so a run's wall time is its CPU time. The figure in brackets is the number
of runs, and the last column gives when the bench's first run started and its last ended, counted from
the start of the spec check.

| Bench | Runs | CPU min | tt | slow_cold | fast_hot | Started, ended (min into the spec check) |
|---|---|---|---|---|---|---|
| dnl | 3 | 29.5 | 10.6 (1) | 9.6 (1) | 9.3 (1) | 0.0, 10.6 |
| inl | 48 | 52.9 | 20.8 (16) | 19.6 (16) | 12.5 (16) | 0.0, 10.7 |
| symmetry | 60 | 41.9 | 14.4 (20) | 16.9 (20) | 10.6 (20) | 10.0, 15.8 |
| settle | 6 | 24.3 | 8.1 (2) | 8.3 (2) | 7.9 (2) | 15.3, 37.5 |
| wake | 12 | 123.1 | 38.7 (4) | 47.0 (4) | 37.4 (4) | 15.6, 64.2 |
| supply | 2 | 28.3 | 14.4 (1) |  | 13.9 (1) | 15.7, 30.1 |
| function | 3 | 57.0 | 18.4 (1) | 21.2 (1) | 17.3 (1) | 19.3, 40.6 |
| stab_refp | 6 | 3.0 | 1.0 (2) | 1.1 (2) | 0.9 (2) | 24.8, 64.9 |
| stab_refn | 6 | 3.0 | 1.1 (2) | 1.1 (2) | 0.8 (2) | 25.4, 65.8 |
| stab_buf | 3 | 0.3 | 0.1 (1) | 0.1 (1) | 0.1 (1) | 26.2, 26.5 |
| startup | 3 | 0.5 | 0.2 (1) | 0.2 (1) | 0.1 (1) | 26.4, 26.7 |
| model | 3 | 22.6 | 8.1 (1) | 7.6 (1) | 6.9 (1) | 26.7, 34.8 |
| seq_bench | 1 | 0.1 | 0.1 (1) |  |  | 29.7, 29.7 |
| seq_reset | 1 | 0.0 | 0.0 (1) |  |  | 29.7, 29.7 |
| seq_flow | 1 | 1.3 | 1.3 (1) |  |  | 29.7, 31.0 |
| small_steps | 51 | 68.4 | 25.0 (17) | 22.7 (17) | 20.6 (17) | 34.1, 45.9 |
| supply_ramp | 2 | 22.7 |  | 12.4 (1) | 10.3 (1) | 44.4, 56.8 |
| range_change | 6 | 117.1 | 35.9 (2) | 45.4 (2) | 35.8 (2) | 55.1, 82.4 |
| all | 217 | 595.8 | | | | 0, 82.4 |
| whole `.ci/run`, wall minutes | | 139 | | | | spec check 82.5, faults 55.1 |

This `.ci/run` took 139 wall minutes: 82.5 minutes of spec check, 55.1 minutes for the five planted
faults, and the views, the measurement tests and the core configuration in the rest. It ended SIGNOFF OPEN
with only the three pending rows of the second range failing and its five faults caught, and the core
configuration ended SIGNOFF PASS. The second range added 243
CPU minutes to the 353 of the CI run of 064c3b9: `range_change` 117 (six runs, up to 20 minutes each),
`small_steps` 30 for its 24 range-1 runs, and the second operating points of `dnl` (15), `inl` (24),
`symmetry` (15) and `model` (10), with `settle` 12 for its range-1 runs. Its long runs started at 55
minutes, behind the wake cases, and the last ended the spec check at 82.4 minutes; the range change's
rows now come first in signoff/dac.toml, which was not run through CI. At 596 CPU minutes on 8 cores
the spec check can't end before about 75 minutes, so the 60 minutes planned for CI with the second
range are missed. The steering-gate fault first aimed at inl_range and ran its 48 samples about two at
a time; it now aims at the buffer's block bench (Second output range, Planted fault), which was run by
hand on a patched copy and not through CI.

The CI run of 064c3b9 took 56 wall minutes with 47.9 of spec check and 7.5 of faults.

Range-0 margins that moved in the CI run of ed98db2 against that of 53d298d and 064c3b9 (schematic
cells, extracted core): INL from 0.97 to 1.003 LSB at fast_hot and symmetry from 4.43 to 3.19 mV, both
from the new mismatch draw once outbuf gained devices; the full-scale rise at slow_cold from 206.5 to
201.3 ns, the fall from 218.4 to 220.8 ns and the mid step from 146.4 to 146.7 ns, from outbuf's NMOS
tail; the sequencer's slack from 0.106 to 0.139 ns; VOUT during the supply ramp from 37.4 to 47.1 mV
and the enable level from 0.22 to 0.34 mV, with RANGE now driven high in that bench. The other range-0
rows moved by less than 1 % of their limits.

A second `.ci/run` of b9f56b9 (the steering fault on the block bench) was started at the end of the
session on a clean clone with shared/ beside it; its wall minutes are not recorded here because it had
not finished.

That still misses the 45 minutes aimed at for the whole of CI, by 11 minutes. Three attempts are on
record: the cuts of the CI run of cac775c (the model bench from one operating point, the wake codes as
separate runs, a shorter function dwell, the row order; 67 minutes), Gear integration with device
bypass (e5ad0ca; bypass took a further quarter off these runs but moved the wake-up figures, so it was
dropped, and was not run through CI), and Gear integration alone (52, 54 and 56 minutes in three CI runs). The range-1 work was planned to fit in
60 minutes: the slowest of these runs leaves it 4 minutes. A faster path would simulate the sequencer's wake-up once and start the
function, supply and wake runs from its state.

`make` runs the benches at tt in four groups, eight runs at a time: `function` on one core, the four
wake cases then the linearity samples on four, `supply` on one, and `small_steps` then `dnl` and the
short benches on two. On a clean clone with an empty HOME it took 21.6 minutes with the short benches
after `function` on its core and `dnl` after `supply`, and 16.6 minutes as now (both timed on the
circuits of 53d298d). `function` alone, 16 minutes at tt, sets the time, so the 15 minutes aimed at are
missed by about the length of the views and the slack of that one run; its locked rows take one run
each.

Margins that moved in this run against the CI run of cac775c (schematic cells with the extracted core):
the step to 557 and back from 206.7 to 146.4 ns at slow_cold and the falling full-scale step at tt from
175 to 160 ns, with the break-before-make shifters and the serpentine order; the INL samples from -1.13
to 0.97 LSB at worst and the symmetry samples from -2.38 to +4.43 mV, because the fixed seeds drew other
mismatch once the netlist gained devices (README, Results); the bias start-up at fast_hot from 184 to
192 ns, the power-down current from 0.63 to 0.56 uA and the AVDD current after the supply ramp from
0.24 to 0.28 uA. The other rows moved by less than 1 % of their limits.

## Real-number model

The model (`model/dac10_model.sv`) solves the loaded ladder from measured segment and unit resistances,
sets VREFN from refn_amp's loop equation, and adds the buffer's offset against input level, its slew
and its time constant. The `model` bench measures those parameters from block decks at each corner and
compares the model with 32 operating points of the transistor macro. Single runs of the bench with
`signoff sim` (schematic cells, extracted core) gave:

| Corner | err_lsb | Model DNL / INL, nominal | Bench wall time |
|---|---|---|---|
| tt | 0.0113 | 0.00008 / 0.0050 LSB | 15.1 min |
| slow_cold | 0.0134 | 0.00007 / -0.0034 LSB | 13.7 min |
| fast_hot | 0.0121 | -0.00044 / 0.056 LSB | 14.6 min |

The 32 macro operating points take about 20 s each and set the run time. `noopiter` and `itl1=15`
saved nothing. In the CI run of 5100f83 the bench took 18.3 minutes at tt against its 20, and in the CI
run of 6909061 it ran past them at tt and the spec check failed. Running the 32 points as four decks of
eight at once took the bench to 7.4 minutes at tt on an otherwise idle machine, with the same err_lsb.
In the CI run of 3e2a5dc, though, the twelve macro decks of the three corners ran beside the 2 GB
transients of the `function` bench, the machine ran out of memory and the kernel killed the three
`function` runs. The bench is back to one deck, the code that split the points is removed, and the bench's time-out is
40 minutes.

The bench now takes its transistor side as the linearity benches do. One operating point of the macro
at code 557 gives every tap, since no current flows through the selected switches at DC, and the buffer
alone is solved at the taps of the 32 compared codes in the same deck as its 50 mV offset grid. The
buffer alone must give the macro's own output at code 557 within 0.05 LSB, or the bench fails
(0.0004 LSB at tt). A run at tt took 3.8 minutes with err_lsb at 0.0115 LSB, against 15 minutes and
0.0113 LSB with 32 macro operating points. The taps leave the operating point in one raw file, because
each `let` of a node in a plot of 12,000 vectors took about 15 ms, 16 s for the 1024 taps of every
`dnl`, `inl` and `model` run.

The first `make model-mc` (1000 seeds a corner) gave a worst INL of -5.1 LSB and a yield of 78 % within
2 LSB. The model drew the buffer's offset independently at 0.7, 1.5 and 2.3 V, and the difference of
those draws went straight into INL. With the buffer draw left out the worst INL was 0.47 LSB. The
samples of `make buffer` measure all three levels on the same devices, and across its 20 samples the
offsets correlate by 0.99 (0.7 and 1.5 V), 0.90 (0.7 and 2.3 V) and 0.94 (1.5 and 2.3 V).
`make model-sigmas` now takes the sigmas and the correlations from those samples, and the model draws
the three offsets through the Cholesky factor of that matrix. The nominal runs are unchanged, and the
`model` bench run again at the three corners gave the same err_lsb to six digits. Over 1000
seeds the worst INL is 1.15 LSB at tt and slow_cold and 1.20 LSB at fast_hot, with 100 % of the seeds
within 2 LSB and 99.9 % within 1 LSB (the model, on the parameter files that the `model` bench wrote at
each corner). The 16 transistor samples of the `inl` row reached -0.97 LSB.
Resistor sigmas come from `make model-sigmas` (tt, 8 fixed-seed samples: 0.116 % a segment, 0.723 % a
unit), the amplifier sigmas from the symmetry and `make buffer` records above.

## Planted circuit fault seen by the model

`tests/faults/column_switch_length.patch` gives the column switches the fine unit's length (3.12 um in
place of 0.5 um). Runs of `settle` on a patched copy (schematic cells, extracted core) gave a step to
mid-scale of 301 ns at tt and no settling within the 600 ns window at slow_cold (207 ns unpatched at
slow_cold in the CI run of a09a000), so settle_mid fails. The full-scale steps still met at 276 and
263 ns. The model bench on the same copy at tt moved switch_r_max_ohm from 5.4 to 37.4 kOhm, while
err_lsb stayed at 0.011 LSB, since the DC transfer does not depend on the switches.

## Sequencer

Runs with `signoff sim` of the three logic benches: `seq_bench` 0 failures, `seq_reset` 0 unknown
outputs, `seq_flow` a worst slack of 0.104 ns (hold, at the fast corner with the 5 % derate; setup has
about 9 ns to spare) and no routing violation. The flow takes about a minute. In simulation the
asynchronous reset acts only on an edge, so both testbenches drive RST_N and PD after time zero. The
flow keeps the state encoding (`-nofsm`), because a one-hot recoding would change what the unused
encodings do. `tests/faults/seq_ref_enable_unregistered.patch` raises EN_REF from the next state
without its register. On a patched copy seq_bench counted 50 failures, since the bias phase is 15
cycles in place of 16.

## Sheets

The sheets of bias, refp_amp, refn_amp, outbuf and level_shift were redrawn with wires in signal-flow
order. `make sheets-lvs` compares each netlist with that of the sheet at 9b6a9b2 in Netgen, and each
matched uniquely with no property error. The sorted device lines are identical too. The pictures are in
doc/sheets/. level_shift has since gained its four break-before-make inverters (One-LSB steps and the
serpentine column order), so it no longer matches its sheet at 9b6a9b2 by design; its picture was made
again.
