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
lies inside that range except at ``ff_rchigh`` and 550 MHz, where band 3 gives 0.015 (and band 2
gave 0.014 in the run that held it). The transistor gains lie 9 to 56% below the model's. At
``ff_rchigh`` the difference lies in the last 30 ps of the approach, which the next section
explains.

Slow approach near lock
~~~~~~~~~~~~~~~~~~~~~~~

At ``ff_rchigh`` and 550 MHz the approach slows near lock, which the plan review read as a second
pole of about 100 cycles (W3). One run held band 2 (the band that the search chose there before it
moved toward mid-window, run before the current search and window comparator were in the tree) and
saved the pump's inner nodes (schematic pump, extracted line). The tap-8 error fell from -318 to -30 ps in the first 100 cycles after
``en``. Then ``vctrl`` crept down from 541 to 518 mV at 0.08 to 0.1 mV a cycle while the error went
from -30 to -16 ps, about 10 times slower than the model's gain of 0.062 a cycle there gives, and
the creep stopped within 20 cycles, about 290 cycles after ``en``, at 517.9 mV and -15.8 ps. Over
the creep every node of the pump followed ``vctrl`` with a fixed offset: the replica node 36 to 37
mV above it, the dump node 10.4 to 10.9 mV above it after its first 20 cycles, and the source and
sink bias lines within 0.2 mV. The open bank plates of the line rose by 13 mV over the creep and by
15 mV more after it, with ``vctrl`` flat. Neither the servo nor the dump node holds a slow state,
and the tail is not a second pole.

The source is the charge a cycle that the detector and the pump deliver near the pump's balance
point. A deck of the detector and the pump alone (schematic, ``ff_rchigh``, 550 MHz, ``vctrl`` held
at 0.518 V by a source, ``ref`` and ``fb`` through equal inverter pairs) gives the net current
below, averaged over 32 cycles after 60 ns. The pump current gives 0.104 uA for each ps of error.

.. list-table:: Net pump current against the error of ``fb`` on ``ref`` (schematic)
   :header-rows: 1

   * - Error
     - -40 ps
     - -30 ps
     - -25 ps
     - -20 ps
     - -16 ps
     - -12 ps
     - -8 ps
     - 0 ps
   * - Detector and pump
     - 4.08 uA
     - 3.10 uA
     - 1.79 uA
     - 1.47 uA
     - 1.61 uA
     - 1.01 uA
     - -0.02 uA
     - -0.57 uA
   * - Ideal dump follower
     - 4.91 uA
     - 3.94 uA
     - 2.44 uA
     - 2.09 uA
     - 2.26 uA
     - 1.56 uA
     - 0.38 uA
     - -0.24 uA

Between -25 and -16 ps the charge does not fall with the error. With an ideal follower in place of
the dump buffer the curve moves by 0.4 to 0.8 uA and keeps its step, and 10 pF on either bias line
(``vbp`` to the supply or ``vbn`` to ground) changes it by less than 0.25 uA. Driven by ideal
complementary pulses (40 ps edges, 206 ps reset pulse) in place of the detector, the pump is
monotonic, within 35% of its slope, from -5 to 30 ps of pulse difference. In the same deck the
detector's ``upb`` and ``dnb`` stay low about 53 ps longer than ``up`` and ``dn`` stay high, so the
main and dump switches of each side overlap by an amount that moves with the error. The step
therefore comes from the detector's output pair and the pump's switch drivers together, not from the
servo, the replica or the dump buffer, and nothing in those three was changed. The pump draws 0.63
mW in the ``ff_rchigh`` loop runs, as before.

In band 3, where the search now closes at 550 MHz, the loop settled (table above), and from 100 to
300 cycles after ``en`` the error decayed at 0.014 to 0.016 a cycle, against 0.030 from the model at
the same ``vctrl`` (1.095 V). The line's delay slope read off the record (0.25 ps/mV) is within 10%
of the model's, so the charge a cycle for each ps of error is about half of what the model takes
from the pump currents. To carry this, the model needs the net charge a cycle of the detector and
the pump against the tap-8 error, measured with the detector driving the pump at the lock point's
``vctrl`` in 2 ps steps over +-40 ps about its zero, in place of the pump currents times the pulse
widths. The other cure is to match each switch pair's gate timing in the detector's output pair or
the pump's drivers.

Window comparator at ``ss_rclow``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_rclow`` the characterisation found the window comparator's trip points at 0.349 and 1.265 V,
and the loop locked in band 1 at 0.668 V. ``vc_lo`` fell 32 ns into the run, as the fast preset
lifted ``vctrl``, and neither flag rose again. This is the case in which the comparator's selected
references, with no DC path, had converged to a false operating point with both flags high (plan
review, W9). With a DC path on each selected reference it starts from its one operating point.
