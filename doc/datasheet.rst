COUPE datasheet
===============

COUPE is an 8-phase delay-locked receive clock for a four-lane, 2 Gb/s quarter-rate serial receiver on
SKY130. This sheet gives the figures measured so far. Each figure names the run that made it and its
source: the schematic (hand-written SPICE with junction areas and estimated wire loads), the model, or
the extracted layout. No layout is drawn yet and no model is built yet, so every figure below is from
the schematic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.8 V +- 5%
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 400 to 600 MHz, from a 50 ohm source
   * - Corners simulated
     - tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high),
       ff (1.89 V, -40 C, resistors and capacitors low)

Loop ports
----------

The loop is ``spice/coupe_dll.spice``. Each block has its own supply pin, so that power can be given
by block.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``refin``
     - in
     - Reference clock from the 50 ohm source
   * - ``band0`` .. ``band2``
     - in
     - Coarse band of the line, 0 fastest and 7 slowest
   * - ``en``
     - in
     - Detector enable. Low holds both detector flops reset
   * - ``pre_hi``, ``pre_lo``
     - in
     - Presets of ``vctrl`` to the fast and slow ends (never both high)
   * - ``rst``
     - in
     - Divider reset
   * - ``code0`` .. ``code5``
     - in
     - Lane 0 interpolator code
   * - ``trim0`` .. ``trim4``
     - in
     - Lane 0 duty trim, 16 nominal
   * - ``ck0``, ``tap1`` .. ``tap8``
     - out
     - Line input and taps, spaced T/8 in lock
   * - ``vctrl``
     - out
     - Control voltage, 0.35 V to vdd - 0.45 V
   * - ``q1`` .. ``q8``
     - out
     - Pattern flops, taps sampled on the ``ck0`` rising edge
   * - ``vc_lo``, ``vc_hi``
     - out
     - ``vctrl`` within 2% of the span of either end
   * - ``clk_logic``
     - out
     - Reference divided by 8, for the controller
   * - ``clk_lane``, ``dcc_hi``
     - out
     - Lane 0 clock and duty comparator output


Loop at 500 MHz
---------------

Run: ``signoff run signoff/coupe.toml`` in CI, bench ``loop`` at each corner (schematic). The loop starts
with ``vctrl`` preset at the fast end and the detector disabled, in the band that holds 500 MHz nearest
its middle (2 at tt, 0 at ss, 4 at ff), because the controller that searches for the band is not built
yet. After 150 ns a start request is retimed by a flop on ``clk_logic``, which raises ``en`` and
releases the preset on the same edge. The line then lengthens toward one period without overshoot, as
the lock transient shows.

.. image:: plots/lock_tt.png

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``locked``
     - 1
     - 1
     - 1
   * - Static phase error (mean of the last 20 cycles, tap 8 early)
     - 14.1 ps
     - 12.8 ps
     - 17.2 ps
   * - Tap 8 error spread over the last 20 cycles
     - 0.08 ps
     - 0.15 ps
     - 0.02 ps
   * - ``vctrl`` drift, sampled once a cycle at ``ck0`` + T/2
     - 0.15 mV
     - 0.22 mV
     - 0.04 mV
   * - ``vctrl`` ripple within a cycle
     - 21.7 mV
     - 36.7 mV
     - 30.1 mV
   * - Lock after ``en`` rises
     - 255 ns
     - 273 ns
     - 225 ns
   * - ``vctrl`` in lock
     - 0.77 V
     - 0.51 V
     - 0.70 V

Power by block in lock, from each block's own supply over the last 20 cycles of the same runs. The
power row is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - tt
     - ss
     - ff
   * - ``refrx``
     - 0.6 mW
     - 0.21 mW
     - 0.20 mW
     - 0.23 mW
   * - ``dline`` with its trunks, interpolator inputs and flop inputs
     - 2.6 mW
     - 3.30 mW
     - 2.38 mW
     - 4.52 mW
   * - ``cpump``
     - 0.4 mW
     - 0.40 mW
     - 0.32 mW
     - 0.52 mW
   * - ``pi`` (lane 0)
     - 1.0 mW
     - 0.49 mW
     - 0.39 mW
     - 0.61 mW
   * - ``dccbuf`` (lane 0)
     - 0.5 mW
     - 0.35 mW
     - 0.28 mW
     - 0.46 mW
   * - Total of the power row
     - 6 mW (limit at tt)
     - 4.75 mW
     - 3.56 mW
     - 6.34 mW
   * - ``pfd``
     -
     - 0.45 mW
     - 0.43 mW
     - 0.48 mW
   * - ``fl_dff`` (eight)
     -
     - 0.19 mW
     - 0.18 mW
     - 0.20 mW
   * - ``div8``
     -
     - 0.05 mW
     - 0.05 mW
     - 0.05 mW
   * - ``vcwin``
     -
     - 0.02 mW
     - 0.02 mW
     - 0.03 mW
   * - ``dutycmp``
     -
     - 0.03 mW
     - 0.03 mW
     - 0.04 mW
   * - Input stages of lanes 1 to 3, each
     -
     - 0.04 mW
     - 0.04 mW
     - 0.04 mW

The line is 0.7 mW over its budget at tt. Its inverters use minimum length (see the line below), and
the tap loads of the placed line are larger than the budget assumed. The total stays within the row
at tt. At ff, where the row does not apply, the total is 6.34 mW.

Block benches
-------------

Each block has its own bench, run with ``signoff sim signoff/coupe.toml BENCH --corner C`` while the
block was designed. These benches carry no row, so ``signoff run`` does not repeat them. All figures in
this section are from the schematic.

Charge pump (``pump``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Up current over the ``vctrl`` range
     - 92.8 to 98.7 uA
     - 76.8 to 80.6 uA
     - 115.0 to 122.7 uA
   * - Down current over the ``vctrl`` range
     - 91.4 to 97.5 uA
     - 75.0 to 79.8 uA
     - 114.2 to 122.8 uA
   * - Worst up and down mismatch
     - 2.0%
     - 3.9%
     - 2.2%
   * - Preset levels, high and low
     - 1.300 V, 0.400 V
     - 1.235 V, 0.380 V
     - 1.365 V, 0.420 V
   * - Preset settling from the far level to 5 mV
     - 85 ns
     - 111 ns
     - 63 ns
   * - Servo settling after a 0.7 V ``vctrl`` step, to 1%
     - 31 ns
     - 44 ns
     - 22 ns
   * - Power
     - 0.35 mW
     - 0.28 mW
     - 0.46 mW

Phase detector (``detector``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Minimum up and down width (reset pulse)
     - 267 ps
     - 359 ps
     - 207 ps
   * - First pulse after ``en`` is a down pulse, none while ``en`` is low
     - yes
     - yes
     - yes
   * - Power at 500 MHz
     - 0.45 mW
     - 0.43 mW
     - 0.48 mW

Window comparator (``window``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``vc_lo`` trip
     - 0.367 V
     - 0.348 V
     - 0.386 V
   * - ``vc_hi`` trip
     - 1.332 V
     - 1.266 V
     - 1.398 V
   * - Hysteresis
     - 8.4 mV
     - 8.5 mV
     - 8.2 mV

Pattern flop and divider (``flop``, ``divider``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Flop clock to q
     - 218 ps
     - 314 ps
     - 156 ps
   * - Flop setup, hold (100 ps slews)
     - 58 ps, -18 ps
     - 90 ps, -20 ps
     - 42 ps, -14 ps
   * - Flop input capacitance on a tap
     - 1.6 fF
     - 1.6 fF
     - 1.6 fF
   * - Divider ratio and duty
     - 8, 50.2%
     - 8, 50.4%
     - 8, 50.1%
   * - Highest divided input frequency
     - 2250 MHz
     - 1750 MHz
     - 3250 MHz

Lane (``lane``, ``pi``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Interpolator step over the codes run
     - 28.4 to 34.1 ps
     - 29.6 to 34.7 ps
     - 29.4 to 32.8 ps
   * - Interpolator INL, taps at 47% and 53% duty
     - 2.1 ps, 3.5 ps
     - 2.9 ps, 3.0 ps
     - 4.4 ps, 3.9 ps
   * - Lane clock duty at trim 16
     - 50.7%
     - 49.9%
     - 50.7%
   * - Duty at trim 0 and trim 31
     - 46.7%, 54.4%
     - 42.8%, 56.4%
     - 48.1%, 53.0%
   * - Interpolator power, buffer power
     - 0.49 mW, 0.36 mW
     - 0.40 mW, 0.29 mW
     - 0.61 mW, 0.47 mW
   * - Duty comparator time constant, systematic offset
     - 406 ns, -0.18%
     - 524 ns, +0.11%
     - 304 ns, -0.27%

The INL figures come from ``signoff run`` in CI (bench ``pi``). The comparator figures come from runs
of the lane deck with the corner's models outside ``signoff``. The trim range at ff (48.1% to 53.0%) is narrow, and no mismatch
run has been made yet.

Delay line (``tuning``)

The line is measured as it is placed: driven through ``refrx`` from the 50 ohm source, with every
tap's 300 um trunk, four interpolators, its flop, and the detector on tap 8. ``D`` is the delay from
``ck0`` to tap 8, so the reference frequency that a band holds is 1/``D``. The preset levels are the
pump's own (ratiometric to the supply).

.. image:: plots/tuning_tt.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest reference, band 7 at the slow preset (``fmin_mhz``)
     - at most 400 MHz
     - 251 MHz
     - 179 MHz
     - 352 MHz
   * - Highest reference, band 0 at the fast preset (``fmax_mhz``)
     - at least 600 MHz
     - 892 MHz
     - 694 MHz
     - 1143 MHz
   * - Least overlap of adjacent bands (``overlap_pct``)
     - at least 10%
     - 35%
     - 27%
     - 45%
   * - Band 0, ``D`` at the fast and slow presets
     -
     - 1121, 1631 ps
     - 1441, 2110 ps
     - 875, 1276 ps
   * - Band 7, ``D`` at the fast and slow presets
     -
     - 3453, 3978 ps
     - 4877, 5575 ps
     - 2426, 2837 ps
   * - Band that holds 500 MHz nearest its middle
     -
     - 2
     - 0
     - 4

Run: ``signoff run signoff/coupe.toml`` in CI, bench ``tuning`` at each corner. The plot is drawn from
the tt run by ``python3 -m coupe.plots tuning``.

Each stage is two minimum-length inverters (first 2.2/5.3 um, second 5/11.5 um), an NMOS capacitor
on each node (7.6/1 um and 16/1 um), and a bank of 3 by 3 um MIM units (1, 2 and 4 units) on each
node switched to ground. The first inverter of stage 1 is smaller, because ``ck0`` arrives with
sharper edges than a tap does. Inverters of twice the minimum length were tried first, as the
flicker noise of a line favours them, but at L = 0.3 um an inverter at fanout one already takes
73 ps at tt, above the fast-end budget of 60 ps an inverter with the tap loads in place.

Receiver (``receiver``)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Output duty, worst of six cycles
     - 50 +- 3%
     - 50.6%
   * - Delay, input to ``ck0``
     -
     - 114 ps
   * - Power at 500 MHz
     - 0.6 mW (budget)
     - 0.33 mW

Run: ``signoff sim signoff/coupe.toml receiver --corner tt``, which loads ``ck0`` with about 120 fF of
kit inverters. In the loop the receiver draws 0.21 mW, because its load there is lighter. The bench has
not been run at ss and ff yet, so the duty row of the receiver is shown at tt only.

Not measured yet
----------------

The following are not built or not run yet, and stand in ``signoff/pending``: tap spacing with
mismatch (``taps``), duty after trim (``duty``), the four-lane INL (``lanes``), the model's lock time,
jitter estimate and agreement, the controller and its flow, the layout of the line, and the planted
faults. The loop at ss and ff is run by CI, and its figures are listed there.
