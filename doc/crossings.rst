Crossing corners
================

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold,
high supply. The ranges of the specification also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI. The configuration is
``bench/crossings.toml``, and ``make crossings`` runs it again. Every figure here is from the
schematic, run with ``signoff sim bench/crossings.toml BENCH --corner CORNER``.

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
     - 28.6 ps, 34.9 ps
     - 29.0 ps, 34.4 ps
     - 28.8 ps, 36.5 ps
     - 29.6 ps, 34.1 ps
   * - ``lane``
     - buffer duty at trims 0, 16 and 31
     - 48.8%, 52.5%, 55.8%
     - 43.5%, 49.3%, 54.6%
     - 44.7%, 50.2%, 55.2%
     - 47.1%, 50.5%, 53.7%

The window comparator failed the first ``ss_cold`` run. Its hysteresis read 0.01 mV because the low
flag chattered for about a nanosecond at its trip point, with the selected reference kicked between
0.32 and 0.36 V by the input pair. A 0.2 pF capacitor now holds each selected reference, and the
table gives the figures after that change (``doc/failures.rst`` has the note). At every crossing the
lane's trim range still holds 50%, so the trim search can reach the duty row.
