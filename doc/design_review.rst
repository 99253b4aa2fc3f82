Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. Each finding below is a failing case that they showed by hand
calculation from the PDK's models. The plan carries every fix. The last column names the bench or
run of this project that covers the finding, or says that the part is not built yet.

A second reading of the plan added cases R2.1 and R2.2. Both were found by reading, not by
simulation.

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
     - ``supply`` bench (row idd_pd, CLK running through power-down, DVDD in the figure). The sequencer
       bench that checks the clock stop is not built yet.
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
     - The level shifter's power-up deck, run at block level. The macro-level supply ramp bench is not
       built yet and is listed as pending.
   * - 8
     - A PD pulse shorter than a clock period reaches the analog but not the state machine.
     - medium
     - PD and RST_N reset every flop asynchronously, with the synchroniser in power-down. The enables
       come only from registered state, and illegal states decode to power-down.
     - The sequencer RTL. Its bench with short PD pulses is not built yet.
   * - 9
     - The CI time left out the planted faults and the layout checks.
     - medium
     - Faults aim at short rows, and every bench is timed once before the schedule is trusted.
     - Bench times in the design notes. The faults and the layout are not built yet.
   * - 10
     - Headroom and contention crossings lie outside the locked corners.
     - medium
     - The crossings are named in the plan, and outbuf, refn_amp and level_shift are sized there.
     - Block-level runs at the crossings, recorded in the design notes.
   * - R2.1
     - The settle rows can pass on schematics, with no extracted core and no wire load on the drawn
       core's nets.
     - high
     - The settle deck must use the core netlist extracted in the same run, at every corner, and must
       fail where it is missing. A wire estimate is dropped only where extracted parasitics replace it.
     - Not built yet: the core is not drawn. The settle rows are judged on the schematic with estimated
       wire loads, and the extracted settle run is listed as pending.
   * - R2.2
     - The CB capacitors give VREFN a tail of R times CB (about 80 ns with 10 pF) that a faster
       refn_amp cannot shorten, so a step from 1023 to 256 takes about 300 ns.
     - high
     - CB is sized by the half-ladder tail as well as by the phase margin of refn_amp, and the settle
       bench makes the step from 1023 to 256. The trade was run at block level: 4 pF drops the refn
       margin to 54 degrees at fast_hot, so CB stays at 9.9 pF.
     - ``settle`` bench, whose second t_fall_ns is the step from 1023 to 256. It takes 339 ns at
       slow_cold on the schematic, so the settle_fall row is open.
