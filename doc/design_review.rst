Plan review
===========

The plan was read against the specification before any design work, by readers who had no part in it.
Each finding below came with a failing case worked by arithmetic, and the plan was fixed before the
first circuit. A second reading of the plan added cases S1 to S4. The last column names the test or
run that covers each case. Where that test or run does not exist yet, the case says so and stands on
the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ``q8`` alone read 0 both for a line longer than T and for one shorter than T/2, so band 0 at the
       fast preset (about 0.98 ns at tt) set ``range_high`` for a legal reference.
     - high
     - Classify from the whole flop pattern (short when ``q8`` = 1 or all of ``q[8:1]`` are 0).
     - Not covered yet: the controller, the model and their cocotb cases at 400, 500 and 600 MHz are
       not built (pending ``coupe_ctrl``, ``coupe:spec:lock_time``).
   * - R2
     - A reference phase step passes through the line, so a model with two to four times the loop gain
       still agreed within 20%.
     - high
     - Compare responses to a 100 ps step of the reference period (500 to 476 MHz).
     - Not covered yet: the ``agree`` bench and its doubled-gain test are not built
       (pending ``coupe:spec:model_agreement``).
   * - R3
     - Judging the raw ``vctrl`` max minus min against 2 mV read a healthy lock as unlocked, because the
       in-cycle ripple is 3 to 15 mV.
     - high
     - Sample ``vctrl`` once a cycle at a fixed phase of ``ck0`` and report the ripple apart.
     - ``tests/test_loop_report.py`` (known drift plus ripple, both sides of 2 mV) and the ``loop``
       bench, whose report prints ``vctrl_drift_mv`` and ``vctrl_ripple_mv``.
   * - R4
     - The tuning benches ran the bare line, which is about 1.45 times faster than the line with its
       tap loads, so ``band_high`` was measured on another circuit.
     - high
     - Line benches run the line as placed, through ``refrx`` from 50 ohm, with every tap load.
     - ``tuning`` bench (trunks, four interpolators, flops and detector on the taps) and
       ``loop.power_mw``.
   * - R5
     - Band 7's slow end of 240 ps at tt reached only 156 ps at ff with the MIM low corner and the
       search inset, so 400 MHz read ``range_low`` at ff.
     - high
     - Band 7 slow end at least 280 ps an inverter at tt. ``tuning`` reports its figures at the preset
       levels at every corner with the cap corner applied.
     - ``tuning`` bench at tt, ss and ff in CI (``band_low``, ``band_high``, ``band_overlap``), met at
       every corner. The crossings run outside CI is not recorded yet.
   * - R6
     - With ``en`` low only ``ref`` was gated, so ``dn`` fought the preset, and ``en`` could rise
       before ``vctrl`` settled.
     - high
     - ``en`` low holds both detector flops reset. ``en`` rises and the preset is released on one
       ``clk_logic`` edge after a settle time.
     - ``detector`` bench (no pulse while ``en`` is low, first pulse a ``dn``) and the ``loop`` bench,
       which starts from the fast preset and releases it through a flop on ``clk_logic``. The cocotb
       case with a slow preset is not built.
   * - R7
     - The static phase error budget held at tt but each term is a gate delay, so at ss it reached
       about 64 ps against 50 ps.
     - high
     - Dummy start latch in the ``fb`` path, equal loads on tap 0 and tap 8, pump matched within 5%.
     - ``loop.phase_error_ps`` at tt, ss and ff in CI (``static_phase_error``).
   * - R8
     - A receiver duty of 50 +- 8% left the lock pattern 4.5% of T from its decision edge and could not
       be trimmed back at the lane.
     - medium
     - ``refrx`` duty 50 +- 3% at every corner. Lock uses ``q1``, ``q2``, ``q6``, ``q7``. Each mixer
       input is the pair (tap k, tap k+4).
     - ``receiver`` bench at tt, ss and ff (``duty_pct``). The ``pi`` and ``duty`` benches at 47% and
       53% are not built (pending ``coupe:spec:pi_inl``, ``coupe:spec:duty``).
   * - R9
     - With the lock point near a band end, drift pins ``vctrl`` while the pattern still reads lock.
     - medium
     - ``vcwin`` flags ``vctrl`` within 2% of either end, and ``locked`` requires both flags low.
     - ``window`` bench (trip points) and the ``loop`` report. The cocotb case with ``vctrl`` at a rail
       is not built.
   * - R10
     - The CI estimate left out the fault reruns and the line's analog configuration.
     - low
     - Counted, about 29 minutes on 8 cores.
     - CI wall time is recorded in the README.
   * - S1
     - The search can choose a band whose lock point sits close to the window. A supply rise from
       1.80 to 1.85 V after lock (about 2.5% faster inverters) then needs more ``vctrl`` range than is
       left, ``vc_lo`` sets ``lol`` and a restart interrupts all four lanes. Every bench holds supply
       and temperature fixed, so none shows it.
     - medium
     - The controller must keep a drift margin at both ends after the search: when the settled
       ``vctrl`` lies within the ``vctrl`` move of a 3% delay change of either window edge, it moves
       to the neighbouring band and locks again. Band overlap must exceed that move at every corner,
       and the model gets cases that drift supply and temperature after lock.
     - Not covered yet: the controller and the model are not built (pending ``review_drift_margin``).
       The transistor loop at tt settles at ``vctrl`` = 0.77 V, 0.40 V above ``vc_lo``.
   * - S2
     - The flop's setup time shifts the search decision. A band 40 ps short at the slow preset reads
       long when tap 8 rises within the setup time of ``ck0``, so the search picks a band that cannot
       reach lock, and no restart changes the choice.
     - medium
     - The search decides at a level inside the usable range by the worst flop offset plus margin,
       the model carries the flop offset, and a lock timeout tries the next band before
       ``lock_fail``.
     - The ``flop`` bench measures the offset: setup 58 ps at tt, 90 ps at ss, 42 ps at ff, which is
       larger than the case assumed. Not covered yet: the controller and the model are not built
       (pending ``review_flop_offset``).
   * - S3
     - A trim wait shorter than the duty filter leaves the filter holding part of the last step, so
       the search ends on a code outside 48 to 52%. The duty bench presets the filter at each
       decision and would hide it.
     - medium
     - The duty filter's time constant is bounded at both ends (``dutycmp`` measures 304 ns at ff,
       406 ns at tt and 524 ns at ss). The controller must wait at least five time constants at the
       slow corner (2.6 us, 197 cycles of ``clk_logic`` at 75 MHz) per decision, and the duty bench
       and the logic bench must use that wait without presetting the filter.
     - Not covered yet: the controller and the ``duty`` bench are not built
       (pending ``review_trim_wait``).
   * - S4
     - A slow band 0 can alias as short at 600 MHz with 53% receiver duty, so the search skips the
       band that holds the lock point and locks the line to two periods.
     - medium
     - The controller classifies the line as long whenever some ``q_k`` = 1 is followed by
       ``q_(k+1)`` = 0, and otherwise as short. The model runs at both receiver duty limits.
     - The ``tuning`` bench shows that the drawn case does not arise with this line at ss
       (band 0 at the slow preset is 2110 ps, 1.27 T at 600 MHz, below the 1.47 T alias limit). The
       rule still stands for the controller, which is not built (pending ``review_alias_rule``).
