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
     - The controller's ``long`` class (``rtl/coupe_seq.sv``), logic bench cases ``lock_400_*``,
       ``lock_500_*`` and ``lock_600_*`` with tt, ss and ff parameters, and ``model.lock_us`` at every
       corner. The planted fault ``tests/faults/logic_long_from_q8.patch`` must fail the logic bench.
   * - R2
     - A reference phase step passes through the line, so a model with two to four times the loop gain
       still agreed within 20%.
     - high
     - Compare responses to a 100 ps step of the reference period (500 to 476 MHz).
     - ``agree`` at tt, ss and ff, and ``tests/test_agree.py``, in which a model with twice the
       loop gain must fail the 20% row.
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
       which starts from the fast preset and releases it through a flop on ``clk_logic``. Logic bench
       case ``slow_preset`` (preset time constant five times the measured one).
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
     - ``receiver`` bench at tt, ss and ff (``duty_pct``), ``pi`` at 45% and 55% tap duty, ``duty``
       with the input at 45% and 55%, and logic bench cases ``duty_47`` and ``duty_53``.
   * - R9
     - With the lock point near a band end, drift pins ``vctrl`` while the pattern still reads lock.
     - medium
     - ``vcwin`` flags ``vctrl`` within 2% of either end, and ``locked`` requires both flags low.
     - ``window`` bench (trip points), the ``loop`` report, and logic bench cases ``rail_low`` and
       ``rail_high``.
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
     - Logic bench cases ``drift_up`` and ``drift_down`` (line delay moved 3% after lock). The
       controller acts on the filtered window flag and moves one band (``rtl/README.md``). At tt the
       search now settles in band 1 at ``vctrl`` = 0.45 V, about 80 mV above ``vc_lo``, so the move
       to the next band is the normal response to a slow drift there.
   * - S2
     - The flop's setup time shifts the search decision. A band 40 ps short at the slow preset reads
       long when tap 8 rises within the setup time of ``ck0``, so the search picks a band that cannot
       reach lock, and no restart changes the choice.
     - medium
     - The search decides at a level inside the usable range by the worst flop offset plus margin,
       the model carries the flop offset, and a lock timeout tries the next band before
       ``lock_fail``.
     - The ``flop`` bench measures the offset (setup 58 ps at tt, 90 ps at ss, 42 ps at ff), the
       model carries it, and logic bench case ``flop_offset_ss`` and ``lock_600_ss`` cover both ends.
       At the fast end the range check closes the loop in band 0 when the line reads long only
       between taps 7 and 8.
   * - S3
     - A trim wait shorter than the duty filter leaves the filter holding part of the last step, so
       the search ends on a code outside 48 to 52%. The duty bench presets the filter at each
       decision and would hide it.
     - medium
     - The duty filter's time constant is bounded at both ends (``dutycmp`` measures 304 ns at ff,
       406 ns at tt and 524 ns at ss). The controller must wait at least five time constants at the
       slow corner (2.6 us, 197 cycles of ``clk_logic`` at 75 MHz) per decision, and the duty bench
       and the logic bench must use that wait without presetting the filter.
     - The controller waits 200 ``clk_logic`` cycles per decision, and logic bench case
       ``duty_trim_ss`` runs the search against the model's filter at its ss time constant. The
       ``duty`` bench presets the filter from a direct duty measurement at each decision, so it does
       not cover the wait.
   * - S4
     - A slow band 0 can alias as short at 600 MHz with 53% receiver duty, so the search skips the
       band that holds the lock point and locks the line to two periods.
     - medium
     - The controller classifies the line as long whenever some ``q_k`` = 1 is followed by
       ``q_(k+1)`` = 0, and otherwise as short. The model runs at both receiver duty limits.
     - The controller's ``long`` class follows the rule, and logic bench cases ``duty_47`` and
       ``duty_53`` lock in the correct band. The ``tuning`` bench shows that the drawn case does not
       arise with this line at ss.

Review of the first loop
------------------------

The landed first loop was read again as a design review reads it: every block netlist, the loop and
block benches, the loop report and the loop records of a CI run. Cases V1 to V10 came out of that
reading. Where the covering test or run misses its row, the row stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The lanes use taps 1 to 8 in a circle, so the interval from tap 8 to the next tap 1 carries
       7/8 of the static phase error. A bench that measured from tap 0 to tap 8 would not see it.
     - high
     - The ``taps`` bench measures around the circle (t9 = t1 + T) at the loop's own lock point,
       with the detector and pump closing the loop on the real ``vctrl``: from a start held at zero
       net pump charge, then free, with the taps moved to the lock point fitted from the free
       cycles.
     - ``taps`` (``tap_spacing``, 20 samples at tt, ss and ff). The row is not met yet (pending
       ``coupe:spec:tap_spacing``), see ``doc/failures.rst``.
   * - V2
     - ``vctrl`` carries about 1.9 pF, not 0.8 pF, so the loop ran at about half its design
       bandwidth and every wait sized on 0.8 pF was short.
     - high
     - The model measures C(``vctrl``, band) with the line running. The pump is 68 units (212 uA at
       tt). The controller's preset settle is sized on the measured capacitance.
     - ``model`` prints ``cap_pf``, ``loop_gain`` and ``bandwidth_mhz`` at every corner, and the
       ``loop`` report fits ``loop_gain`` from the transistor loop. ``agree`` compares the two.
   * - V3
     - The start latch skipped the first reference edge, so the first ``dn`` after ``en`` lasted a
       period more than the tap 8 lead.
     - high
     - The reference path is armed three gates after the first gated feedback edge, and a reference
       pulse already in progress is still rejected.
     - ``detector`` prints the first ``dn`` width for leads from 0 to 500 ps. The model takes the
       first pulse from the detector run.
   * - V4
     - The tap trunk estimate of 0.1 fF/um was low, and the benches loaded the taps differently.
     - high
     - The trunks are metal 2 at 3 um space between shields, extracted from a drawn bus with the
       PDK's magic tech file (``spice/trunk_bus.tcl``). ``tap_trunks``, ``ck0_wire``, ``ref_pad`` and
       ``line_loads`` in ``coupe_dll.spice`` serve every bench.
     - ``tuning`` and ``taps`` at ss (``band_high`` 628 MHz at ss), ``pi``, ``lane``, ``receiver``.
   * - V5
     - The loop bench read the supply to choose its band, so a crossing corner or a reference of 400
       or 600 MHz started in the wrong band.
     - medium
     - The loop bench runs the controller's search against the model at its corner and reference
       (``python3 -m model.bench loop``) and starts the transistor loop in that band.
     - ``loop`` at tt, ss and ff, and ``loop400`` and ``loop600`` in ``bench/crossings.toml``.
   * - V6
     - ``tuning`` averaged rise and fall delay, while the detector locks on rising edges, and the
       line's split moved the band figures and the tap duty.
     - medium
     - ``tuning`` uses the rising-edge delay and prints the split. The first inverter keeps a p/n
       ratio of 2.34 to balance the line. On the extracted line the taps' duty leaves 47 to 53% at
       ff (L3).
     - ``tuning`` (split and tap 8 duty at every corner), ``taps`` (each tap's duty), ``pi`` at 45%
       and 55% tap duty.
   * - V7
     - The in-cycle ripple on ``vctrl`` is larger than the window comparator's hysteresis, so a flag
       near its threshold chatters, and a loss of lock restarts all lanes.
     - medium
     - The controller counts a window flag only after 8 consecutive high samples. Benches that judge
       the taps drive ``vctrl`` through the pump.
     - Logic bench case ``flag_chatter``, and ``taps``.
   * - V8
     - The loop's lock time was counted from the start of the record, while the README gave it after
       ``en``.
     - low
     - The loop report prints ``lock_time_ns`` from the rising edge of ``en``.
     - ``tests/test_loop_report.py`` and the ``loop`` bench.
   * - V9
     - The line's inner nodes carried no wire estimate, so the drawn line will run slower than the
       schematic.
     - low
     - The line is drawn (``layout/dline.py``) and every bench that holds it simulates the
       extraction. The estimates were taken out of ``spice/dline.spice``.
     - ``tuning``, ``taps``, ``loop``, ``model`` and ``agree`` on the extracted line, and ``line``
       in ``signoff/dline.toml``. See L1 below.
   * - V10
     - ``tuning`` took up to 50 minutes a corner and CI ended in its time-out.
     - high
     - ``tuning`` loads the taps with interpolator input stages and runs only the points its figures
       need.
     - The README records each bench's CPU minutes and the wall time of the last CI run.

Drawn line
----------

Drawing the line and extracting it added three cases. All came from runs on the extracted line.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The extraction carries 12.1 fF on a stage's first node against its 2.75 fF estimate, and
       16.4 fF on a tap against 4.3 fF, so band 0 at ss fell from 628 to 573 MHz, under the
       600 MHz of ``band_high``.
     - high
     - The first inverter is 1.2 times wider, in two fingers. The metal 4 over each MIM unit is cut
       to a small pad, which halved its coupling to the bottom plate.
     - ``tuning`` at ss on the extracted line (``band_high``), and ``power`` at tt in ``loop``.
   * - L2
     - The plates of the bank units that are off float. The first fall of a stage node pushes them
       below ground, where the switch junctions clamp them, so the first rising edge through each
       stage is late. At ss in band 0 the first reference pulse died out before tap 7, and a bench
       that read the second edge measured 74.8 ps of spacing error.
     - medium
     - Benches read the line from the third reference edge, when every stage has passed an edge.
       After a band change the controller waits at least 4 ``clk_logic`` cycles (32 reference
       cycles) before it reads the flops, against the two cycles that the effect lasts.
     - ``line`` at ss (``signoff/dline.toml``). No run yet takes the controller's band search
       through the transistor line, because the logic bench runs it around the model.
   * - L3
     - The extraction moved the line's rise-minus-fall split apart at the corners. At the 500 MHz
       lock point, with mismatch, the taps' duty is 48.2 to 50.3% at ss and 51.1 to 54.6% at ff
       (48.2 to 52.5% over all corners before), against the 47 to 53% that ``pi`` and ``duty``
       then covered (V6).
     - medium
     - Covered by W8 rather than mended in the line. A width ratio moves both corners the same way: a second-inverter NMOS or a
       first-inverter PMOS 15% wider put tap 8 at 41 to 49% at ss and ff in trials on the
       extracted netlist, so a ratio alone cannot fit a 6.4% spread into 6%. Each mixer input is
       the pair (tap k, tap k+4), so tap duty does not reach the lane clock to first order.
     - ``taps`` prints each tap's duty. ``pi`` and ``duty`` now feed the taps at 45% and 55% in
       CI (W8). ``lanes`` steps the four lanes on the line's own taps
       in the locked loop and gives 7.0 ps, 20.5 ps and 20.2 ps of INL at tt, ss and ff (CI
       run, extracted line).


Review of the controller, model, corners and drawn line
--------------------------------------------------------

The landed controller, model, corners and drawn line were read again with a CI run from a clean clone
and seven transistor loop runs outside CI. W1, W2, W4, W5, W6 and W9 are repaired, each with the
test or run named below. W3 is repaired too: the slow tail that it found is the loop bench's time
step, and the crossing loops that judge the approach run at a finer one. The loop gain at ff with
passives high and 550 MHz stays under the plan's 0.02 (``crossing_loop_gain_ff_rchigh``). W8 is
repaired. W7 is partly repaired: tap 8 now balances against tap 0 within 4 ps before mismatch, but
the detector and pump's mismatch spread keeps tap spacing missed (``review_W7`` on the pending
list).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The search takes the first band that reads long at the slow preset: at tt and 500 MHz band 1,
       locked at 0.410 V, 42 mV above the ``vc_lo`` trip. The logic case ``drift_down`` (delay
       x0.97 over 10 us) loses lock and relocks in band 2, and passes, because it counts losses of
       lock without failing on them.
     - high
     - Choose, among the bands that hold the reference, the one whose lock point lies nearest the
       middle of the window; print ``model.drift_margin_pct``; fail a drift case on any loss of lock.
     - Repaired. The search reads each band at a third preset level, 5.5/18 of vdd, chosen in the
       model for the largest worst drift margin. The ``logic`` bench's twelve drift cases move the
       delay 2.5% both ways at 400, 500 and 600 MHz at tt, slower at ff and faster at ss, and fail on
       any loss of lock, band change or window flag. ``model`` prints ``drift_margin_pct`` at every
       corner (CI run, datasheet Start-up).
   * - W2
     - The model's band 0 at the fast preset at ss is 1674 ps against 1631 ps in ``tuning``, so it
       places the 600 MHz lock past the ``vc_hi`` trip. The lock probe of ``model.lock_us`` has no
       hold.
     - high
     - Characterise the line as it runs in lock on a fine ``vctrl`` grid; hold lock 256 cycles.
     - Repaired. The line runs in lock at a D/80 step limit on 11 levels. ``make check`` runs
       ``python3 -m model.band_ends`` on the ``model`` and ``tuning`` runs of CI at tt, ss and ff and
       fails on any band end more than 1% apart. The lock probe counts a lock once held 256 cycles in
       one band. ``loop`` at ss and 600 MHz is recorded in ``doc/crossings.rst``.
   * - W3
     - At ss and 600 MHz and at ss cold and 570 MHz the loop had not settled at the end of its run;
       at ff with passives high a slow tail of about 100 cycles showed near lock.
     - high
     - Run until settled with a cap from the model's loop gain; find the slow tail's source.
     - Repaired. ``loop`` runs until ``vctrl`` has settled under the RTL's lock bit, checked every 20
       cycles, within a cap from the model's gain. The crossings configuration runs the loop at 400
       and 600 MHz at tt, ss and ff, at ss with passives low and at ff with passives high, recorded
       in ``doc/crossings.rst``; tt at 400 MHz was not run again with this bench. The slow tail is
       no pole and no fault of the detector or pump: at the bench's step limit of T/100 the net
       charge a cycle carries up to 1.4 fC of integration error, in flat steps near balance. The
       ``charge`` bench of the crossings configuration shows it at T/100 and T/200, and
       ``loop550fine`` at T/200 approaches lock on one time constant (0.025 a cycle near lock). Its
       fit over the whole approach, 0.017, stays under the plan's 0.02
       (``crossing_loop_gain_ff_rchigh``).
   * - W4
     - The logic bench's parameter sets come from the schematic line before extraction.
     - medium
     - Record the digest of what made each set; fail the logic bench on a mismatch.
     - Repaired. Each set records the digests of the cell netlists, ``layout/dline.py`` and
       ``model/characterise.py``. ``tests/test_provenance.py`` runs the logic bench on a copy with
       one pump device widened and sees it refuse the set, and checks that the committed sets match.
   * - W5
     - ``agree`` runs in the band nearest mid-range, not the controller's.
     - medium
     - Run ``agree`` in the controller's band at its lock point.
     - Repaired. ``agree`` runs the RTL against its own model first and steps the loop in the band
       where it locks, at every corner of the CI run.
   * - W6
     - ``loop``, ``model`` and ``agree`` share block parameters through a cache in ``build/params``.
     - high
     - Each bench characterises at its own corner, at a lower cost.
     - Repaired. ``loop``, ``model`` and ``agree`` each characterise from their own simulations, and
       nothing in ``build/`` passes a figure between benches (``tests/test_model_characterise.py``).
       The characterisation costs 2.3 to 2.8 CPU minutes a corner in the runs made while designing, so the whole run's CPU time stays
       over its budget (``ci_cpu_minutes``, README).
   * - W7
     - Tap spacing misses its row; tap 8 is early by 25.7 ps at tt before mismatch, and the detector
       and pump mismatch spread it by about 10 ps sigma.
     - high
     - Balanced detector inputs, eight identical stages, a matched detector and pump, a balance
       bench.
     - Partly repaired. The receiver's output inverter is a copy of a stage's second inverter and
       tap 0 carries a tap's tuning loads, the eight stages are one cell, both detector inputs pass
       identical buffers, and the detector and pump are sized for balance and matching. The drawn
       line alone meets its spacing with 0.9 to 1.5 ps (``signoff run signoff/dline.toml``), and
       the balance bench (``signoff sim bench/crossings.toml balance --samples 20``) puts the
       balance point within 4 ps at tt, ss and ff, but with 8.8, 12.8 and 6.5 ps sigma against
       4 ps. ``taps`` (20 samples at tt, ss and ff in CI) judges the row, which stays missed
       after three attempts (``coupe:spec:tap_spacing``, ``doc/failures.rst``).
   * - W8
     - The taps' duty reaches 54.6% at ff with mismatch, while ``pi`` and ``duty`` are fed at 47% and
       53% (L3).
     - medium
     - Feed ``pi`` and ``duty`` at the taps' measured duty extremes.
     - Repaired. ``pi`` and ``duty`` feed the taps at 45% and 55%, which bracket the taps' duty
       that ``taps`` measures with mismatch in CI (README), and both rows are met at tt, ss and ff.
   * - W9
     - At ss with passives low the loop bench's characterisation of ``vcwin`` converged to a false
       operating point, with both flags high.
     - high
     - A DC path for each selected reference, or a complementary selection.
     - Repaired. The cause was the reference ladder's own second solution: the ``xhigh_po`` segments
       turn negative at hundreds of volts. The ladder is now linear ``res_high_po`` and a keeper holds
       each selected reference at its outer tap. The ``window`` bench starts from the false point
       and from both states of each flag, the characterisation refuses a false start, and the loop
       at ss with passives low is recorded in ``doc/crossings.rst``.


Review of the flow, the four lanes and the RTL in the loop
----------------------------------------------------------

The flow, the lanes deck, the controller's RTL in the transistor loop and a clean-clone CI run were
read again, with transistor loops at references and corners that CI does not run. X2, X4 and X6 are
repaired with the test or run named below. X1 and X5 are repaired in the RTL, the model and the
benches, and a transistor trial at 648.6 MHz and a whole search at ss and 400 MHz ended as the model
predicts, but one transistor run of each (620 MHz at ss, 600 MHz at tt) did not, and both stay on the
pending list. X7 is repaired from one clean-clone CI run. X3 and X8 stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - In a range trial with band 0 just long at the fast preset, the detector's start latch drives
       ``vctrl`` to the slow end, where the model drove it to the fast end, and ``LOCK_WAIT`` took
       ``vc_lo_held`` ahead of ``range_high``, so the trial ended in ``lock_fail``.
     - medium
     - The model carries the start latch for a line that starts long. A trial ends in
       ``range_high`` on either held flag, or on a harmonic read.
     - Logic case ``range_trial_ss`` at 1.05 times band 0's fast end at ss expects ``range_high``
       and passes (it fails on the earlier RTL), and ``tests/test_model_dll.py`` covers the start
       latch. On transistors ``trial650`` at ss (648.6 MHz) ended in ``range_high`` with ``vc_hi``
       held. ``trial620`` at ss locked band 0 instead, because the extracted line reaches 620 MHz
       where the model puts it 0.4% long, so it was no trial (``trial_ss620`` on the pending list,
       ``doc/crossings.rst``).
   * - X2
     - ``lanes`` chose its band from the raw tap-8 delay, with no flops, and matched the controller at
       ff only by 0.1%.
     - medium
     - ``lanes`` reads each band through the pattern flops in the controller's order, from its own
       open-loop runs, and prints it.
     - ``lanes`` (``signoff sim``, one run a corner) printed band 2, 0 and 4 at tt, ss and ff, the
       controller's against the model, and ``tests/test_lanes.py`` fails a record in another band.
   * - X3
     - CI took 72 minutes of wall time and 455 CPU minutes, and ``lanes`` spent a third of each
       corner locking from the fast preset.
     - high
     - ``lanes`` closes from its own lock estimate with the hold released, and steps once the lock
       criterion holds.
     - Done in ``lanes``: its lock criterion held 21 to 101 ns after ``en`` at tt, ss and ff, and
       it took 133 CPU minutes against 181 in the clean-clone CI run of 24 December 2026. That
       run took 99.9 minutes and 634 CPU minutes, still over 60 minutes and 180 CPU minutes
       (``ci_cpu_minutes`` on the pending list, README).
   * - X4
     - At tt with 1.89 V and -40 C the characterisation of band 0 failed both its runs.
     - medium
     - The characterisation runs a band up to four times until its delay tracks its period.
     - ``model`` at ``tt_hv_cold`` and ``tt_lv_hot`` in the crossings configuration; band 0
       converged on its third run at ``tt_hv_cold`` (``doc/crossings.rst``).
   * - X5
     - The transistor loop never ran the controller's band search, and its record kept no band.
     - medium
     - The loop record saves ``band0`` to ``band2`` and the report fails a run in another band.
       ``--search`` runs the whole search from reset with no BAND write.
     - ``tests/test_loop_report.py`` (a record in a wrong band). ``search400`` at ss closed the
       model's band 1. ``search600`` at tt closed band 1 against the model's band 0 and fails
       (``search_tt600_band`` on the pending list, ``doc/crossings.rst``).
   * - X6
     - The flow loaded every output with 20 fF, while ``band2`` drives 16 bank switches.
     - low
     - Each analog control output carries its gate load (``bench/loads.sp``) and wire, the band nets
       the line's extracted wire and gate.
     - ``flow`` with the loads: setup 1.125 ns, hold 0.100 ns, 0 DRC, and the band nets' routed slew
       0.67, 0.94 and 0.75 ns at the slow corner (``flow/timing.tcl``).
   * - X7
     - The datasheet's per-lane INL at ff came from an older run than its table.
     - low
     - Every figure of a table and its text comes from one named run.
     - The README's table and the datasheet's CI tables and their text now come from the clean-clone
       CI run of 24 December 2026 (commit 6e6db64), named in each section. Block bench tables
       name their own ``signoff sim`` runs. Done by hand from the run's records; no test checks it.
   * - X8
     - The static phase error reached 31.4 ps at ff with 1.71 V and 125 C and 24.0 ps at tt with
       1.71 V and 125 C.
     - high
     - The detector's paths and the pump's sources track each other over supply and temperature.
     - ``loop535`` at ``ff_hot`` (5.0 ps) and ``loop415`` at ``tt_lv_hot`` (6.5 ps), and ``taps``
       without mismatch there (wrap interval 7.6 ps short). ``balance`` at ``tt_lv_hot`` and
       ``ff_hot`` (+2.96 and +3.27 ps, against +3.8 ps at tt) shows that the detector and pump
       alone hold their balance between the corners, and held at the CI loop's lock level they
       balance at +3.61, +1.48 and -1.08 ps at tt, ss and ff, so the loop itself adds 1.7, 4.0 and
       15.5 ps. Still over 5 ps in the loop, with that path not found and not mended
       (``phase_error_between_corners`` on the pending list).

Review of the balanced taps, the search on transistors and the room in CI
--------------------------------------------------------------------------

The balanced detector and pump, the line with its tap-0 capacitor and dummy, the taps bench's two
releases, the sequencer's waits and the records of a clean-clone CI run were read again. Y2 is
repaired in the line and measured in the loop. Y1 is measured by group, and its repair is open. Y4
is repaired, in the taps bench and with a fine lock window in the detector and the sequencer. Y3 is
measured and tried on the schematic line, and not repaired. Y5 is within its hour of wall time and
over its CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - Tap spacing misses through the spread of the lock point (balance sigma 8.8, 12.8 and 6.5 ps
       at tt, ss and ff), and the group of devices that sets it was not known.
     - high
     - Measure the spread with mismatch on one group at a time, then size the group that sets it.
     - Measured at tt: ``bench/mismatch_groups.py`` and ``bench/groups.toml`` (datasheet, "Lock-point
       spread by group"). The steering switches with their drivers (4.9 ps) and the replica with
       its servo (4.6 ps) carry 63% of the variance; run again with the loop's schematic line on
       ``vctrl``, the main switches (6.1 ps), the replica's sources (4.1 ps) and the detector's
       flops (3.5 ps) lead. Three pump trials and a shorter reset overlap
       (174, 228 and 135 ps) were run and not kept (``doc/failures.rst``); the shorter overlap
       left the taps sigma at ss at 9.9 ps against 9.1 ps. ``tap_spacing`` stays on the pending
       list, with 1 of 60 samples over 15 ps (16.26 ps at ss) before the fine lock window and 9 of
       60 in the CI run of the README, where the window's devices gave the pump's devices a new
       mismatch draw, which accounts for most of the change (``doc/failures.rst``).
   * - Y2
     - Tap 0's NMOS capacitor and the dummy's were left unpaired, 9.24 um of gate kicking
       ``vctrl`` at each reference edge inside the detector's pulses.
     - high
     - The dummy's capacitor is of tap 0's size, so 43.56 um of gate rises and 43.56 um falls at
       each reference edge by the netlist's count. The balance bench takes its ``vctrl`` from the
       loop's own line.
     - ``loop`` prints ``vctrl_step_mv`` (``tests/test_loop_report.py``). At tt, ss and ff the step
       is 2.6, 3.6 and 11.6 mV (about 14 mV at tt before) and the static phase error 3.2, 1.9 and
       10.4 ps (5.3, 5.5 and 14.5 before); between the corners -3.1 ps at ``ff_hot`` and 3.5 ps at
       ``tt_lv_hot`` (``doc/crossings.rst``). With the fine lock window's loads on the detector the
       step is 2.7, 2.8 and 9.5 mV and the static phase error +4.2, -3.2 and -1.3 ps, -7.3 ps at
       ``ff_hot`` and +2.9 ps at ``tt_lv_hot``. The ripple did not fall (42, 50 and 67 mV), the loop
       lies within 3 ps of the balance bench at tt and ff but not at ss, and ``ff_hot`` is over 5 ps
       (``phase_error_between_corners`` on the pending list).
   * - Y3
     - The taps' falling edges set the lanes' INL (26.2 ps at ff against 31.25 ps).
     - medium
     - Split each stage's capacitance between its nodes in the ratio of the inverters' drive.
     - Measured: ``tuning`` prints tap 8's rise-less-fall split by band (``split_b0_ps`` to
       ``split_b7_ps``), and the datasheet plots it with the lanes' INL from the CI run of the README
       (commit e97bb0e): the INL is 4.7, 20.6 and 21.7 ps at tt, ss and ff, and the split runs from
       +6.1 to -15.7 ps at tt, +27.2 to +111.6 ps at ss and -16.5 to -79.7 ps at ff from band 0 to 7. Tried on the schematic line (``doc/crossings.rst``): the tap bank 1.84
       times the first node's with a smaller band step meets the band rows at ss and ff and halves
       the difference between their splits in band 7, but the split at ss still grows with the band
       and the line's power rises by 0.06 to 0.21 mW against the power row's 30 uW of margin at tt,
       so it was not taken into the line. Not repaired: ``lanes_inl_fall_gradient`` on the pending
       list.
   * - Y4
     - The taps loop jumps on release and creeps for up to 40 free cycles, and the lock bit waits
       51 ``clk_logic`` cycles after ``en`` for any loop gain.
     - medium
     - The taps bench opens its hold 1.55 ns after a ``ck0`` rise, where the free ``vctrl`` crosses
       its mean between two of the line's kicks, instead of inside the dip at the fall of ``ck0``,
       so the release moves tap 8 by -2.2 to +1.2 ps instead of about -22 ps. A fine lock window
       lets the sequencer leave its settle wait once the loop has settled.
     - Taps half: in the CI run of the README every one of the 60 ``taps`` samples gives a figure,
       55 on the least 8 free cycles after their last release and the slowest after 18.
       The slowest sample's creep was traced to the loop's own motion near lock, with the servo
       still (``doc/failures.rst``, the jump of the taps bench's release). Lock window: ``finewin``
       gives the window's edges at each corner (-46 to +48 ps at tt, -71 to +49 ps at ss, -32 to +39
       ps at ff, schematic), ``rtl/sim/window_tb.sv`` (``tests/test_rtl_line.py``) checks that the
       settle ends after 4 samples inside and not on short runs, and the logic bench's
       ``slow_gain_500_tt`` (gain 0.015) locks only once settled, and ``moving_500_tt``, with tap 8
       passing through the window, does not lock while it moves. ``model.lock_us`` fell from 2.63, 2.35 and 3.19 us
       to 2.19, 1.91 and 2.75 us, and the transistor loop's lock bit rises 480, 496 and 496 ns after ``en``
       at tt, ss and ff against 816 ns (``loop``, CI run of the README).
   * - Y5
     - CI took 99.9 minutes of wall time and 634 CPU minutes against 60 and 180.
     - high
     - Each bench runs only the cycles its figures need.
     - CI time by bench in the README. The clean-clone run of commit e97bb0e took 58.5 minutes of
       wall time and 338.8 CPU minutes on 8 cores, within 60 minutes, with ``loop`` at 75.1 CPU
       minutes (93.7 before) now that it stops at a lock bit that means settled, and ``taps`` at 71.2;
       its benches take 318 CPU minutes, still over 180 (``ci_cpu_minutes`` on the pending list, five
       attempts in ``doc/failures.rst``).

Review of the paired kicks, the fine lock window and the spread by group
------------------------------------------------------------------------

The dummy capacitor that pairs the line's kicks, the lock-point spread by group, the fine lock window
in the detector and the sequencer, and the taps bench's new release were read again, with the records
of a clean-clone CI run and held-out transistor loops at ss with 1.71 V and -40 C. Z1 is repaired in
the sequencer. Z2 and Z3 are measured and cut, and tap spacing stays open. Z4 is kept by adding
no device ahead of the existing ones. Z5's reasons are given again from the present decks, and its
MIM capacitor finding does not hold for the kit's models as this project loads them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - A loop that settled outside the fine lock window never locked. In the lock wait only samples
       that read correct and inside counted, and the timeout moved to the next slower band, or ended a
       range trial in ``range_high``. The window (-46 to +48 ps at tt, -71 to +49 ps at ss, -32 to +39
       ps at ff) is narrower than the static phase error row and than the lock point's spread with
       mismatch. At ss with 1.71 V and -40 C and 600 MHz only band 0 holds the reference, near the
       fast end of ``vctrl``, so a part whose lock point lies past the late edge walked the bands and
       ended in ``lock_fail``, or set ``range_high`` where band 0 was closed as a range trial.
     - high
     - A lock-wait timeout at which the pattern has read correct with both flags low for the last
       ``LOCK_COUNT`` samples locks in the band it holds, so the window only shortens the wait. A held
       flag, a harmonic pattern, band 7 and a range trial that cannot reach T end as before.
     - Logic bench case ``outside_window_600_ss`` (ss parameters, 600 MHz, tap 8 held 60 ps past the
       late edge by a charge taken from ``vctrl`` each cycle): a range trial that locks 1.233 us after
       release in band 0 with tap 8 at +112.5 ps, where the previous sequencer set ``range_high`` at
       the same time (``signoff sim signoff/coupe.toml logic``, model and RTL, 25 December 2026). The
       slow-gain and moving cases and every other case still pass, and so do the stand-in check's
       three false locks (``tests/test_rtl_line.py``). At ``ss_cold`` the window runs from -65.9 to
       +60.4 ps (``finewin``, schematic), and ``loop600`` with this sequencer locks in band 0, its
       lock bit 306 ns after ``en``, and settles 360 cycles after ``en`` at -0.8 ps (schematic blocks,
       extracted line, no mismatch, 25 December 2026, ``doc/crossings.rst``). That loop stayed inside
       the window, so no transistor run has yet locked on the timeout.
       A loop that still moves with a correct pattern at the timeout locks there, and a part that
       locks this way on the longest path at 400 MHz can take up to 4.52 us by the controller's count
       (``rtl/README.md``, Lock time), over the specification's 4 us.
   * - Z2
     - The pump's steering switches set the largest share of the lock-point spread (6.14 ps at tt),
       by the hand account through charge on ``sp`` at each steering change, with the sink pair
       near 0.3 ps.
     - high
     - Confirmed for the source pair and found larger for the sink pair. The up switch sits at its
       knee at the tt lock level and saturates at the ss and ff levels, so ``sp`` follows 0.76 to 0.86
       of a threshold step. The kit's ``nfet_01v8`` multiplies its mismatch by size factors (4.15 for a
       0.42 by 0.15 um finger), so the 17-finger sink pair differed by 19 mV sigma and gave 5.02 ps.
       The sink switches are now four 1.8 um fingers of the same width (8.6 mV), and the source and
       sink arrays are drawn in pairs that share each drain, which takes ``sp`` from 136 to 89 fF. Tied
       bodies on the up switches and switch drivers that make before they break were tried and not kept
       (``doc/failures.rst``).
     - ``bench/steering.sp`` prints ``sp`` and ``sn`` in each state, the switches' operating points and
       the offset per pair sigma (datasheet, "Steering nodes of the pump"). The groups' table split by
       pair at tt: up pair 3.09 to 2.18 ps, down pair 5.02 to 1.75 ps (20 and 8 samples after).
       The all-on sigma at tt, ss and ff is in the datasheet and ``doc/failures.rst``.
   * - Z3
     - The detector alone spread the lock point by about 4.8 ps, more than its share.
     - high
     - Its second buffer inverters, gated edges, flops, reset driver and output pairs were grown two to
       twelve times, leaving the first inverters on tap 8 and ``ck0`` as they were. The detector draws
       1.99 mW at tt (0.90 mW before), outside the power row.
     - The groups' table at tt on the same draws: input buffers 2.44 to 2.24 ps, logic 2.22 to
       0.84 ps, flops 3.57 to 1.43 ps, output pairs 2.03 to 1.04 ps, 5.27 to 2.97 ps together. The
       input buffers now lead, set by the first inverters, which stay. ``detector`` and ``finewin``
       at tt, ss and ff (the window's edges moved by under 0.5 ps).
   * - Z4
     - The tap-spacing verdict followed the mismatch draw, because devices added ahead of the pump
       gave it a new draw.
     - medium
     - No device was added or moved. Every change resized devices in place, so each keeps its draw,
       and a change of model (a trial that moved the source arrays to ``pfet_01v8``) was not kept
       because it drew the pump's later devices again. ``make taps-spread`` prints the lock point's mean
       and sigma beside the peak spacing error at each corner (``coupe/taps_spread.py``).
     - The groups' runs before and after on the same seeds correlate sample by sample. ``taps`` in the
       CI run, with ``make taps-spread``.
   * - Z5
     - Reasons in ``signoff/pending`` and the datasheet did not hold for the present decks, and the
       groups' copies were said to leave every MIM capacitor's mismatch on.
     - medium
     - Every reason was given again from the present decks with its corners. The kit's
       ``cap_mim_m3_1``, as the kit's combined models that this project loads define it, divides its
       mismatch by the square root of ``w*l*mult`` and has no ``mf``, so the groups' ``mult`` quiets it.
     - ``bench/mimquiet.sp`` (``signoff sim bench/groups.toml mimquiet --corner tt --samples 3``, 25
       December 2026): three 0.8 pF capacitors spread by 0.07 fF sigma plain and with ``mf=1e12``,
       and not at all with ``mult=1e12``. ``signoff/pending`` and the datasheet from the CI run of
       the README.
   * - D1
     - One trim held the lane duty only at code 20, its search's code.
     - high
     - Not mended, three attempts in ``doc/failures.rst``.
     - ``duty`` steps all 64 codes with the trim held (``duty_codes``, on ``signoff/pending``).
