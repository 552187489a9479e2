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
     - 0.348 V, 1.265 V
     - 0.349 V, 1.265 V
     - 0.386 V, 1.398 V
   * - ``window``
     - hysteresis
     - 7.2 mV
     - 7.1 mV
     - 7.9 mV
     - 8.2 mV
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
table gives the figures after that change (``doc/failures.rst`` has the note). At every crossing the
lane's trim range still holds 50%, so the trim search can reach the duty row, and the line meets its
band rows.

On the schematic line with its wire estimates, tap 8 ran at up to 56.6% duty at ``ss_cold``. On the
extracted line it runs from 47.0% (``ss_rclow``) to 54.4% (``ff_rchigh``), and up to 54.6% at the
locked ff corner (case L3 of the design review), against the 47 to 53% that the ``pi`` bench covers.
Each mixer input is the pair (tap k, tap k+4), so this duty does not reach the lane clock to first
order, and ``pi`` at ff with the taps at 46% and 55% duty gave 4.1 and 2.7 ps of INL.

Loop at the ends of the reference range
---------------------------------------

The loop was run at tt at 400 and 600 MHz (``loop400`` and ``loop600`` in the same configuration,
extracted line, each starting in the band that the controller's search chose against the model).
These runs hold the controller's RTL in the loop through ``d_cosim``, as the ``loop`` bench does, and
``locked`` includes the RTL's own lock bit. At 400 MHz the loop locked in band 3 with 20.4 ps of
static phase error, 229 ns after ``en`` rose, and the RTL's lock bit rose 1020 ns after ``en``. At
600 MHz it locked in band 0 with 14.2 ps, 166 ns after ``en``, and the lock bit rose after 680 ns.
Before the RTL was in the loop, with ``en`` raised by a start source, the same runs gave 22.5 ps and
229 ns at 400 MHz and 15.3 ps and 167 ns at 600 MHz.
