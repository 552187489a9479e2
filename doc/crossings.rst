Crossing corners
================

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold,
high supply. The ranges of the specification also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI. The configuration is
``bench/crossings.toml``, and ``make crossings`` runs it again, with ``signoff sim
bench/crossings.toml BENCH --corner CORNER``. The ``tuning`` rows and the loop runs are from the
extracted line. Every other figure is from the schematic, and the benches behind them do not hold
the line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - typical
   * - ``ff_hot``
     - ff
     - 1.71 V
     - 125 C
     - typical
   * - ``ss_rclow``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_rchigh``
     - ff
     - 1.89 V
     - -40 C
     - high

Blocks
------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_rclow``
     - ``ff_rchigh``
   * - ``receiver``
     - duty (50 +- 3%)
     - 51.3%
     - 50.4%
     - 50.4%
     - 50.4%
   * - ``receiver``
     - delay
     - 137 ps
     - 113 ps
     - 136 ps
     - 93 ps
   * - ``detector``
     - reset pulse
     - 324 ps
     - 268 ps
     - 359 ps
     - 206 ps
   * - ``detector``
     - first ``dn`` for a lead of 0 and 500 ps
     - 569 ps, 818 ps
     - 449 ps, 758 ps
     - 605 ps, 854 ps
     - 357 ps, 699 ps
   * - ``pump``
     - worst up and down mismatch over the ``vctrl`` range
     - 6.5%
     - 3.0%
     - 6.5%
     - 1.3%
   * - ``pump``
     - preset and servo settling
     - 142 ns, 67 ns
     - 80 ns, 50 ns
     - 71 ns, 52 ns
     - 100 ns, 33 ns
   * - ``window``
     - ``vc_lo`` and ``vc_hi`` trip points
     - 0.349 V, 1.265 V
     - 0.348 V, 1.264 V
     - 0.348 V, 1.265 V
     - 0.386 V, 1.398 V
   * - ``window``
     - hysteresis, narrowest of four starts
     - 7.2 mV
     - 6.4 mV
     - 7.4 mV
     - 7.6 mV
   * - ``flop``
     - setup, clock to ``q``
     - 88 ps, 306 ps
     - 50 ps, 192 ps
     - 85 ps, 291 ps
     - 43 ps, 170 ps
   * - ``divider``
     - duty, clock to output
     - 50.4%, 880 ps
     - 50.2%, 564 ps
     - 50.4%, 864 ps
     - 50.1%, 484 ps
   * - ``lane``
     - interpolator step, least and most
     - 28.7 ps, 34.5 ps
     - 29.2 ps, 34.3 ps
     - 28.8 ps, 36.3 ps
     - 29.3 ps, 33.8 ps
   * - ``lane``
     - buffer duty at trims 0, 16 and 31
     - 44.5%, 52.3%, 59.1%
     - 38.9%, 49.1%, 58.2%
     - 39.7%, 50.1%, 59.6%
     - 44.2%, 50.4%, 55.8%
   * - ``tuning``
     - lowest and highest reference (rows: at most 400, at least 600 MHz)
     - 212 MHz, 619 MHz
     - 279 MHz, 816 MHz
     - 228 MHz, 616 MHz
     - 310 MHz, 1016 MHz
   * - ``tuning``
     - least band overlap (row: at least 10%)
     - 23.1%
     - 43.8%
     - 49.2%
     - 23.9%
   * - ``tuning``
     - tap 8 duty over the bands and levels
     - 48.9 to 53.3%
     - 49.9 to 51.2%
     - 47.0 to 48.6%
     - 51.8 to 54.4%

The detector's first ``dn`` after ``en`` lasts the lead plus the reset pulse at every crossing, so
the start latch arms on time there too. The pump's up and down currents part by 6.5% at the fast end
of the ``vctrl`` range (1.26 V) at ``ss_cold`` and ``ss_rclow``, where its PMOS source runs out of
headroom, against the 5% that the plan's budget of static phase error assumes. The 500 MHz lock points
at ss sit near 0.63 V, where the currents match within 0.1%, and a 6.5% mismatch through the 324 ps
reset pulse would add about 21 ps to the static phase error, within its 50 ps row.

The window comparator failed the first ``ss_cold`` run. Its hysteresis read 0.01 mV because the low
flag chattered for about a nanosecond at its trip point, with the selected reference kicked between
0.32 and 0.36 V by the input pair. A 0.2 pF capacitor now holds each selected reference, and the
table gives the figures after that change (the failure log has the note). The ``window`` rows come
from the bench that also starts from the false operating point and from both states of each flag,
with the linear ladder and the keepers in place (run on 23 December 2026). At every crossing the
lane's trim range still holds 50%, so the trim search can reach the duty row, and the line meets its
band rows.

On the schematic line with its wire estimates, tap 8 ran at up to 56.6% duty at ``ss_cold``. On the
extracted line it runs from 47.0% (``ss_rclow``) to 54.4% (``ff_rchigh``), and up to 54.6% at the
locked ff corner (case L3 of the design review), against the 47 to 53% that the ``pi`` bench covers.
Each mixer input is the pair (tap k, tap k+4), so this duty does not reach the lane clock to first
order, and ``pi`` at ff with the taps at 46% and 55% duty gave 4.1 and 2.7 ps of INL.

Loop at the ends of the reference range
---------------------------------------

The loop runs at 400 and 600 MHz at tt and at the locked ss and ff corners (``loop400`` and
``loop600``), at 450 MHz at ``ss_rclow`` (``loop450``) and at 550 MHz at ``ff_rchigh``
(``loop550``). These are the ``loop`` bench of the models configuration at another reference: the
blocks are schematics, the line is extracted, and the controller's RTL runs in the loop through
``d_cosim`` in the band that its search chooses against the model at that corner. ``make
crossings`` runs each of them after the block benches, and you can run one alone::

    signoff sim bench/crossings.toml loop600 --corner ss --out build/crossings/loop600-ss

The bench runs until the loop has settled. Once ``en`` has risen it checks the loop every 20
reference cycles, and it stops when the RTL's lock bit was already high where the last 20 cycles
began and ``vctrl``, sampled on each falling edge of ``ck0``, moved less than 1 mV over them. That
is half the 2 mV of the lock criterion, so the judged window sits clear of the limit. The run length
is capped before the run starts, because a finished ``d_cosim`` run cannot restart its Icarus image.
The cap counts from the rise of ``en`` and is three times the cycles that the model's gain g at its
lock point takes to bring the offset from the fast preset within 1 mV, ln(offset / 1 mV) / g, and
never less than the 408 cycles that the RTL needs to raise its lock bit, plus 80 cycles for the lock
bit's synchronisers and one judged window. The bench prints the model's gain (``model_gain``), the
cap (``cap_cycles``), whether the run settled within it (``settled``) and the ngspice CPU minutes
(``loop_cpu_minutes``). ``locked`` is judged by the loop report over the last 20 cycles, as the
Figures section of the architecture defines it. The fitted loop gain (``loop_gain``) is the decay a
cycle of the tap-8 error from 60 ps to 3 ps of its final value.

.. list-table:: Loop runs (schematic blocks, extracted line)
   :header-rows: 1

   * - Corner
     - Reference
     - Band
     - Lock time after ``en``
     - Settled
     - Static phase error
     - Fitted loop gain
     - Model gain
     - CPU minutes
   * - ss
     - 400 MHz
     - 1
     - 206 ns (lock bit 1020 ns)
     - yes, 440 cycles
     - -15.1 ps
     - 0.071
     - 0.078
     - 27.2 (25.1)
   * - ss
     - 600 MHz
     - 0
     - 207 ns (lock bit 680 ns)
     - yes, 440 cycles
     - +9.1 ps
     - 0.026
     - 0.035
     - 26.2 (24.1)
   * - ff
     - 400 MHz
     - 7
     - 254 ns (lock bit 1020 ns)
     - yes, 440 cycles
     - -17.0 ps
     - 0.040
     - 0.072
     - 30.0
   * - ff
     - 600 MHz
     - 3
     - 166 ns (lock bit 680 ns)
     - yes, 440 cycles
     - -15.8 ps
     - 0.045
     - 0.065
     - 32.8 (29.6)
   * - tt
     - 500 MHz
     - 2
     - 185 ns (lock bit 816 ns)
     - yes, 440 cycles
     - -13.3 ps
     - 0.057
     - 0.064
     - 26.9 (24.5)
   * - tt
     - 600 MHz
     - 1
     - 169 ns (lock bit 680 ns)
     - yes, 440 cycles
     - -11.1 ps
     - 0.049
     - 0.062
     - 27.1 (24.8)
   * - ``ss_rclow``
     - 450 MHz
     - 1
     - 143 ns (lock bit 906 ns)
     - yes, 440 cycles
     - +0.9 ps
     - 0.077
     - 0.101
     - 33.4 (30.7)
   * - ``ff_rchigh``
     - 550 MHz
     - 3
     - 354 ns (lock bit 742 ns)
     - yes, 440 cycles
     - -19.3 ps
     - 0.015
     - 0.035
     - 37.1 (33.8)

Each run above was made once, with the mid-window search and the window comparator's DC paths in the
tree, on 23 December 2026. The lock time is the first ``ck0`` edge from which every later 20-cycle
window meets the lock criterion, and the RTL's lock bit follows in brackets. Every run that settled
did so at the first check after the lock bit, because ``vctrl`` had settled earlier. The static
phase error is the mean tap-8 error over the last 20 cycles (negative when tap 8 is early). The CPU
minutes are those of the whole bench, with the ngspice run in brackets. The tt row at 500 MHz is the
``loop`` bench of the models configuration (``signoff sim signoff/coupe.toml loop --corner tt``),
which also gave 5.62 mW against the 6 mW power row, 0.63 mW of it in the pump. A first run at ff and 400
MHz was stopped 220 cycles after ``en``, before it settled, and the row is a second run to the end. The loop at tt and 400 MHz was not run again with
this bench.

At ss and 600 MHz the first run never closed the loop (47.6 CPU minutes). In band 0 at the fast
preset (``vctrl`` at 1.233 V) tap 8 leads ``ck0`` by 44 ps, so the line is short, but the ``q8`` flop
cannot capture so small a lead at ss (its setup is about 85 ps at the ss crossings). The flops read
00011110, a line long only between taps 7 and 8. From reset the range check closes such a band 0 as
a range trial, which is how the controller locks against the model there, but the bench fixes the
band through the BAND register, and a fixed start went straight to the close, which took the read
for long and failed until the cap. A fixed band 0 that reads long only between taps 7 and 8 is now
closed as a range trial too, and the run in the table is the one made after that change.

Loop gain
~~~~~~~~~

The loop budget of the architecture keeps the gain within 0.02 and 0.2 a cycle. Every fitted gain
above lies inside that range except at ``ff_rchigh`` and 550 MHz, where band 3 gives 0.015 (and band
2 gave 0.014 in the run that held it). The transistor gains lie 9 to 56% below the model's. Part of
the difference at ``ff_rchigh`` came from the bench's time step, as the next section shows. At T/200
the same loop fits 0.017 over its whole approach, and its ``vctrl`` motion falls by a constant 0.6
every 20 cycles from 140 cycles after ``en`` to lock, a gain of 0.025 a cycle near the lock point,
against the model's 0.035 there. The fit starts 60 ps from lock, and whether a lower gain
there accounts for the difference was not checked. That corner stays on the pending list
(``crossing_loop_gain_ff_rchigh``), and the rest of the gap to the model is not explained.

.. list-table:: Loop runs at a step limit of T/200 (schematic blocks, extracted line)
   :header-rows: 1

   * - Corner
     - Reference
     - Band
     - Lock time after ``en``
     - Settled
     - Static phase error
     - Fitted loop gain
     - Model gain
     - ngspice CPU minutes
   * - tt
     - 500 MHz
     - 2
     - 189 ns (lock bit 816 ns)
     - yes, 440 cycles
     - -15.4 ps
     - 0.056
     - 0.064
     - 60.9
   * - ``ff_rchigh``
     - 550 MHz
     - 3
     - 315 ns (lock bit 742 ns)
     - yes, 440 cycles
     - -22.1 ps
     - 0.017
     - 0.035
     - 61.6

These are ``loop500fine`` and ``loop550fine`` of the crossings configuration, each run once on 23
December 2026 while a whole CI run shared the machine, so their CPU minutes are high. At tt the
static phase error moves 2.1 ps from the T/100 run of the CI bench and the fitted gain 2%.

Slow approach near lock
~~~~~~~~~~~~~~~~~~~~~~~

At ``ff_rchigh`` and 550 MHz the approach at the loop bench's step limit (T/100) slows near lock,
which the plan review read as a second pole of about 100 cycles (W3). One run held band 2 and saved
the pump's inner nodes. The tap-8 error fell from -318 to -30 ps in the first 100 cycles after
``en``. Then ``vctrl`` crept down from 541 to 518 mV at 0.08 to 0.1 mV a cycle while the error went
from -30 to -16 ps, about 10 times slower than the model's gain of 0.062 a cycle there gives. Over
the creep every node of the pump followed ``vctrl`` with a fixed offset, so neither the servo nor
the dump node holds a slow state.

The source is the simulator's time step, not the circuit. The ``charge`` bench holds ``vctrl`` in
5 mV steps in the placed loop (the receiver from 50 ohm, the drawn line with its loads and flops, the
detector on ``ck0`` and ``tap8`` and the pump, band 2) and reads the net charge a cycle into the held
``vctrl`` and the tap-8 error at each step, at T/100 and at T/200:

    signoff sim bench/crossings.toml charge --corner ff_rchigh --out build/crossings/charge-ff_rchigh

.. list-table:: Net charge a cycle into the held ``vctrl`` (``ff_rchigh``, 550 MHz, band 2, schematic blocks, extracted line)
   :header-rows: 1

   * - ``vctrl``
     - Tap-8 error, T/100
     - Charge, T/100
     - Tap-8 error, T/200
     - Charge, T/200
   * - 505 mV
     - -6.7 ps
     - -2.91 fC
     - -8.9 ps
     - -2.49 fC
   * - 510 mV
     - -10.2 ps
     - -2.23 fC
     - -12.2 ps
     - -1.71 fC
   * - 515 mV
     - -13.1 ps
     - -1.91 fC
     - -15.2 ps
     - -1.56 fC
   * - 520 mV
     - -16.0 ps
     - -0.39 fC
     - -18.3 ps
     - -0.95 fC
   * - 525 mV
     - -18.9 ps
     - -0.21 fC
     - -21.4 ps
     - -0.12 fC
   * - 530 mV
     - -21.9 ps
     - -0.19 fC
     - -24.4 ps
     - +0.35 fC
   * - 535 mV
     - -25.1 ps
     - +0.56 fC
     - -27.4 ps
     - +1.24 fC
   * - 540 mV
     - -28.2 ps
     - +0.30 fC
     - -30.5 ps
     - +1.66 fC
   * - 545 mV
     - -31.0 ps
     - +1.24 fC
     - -33.4 ps
     - +2.06 fC
   * - 550 mV
     - -33.9 ps
     - +2.45 fC
     - -36.4 ps
     - +2.71 fC
   * - 555 mV
     - -36.9 ps
     - +3.10 fC
     - -39.4 ps
     - +3.49 fC
   * - 560 mV
     - -40.0 ps
     - +3.15 fC
     - -42.4 ps
     - +3.93 fC
   * - 565 mV
     - -42.9 ps
     - +3.37 fC
     - -45.3 ps
     - +4.60 fC

The run was made once, on 23 December 2026, while a CI run shared the machine. A positive charge is
net down charge, which lowers ``vctrl`` and slows the line. At T/100 the charge stays within 0.2 fC
from -16 to -22 ps of error and falls from -25 to -28 ps, while at T/200 it rises at every step. At
T/100 the net charge is the difference of two pulses of about 40 fC, integrated over steps of 18 ps,
and it carries up to about 1.4 fC of error (7 ps against the 5 ps run below) that changes with where
the edges fall on the time grid. Near balance that error forms the flat steps in which the loop
crept. At a step limit of 5 ps (a run of the same circuit made while designing) the charge rises by
0.52 to 0.64 fC every 5 mV, 0.19 fC a ps of error, with its zero at -22.3 ps. The detector and pump
alone, driven from equal inverters with ``vctrl`` held, fall evenly with the error at tt, ss, ff and
``ff_rchigh`` and at three levels of ``vctrl`` each, with local slopes within 12% of each other (5
ps step, runs made while designing). Their balance there lies at +6 to +9 ps of ``fb`` delay at tt,
+17 to +21 ps at ss and -1 to -4 ps at ff, which the matching of the detector and pump must bring
together.

No circuit was changed for this. The loop bench takes its step limit as a parameter (``steps``, 100
a period), the crossing loops that judge the approach run at 200, and with it the loop at
``ff_rchigh`` settles on one time constant (table above). CI's ``loop`` stays at T/100, which
costs about half the CPU minutes and moves the static phase error at tt by 2.1 ps.

Window comparator at ``ss_rclow``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_rclow`` the characterisation found the window comparator's trip points at 0.349 and 1.265 V,
and the loop locked in band 1 at 0.668 V. ``vc_lo`` fell 32 ns into the run, as the fast preset
lifted ``vctrl``, and neither flag rose again. This is the case in which the comparator's selected
references, with no DC path, had converged to a false operating point with both flags high (plan
review, W9). With a DC path on each selected reference it starts from its one operating point.

Whole search on transistors
---------------------------

``search600`` and ``search400`` run the ``loop`` bench with ``--search``: the controller's image
writes no band, so the RTL runs its range check, band search and close from reset on the
transistor loop. The report fails a record whose band is not the one the controller closes against
the model at that corner. Each run was made once, on 24 December 2026, while up to ten other
single-thread runs shared the machine.

.. list-table:: Whole search from reset (schematic blocks, extracted line)
   :header-rows: 1

   * - Corner
     - Reference
     - Band, transistors
     - Band, model
     - ``en`` from reset
     - Lock bit from reset (model)
     - Static phase error
     - Verdict
   * - ss
     - 400 MHz
     - 1
     - 1
     - 1452 ns
     - 2472 ns (2350 ns)
     - +12.2 ps
     - pass
   * - tt
     - 600 MHz
     - 1
     - 0
     - 985 ns
     - 1665 ns (1473 ns)
     - +2.9 ps
     - fails on its band

At tt and 600 MHz the transistor search closed band 1 and locked there with 2.9 ps of static phase
error, while against the model it closes band 0 at 0.479 V. Both bands hold 600 MHz, so the chip
locks, but the model's search does not predict the band. The case stays on ``signoff/pending``
(``search_tt600_band``).

The model's choice there is a boundary case. At the search level (0.550 V) the model puts band 0's
delay at 1610.5 ps, 56.2 ps short of the 1666.7 ps period, and the flop's rising setup time at
57.8 ps, so tap 8 misses the flop's setup by 1.6 ps (0.1% of T) and band 0 reads long. Stepped by
0.5 MHz, ``model.dll.search_band`` with the committed tt parameter set chooses band 1 up to
599.0 MHz and band 0 from 599.5 MHz. The band ends of the model match the ``tuning`` bench within
1%, ten times this margin, so the model cannot predict the band at 600 MHz at tt, and the transistor
line read band 0 short there. These figures are from the model alone (``tests/cases`` tt parameter
set), computed on 24 December 2026; no transistor run measured the flops' margin at the search
level.

Range trial at ss and 620 MHz
-----------------------------

``trial620`` runs the loop bench with ``--trial`` at ss and 620 MHz. In the model band 0's delay is
1.0038 T at the fast-end flag and 1.0071 T at the fast preset, so the range check closes band 0 as
a trial and the trial ends in ``range_high`` (0.729 us from reset, ``logic.run lock``). The report
requires one rise of ``en``, ``range_high`` set, no lock bit and the sequencer stopped.

On transistors (one run, 24 December 2026, 36.8 CPU minutes of ngspice) ``en`` rose at 373 ns and
band 0 locked: the lock bit rose and ``vctrl`` settled 440 cycles after ``en``. The extracted line
reaches 620 MHz at ss where the model puts it 0.4% long, within the 1% to which the model's band
ends match ``tuning``, so this reference is not a trial on transistors. The case stays on
``signoff/pending`` (``trial_ss620``).

``trial650`` runs the trial at 648.6 MHz, 1.05 times band 0's reach in the model, as the logic case
``range_trial_ss`` does. On transistors (one run, 24 December 2026, 25.6 CPU minutes of ngspice)
``en`` rose once at 358 ns, ``vctrl`` ran to the fast end (1.334 V), ``vc_hi`` was held and
``range_high`` rose 444 ns after ``en``, with no lock bit and the sequencer stopped. The trial ends
in ``range_high`` on transistors as it does against the model.

Between the corners
-------------------

``loop535`` at ``ff_hot`` (ff, 1.71 V, 125 C) and ``loop415`` at ``tt_lv_hot`` (tt, 1.71 V, 125 C)
run the loop bench at the references where the static phase error was largest, and ``taps`` runs
the taps bench without mismatch at 500 MHz there and at ss and ff. Each run was made once, on 24
December 2026.

.. list-table:: Static phase error and wrap interval (schematic blocks, extracted line)
   :header-rows: 1

   * - Corner
     - Loop reference and band
     - Static phase error (loop)
     - Wrap interval error at 500 MHz (taps)
     - Tap duty at 500 MHz (taps)
   * - ``ff_hot``
     - 535 MHz, band 1
     - +5.0 ps
     - -7.6 ps
     - 51.3 to 51.6%
   * - ``tt_lv_hot``
     - 415 MHz, band 2
     - +6.5 ps
     - -7.5 ps
     - 50.7 to 51.4%
   * - ss
     - (CI ``loop``)
     - (CI)
     - -5.6 ps
     - 50.1 to 51.4%

The static phase error is 5.0 and 6.5 ps at these points, against 31.4 and 24.0 ps before the
detector and pump were matched, and the wrap interval before mismatch is 7.6 ps short. Both are
still over 5 ps (``phase_error_between_corners`` on ``signoff/pending``).

The detector and pump alone do not move with supply and temperature. The ``balance`` bench, which
drives one detector and pump from two receivers with tap loads and holds ``vctrl`` at 0.85 V in
band 2 at 500 MHz, balances at +2.96 ps at ``tt_lv_hot`` and +3.27 ps at ``ff_hot`` without
mismatch (``signoff sim bench/crossings.toml balance``, one run each, 24 December 2026, schematic),
against +3.8, +3.9 and +1.2 ps at tt, ss and ff. The detector's inputs, its reset and the pump's
sources therefore hold their balance within 1 ps between the corners, and the loop's further 2 to
3.5 ps comes from what the balance bench leaves out: the ripple and kickback of the line on
``vctrl``, tap 8's own load, and the loop's reference and lock level (415 and 535 MHz, against the
bench's 500 MHz at 0.85 V). Those were not separated further, and nothing was mended.

The same bench held at the CI loop's own lock level and band at 500 MHz (0.803 V in band 2 at tt,
0.625 V in band 0 at ss, 0.588 V in band 4 at ff; copies of the ``balance`` deck that ``signoff sim``
wrote, with ``vc`` and ``band`` changed, run once each with ngspice on 24 December 2026, schematic)
balances at +3.61, +1.48 and -1.08 ps. Against the CI loop's static phase error of 5.3, 5.5 and
14.5 ps, the loop adds 1.7, 4.0 and 15.5 ps to the detector and pump's own balance, so most of the
error at ff comes from the loop and not from the detector and pump. The loop's ``vctrl`` ripple is
42, 46 and 68 mV at tt, ss and ff, and tap 8 carries the line's own loads where the bench's inputs
carry modelled ones; which of these adds the 15.5 ps at ff was not run.
At ff without mismatch the taps bench failed: its loop did not come within 2 ps of its lock point,
and the run was not repeated then. With the kicks paired it settles (below).

Kicks of the line paired
------------------------

The line's NMOS capacitors kick ``vctrl`` at every edge of the reference. Tap k rises while tap
k + 4 falls, so the stage capacitors cancel in pairs, but tap 0's capacitor and the dummy's on
``n9a`` were left over, 9.24 um of gate rising at each rising reference edge. The dummy's capacitor
is now of tap 0's size (17.6 um), so by the netlist's count 43.56 um of gate rises and 43.56 um falls
at each reference edge (``spice/dline.spice``). The line was drawn again (``dline`` SIGNOFF PASS,
``line_spacing`` 2.3 ps at worst), and its power rose by 48 uW at tt.

The loop bench now prints ``vctrl_step_mv``, the mean of ``vctrl`` while ``ck0`` is high less its
mean while ``ck0`` is low over the judged window, which was about 14 mV at tt before. The
``balance`` bench drives its ``vctrl`` from the loop's own extracted line on ``ref`` through a 5k
hold, with a second line on ``fb`` on a quiet copy of the level, so the kicks and the pump's pulses
ride on ``vctrl`` as in the loop.

.. list-table:: Loop and balance with the kicks paired (schematic blocks, extracted line, one run each, 25 December 2026)
   :header-rows: 1

   * - Corner
     - Loop reference and band
     - Static phase error (loop), before
     - ``vctrl`` step, ripple (loop)
     - Balance at the loop's level, ideal hold before
   * - tt
     - 500 MHz, band 2
     - +3.2 ps, +5.3 ps
     - 2.6 mV, 42 mV
     - +3.65 ps, +3.61 ps
   * - ss
     - 500 MHz, band 0
     - +1.9 ps, +5.5 ps
     - 3.6 mV, 52 mV
     - +9.14 ps, +1.48 ps
   * - ff
     - 500 MHz, band 4
     - +10.4 ps, +14.5 ps
     - 11.6 mV, 67 mV
     - +2.00 ps, -1.08 ps
   * - ``ff_hot``
     - 535 MHz, band 1
     - -3.1 ps, +5.0 ps
     - 6.3 mV, 63 mV
     -
   * - ``tt_lv_hot``
     - 415 MHz, band 2
     - +3.5 ps, +6.5 ps
     - 3.0 mV, 58 mV
     -

The loops are ``signoff sim signoff/coupe.toml loop --corner C`` and ``loop535`` and ``loop415`` of
the crossings configuration; the balance runs are ``signoff sim bench/crossings.toml balance
--corner C --at vc=V --at band=B`` at the model's lock levels (0.803, 0.625 and 0.588 V in bands 2,
0 and 4), as before. The loops' mean ``vctrl`` over their judged windows lay 17, 14 and 25 mV lower
(0.785, 0.611 and 0.563 V).

The static phase error fell at every point and is 5 ps or less everywhere but at ff, where it is
10.4 ps. The step across the reference edge fell from about 14 mV to 2.6 mV at tt, but the ripple
did not fall: it is now set by a dip at the falling edge of ``ck0``, 30 mV deep at tt and 60 mV at
ff, that lasts about half a stage. At that edge taps 0 and 8 fall while tap 4 rises, and a falling
node's capacitor gives up its channel early in its swing while a rising node's forms late, so the
pair's charge is apart in time by an edge, and the dummy's and stage 1's capacitors answer half a
stage later. The same happens at the rising edge with the opposite sign, where it falls inside the
detector's pulses. At ff the step across the reference edge is still 11.6 mV.

With the line's kicks on ``vctrl`` the balance bench gives +3.65, +9.14 and +2.00 ps, so the loop
lies within 0.5 ps of it at tt but 7.2 ps below it at ss and 8.4 ps above it at ff. The ss run
settled for 40 cycles; the same deck settled for 100 cycles (run with ngspice outside signoff)
gave +8.74 ps. The detector's inputs in the loop carry their own loads (``ck0`` the flop clocks,
the divider and the reference wire, tap 8 the flop input, four lanes' interpolator inputs and its
trunk), where the bench gives both the line input's loads and 37 fF; that difference was not run.
The loop at ff and the loop against the bench at ss and ff stay on ``signoff/pending``
(``phase_error_between_corners``).

The fine lock window then added two flops, a two-inverter delay and two dummy loads to the detector,
behind its input buffers. The same loops and balance runs were made again (the loops at tt, ss and
ff in the clean-clone CI run of commit e97bb0e, the rest one run each with the same commands, 25
December 2026).

.. list-table:: Loop and balance with the fine lock window (schematic blocks, extracted line)
   :header-rows: 1

   * - Corner
     - Static phase error (loop), before the window
     - ``vctrl`` step, ripple (loop)
     - Balance at the loop's level, before the window
   * - tt
     - +4.2 ps, +3.2 ps
     - 2.7 mV, 42 mV
     - +3.31 ps, +3.65 ps
   * - ss
     - -3.2 ps, +1.9 ps
     - 2.8 mV, 50 mV
     - +9.22 ps, +9.14 ps
   * - ff
     - -1.3 ps, +10.4 ps
     - 9.5 mV, 67 mV
     - +1.29 ps, +2.00 ps
   * - ``ff_hot``
     - -7.3 ps, -3.1 ps
     - 5.4 mV, 61 mV
     -
   * - ``tt_lv_hot``
     - +2.9 ps, +3.5 ps
     - 3.0 mV, 57 mV
     -

The balance bench moved by under 1 ps, while the loop moved by -5.1 ps at ss, -11.7 ps at ff and
-4.2 ps at ``ff_hot``. The static phase error is now 5 ps or less at tt, ss, ff and ``tt_lv_hot``
and 7.3 ps at ``ff_hot``, and the loop lies within 3 ps of the balance bench at tt and ff but 12.4
ps below it at ss. The window's loads on the detector's buffered inputs are matched by count (one
flop clock, one flop input and one small inverter on ``refi``, two flop inputs and one small
inverter on ``fbi``), and the balance bench carries them too, so what moves the loop and not the
bench was not found. The row stays on ``signoff/pending``.

The taps bench without mismatch (``signoff sim bench/crossings.toml taps --corner C``, one run each,
25 December 2026) now settles at ff, where it did not before, and the wrap interval before mismatch
is shorter. The table gives the runs after the bench's hold was moved to open 1.55 ns after a
``ck0`` rise (``doc/failures.rst``, the jump of the taps bench's release), with the runs that
opened it at 1.0625 ns in the column "before".

.. list-table:: Taps without mismatch at 500 MHz with the kicks paired (extracted line)
   :header-rows: 1

   * - Corner
     - Band
     - Spacing error, worst interval
     - Wrap interval error, before
     - Free cycles after the last release, releases (before)
     - Release's move of the tap 8 error (before)
     - Tap duty
   * - ff
     - 4
     - 1.1 ps, tap 7 to 8
     - -0.02 ps, -1.1 ps without a figure
     - 8, one release (17, two)
     - -0.6 ps (-24.8 ps)
     - 51.1 to 53.6%
   * - ``ff_hot``
     - 2
     - 2.6 ps, wrap
     - -2.6 ps, -2.9 ps
     - 8, two releases (31, two)
     - +0.5 ps (-20.2 ps)
     - 51.3 to 51.5%
   * - ``tt_lv_hot``
     - 1
     - 3.9 ps, wrap
     - -3.9 ps, -3.3 ps
     - 8, two releases (34, two)
     - +0.6 ps (-23.6 ps)
     - 50.7 to 51.4%

Opened at 1.0625 ns the hold let go inside the dip at ``ck0``'s falling edge, 23 to 25 mV below
the free ripple's mean, so the free level came out that much higher. Opened at 1.55 ns the release
moves the tap 8 error by under 1 ps in these runs. ``ff_hot`` and ``tt_lv_hot`` still take a
second release, because their free lock point lies 3 to 4 ps above the held level's error, which
the first 10 free cycles do not reach.

Model at the ends of supply and temperature
-------------------------------------------

``model`` runs at ``tt_hv_cold`` (tt, 1.89 V, -40 C) and ``tt_lv_hot`` (tt, 1.71 V, 125 C). The
characterisation now runs a band up to four times until the line's delay tracks its period. At
``tt_hv_cold`` band 0 converged on its third run, and the model gave a lock time of 2.77 us and a
drift margin of 4.24%. At ``tt_lv_hot`` every band converged within two runs, with 0.278 ps of
random jitter. Both runs were made once while designing, before the last change of the loop deck.

The lanes' INL
--------------

The lanes' INL is 6.4, 20.4 and 26.2 ps at tt, ss and ff (``lanes``, one run a corner, 24 December
2026), against 2.8 to 4.7 ps for one interpolator on ideal taps (``pi``). At ss the deviation jumps
by about 26 ps between codes 0 to 31 and 32 to 63, in octants 3 and 7. The interpolator's octants 0
to 3 take taps 1 to 4 against taps 5 to 8, and octants 4 to 7 the reverse.

The taps bench at ss without mismatch puts every rising edge within 4 ps of its place, but the
falling edges are late by 28.2 ps at tap 1 and by less along the line, down to 6.5 ps at tap 8
(duty 51.4 to 50.1%). One interpolator fed with one recorded period of these taps, repeated, gave
20.5 ps and followed lane 0 of ``lanes`` within about 1 ps at every code. With the recorded rises
and ideal falls it gave 6.0 ps, with the recorded falls and ideal rises 17.1 ps, and with every
fall 18.1 ps late by the same amount 4.5 ps. The gradient of the taps' fall delay along the line
therefore sets the lanes' INL at ss. The interval between taps 4 and 5 adds about 1.5 ps and the
interpolator's input stage about 2 ps. The ``pi`` bench moves every tap's fall together when it
sweeps duty, so it cannot show this error. These decks were run outside the project's benches and
ff was not measured. The line's fall delays have not been equalised
(``lanes_inl_fall_gradient`` on ``signoff/pending``).

The records of the clean-clone CI run of 24 December 2026 (README) show the same gradient at each
corner, and its size follows the lanes' INL. The mean duty of each tap over the ``taps`` samples
with a figure puts each tap's fall late of its place by (duty - 50%) T:

.. list-table:: Fall of each tap late of its place, mean over the ``taps`` samples (extracted line, with mismatch)
   :header-rows: 1

   * - Corner (band, samples)
     - Tap 1
     - Tap 4
     - Tap 8
     - Tap 8 less tap 1
     - Lanes' INL
   * - tt (2, 20)
     - 9.5 ps
     - 15.0 ps
     - 11.2 ps
     - +1.8 ps
     - 6.4 ps
   * - ss (0, 19)
     - 26.5 ps
     - 23.0 ps
     - 0.4 ps
     - -26.1 ps
     - 20.4 ps
   * - ff (4, 15)
     - 18.2 ps
     - 45.9 ps
     - 67.3 ps
     - +49.1 ps
     - 26.2 ps

The ``tuning`` bench of the same run gives tap 8's rise delay less its fall delay from ``ck0`` in
every band. It grows with the band at each corner, with opposite signs at ss and ff: from +4.5 ps in
band 0 to -22.8 ps in band 7 at tt, from +22.1 to +101.0 ps at ss and from -14.1 to -81.7 ps at ff
(all at the fast preset). Each stage is two inverters, so a stage's rise and fall each pass one
pull-up and one pull-down, and the two inverters' own splits cancel where each drives the same load
for its width. The NMOS capacitors are scaled to their inverters (``spice/dline.spice``), but both
nodes carry equal bank units while the second inverter is about 1.8 times as wide as the first, so
the first node carries more bank for its width.

That was tried once on the schematic line (``tuning`` at ss and ff through ``signoff sim``, a
configuration without the drawn line, 24 December 2026, in a scratch copy that was not kept): the
tap node's bank units and switches, and those of tap 0, were made 1.84 times larger, as the second
inverter is to the first. At ff tap 8's split at the fast preset went from -8.3 ps in band 0 and
-73.1 ps in band 7 to +0.1 and -13.3 ps, and the tap 8 duty over the bands and levels from 50.8 to
53.4% to 50.0 to 50.9%. At ss it did not fall: +11.3 and +84.5 ps before, +13.6 and +105.1 ps after,
about 2% of the delay in band 7 both times, so at ss the split has another cause that this run does
not show. The larger bank also cut the band overlap at ss from 29.1% to 7.8%, under the 10% row, so
the change cannot go in as it was tried. The line is unchanged.

Four more single changes to the stage were run the same way (one ``tuning`` run at ss and at ff
each, schematic line, scratch copies not kept). The table gives tap 8's split at the fast preset in
bands 0 and 7, as a share of the delay.

.. list-table:: Tap 8 rise-less-fall split, schematic line, fast preset
   :header-rows: 1

   * - Stage
     - ss, band 0
     - ss, band 7
     - ff, band 0
     - ff, band 7
     - ss overlap
   * - As committed
     - +0.87%
     - +1.94%
     - -1.05%
     - -3.42%
     - 29.1%
   * - Tap node's bank 1.84 times larger
     - +1.02%
     - +1.99%
     - +0.01%
     - -0.51%
     - 7.8%
   * - Tap node's NMOS capacitor 15.4 um, its driver's share as on the first node
     - +0.86%
     - +1.95%
     - -1.40%
     - -3.62%
     - 25.4%
   * - First inverter's PMOS 7.8 um (from 7.0)
     - +6.15%
     - +8.08%
     - +5.31%
     - +4.06%
     - 29.1%
   * - Second inverter's PMOS 14 um (from 12.65)
     - -4.50%
     - -2.75%
     - -6.21%
     - -8.38%
     - 29.6%
   * - Second inverter's NMOS 5.0 um (from 5.5)
     - -4.07%
     - -2.57%
     - -5.12%
     - -7.56%
     - 29.1%

A 10% change of one inverter's pull-up to pull-down ratio moves the split by 4 to 7.5% of the delay,
at ss and ff in the same direction, so the ratios set the split's level. What a line needs is a
small difference between ss and ff: as committed it is 1.9% of the delay in band 0 and 5.4% in band
7. The larger tap bank brings it to 1.0% and 2.5%, and the other four changes leave it at 0.8 to
2.3% and 4.0 to 5.6%. A tap bank scaled to its inverter with the ratios then set to centre the
split would be the next trial; it would also need the band steps set again for the overlap row.

That trial was run next (one ``tuning`` run at ss and at ff for each variant, schematic line, a
configuration with only ``tuning`` and the stage's netlist taken from the scratch copy, 25 December
2026, not kept). The tap node's and tap 0's bank units were made 1.84 times the area of the first
node's, and their switches 1.84 times as wide, and the band step was cut until the ss overlap came
back above 10%: square MIM units of 2.955 um on the first node and 4.01 um on the tap node, against
3.15 um on both. One inverter's ratio was then moved to centre the split. The two baseline runs gave
the committed row of the table above to the printed digit.

.. list-table:: Tap 8 rise-less-fall split, scaled tap bank with a smaller band step
   :header-rows: 1

   * - Stage
     - ss, band 0
     - ss, band 7
     - ff, band 0
     - ff, band 7
     - ss overlap
     - fmin at ff, fmax at ss
   * - As committed
     - +0.88%
     - +1.94%
     - -1.05%
     - -3.42%
     - 29.1%
     - 397.1 MHz, 774.0 MHz
   * - Tap bank 1.84 times the first node's, step cut to 0.88 of the unit's area
     - +1.03%
     - +1.96%
     - -0.00%
     - -0.48%
     - 18.4%
     - 362.3 MHz, 755.3 MHz
   * - As above, first inverter's PMOS 6.92 um (from 7.0)
     - +0.45%
     - +1.36%
     - -0.81%
     - -1.22%
     - 18.4%
     - 362.4 MHz, 756.0 MHz
   * - As above, first inverter's NMOS 3.03 um (from 2.99)
     - +0.33%
     - +1.22%
     - -0.83%
     - -1.12%
     - 18.2%
     - 364.7 MHz, 760.2 MHz

Every variant meets the band rows at ss and ff, and the last one brings the difference between ss
and ff from 1.9% to 1.2% of the delay in band 0 and from 5.4% to 2.3% in band 7. At ss the split
still grows with the band, so the falls that set the lanes' INL at ss are not removed. The larger
tap bank also raises the line's power at the 500 MHz lock point, from 2.98 to 3.04 mW at ss and
from 5.55 to 5.76 mW at ff, while the power row at tt has about 30 uW of margin. No tt run was made,
and the line was not drawn, extracted or run in ``loop``, ``taps``, ``lanes`` or ``duty``, so the
variant was not taken into the line. Two straight-line points suggest that a tap bank near 2.4 times
the first node's would make the split grow equally with the band at ss and ff; that was not run.

Lock outside the fine window at ``ss_cold``
-------------------------------------------

The sequencer locks early once tap 8 has read inside the detector's fine lock window for 16 samples.
A loop that settles outside the window, which mismatch can cause, now locks in its own band at the
lock-wait timeout, provided the pattern has read correct with both flags low for its last 16
samples (``rtl/README.md``, Sequence). At ``ss_cold`` and 600 MHz only band 0 holds the reference,
near the fast end of ``vctrl``, where the pump's currents part most, so the window and the loop were
run there with this sequencer, once each on 25 December 2026::

    signoff sim bench/crossings.toml finewin --corner ss_cold
    signoff sim bench/crossings.toml loop600 --corner ss_cold

.. list-table:: Fine lock window at ``ss_cold`` (``finewin``, schematic detector)
   :header-rows: 1

   * - Edge
     - Tap-8 error at the edge
     - After a sample inside, after one outside
   * - Early
     - -65.9 ps
     - -70.4 ps, -61.5 ps
   * - Late
     - +60.4 ps
     - +63.7 ps, +57.1 ps

The window is 63.1 ps wide on either side of its centre at -2.8 ps, against -71 to +49 ps at the
locked ss corner, so at ``ss_cold`` its late edge lies 11 ps further out.

.. list-table:: Loop at 600 MHz at ``ss_cold`` (``loop600``, schematic blocks, extracted line, no mismatch)
   :header-rows: 1

   * - Band
     - Lock time after ``en``
     - Settled
     - Static phase error
     - Fitted loop gain, and of ``vctrl``'s last approach (``tail_gain``)
     - Model gain
     - CPU minutes
   * - 0
     - 462 ns (lock bit 306 ns)
     - yes, 360 cycles
     - -0.8 ps
     - 0.0073, 0.0105
     - 0.033
     - 27.2 (23.6)

Tap 8 read inside the window from the release of ``en`` (-51.4 ps), so the lock bit rose on 16
samples inside, at the earliest time the sequencer allows. Tap 8 was then at -31.5 ps, 30.7 ps from
where it settled, and it came within 5 ps of that point 427 ns after ``en``. The lock-wait timeout
comes at least 568 reference cycles after ``en``, so it was not reached. A part with mismatch that
settles outside the window has not been run on transistors. The bench's cap (594 cycles here) is
sized for a lock bit inside the window, and a lock on the timeout can come as late as 792 cycles
after ``en``.

Loop at the ends of the range with the cut spread
--------------------------------------------------

``loop400`` and ``loop600`` were run again at tt, ss and ff with the detector and pump of the
Results table (the sink switches of four wide fingers, the source and sink arrays with shared drains
and the detector grown behind its first inverters) and the sequencer that locks a settled loop
outside the fine window. Each was run once, without mismatch, on 25 December 2026::

    signoff sim bench/crossings.toml loop400 --corner C
    signoff sim bench/crossings.toml loop600 --corner C

The 500 MHz figures are those of the ``loop`` bench in the CI run of the README.

.. list-table:: Loop at 400 and 600 MHz (schematic blocks, extracted line, no mismatch)
   :header-rows: 1

   * - Corner, reference
     - Band, ``vctrl``
     - Lock time after ``en`` (lock bit)
     - Static phase error
     - Fitted loop gain, model gain
     - CPU minutes
   * - tt, 400 MHz
     - 3, 0.509 V
     - 269 ns (620 ns)
     - -1.8 ps
     - 0.045, 0.068
     - 21.7
   * - tt, 600 MHz
     - 1, 0.862 V
     - 172 ns (413 ns)
     - -2.1 ps
     - 0.046, 0.057
     - 20.0
   * - ss, 400 MHz
     - 1, 0.524 V
     - 304 ns (620 ns)
     - -6.9 ps
     - 0.032, 0.068
     - 20.1
   * - ss, 600 MHz
     - 0, 1.086 V
     - 232 ns (306 ns)
     - -1.7 ps
     - 0.021, 0.031
     - 16.0
   * - ff, 400 MHz
     - 7, 0.710 V
     - 199 ns (620 ns)
     - -2.1 ps
     - 0.068, 0.068
     - 28.6
   * - ff, 600 MHz
     - 3, 0.852 V
     - 172 ns (413 ns)
     - +0.8 ps
     - 0.046, 0.060
     - 25.1

Every run settled in the band that the controller's search picks against the model, 280 cycles
after ``en`` (220 at ss and 600 MHz). The static phase error lies within 3 ps of zero everywhere but
at ss and 400 MHz, against 9.1 to 17.0 ps in the first table of this section. At ss and 400 MHz the
loop locks at 0.524 V, the lowest level of the six, and its error of -6.9 ps was not traced to a
part of the budget. The ``steering`` bench shows what changes there: the up switch is deeper in
saturation at low levels, but without mismatch ``sp`` sits at the same level with either switch on
(within 1 mV at 0.5 V at ss before the change), so the level alone does not move the balance through
the switches. The detector's pulses and the line's kick at that level were not run.
