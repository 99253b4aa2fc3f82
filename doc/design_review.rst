Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. Each finding below is a failing case that they showed by hand
calculation from the PDK's models. The plan carries every fix. The last column names the bench or
run of this project that covers the finding, or says that the part is not built yet.

A second reading of the plan added cases R2.1 and R2.2. Both were found by reading, not by
simulation. A review of the first whole run added R3.1 to R3.9, and a review of the specification as
built added R4.1 to R4.7, on margin, READY, the model's spread and CI time, and R4.8 to R4.12 on the
second output range. A review of one-LSB steps
that the benches did not make added R5.1, and a reading of the serpentine plan against the netlists and
scripts added R5.2 to R5.6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down current leaves out the clocked sequencer on DVDD (about 1 uA a flop at fast_hot with
       CLK running, about 10 uA in all against 2 uA).
     - high
     - Supply current is AVDD plus DVDD. PD and RST_N stop the sequencer clock at its input through a
       latch-based gate. The macro benches simulate the sequencer as its netlist of kit cells.
     - ``supply`` bench (row idd_pd, CLK running through power-down, DVDD in the figure), and
       ``seq_bench``, which checks that the gated clock stays still in power-down and in reset.
   * - 2
     - Tap-matrix PMOS wells on ladder nodes are forward-biased when BUS charge-shares with a segment
       bus (code 1023 to 0).
     - high
     - Every PMOS well of ``fine_segment`` and ``ladder_core`` is on AVDD.
     - The netlists written by ``ladder_gen.tcl`` (every pfet body is AVDD); ``settle`` bench.
   * - 3
     - VREFN cannot remove the BUS charge of a falling full-scale step in time (about 2.2 pC).
     - high
     - Matched MIM capacitors CB across the ladder halves, refn_amp with a driven NMOS output, the
       falling step in the settle bench.
     - ``settle`` bench (t_fall_ns), ``stab_refn`` with the full tap matrix and CB.
   * - 4
     - Bias-derived currents fall to about 0.6 of typical at slow_cold while the ladder current stays
       near 0.9, starving refn_amp.
     - medium
     - Every bias-derived current is sized at slow_cold, and the driven output devices carry the ladder
       current.
     - ``stab_refp`` and ``stab_refn`` at every corner, ``supply`` (idd_active).
   * - 5
     - The input gm of outbuf doubles where both pairs conduct, which drops the phase margin to about
       47 degrees.
     - medium
     - The buffer is compensated for the doubled gm.
     - ``stab_buf`` printing the margin at inputs of 0.7, 1.5 and 2.3 V at every corner.
   * - 6
     - The 33rd coarse boundary has no code, so code 1024 wraps to VREFN.
     - medium
     - INL is taken at codes 0, 32, ... 992 and 1023, with the endpoint line through 0 and 1023.
     - ``inl`` bench and the test ``inl-4`` of ``tests/measure.test``.
   * - 7
     - The enables are undefined when AVDD ramps with DVDD at 0 V.
     - medium
     - The enable shifters settle to disabled with DVDD at 0 V. RST_N is held low until AVDD is valid.
     - The level shifter's power-up deck at block level, and the ``supply_ramp`` bench on the macro at
       slow_cold and fast_hot (rows ramp_enables, ramp_iavdd, ramp_vout of the project's own).
   * - 8
     - A PD pulse shorter than a clock period reaches the analog but not the state machine.
     - medium
     - PD and RST_N reset every flop asynchronously, with the synchroniser in power-down. The enables
       come only from registered state, and illegal states decode to power-down.
     - ``seq_bench``: PD pulses shorter than a clock period, PD and RST_N in every wake phase, and the
       unused state encodings, each returning to OFF and waking again. ``seq_reset`` finds no unknown
       output after reset.
   * - 9
     - The CI time left out the planted faults and the layout checks.
     - medium
     - Faults aim at short rows, and every bench is timed once before the schedule is trusted.
     - Bench times and the CI wall time in the design notes. Four faults are built: refn_amp's Miller
       capacitor (caught by pm_refn), the column switches at the fine unit's length (caught by
       settle_mid, and seen by the model's switch resistance), the core's strip interleave (caught by
       LVS) and EN_REF without its register (caught by seq_bench). The core configuration adds about
       half a minute.
   * - 10
     - Headroom and contention crossings lie outside the locked corners.
     - medium
     - The crossings are named in the plan, and outbuf, refn_amp and level_shift are sized there.
     - ``make crossings``: each block's shortest bench and the macro's ``function`` bench at the four
       crossings, recorded in the design notes.
   * - R2.1
     - The settle rows can pass on schematics, with no extracted core and no wire load on the drawn
       core's nets.
     - high
     - The settle deck must use the core netlist extracted in the same run, at every corner, and must
       fail where it is missing. A wire estimate is dropped only where extracted parasitics replace it.
     - ``signoff/dac.toml`` gives ladder_core its layout key, so every macro bench simulates the core
       extracted in the same run. The estimates on BUS, VREFP, VREFN and VMID now stand only for the
       runs outside the core.
   * - R2.2
     - The CB capacitors give VREFN a tail of R times CB (about 80 ns with 10 pF) that a faster
       refn_amp cannot shorten, so a step from 1023 to 256 takes about 300 ns.
     - high
     - The coarse strips are half as long, so each ladder half is about 3.9 kOhm and the tail about
       40 ns. CB stays at 9.9 pF for the refn margin.
     - ``settle`` bench (t_fall_ns, second value the step from 1023 to 256) on the extracted core.
   * - R3.1
     - Every DC point with outbuf needs gmin stepping, so the 1024-code DNL sweep and the INL sweeps
       never finish.
     - high
     - signoff runs the simulator in HSPICE mode, where a DC sweep solves every point from a cold
       start, and a code sweep flips the shifters and decoders at every point in any mode. The benches
       take every tap from one macro operating point and the buffer's transfer from the buffer alone
       at each tap voltage, checked against the macro's own output at the nominal point.
     - ``dnl`` (1024 codes) and ``inl`` (16 samples) at every corner in CI; tests/linearity.test.
   * - R3.2
     - outbuf's random offset (2.2 mV sigma a pair) eats the INL budget.
     - high
     - Larger fold sources and cascodes and steering from VCM. Neither pair reaches 1 mV at slow_cold
       (3.1 and 1.7 mV), because a larger bottom mirror costs the loop its margin. INL under mismatch
       is met (worst -0.97 LSB), and the offset stays listed in signoff/pending.
     - ``make buffer`` (20 samples at slow_cold); ``inl``.
   * - R3.3
     - The falling step ends in a 45 ns tail, 314 and 339 ns at slow_cold.
     - high
     - Shorter coarse strips halve the ladder halves against CB. The fold of outbuf carries two bias
       currents a side, so it never starves on a step.
     - ``settle`` on the extracted core at every corner; three attempts in the design notes.
   * - R3.4
     - The start-up and wake figures can't fail on a dead circuit.
     - medium
     - Start-up is measured against the design current of the corner, wake against the code's ideal
       output, and both fail where nothing moves.
     - ``startup`` and ``wake``; the wake cases of tests/post.test.
   * - R3.5
     - outbuf's offset steps by about 0.8 LSB at fast_hot where its pairs hand over.
     - medium
     - The steering switch takes its gate from VCM and the fold sources stay in saturation at 3.6 V.
     - ``make buffer`` (transfer step at three corners); ``inl``.
   * - R3.6
     - stab_buf misses the worst input level.
     - medium
     - The input is swept from 0.7 to 2.3 V in 50 mV steps and the lowest margin is the figure.
     - ``stab_buf`` at every corner.
   * - R3.7
     - No bench steps to mid-scale.
     - medium
     - The settle bench steps from 0 to 557 and back, held to 300 ns by a row of the project's own.
     - ``settle`` (t_mid_ns, row settle_mid).
   * - R3.8
     - Poly resistors at widths the kit can't draw.
     - medium
     - bias R1 is W=1.41, the buffer's degeneration W=2.85, and the AVDD divider of outbuf is gone.
     - ``startup``, ``stab_buf``, ``wake``.
   * - R3.9
     - CI takes 45 minutes.
     - medium
     - The time steps of the macro transients follow the 50 MHz clock edges (about 1.4 points a ns),
       so the simulated time was cut where the figures allow. The sequencer gates its own clock once
       ready.
     - CI wall time in the design notes (43.9 minutes, over the 30 aimed at, with the reason).
   * - R4.1
     - Wake-up has no margin: 1954 ns at slow_cold, code 1023, against 2000 ns. refp_amp's first stage
       slews its Miller capacitor on a small tail, and refn_amp's PMOS bias node takes about 1 us to
       settle, so VREFN floats up with the ladder meanwhile.
     - high
     - refp_amp's tail doubled with its mirror load, refn_amp's bias leg four times stronger, and the
       buffer released 16 cycles after the references. Code 0 is a case of the wake bench.
     - ``wake`` at every corner, codes 1023, 0, 512 and 557 (rows wake and wake_codes): 1213 ns at slow_cold in the
       CI run of cac775c. The four crossings in the design notes.
   * - R4.2
     - READY rises before VOUT is valid: at slow_cold VOUT is about 0.4 V short when READY rises.
     - high
     - READY stays a count of 83 gated edges, which the faster references now leave about 430 ns behind
       VOUT at slow_cold. The datasheet states the pin as VOUT within 2 LSB.
     - ``wake`` rows ready_error and ready_error_codes (VOUT error at READY's rise within 2 LSB, at
       most 0.73 LSB in the CI run of cac775c), and ready_time, which fails if the simulated sequencer
       drops an edge.
   * - R4.3
     - outbuf's loop has 60.2 degrees at fast_hot and the falling step rings at about 100 MHz at
       slow_cold. The fold's mirror turns off in a falling slew and the NMOS cascode cuts off.
     - high
     - The fold runs at three bias currents a side, the class-AB references and stack follow, and the
       Miller capacitors are larger.
     - ``stab_buf`` at every corner (67.8 degrees at worst in the CI run of cac775c), the four crossings (67.3 degrees at
       worst), the falling step's waveform before and after in the design notes.
   * - R4.4
     - The rising step stalls near 1.55 V where the tail passes between the pairs.
     - medium
     - The tail is six bias currents. In the CI run the 200 ns aim at slow_cold is met by the full-scale
       fall (194 ns) and the step to 557 (163 ns), and missed by the full-scale rise (206 ns), 1023 to
       256 (221 ns) and 557 to 0 (207 ns), the last two held by VREFN's recovery and the tap path, after
       ten recorded attempts.
     - ``settle`` at every corner (206, 221 and 207 ns at slow_cold in the CI run of cac775c), with the margins in
       the README.
   * - R4.5
     - The model's mismatch spread disagrees with the transistors: 99.9 % of the model's seeds within
       1 LSB, while the 16 transistor samples reach -0.97 LSB.
     - medium
     - The model draws the buffer's whole offset curve from measured modes, with sigmas per corner, since
       the step between the pairs sets INL. The yield within 1 and 2 LSB is given with its 95 %
       Clopper-Pearson interval, and symmetry with its sigma and 3 sigma beside the worst of 20.
     - ``make mismatch`` (outside CI) beside the ``inl`` and ``symmetry`` rows, in the design notes and
       the datasheet.
   * - R4.6
     - CI takes 59 to 68 minutes on 8 cores, and ``make`` 48 minutes.
     - high
     - wake runs one code a run, side by side, with Gear integration and 0.2 ns clock edges at the
       default reltol. The model bench takes its transistor side from one operating point and the
       buffer alone. The taps leave an operating point in one raw file. The function bench steps its
       codes from READY. ``make`` runs the benches at tt in four groups side by side.
     - CI wall time and the CPU table in the design notes (67 minutes in the CI run of cac775c, 52 in
       that of 53d298d after the wake benches took Gear integration at the default reltol; the 45
       minutes aimed at are missed).
   * - R4.7
     - outbuf's pair comments claim offsets that were not met, and model/ladder_mismatch.sp repeats 32
       instances by hand over 1.2k lines.
     - low
     - The comments give the reason for the pair size. The mismatch deck is typed out by
       model/ladder_mismatch_gen.tcl and marked generated.
     - ``make generated`` in CI, which fails if the committed deck differs from the script's.
   * - R4.8
     - No single outbuf pair covers 1.3 to 1.7 V at slow_cold: the PMOS pair tops out near 1.5 V and
       the NMOS pair's floor is 1.26 to 1.34 V, and a pair that loses gm at one end bends the range-1
       transfer.
     - high
     - In range 1 the steering gate's reference is switched from VCM to VSS, so the NMOS pair takes the
       whole tail. The NMOS tail and its steering mirror are at L=1 W=40, twice the W/L, for a lower
       Vdsat at the bottom of the span.
     - ``make range`` (block bench outbuf_range, outside CI): gm at 1.30 V over gm at 1.50 V 0.969 to
       0.975 at tt, slow_cold, fast_hot and the ss, -40 C, 3.0 V, res-low crossing, margin 69.8 deg or
       more. Rows dnl_range and inl_range in CI.
   * - R4.9
     - The gated sequencer clock can't see a RANGE change once READY is set.
     - high
     - A change of RANGE against the registered select restarts the gated clock through one kit cell,
       RANGE passes a two-flop synchroniser, the select comes only from its second stage, and a change
       while awake drops READY and counts 64 cycles with every enable held.
     - ``seq_bench`` cases: RANGE toggled while READY both ways at codes 0 and 1023, in the bias,
       reference and buffer phases, in power-down before a wake, and pulses shorter than a clock period
       while READY and while waking; VOUT within 2 LSB of the selected range's ideal output at every
       rise of READY (model, tt); no gated edge in power-down. ``range_change`` on the transistor macro
       (rows range_change_up, range_change_down and their READY errors at every corner).
   * - R4.10
     - The planned 150 ns range-1 step does not close.
     - high
     - A row of the project's own at 200 ns. Three recorded attempts (a dummy ladder load, a doubled
       buffer tail, reference decoupling) left the step at 263 to 310 ns at slow_cold, set by the
       references' recovery from the code change's charge, so the rows are pending.
     - ``settle`` in range 1 (rows settle_range_rise and settle_range_fall, in ``signoff/pending`` with
       the attempts in the design notes).
   * - R4.11
     - Range 1 would double CI.
     - high
     - The range-1 DC figures are a second operating point in the runs of dnl, inl, symmetry and model;
       the new transients are range 1's steps, its one-LSB steps and the range change, which also gives
       range 1's currents.
     - CI wall time and the CPU table in the design notes.
   * - R4.12
     - The range divider loads the bench pins and would stay on in power-down.
     - medium
     - The divider conducts only with RANGE and EN_REF both high, and a return string from VCM to VSS
       takes its current back, so only VREFIN carries about 2 uA. Its noise and settling are budgeted in
       its block bench.
     - ``make range`` (block bench range_divider): VOUT shift 0.05 mV, noise 59 to 88 uV, tap settled
       in 0.26 to 0.52 us, 0.07 nA when off. Row idd_pd_range (``range_change``, RANGE held high in
       power-down at fast_hot).
   * - R5.1
     - A one-LSB step across a row carry glitched by tens of LSB and settled as slowly as a full-scale
       step: 511 to 512 and back left the band between the levels by 18 LSB at slow_cold and 44 LSB at
       fast_hot and settled to 0.5 LSB in 126 to 164 ns. Every column line flipped between 31 and 0, so
       all 32 SEG lines moved 31 LSB.
     - high
     - Serpentine column order: the fine taps of the odd segments are wired in reverse and the column
       code is inverted when CODE5 is 1, so a row carry keeps its column line and no SEG line moves. The
       level shifters break before make (R5.2).
     - ``small_steps`` (rows small_step_size, small_step_excursion, small_step_settle and their
       ``_codes`` twins at every corner); before and after in the design notes.
   * - R5.2
     - The column inversion is a static hazard at every row carry: any skew between CODE5's select and A0
       to A4 passes the inverted code for a moment and pulses the far column in all 32 segments.
     - high
     - INV has a level shifter of its own, the same as A0 to A4's, so the paths match (skew 0.16 to
       0.39 ns over the corners and the crossings). The run of the inversion alone showed every column
       and row line pulsing for about 1.5 ns from the shifters' own overlap of true and complement, so
       each shifter now drives OUT from NB and OUT_B from NA through two inverters, which breaks before
       it makes. In decoder5 each inversion gate's PMOS takes the local complement of its own NMOS gate,
       so both gates of a bit are off while INV and INVB are both low. Nothing blanks the drivers.
     - ``small_steps`` rows small_step_col_peak (the column lines that stay off, below 0.3 V, at every
       case and on the row step 496 to 528), and the skew it prints (inv_skew_ps); ``make crossings``
       runs it at the four crossings.
   * - R5.3
     - The row decoder's own hazard stays: on a five-bit carry a skewed predecode can select a far row.
     - high
     - The same break-before-make shifters on the row bits.
     - ``small_steps`` at the five-bit (511) and four-bit (255, 767) carries, with the peak of the row
       lines that stay off (row_peak_v).
   * - R5.4
     - The model bench set the column line to code mod 32, so after the reversal odd-row codes would read
       BUS up to 31 LSB from the measured tap.
     - high
     - scripts/model_bench.tcl applies the same inversion; the model's mismatch map is unchanged.
     - ``model`` row at every corner.
   * - R5.5
     - DNL and INL read the taps directly and cannot see the decode, and a reversal without the
       inversion is caught at DC by ``function`` and never reaches excursion or settling.
     - medium
     - The decode is checked through the decoders by ``function`` and by the step sizes of
       ``small_steps``. A planted fault restores the binary order in both the generator and the decode,
       which keeps the DC transfer.
     - The fault tests/faults/binary_column_order.patch, which small_step_settle catches.
   * - R5.6
     - Reversal by port permutation costs a 64-line crossover in each odd fine segment once drawn.
     - low
     - When the fine segments are drawn, the odd ones are mirrored cells, so their column and
       complement lines run straight through; the inversion drives both polarities. This is in the plan
       of the layout in the datasheet.
     - Not built yet: the fine segments are still schematics.
