Design failures
===============

Each failure met while bringing up the loop is kept here with its cause and its fix.

Pump dump node at a rail
------------------------

The first pump steered the idle current into a node that a single replica amplifier could not hold,
and that node sat up to 0.24 V away from ``vctrl``. Each switch-on then shared charge onto the loop
capacitor. A second small amplifier with 0.5 pF now holds the dump node at ``vctrl``.

False lock from a saturated dump buffer
---------------------------------------

In the first closed loop on transistors the line settled with tap 8 230 ps late and ``vctrl`` at
0.40 V. Up pulses were 427 ps and down pulses 228 ps each cycle, yet no net charge reached the loop
capacitor. The dump buffer could source or sink only its 6.25 uA tail, so the unequal pulses drove
the dump node to a rail and the switched source current collapsed. The buffer tail is now 37.5 uA,
above the worst imbalance of acquisition.

Overshoot from a slow pump servo
--------------------------------

With the buffer fixed, the tap 8 error swung from -220 ps to +130 ps and crept back over several
hundred nanoseconds. The replica servo held its node on a 1.5 pF capacitor to ground with a 6.25 uA
tail, so a 0.7 V move of ``vctrl`` left the source trim at its limit for about 350 ns. The servo
capacitor now runs from the replica node to ``vctrl`` (0.5 pF), which carries the node along with
``vctrl``, and the servo tail is 12.5 uA. A 0.7 V step now settles to 1% in 31 ns at tt.

Pump charge error from the detector's slow complement
-----------------------------------------------------

Fed equal 270 ps pulses from the transistor detector, the pump lost up charge worth about 50 ps a
cycle. The rising edge of ``upb`` from the detector's pass gate was slow against the low threshold of
the PMOS switch. Each switch gate now has its own inverter in the pump, which moved the static
error of the loop (with behavioural lane and flops) from +38 ps to -12 ps.

Preset clamped by the loop bench
--------------------------------

In the first loop run ``vctrl`` never reached the fast preset. The bench's inverter that makes
``pre_hi`` from ``en`` had its PMOS bulk on ground, so the drain junction clamped ``pre_hi`` near
0.6 V. The bulk is now on the supply.

Loop bench started in one band at every corner
-----------------------------------------------

The first runs at ss and ff used band 2, the band of tt. At ss the line was 370 ps too long even at
the fast preset and at ff 93 ps too short at the slow preset, so neither could lock. Until the
controller searches for the band, the bench picks the band that holds 500 MHz nearest its middle at
each corner (2 at tt, 0 at ss, 4 at ff). Band 1's slow end at tt is 1953 ps in the tuning bench, only
47 ps short of one period, which is within the flop offset that the plan review's case S2 describes.

Start register up high
----------------------

The flop that retimes the start request has no reset, and the operating point left ``en`` high, so
the detector ran before the preset had settled. The bench now starts that register cleared with an
initial condition, as the controller's reset will leave it.

Loop run time
-------------

The first loop run with the lane took over 28 minutes at tt and 2.2 GB, because ngspice kept every
node of about 2000 devices. The bench now saves only the signals that the report reads, and lanes 1 to
3 are represented by the input stages of their interpolators (the tap buffers with the gates they
drive), which load each tap exactly as a full interpolator does. A run now takes about 18 minutes
a corner with several runs sharing the machine.

Spurious operating point in a short high-sheet resistor
-------------------------------------------------------

A ``res_xhigh_po`` segment about 0.8 um long in the preset ladder gave ngspice an operating point at
ss with ladder nodes at hundreds of volts, because the model's voltage coefficient turns negative at a
few volts across a short body. Short segments are now ``res_high_po``, and ``res_xhigh_po`` is used
only in long bodies.

Interpolator octant boundaries
------------------------------

The first interpolator switched both mixer inputs to new taps at an octant boundary, and the shaping
network needed about 190 ps to settle. Odd taps now always go to one pair and even taps to the other,
so the input that carries the weight keeps its tap. Decode glitches of 200 to 300 ps on a tap that
stays selected then still upset the shaping network (16 ps INL at ss from code 31 to 32), so the
enable inverters use a long channel (L = 3 um) to filter them.

Behavioural flops with default delays
-------------------------------------

The behavioural detector skipped every other cycle, because the XSPICE ``d_dff`` adds rise and fall
delays of 1 ns by default on top of the clock delay. Every XSPICE delay in the behavioural blocks is
now set explicitly.

Tuning bench time-out
---------------------

A CI run from a clean clone ended with ``tuning`` at its 60-minute time-out at every corner. The
bench loaded the line with four whole interpolators and ran 64 points (8 bands by 8 control levels)
of averaged rise and fall delay. The lane loads are now the interpolator input stages, which load
each tap exactly as a whole interpolator does, and each band runs four control levels from the fast
to the slow preset, followed by four points around the 500 MHz lock point. A run takes about 2 CPU
minutes a corner, and its time-out is 10 minutes.

Rise and fall split of the line
-------------------------------

The detector locks on rising edges, so ``tuning`` now takes its figures from the rising-edge delay
of ck0 to tap 8 and prints the rise-minus-fall split beside them. With the first-inverter NMOS at
2.2 um the split reached +229 ps at ss in band 7 (tap 8 duty 45.9%), because the NMOS is weakest
there and the bank loads mostly the first inverter. Widening that NMOS 3.6% (2.28 um, stage 1 at
1.64 um) moved the ss split to +9 to +93 ps and the tt split to -55 to +8 ps, and 9% overshot (tt
-167 ps). With the schematic's final stage the NMOS was 2.49 um (p/n 2.34), which kept the tap 8
duty between 47.8% (ss) and 52.5% (ff), and at 2.53 um the ff duty reached 53.5%. The drawn line's
first inverter keeps the ratio at 2.99 um, and its tap 8 duty lies between 47.0% and 54.1%.

Band 0 short of 600 MHz at ss
-----------------------------

Once each tap carried a trunk computed from the PDK's plain area and fringe rules (52 fF a tap at
1.5 um space) and each stage carried wire estimates, band 0 at the fast preset reached only 558 MHz
at ss. The inner wires cost more than the trunks,
because the bank's bottom plates and switch wiring load the weak first inverter even with the
switches off. The attempts at ss, all on the schematic, were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Band 0 at ss
     - Outcome
   * - first-inverter NMOS 2.28 um (the balance above)
     - 569 MHz
     - kept
   * - first inverter, its NMOS capacitor and its bank 1.3 times larger
     - 601 MHz
     - too little margin
   * - second inverter 1.3 times larger
     - 602 MHz
     - too little margin
   * - whole stage 1.3 times larger
     - 618 MHz
     - not taken
   * - untuned two-inverter tap buffers
     - 631 MHz
     - not taken, see below
   * - whole stage 1.4 times larger, trunks at 3 um space (38 fF a tap by the plain rules)
     - 632 MHz
     - line power 4.82 mW at the tt lock point, against 3.40 mW
   * - trunks extracted with fringe shielding, first size
     - 614 MHz
     - 2.3% margin
   * - trunks extracted with fringe shielding, whole stage 1.1 times larger
     - 628 MHz
     - taken, 9% more line power (3.67 mW against 3.37 mW at the tt lock point)

The tap buffers isolate the trunks from the tuned nodes, but their delay then sits in the interval
from tap 8 to the next tap 1 (stage 1 read 174 to 183 ps long at ss). They would need a matched
buffer and load on the detector's reference input, which changes the ports of the line. Power at the
500 MHz lock point grows with the stage size, because the same delay then needs more switched
capacitance. The first trunk estimate (plain area and fringe rules, 38 fF a tap at 3 um space) was
replaced by an extraction of a drawn 10-wire bus with the PDK's magic tech file, whose fringe
shielding gives 27.5 fF a tap with the metal 1 drops.

Tap spacing at the wrap interval
--------------------------------

The ``taps`` bench measures the spacing of taps 1 to 8 around the circle, so the interval from tap 8
to the next tap 1 carries 7/8 of the static phase error. That interval is the worst one at every
corner. Without mismatch (schematic, ``signoff sim signoff/coupe.toml taps --samples 0``) the figures
were 15.3 ps at tt (tap 8 early by 10.1 ps), 8.7 ps at ss (3.8 ps) and 17.7 ps at ff (14.7 ps), while
every inner interval stayed within 3.7 ps. Stage 1 (ck0 to tap 1) runs 5 to 6.5 ps slower than the
mean stage at every corner, and this adds at the same interval. With mismatch (3 samples at tt) tap 8 moved between 36 ps early
and 37 ps late, and the figure ranged from 21 to 41 ps. The detector and pump paths set this error,
so the row stays unmet until their static error and its mismatch are cut.

Taps bench settling
-------------------

The loop gain away from lock is 0.03 to 0.1 a cycle, so a run started at a one-period line delay
needed over 100 cycles (about 3 CPU minutes) to come within 0.3 ps of the loop's own lock point. The
attempts were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - Fit the change of ``vctrl`` per cycle against ``vctrl`` and restart at its zero
     - The first pump pulses move the line by about 15 ps, and the fit missed the lock point by up to
       3 ps.
   * - Fit the tap 8 error instead, and shift the restart by the distance from cycle 3 to the lock
       point
     - Lands near lock, but the pump's dump node takes about 20 cycles to follow ``vctrl`` and moved
       the lock point by 2 ps after the 14 fitted cycles.
   * - Also start the dump node where the previous run left it, shifted to the lock point, and run
       22 cycles
     - Within 0.3 ps at tt and ff. At ss a slow swing of about 1 ps with a period of some 20 cycles
       remains, so the bench accepts 0.5 ps and prints ``settle_ps`` and ``drift_ps``.

With ``en`` raised in cycle 2, the first down pulse at ss lasted a whole period, because tap 8 missed
its first edge and the first compared fb edge came with a ref edge that the start latch rejected.
``en`` now rises in cycle 3.

Bench run time over the plan
----------------------------

The plan gives ``taps`` and ``duty`` 0.5 CPU minutes a sample. ``taps`` takes 1.3 to 2 CPU minutes a
sample, because it needs about 40 ns of open-loop search
and two or three closed-loop runs of 29 to 45 ns. Saving only the measured signals, 50 steps a cycle
in the search and a mid-range second search point were tried. ``duty`` takes about 1.1 CPU minutes,
with ten runs of 4 to 12 ns for the five decisions and two final runs of 14 ns. The lane needs five
cycles from the operating point to settle within 0.05%, and the comparator's filter average needs
100 steps a cycle (at 50 it read 8 mV high, 0.45% of duty).

Duty decisions read as a voltage
--------------------------------

In the first ``duty`` run the decision ``let decision = dcc_mean > half`` held the comparator
voltage, because ngspice takes ``>`` in a ``let`` as output redirection. The comparison is now
written ``gt``. Comparisons in ``if`` and ``while`` are not affected.

Duty trim range with mismatch
-----------------------------

With mismatch (3 samples at tt, schematic) one sample had a lane duty of 57.1% at trim 16, and trim 0
brought it only to 53.4%. The trim step is about 0.24% of duty, so the 5-bit range covers about
3.8% either side of code 16, less than the spread of the interpolator and buffer. The comparator
also reads the duty about 0.3 to 0.6% low, because it compares the means of its true and complement
inputs, whose edges differ. The search therefore settles at 49.2 to 49.7% where it can reach 50%.

Range check at ss and 600 MHz
-----------------------------

The logic bench's case ``lock_600_ss`` ended with ``range_high`` and no lock, and so did the model's
lock time at ss (``signoff sim signoff/coupe.toml model --corner ss``). Band 0 at the fast preset is
1619 ps in the ss model parameters against a 1667 ps period, so tap 8 rises 48 ps before ck0. The
flop needs 88 ps of setup for rising data at ss, reads ``q1`` to ``q8`` = 00011110, and the range
check took that long line as a reference above every band, although band 0 can hold 600 MHz.

A line up to one flop offset short of T and a line slightly longer than T read the same pattern, with
``q7`` = 1 and ``q8`` = 0 as the only falling pair. The range check now sets ``range_high`` at once
only for a line that reads long elsewhere (the logic bench's ``range_high`` case at 1.25 T still
stops in 0.173 us without raising ``pfd_en``). A line that reads long only between taps 7 and 8
closes the loop in band 0, with ``pfd_en`` rising on the same edge as ``pre_hi`` falls, and
``range_high`` is set only when that attempt holds the fast-end flag or reaches the lock timeout.
``lock_600_ss`` now locks in band 0 at 0.967 us (logic bench, model parameters at ss).

First down pulse a period long
------------------------------

In the first loop the first ``dn`` after ``en`` lasted 2474 ps for a 233 ps lead of tap 8, and
``vctrl`` fell 125 mV in that cycle. The start latch opened the ref gate through a flop on ``fb``, an
inverter and a NOR latch, about seven gates after the ``fb`` edge, so a ref edge that came less than
about 300 ps after ``fb`` was skipped and the pulse ran on to the next one.

The first replacement armed the ref latch from the gated ``fb`` through a NOR of ``fbgb`` and a
delayed ``ref``. With ``ref`` and ``fb`` in phase, or ``fb`` up to 100 ps late, ``fb`` is never high
while the delayed ``ref`` is low, so the latch never set and ``dn`` stayed high in the detector
bench. The second kept the ``fb`` edge in a NAND latch (``seen``) and set the ref latch once
``seen`` was high and the delayed ``ref`` low, but five minimum inverters of ref delay were shorter
than the arming path, so a lead of 0 still gave a 2257 ps pulse. The arming delay now has three
long-channel inverters, which accept a ref edge up to about 100 ps (tt) ahead of the arming and
reject one that is further into its high phase.

The detector bench prints the first ``dn`` width for leads of 0 to 500 ps. From 200 ps up it is
the lead plus the reset pulse within 10 ps at tt, ss and ff. Below that the ref latch opens about
190 ps (tt) after ``fb``, so the first pulse is 453 ps at tt, 605 ps at ss and 357 ps at ff.

Loop gain half the target
-------------------------

The first loop's ``vctrl`` carried 1.8 to 1.9 pF, the 0.8 pF MIM capacitor and about 1 pF of NMOS
capacitor channels, so g was about 0.03 per cycle (2.3 MHz at 500 MHz). The pump current was
raised, and the MIM capacitor kept, because the in-cycle ripple comes mostly from the line's
kickback every T/8 and grows as the capacitance falls. The loop report now fits g from the last
60 ps to 3 ps of the settling.

.. list-table::
   :header-rows: 1

   * - Pump current
     - Line
     - Run (schematic)
     - g
   * - 200 uA
     - first loop's stages
     - ``loop`` at tt, band 2
     - 0.056
   * - 200 uA
     - stages 1.4 times larger
     - ``loop`` at tt, band 1
     - 0.041
   * - 200 uA
     - stages 1.4 times larger
     - ``loop`` at ss, band 0, and ff, band 4
     - 0.071, 0.069
   * - 250 uA
     - final line
     - ``loop`` at tt, band 1
     - 0.070
   * - 212 uA
     - final line
     - ``loop`` at tt, band 1
     - 0.055

The pump is now 68 source and sink units and 17 switch units (212 uA at tt), with the replica at
1/17. That leaves g at tt 13% under 0.063, and 250 uA left it 10% over. The dump capacitor is
1 pF, so the first long ``dn`` pulses of acquisition move the dump node no further than before,
and the buffer tail stays at 37.5 uA. A 75 uA tail was tried first and was not needed.

Pump bench reading a bias kick as mismatch
------------------------------------------

With twice the sources, the pump bench read 4.7% mismatch at tt where the design gave about 2%. Each
current was averaged 40 to 60 ns into a one-sided pulse, which drives the dump node to a rail. The
idle sink or source then enters triode, pulls charge from its shared gate bias, and the servo takes
about 100 ns to recover. The bench now holds each pulse for 150 ns and averages the last 20 ns.

Loop over its CPU budget
------------------------

The loop took about 18 CPU minutes a corner against 8. The record now ends 140 cycles after the
start request, which holds lock at the lowest gain and the 20 judged cycles, and the start
request comes 10 ns after the divider reset. A maximum step of T/50 cut the run to 7 minutes but
moved the phase error by 3.2 ps against T/200 (15.0 ps against 18.2 ps at tt, 250 uA) and stalled
the settling for 50 cycles. The step is T/100, which reads 15.6 ps there, 2.6 ps under T/200, in
about 8.5 CPU minutes at tt where T/200 took 14.8.

Duty bench run time
-------------------

The first ``duty`` bench took about 1.1 CPU minutes a sample, because each of the five decisions
restarted the lane from the operating point twice. The lane now runs once at 47% through the whole
search. The run pauses just after a rising edge of the lane clock, the trim sources are changed, and
the whole cycle after the next rising edge is measured, so each decision after the first costs two
cycles. Trim changes settle within one cycle, while the interpolator needs about five cycles to
follow a change of tap duty, so the run at 53% still starts from the operating point. The decisions
come from the comparator's own threshold, found first by bisection of ``avg_t - avg_b`` with both
filter nodes held at the operating point. The bench simulates 50 ns in place of 108 ns and takes
0.6 to 0.7 CPU minutes a sample (schematic, 10 samples at each corner).

For 2 of 10 mismatch samples at tt the first Newton pass of an operating point overflowed in the
PDK's resistor model between ``clkb`` and the held filter node. ngspice reports that as an error and
the run is void, although gmin stepping then converged. The bench now goes straight to gmin
stepping (``noopiter``).

Duty trim range and comparator error
------------------------------------

With mismatch at tt the untrimmed lane duty ranged from 49.6% to 57.1%. Both the interpolator and
the buffer contribute: over seven samples the interpolator's own output crossed at 47.2% to 51.9%,
and the buffer added -0.2% to +5.2%. The trim step was 0.25% (tt), so code 0 left the 57.1% sample
at 53.4%. Each trim unit is now 0.76 um wide (about 0.55 uA), which gives the steps and range below
(schematic, lane bench and ``duty`` bench, no mismatch). The buffer draws 0.38 mW at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim step
     - Duty at code 0
     - Duty at code 16
     - Duty at code 31
   * - tt
     - 0.44%
     - 43.1%
     - 50.6%
     - 57.3%
   * - ss
     - 0.78%
     - 36.4%
     - 49.9%
     - 62.0%
   * - ff
     - 0.26%
     - 45.9%
     - 50.6%
     - 54.6%

The step exceeds the 0.5% of the plan at ss, because the step and the mismatch spread both scale
with the edge time of the interpolator's output, which is about three times longer at ss than at
ff. A step of 0.5% at ss would leave about 4.4% of range at tt, less than the spread above. The
successive approximation ends up to one step below the comparator's flip point, so at ss the duty
after trim can sit 0.8% below it.

The comparator flipped at 49.4% duty (tt), because ``clkb`` comes from one inverter and ``clkt``
from two, and the pull-up of p/n 2 inverters is the slower edge. The skew of the first inverter
enters the difference of the two means twice. The first inverter now has p/n 3, both inverters are
twice as wide, the input pair is 8/2 um and the mirror 2/4 um. Without mismatch the comparator now
flips at 50.0% (tt), 50.5% (ss) and 50.0% (ff). Over 10 mismatch samples at tt its flip point lay
between -0.11% and +0.29% from 50% (sigma 0.14%), and its input threshold had a sigma of 3 mV.
At ss it lay between +0.25% and +0.81%, and at ff between -0.20% and +0.35%.

With 10 mismatch samples at each corner (schematic, ``signoff sim signoff/coupe.toml duty
--samples 10``) the duty after trim is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed
     - After trim, 47% and 53% in
     - Samples at code 0
   * - tt
     - 49.6% to 57.1%
     - 49.38% to 50.26%
     - 1
   * - ss
     - 47.9% to 60.9%
     - 49.66% to 50.75%
     - 0
   * - ff
     - 50.0% to 54.8%
     - 49.49% to 50.68%
     - 2

A sample at code 0 has no range left, so the trim covers about +7% at tt and +4.2% at ff and no
more.

Taps bench time step
--------------------

The lock point of the transistor loop depends on the maximum time step, while tighter tolerances
at a fixed step move it the other way. The tap 8 error 15 cycles after the start (schematic, tt,
no mismatch, same start) was:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Tolerances
     - Tap 8 error
   * - 20 ps
     - default
     - -8.2 ps
   * - 20 ps
     - ``reltol=1e-4``
     - -7.6 ps
   * - 20 ps
     - ``trtol=1``
     - -7.9 ps
   * - 10 ps
     - default
     - -10.5 ps
   * - 5 ps
     - default
     - -11.0 ps

A 40 ps step moved the settled error by 6 ps. Resampling the 5 ps record at 20 ps moved the measured
phase by only 0.2 ps, so the error lies in the simulated charge balance and not in reading the
edges. The closed-loop runs of ``taps`` now take at most 10 ps, which leaves about 0.5 ps of bias
(tap 8 reads late). The KLU solver gave no speed-up.

Taps bench run time and creep of the lock point
-----------------------------------------------

Raising ``en`` pulls ``vctrl`` down by about 25 mV and pushes the pump's dump node up by about
33 mV, at tt and at ss alike. The lock point then creeps as the dump node recovers, with a time
constant of about 15 cycles at tt and 25 cycles at ss. Starting the dump node 20 mV lower changed it
by 0.2 mV after nine cycles, so the bench no longer sets it. The creep is smallest when ``vctrl``
starts at about the open-loop level for a delay of one period plus the lock error, so a 12-cycle run
estimates that error and a 28-cycle run from there is judged on its last six cycles. A sample fails
when the fitted end of the creep lies more than 0.5 ps from the last cycle or the last six cycles
moved by more than 0.5 ps.

The open-loop runs now take 25 steps a cycle and stop within 20 ps of one period. Reading the delay
on the second ck0 edge saved 2 ns a run but put the start 260 mV off at ss, because the NMOS
capacitors still move ``vctrl`` in the first two cycles. Replacing the eight flops and the divider
with their input stages halved the run time but moved the lock point by 1.2 ps, so the placed
loads stay.

The runs below are on the schematic (``signoff sim signoff/coupe.toml taps``).

.. list-table::
   :header-rows: 1

   * - Run
     - Spacing error
     - Tap 8 error
     - CPU minutes a sample
   * - tt, no mismatch
     - 18.0 ps
     - -13.8 ps
     - 1.8
   * - ff, no mismatch
     - 21.0 ps
     - -18.9 ps
     - 2.0
   * - ss, no mismatch
     - not settled, still creeping 0.25 ps a cycle toward about +2 ps
     - about -5 ps
     - 1.7
   * - tt, samples 1 to 3
     - not settled
     - +37, +34 and -43 ps, still creeping by 0.3 to 0.8 ps over the last six cycles
     - 2.0

The bench stays at about 2 CPU minutes a sample against the 0.5 of the plan, and with mismatch the
loop does not reach its lock point within 40 cycles. The creep after ``en`` and the 10 ps step set
both, and neither is in the bench. With static errors of 34 to 43 ps the row would fail in any case.

Taps bench run time, third attempt
----------------------------------

Three changes were tried against the committed ``taps`` bench, each on the schematic at tt without
mismatch (``signoff sim signoff/coupe.toml taps --corner tt --samples 0``). None of them gave a
faster bench that still settles at every corner, so the committed bench stays.

Raising ``en`` 20 ps after the start, before the first ck0 edge, removes the kick at cycle 3 but the
detector then pairs the first edges wrongly. With ``vctrl`` started at 0.807 V, a long down pulse in
cycle 3 pulled ``vctrl`` from 0.821 V to 0.722 V and left the dump node 281 mV above it, and tap 8
was still 23 ps late after 16 cycles. You must keep raising ``en`` while fb is high in cycle 3.
Note that in lock the dump node sits about 25 mV below ``vctrl``, against 7 mV below at the
operating point.

Each flop was replaced by its front end (clock buffers, input inverter, master latch and the slave
pass gate as their load) and the divider by its first toggle stage. Together with a shorter second
closed-loop run this saved only about 7% of the run time, and the lock point moved by 0.9 ps, so the
placed flops and divider stay.

A second closed-loop run of 20 cycles instead of 28, fitted over its last 12, matches the committed
figures at tt within 0.15 ps. At ff it does not settle: the run starts 2 ps past the lock point and
the last six cycles still move by 0.95 ps, where the 28-cycle run settles.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Spacing error
     - Tap 8 error
     - CPU minutes
   * - committed
     - tt
     - 17.96 ps
     - -13.78 ps
     - 1.86
   * - flop front ends, 20-cycle second run
     - tt
     - 18.77 ps
     - -14.67 ps
     - 1.73
   * - 20-cycle second run
     - tt
     - 17.84 ps
     - -13.63 ps
     - 2.20
   * - 20-cycle second run
     - ss
     - not settled
     - -7.5 ps at the end, fitted lock point +0.3 ps
     - 1.69
   * - 20-cycle second run
     - ff
     - not settled
     - -20.0 ps at the end, last six cycles moved 0.95 ps
     - 2.24

The CPU minutes vary by about 30% with the load that other runs put on the machine, so compare the
simulated time instead (114.7 ns a sample for the committed bench, 98.7 ns for the 20-cycle second
run). The ngspice analysis times of one tt sample show where the time goes: 3.5 to 6 s for each of
the five open-loop runs and about 30 s for the 12-cycle closed-loop run, so the open-loop aiming is
about a fifth of a sample. The closed-loop cycles at a 10 ps step remain the larger part.

Taps bench run time, fourth attempt: held start and one free run
----------------------------------------------------------------

The committed bench of the third attempt took 136 CPU minutes for its 60 samples in CI, and 42 of
them did not settle within 0.5 ps in its 40 closed-loop cycles. The closed loop now runs once, from
a held start, and the lanes' input stages on the taps are one set of devices with ``m = 4`` and
``mult = 4`` (``pi_input lanes=4``), exact without mismatch and with the spread of four independent
stages with it. The runs, all on the schematic with ``signoff sim signoff/coupe.toml taps``:

- Held throughout (``vctrl`` through 1 ohm from a source, tt, no mismatch, 32 cycles): the pump's
  net charge a cycle fell from 4.6 fC to 3.2 fC over the first 8 cycles after ``en`` and then held,
  so the pump's own bias settles in about 8 cycles. The tap 8 error still crept by 1.3 ps over the
  32 cycles at the fixed level, so the line itself has a slow part too.
- Held with a Newton step on the source level every other cycle, from the net charge over a whole
  cycle: the charge came within 0.1 fC in three steps at tt and ss. At ff the first versions
  overshot (a 50 mV step limit and a secant slope that flattened to a third), and the slope is now
  never flatter than the first estimate and a step is at most 25 mV.
- Releasing the hold moves the tap 8 error within a cycle or two, because the line's kickback now
  rides on ``vctrl``: -1.3 ps at tt, +5.5 ps at ss and -2.4 ps at ff without mismatch. A charge kick
  after the release, sized by the node capacitance read off the hold's current spike (1.97 pF at
  tt, 1.96 pF in the model's characterisation), overshot at ss and ff, where the release transient
  was still moving when it was read, and it was taken out.
- With a 0.5 ps end test, two of three ss samples had not settled after 30 free cycles: the loop
  creeps at about 0.08 a cycle there. The fitted lock point after 8 to 12 free cycles lay within
  about 2 ps of the fit after 30 (17.5 ps against 19.6 ps in the worst of three ss samples).

- With four held steps and a fit over the free cycles from the second, 7 of 20 mismatch samples
  at tt did not come within 2 ps of their fitted lock point in 24 free cycles (``signoff sim
  signoff/coupe.toml taps --corner tt``, 17.6 CPU minutes). Their lock points lay 25 to 47 ps
  from the open-loop aim, and four steps of at most 25 mV stopped short with up to 1 fC a cycle
  left. In one sample the charge stayed near -0.27 fC over three steps while the tap 8 error
  moved by 2 ps, because the pump's bias was still settling, and the secant was refused. The
  fit over the first free cycles also took in the release, so that it read a creep of 0.036 a
  cycle where the last ten cycles gave 0.077.
- The held steps now go on until the net charge is under 0.15 fC a cycle, after at least 6 and at
  most 9 steps, with the secant taken from half to three times the first slope, and the fit
  starts at the fourth free cycle. All 16 samples at tt then ended within 8 to 11 free cycles,
  at lock points within 1.5 ps of the earlier fits after 24 cycles, for 52 CPU seconds a sample.
- At ss the loop comes in from one side, so each run ended with its last cycle 1.9 ps from the
  lock point and the six judged cycles, which end there, 3.2 ps away, beyond ``coupe.taps``'s
  3 ps check (6 of 8 samples). The end test now takes the mean error of the six judged cycles,
  and all 8 ss and 8 ff samples ended, after 8 to 21 free cycles, with ``coupe.taps`` moving the
  taps by at most 2.4 ps, at about 58 CPU seconds a sample.

The bench therefore ends when the fitted lock point lies within 2 ps of the mean of the judged
cycles (8 to 32 free cycles), and ``coupe.taps`` moves the judged taps to that lock point, tap k by
k/8 of the residual. The figure then carries the fit's error, up to about 2 ps on the wrap
interval, which the README states. Without mismatch (``signoff sim signoff/coupe.toml taps
--samples 0``) the final bench reads 18.24 ps at tt with tap 8 14.08 ps early (17.96 ps and
13.78 ps with the third attempt's bench), 6.44 ps at ss (tap 8 0.86 ps early) and 19.96 ps at ff
(17.64 ps early), after 8, 14 and 8 free cycles and 80.3, 92.3 and 88.3 ns of simulated time, 2.9
CPU minutes for the three corners. In the CI run of that design, all 60 mismatch samples
ended after 8 to 29 free cycles and 76 to 122 ns of simulated time, with the taps moved by at most
2.4 ps, in 60 CPU minutes; the row itself stays missed (3.7 to 49.4 ps).

Static phase error and its mismatch
-----------------------------------

The wrap interval of the ``taps`` bench carries 7/8 of the static phase error, so the detector and
pump must balance with tap 8 close to ck0 in every mismatch sample. To find the sources, a small
deck drove one detector and pump from two equal inverters at 500 MHz with ``vctrl`` held at 0.8 V,
and read the fb delay at which the pump's net charge a cycle is zero (the balance point, from runs
with fb in phase and 20 ps late). Mismatch runs use the same six seeds at tt, and a group of
devices is left out of a run by giving it a very large ``mult``.

.. list-table::
   :header-rows: 1

   * - Attempt (schematic, tt)
     - Balance point
     - Cause found, fix
   * - Starting design
     - +6.1 ps nominal, -62 to +5 ps over six samples (sigma 25 ps)
     - The PDK's mismatch model divides by ``mult``, not by ``m``, so each multiplied device drew
       the mismatch of one unit. Every multiplied kit device in the pump now sets ``mult`` to its
       unit count.
   * - ``mult`` on the pump devices
     - -27 to +15 ps (sigma 15 ps)
     - Left out in turn, the replica and main sources gave about 12 ps (sigma), the rest of the
       pump about 5 ps and the detector about 10 ps, mostly from the minimum nfets of its
       inverters and output pairs (up and down pulses at zero lead differed by up to 19 ps). The
       replica now has eight source and sink units (1/8.5 of the main path, 1 pF servo capacitor),
       the detector's inverters, nor nfets and output pairs are twice as wide, and the two reset
       delay inverters are gone (reset pulse 266 ps to 226 ps at tt).
   * - Wider detector and replica
     - +1.0 ps nominal, -16 to +16 ps (sigma 12 ps), up and down pulses within 5 ps
     - In ``taps`` at tt with 20 samples, 7 settled with phase errors of -4.9 to -22.6 ps and
       spacing of 14.1 to 25.6 ps. The placed loop locks about 16 ps earlier than the balance
       point, so tap 8 sat about 15 ps early. A 2 x 1.2 um MIM capacitor on ``refg`` now delays
       the ref path by about 21 ps.
   * - Ref path offset
     - +22.7 ps nominal, +10 to +37 ps over six samples (sigma 10 ps)
     - In ``taps`` tap 8 settled near 0 ps at tt (last cycle -1.6 ps), about +15 ps at ss and
       -7 ps at ff without mismatch, but no corner met the bench's 0.5 ps settling test. With
       five samples at tt the lock points were -19.4 to +8.7 ps. Sample 2 settled at -18.9 ps
       with 21.2 ps spacing and sample 5 at -5.8 ps with 14.9 ps; the other three did not settle.

Only the first fix is in the design: the pump's multiplied devices carry ``mult``, which changes
no nominal figure (2.66% pump mismatch at tt, as before). The wider detector, the larger replica and
the ref path offset were not taken, because the ``taps`` bench did not settle with them at any corner
and they had not been run in the transistor loop at ss and ff. Measured on that trial design, the
changes cost 22 uW in the pump (0.476 mW against 0.454 mW in the pump bench at tt) and raised
the detector's power from 0.47 mW to 0.78 mW. The servo settles in 47 ns after a 0.7 V step
(31 ns before), because the 12.5 uA servo tail slews the larger replica capacitor. The pump
currents and their 2.7% mismatch over the range are unchanged, and the detector's first pulse
after ``en`` stays the lead plus the reset pulse from 200 ps up.

The row stays unmet. The spread of the lock point at tt (about 10 ps sigma in the loop) is still
twice what 20 samples allow, and the wrap interval also carries the excess delay of stage 1. The
remaining spread comes from the replica and main sources and the detector gates, so the next steps
are longer source units with a faster bias node, and a shorter reset pulse that still clears the
pump's dead zone at ss. The 0.5 ps settling test of the ``taps`` bench must also be reviewed,
because the loop's creep near lock (0.04 to 0.1 a cycle) leaves 1 to 4 ps after 28 cycles.

Loop bench band at ff
---------------------

The first version of the ``loop`` command started the transistor loop in the band where the
controller's search first raised ``pfd_en`` against the model. At ff and 500 MHz that is band 3,
which reads long at the slow preset only through the flop's setup time. Its 500 MHz point lies at
0.373 V in the model, below the ``vc_lo`` threshold of 0.386 V, so the controller leaves it for
band 4 on its timeout or slow-end flag. The transistor loop still locked in band 3 in the CI run
(22.9 ps), because the transistor line differs slightly from the model's table. The bench now takes
the band in which the controller locks against the model, band 4 at ff, where the loop locks with
15.3 ps of static phase error 165 ns after ``en`` (``signoff sim signoff/coupe.toml loop --corner
ff``, schematic).

Extracted line short of 600 MHz at ss
-------------------------------------

The first drawing of the line (stages of 20 by 36.24 um, 162.5 um with the dummy) passed DRC and
LVS, but its extraction carried far more wire than the estimates that the schematic had held: 12.1 fF
on a stage's first node against 2.75 fF, 16.4 fF on a tap against 4.3 fF, and 2.7 to 7.2 fF on the
bank nets against 1.4 to 3.6 fF. The estimates counted only the metal 1 and metal 2 runs. The
extraction also counts the gate poly beside the contacts, the wiring over the n-well, the NMOS
capacitors' gate bars, the tap's exit, the gate track that carries the node to the next stage, the
bank plates' area and fringe, and metal 4 over the bottom plates. A full via 3 array on each MIM unit
put 8.8 fF of metal 4 over the first node's plates; a 2 x 2 cluster with a small pad halved it.
Band 0 at ss then reached 573 MHz (``signoff sim signoff/coupe.toml tuning --corner ss``, extracted).
Two sizes were tried on the extracted netlist with only the device widths changed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Band 0 at ss
     - Outcome
   * - second inverter 1.15 times wider
     - 591 MHz
     - not taken
   * - first inverter 1.2 times wider
     - 626 MHz
     - taken, 12% more line power at ss

The first inverter is now 2.99 and 7.0 um in two fingers (2.15 and 5.6 um in stage 1), and the
dummy is a third of it. Drawn, band 0 at ss gives 613 MHz. The drawn figure is below the width
trial because the wider inverter brings its own wiring. Loop power at tt is 5.59 mW against 5.33 mW
on the schematic with estimates.

First edge through the line
---------------------------

The first ``line`` run at ss read a spacing error of 74.8 ps, with tap 7 to tap 8 325 ps apart. The
bench read the delay from the second reference edge. In band 0 the plates of the off bank units
float, and the first fall of a stage node pushes them below ground, where the switch junctions clamp
them, so the first rising edge through each stage is about 110 ps late. The first reference pulse
narrowed at each stage and died out before tap 7, so the second edge was still the first one there.
The bench now reads the third edge, and measures 1.56 ps at ss.

Start register in the agreement run
-----------------------------------

In the first ``agree`` run on the extracted line at ff, ``en`` rose 0.09 ns into the record, before
the first reference edge, and the run failed because that edge had no tap 8 edge to pair with. The
initial condition cleared only the register's output, and the slave latch, which had settled high
at the operating point, set it again at once. The ``agree`` and ``loop`` decks now clear the slave
latch as well, so ``en`` rises on the first ``clk_logic`` edge after the start request.


Controller read path in the flow
--------------------------------

The first routed controller missed setup by 0.085 ns at the slow corner (ss, 100 C, 1.60 V, 5%
derate) from ``reg_addr[3]`` to ``reg_rdata[0]``. The SDC gave the register port's inputs and the
outputs 40% of the 13.33 ns ``clk_logic`` period each, which left 20% for the read multiplexer, and the
multiplexer alone takes 1.2 ns there. The budgets are now 30% each, and the routed block has 1.20 ns
of setup slack. A 0.25 ns clock uncertainty on hold had also added 229 hold buffers; hold now has its
own 0.05 ns, and the flow inserts 125.

Flow run time
-------------

The first flow runs took 5.7 CPU minutes on two threads. Pin access runs once in global and once in
detailed routing (about 55 s each), and the platform's 20% layer adjustment packed the routes into
metal 1 and 2, which left 460 violations for the detailed router to clean up after its first pass.
``flow/fastroute.tcl`` now derates metal 1 by 50% and the upper layers by 30%, and the flow runs on
one thread, which gives 4.0 CPU minutes.

Controller writes lost in the loop
----------------------------------

In the first transistor loop with the RTL in ``d_cosim``, the bench wrapper made no register writes,
so the controller ran its own search from band 0. Icarus did not see the reset that was already
asserted at time 0, so the wrapper's write counter stayed unknown. The controller's reset is now a
bench source of its own, held over the first two ``clk_logic`` edges and released at 40 ns. A run that
reached its cap also hung at the end, because ``resume`` after a finished run restarts the analysis
and Icarus cannot be restarted. The deck now resumes only when the lock bit rose before the cap.

Loop run time with the controller
---------------------------------

With the RTL in the loop, ``locked`` needs the controller's own lock bit, which rises after the close
step (19 ``clk_logic`` cycles), the settle and false-lock check (35) and the lock count (16). The run
covers about 1.3 us at 500 MHz instead of 0.3 us. XSPICE also sets the transient's truncation error
factor ``trtol`` to 1 when bridges are present, and a 120 ns trial at tt took 1.7 times longer than
with the 7 that every loop run without the controller uses. The deck sets it back to 7, because the
T/100 step limit already bounds the bridges' timing. A corner now takes 18 to 25 CPU minutes (about 67
for the three) against 8 in the plan. The controller's waits are sized for the slowest loop gain and
were not shortened for the bench, so the whole ``signoff run`` is over its 180 CPU minutes
(``ci_cpu_minutes`` in ``signoff/pending``).

Unsettled lane codes at the octant boundaries
---------------------------------------------

The first ``lanes`` runs held each code for 3 cycles, and ``coupe.lanes`` failed them because a
lane's edge still moved in the last cycle of a window: by 3.2 ps at code 16 at tt and by 5.3 ps at
code 0 at ss. At an octant boundary the interpolator's tap-pair mux changes its enables, which settle
more slowly than the mixer's current steps. The windows in which the lanes cross an octant now hold
6 cycles, as in the ``pi`` bench, and the last-cycle movement is within 0.8 ps at tt and ss. A 40 ps
step limit, tried to shorten the run, moved the lane edges by 5 to 9 ps, and ``bypass=1`` added 2 ps
of cycle-to-cycle noise, so the deck keeps T/100.

Lanes run time
--------------

The four-lane deck holds about 2,200 transistors and runs at 2.6 to 3 CPU seconds a simulated
nanosecond. A corner takes 35 to 37 CPU minutes in CI: 1.5 for the band search, 10 to lock from the
fast preset and 17 to step 64 codes, with all four lanes changing code together half a period after
a ``ck0`` rise, 3 cycles a code and 6 at the octant crossings. The plan allowed 8.

A lane whose edge comes less than 0.75 ns after its code changes moves by up to 55 ps, which is why a
code needs its third edge. Read from CI's records, an edge that came 1.75 ns or more after the
change lay within 1.7 ps (tt), 0.7 ps (ss) and 1.0 ps (ff) of the next one. So each lane was
stepped on its own edges in a trial: its code changed 40 to 60 ps after one of its rising edges and
held 2 edges, 4 where it crossed an octant. The stepping took 292 ns instead of 432, and a corner
26 (tt) and 28 (ss) minutes of wall time on one thread (``signoff sim signoff/coupe.toml lanes``),
about 30 CPU minutes less over three corners. INL and DNL moved by less than a picosecond (tt 7.6 and
4.5 ps, ss 20.8 and 8.4 ps, ff 20.6 and 8.8 ps, against 7.0/3.8, 20.5/7.5 and 20.7/7.2 ps), but the
last-edge movement reached 1.62 ps at tt, 1.86 ps at ss and 2.11 ps at ff (lane 2, code 12), over
the 2 ps at which ``coupe.lanes`` takes a code as unsettled, and the ff run failed. Two causes show in
the records. Codes that carry into the weight-4 bit (code 4 of each octant) moved 0.8 to 0.9 ps on
average, twice the other codes. And with every lane on its own 2-edge cadence, another lane's code
change always falls between some lane's last two edges, in whatever order the lanes step. The
movement was 0.50 to 0.57 ps rms on lane 0, which changes first and sees no other change between its
two edges, and 0.65 to 0.74 ps rms on lanes 2 and 3, which see two and three; lane 3 moved 1.86 ps at
code 0 at ss even in a 4-edge window. So a lane's code change appears to move the other lanes' edges
by up to about 2 ps; whether through the shared taps' loading or the supply was not measured. Keeping
every change out of every lane's last two edges needs the common change time and 3 edges, as before,
and the trial was not kept.
Its first ff run also stopped before stepping: lane 0's edge lay 1.8 ps after the start of a
one-period search, and ``meas`` misses a crossing within the first time step after ``from``.

Starting the closed loop near its lock point instead of at the fast preset would save about 80 ns a
corner, but the bench's purpose is a lock from the preset, so it was not run.

Whole run over its CPU minutes
------------------------------

CI's run took 314 CPU minutes against 180 for ``signoff run`` (``ci_cpu_minutes`` in
``signoff/pending``). The cost is device evaluation: a Newton iteration takes 8 ms in ``lanes`` and
3.7 ms in ``loop``, at about 59 time points a nanosecond (the 20 ps step limit binding) and 4.6
iterations a point. Three attempts were made on it, each run at tt unless named:

1. Simulator settings. ``bypass=1`` saved about 13% (a 40 ns ``lanes`` trial 123 to 106 s, ``loop``
   39.6 to 34.6 s), but moved the ``taps`` lock point of sample 1 from -10.8 to +19.1 ps, with 32 free
   cycles instead of 8. ``reltol=2e-3`` saved 8 to 10%, ``abstol=1e-10`` with ``vntol=1e-5`` 6%. Gear
   integration was slower. None was kept: the tolerances save under 10%, and their effect on the
   lock point and INL figures that the rows judge was not run.
2. Coarser time steps. ``loop`` at a T/50 step limit took 837 s (14 CPU minutes against 23), locked
   with the same RTL lock time, but its static phase error read 28.6 ps against 22.8 at T/100 and its
   fitted gain 0.081 a cycle. ``lanes`` with ``trtol=15`` and a 50 ps limit never locked within 501 ns
   (drift 4 to 7 mV, tap 8 spread 10 to 13 ps). ``pi`` with ``trtol=15`` saved 9% with INL 4.13 to
   4.45 ps, and with an 80 ps limit read 11.1 ps. None was kept.
3. Less simulated time. ``lanes`` stepped each lane on its own edges at tt, ss and ff (above); it
   would save about 30 CPU minutes but failed the bench's settling check at ff. The controller's waits
   that set the length of ``loop`` (the preset's 16 cycles, 5 time constants of the 30 ns preset, the
   32-cycle settle and the 16-cycle lock count) follow the plan's start-up sequence and were not
   shortened for the bench. Running ``loop`` at ss and ff without lane 0's interpolator would save
   about 16 CPU minutes and was not done, since the loop bench holds every analog block as
   transistors.

4. Less simulated time in ``lanes``, kept. ``lanes`` reads its band through the flops, refines its
   lock point from three open-loop runs and closes the loop from there with the hold released,
   instead of locking from the fast preset. Its lock criterion now holds 21 to 101 ns after ``en``
   against 240 to 320 ns, and in the clean-clone CI run of 24 December 2026 (commit 6e6db64) it took
   133 CPU minutes against 181, while the whole ``.ci/run`` took 634 CPU minutes and 99.9 minutes of
   wall time (README, CI time).

5. A lock bit that means settled, kept. The sequencer now leaves its settle wait once tap 8 has
   read inside the detector's fine lock window for 4 samples, so the RTL's lock bit, at which
   ``loop`` may stop, rises 480 to 496 ns after ``en`` against 816 ns, and each corner stops 280
   cycles after ``en`` against 440. In the clean-clone CI run of 25 December 2026 (commit e97bb0e)
   ``loop`` took 75.1 CPU minutes against 93.7, and the benches 318 CPU minutes against 327, because
   ``taps`` rose by 11.7 CPU minutes with its new mismatch draw.

After the fifth attempt the run is within its 60 minutes of wall time (58.5 minutes) and stays over
its 180 CPU minutes. The figures by bench are in the README, and the row stays on
``signoff/pending`` with its best figure.

Search level between two bands' reach
-------------------------------------

The search reads each band at a third preset level and closes the first band that reads long there
(see the controller's guide). With that level at the 7/18 tap of the ladder, ss at 400 MHz locked in
4.03 us, over the 4 us row: band 2 read long at the search level and also long at the fast preset
(2491 ps against T = 2500 ps, through the flop setup time), so the close retried four times before it
fell back to band 1. The span from the search level to the fast preset was smaller than one band step
at ss. Every ladder node from 5/18 to 12/18 of vdd was then tried in the model over tt, ss and ff and
400 to 600 MHz in 10 MHz steps, worst of the sides that each corner can drift toward. 5/18 gave
2.62%, 6/18 3.39% and 7/18 1.91% with 12 references needing the fall-back; 5.4/18 to 5.8/18 gave
4.74% with none. On the line characterised in lock (below) 5.5/18 gives 4.11% and 6/18 4.52%. The
search tap sits at 5.5/18, whose worst over both tables is the largest, in the middle of a ladder
unit split into four.

A model bench without a lock
----------------------------

The first drift-margin print stopped the ``model`` bench when no reference had locked, so with the
planted ``pump_sink_units`` fault ``lock_time`` read "not measured" instead of 20 us. With no lock
the bench now says that the drift margin is not known and prints no figure, and ``lock_us`` is still
judged.

Model's line slow at the fast end
---------------------------------

The model's band 0 at the fast preset at ss read 1674 ps against 1631 ps in ``tuning``, and every
band end at ss was 0.35 to 2.7% slow. The cause was the 100 ps time-step limit of the line runs,
whose stepped levels sat apart with quiet gaps, so the solver took long steps into each edge. Static
runs of band 0 at 1.235 V at ss read 1646 to 1655 ps at 100 ps, 1627 to 1632 ps at 20 ps and 1624 to
1627 ps at 5 ps. The period and duty move the delay by 0.2% or less once the step is small. Each band
now runs in lock, each cycle at the period its level locks to, at a step of at most D/80, and every
band end agrees with ``tuning`` within 0.4% at tt, ss and ff (``python3 -m model.band_ends`` on runs
made while designing; the CI figures are in the datasheet).

Band 0 swallowed its first pulse
--------------------------------

With all bank capacitors off, band 0's floating bottom plates make the first edge about 50% slow
(2401 ps against 1615 ps at 1.42 V, ss). At a 1.63 ns period with a 0.82 ns high time the first pulse
was swallowed in the line, and tap 8 edges paired with the wrong ``ck0`` edges. The line run now
starts with one long period and does not use its first edge.

Capacitance on ``vctrl`` spread over the bands
----------------------------------------------

The line's capacitance read up to 16% apart between bands, because the period drifted against the
delay by up to 0.68% a cycle. The periods now come from a prediction of each band, and a band runs
again at its measured periods when the delay-to-period ratio changes by more than 0.002 a cycle. The
old fixed 2 ns ramp had read the slow end about 30% low (1.03 against 1.47 pF). A spread of up to 11%
of the line's own share remains at ff, and a 30-cycle ramp reads the slow end up to 10% higher than
the 10-cycle ramp; the cause is not found.

Flop scan too narrow
--------------------

Narrowing the flop characterisation's coarse scan to -480 to +240 ps lost the capture change at ss
and tt, because tap 2 of the shaping line lags the source by 0.54 ns at ss. The scan runs from -900
to 0 ps (16 points against 23) and gives the same setup times as before. A 20 ps time step in the flop
run moved the falling setup by 6 ps and was not kept.

Window comparator's second operating point
------------------------------------------

At ss with resistors and capacitors low, the characterisation's window deck converged to a false
point: the low taps at 2.17e9 V, the high taps at -230 V, 2.0 mA from the supply, both flags high.
The kit's ``xhigh_po`` body resistance falls with the voltage across it and turns negative past about
400 V on a long segment, so the ladder had a second solution. With the taps there every selection
switch is off, and the selected references floated (117.5 kV and -28.5 V). A keeper on each selected
reference alone still landed on the false point, since it follows its tap. Every ladder segment is
now the linear ``res_high_po`` with the same ratios, and a long-channel keeper holds each selected
reference at its outer tap. An nfet keeper of 20 um length stopped ngspice at ss_rclow (Pclm not
positive in that bin), so it is 15 um.

Window bench start states
-------------------------

The window bench first set each start state with a nodeset on the flag, its complement and its
selected reference. At tt and ff_rchigh the ``vc_lo`` run that should start high still came out low,
because a nodeset is only a first guess and near its threshold the comparator let Newton fall back to
the other state. The bench uses an initial condition instead. In ngspice control lines ``>`` is an
output redirection, so comparisons use ``gt`` and ``lt``.

Loop bench's stop test read motion that was not there
------------------------------------------------------

The loop deck first typed each ``vctrl`` sample time into ``meas ... at=`` through ``$&``, which
keeps six digits, so near 1.2 us a sample landed up to 10 ps off, on the steep part of the 22.8 mV
in-cycle ripple. At ``ff_rchigh`` and 550 MHz the deck read 1.3 to 1.4 mV of motion over every
window, where the loop report read 0.08 to 0.35 mV, and ran to its cap. The deck now samples on a
falling ``ck0`` crossing and uses the typed time only as the place to start looking.

Slow approach near lock
-----------------------

At ``ff_rchigh`` and 550 MHz ``vctrl`` crept the last 23 mV to lock at 0.08 to 0.1 mV a cycle,
about ten times slower than the model's gain there. Every node of the pump followed ``vctrl`` at a
fixed offset over the creep, so neither the servo nor the dump node holds a slow state. A first
reading put the cause in the detector's complementary outputs, whose ``upb`` and ``dnb`` stay low
about 53 ps longer than ``up`` and ``dn`` stay high.

That reading was wrong. With ``ref`` and ``fb`` from equal inverters and ``vctrl`` held, the
detector and pump give a net charge a cycle that falls evenly with the error at every corner and at
three levels of ``vctrl`` (0.19 fC a ps at ``ff_rchigh``), measured 5 to 13 cycles after ``en`` at a
5 ps step limit. At ``ff_rchigh`` and 0.518 V a run measured 40 to 72 cycles after ``en`` (-40 to
-13 ps of error only) fell evenly too. The flat steps appear only at the loop bench's step limit.
The ``charge`` bench of the crossings configuration holds ``vctrl`` in 5 mV steps in the placed loop
(receiver, drawn line with its loads and flops, detector and pump) and reads the net charge and the
tap-8 error at each step. At T/100 (18 ps) the charge stays nearly flat over several ps of error and
falls back in places, as in the loop, while at T/200 it rises at every step, and a 5 ps limit (a run
made while designing) gives a straight line of 0.19 fC a ps (figures in ``doc/crossings.rst``). The
net charge is the difference of two pulses of about 40 fC, and a step of 18 to 20 ps leaves up to
about 1.4 fC of integration error in it, about 7 ps of error, that changes with where the edges fall
on the time grid. ``chgtol=1e-16`` and ``trtol=1`` at a 20 ps limit still left flat or falling steps
(design runs), and cost as much as a 10 ps limit, so neither was kept.

No circuit was changed. The loop bench takes its step limit as a parameter (``steps``, 100 a
period), and the crossing loops that judge the approach to lock run at 200 (``loop550fine`` and
``loop500fine``). At T/200 the loop at ``ff_rchigh`` approaches lock on one time constant, with a
gain of 0.025 a cycle near lock, and its fit over the whole approach reads 0.017, still under the
plan's 0.02. CI's ``loop`` stays at T/100, because T/200 costs about twice its CPU minutes, and at
tt the two step limits differ by 2.1 ps of static phase error.

Crossing loop runs over the bench limit
---------------------------------------

At ss and 600 MHz the controller had not raised ``en`` 21 CPU minutes into the run, since each
cycle at ss costs about twice its tt time, so signoff's 45-minute wall limit would have stopped the
run with no record. The loop benches of the crossings configuration have 120 minutes, and the
``loop`` bench of the CI run 90.

Fixed band 0 at ss and 600 MHz never closed
-------------------------------------------

At ss and 600 MHz band 0 at the fast preset leads one period by 44 ps, less than the flops' 85 ps
setup, so the flops read a line long only between taps 7 and 8. From reset the range check closes
such a band 0 as a range trial, but the loop bench fixes the band through the BAND register, and a
fixed start went straight to the close, which read long every time until the cap (47.6 CPU
minutes, no lock). A fixed band 0 that reads long only between taps 7 and 8 is now closed as a
range trial as well. The rerun locked in band 0 with 9.1 ps of static phase error and a fitted gain
of 0.026 a cycle. The logic case ``fixed_band0_600_ss`` runs a fixed start there against the
model; it passed before the change too, so it does not guard the change. Why the model closes
that band 0 without the trial was not looked into.

Lanes bench stopped by its time limit
-------------------------------------

A clean-clone CI run ended ``SIGNOFF FAIL`` because ``lanes`` at ff had not finished after its 60
minutes. Three single-thread crossing runs shared the eight cores with CI's eight workers, and the
bench's longest corner takes about 50 minutes of one core even alone. Its limit is now 90 minutes,
as for ``loop``, and CI runs with nothing else on the machine.

Tap spacing with balanced detector inputs
-----------------------------------------

Three attempts were made to bring tap spacing within 15 ps at tt, ss and ff with 20 mismatch
samples. The balance bench (``bench/balance.sp``) gives the fb lag at which one detector and pump,
driven from loop-like edges, hold ``vctrl`` at 0.85 V with zero net charge a cycle. Its figures come
from ``signoff sim bench/crossings.toml balance --corner C --samples 20`` (schematic, the same seeds
at every attempt); the ``taps`` figures from ``signoff sim signoff/coupe.toml taps --corner C``
(extracted line).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Balance point, nominal (tt, ss, ff), and sigma over 20 samples
     - ``taps``
   * - Before (detector and pump of the lock issue, with the new input buffers)
     - +6.2, +20.6, -2.3 ps; sigma 25.1, 32.2, 20.2 ps
     - 38 of 60 samples over 15 ps in CI, with the old line input
   * - 1. Balanced inputs. The receiver's output inverter is a copy of a stage's second inverter,
       tap 0 carries a tap's NMOS capacitor and bank, all eight stages are one cell, the dummy on
       tap 8 is a stage's first inverter with its capacitor, and both detector inputs pass
       identical buffers.
     - detector and pump unchanged
     - Without mismatch 7.5, 14.0 and 3.5 ps, tap 8 late by 7.8, 14.6 and 3.4 ps, inner intervals
       within 3.9 ps; the drawn line alone 1.0, 1.5 and 0.9 ps. Tap 8 now sits at the detector
       and pump's own balance point.
   * - 2. Matched detector and pump. The sink's switches take two inverters, so both halves time
       their charge from falling edges (the pass gate's slow rise gave the sink 9 ps more at tt
       and 27 ps at ss); the output pair's pass gate falls as steeply as its inverter; wider
       detector gates, flop nfets and output pairs; sink units at L = 2 um; replica at 1/4.25 of
       the main path on 2 pF; dump buffer tail doubled.
     - -0.3, 0.0, -2.1 ps; sigma 8.0, 11.0, 6.7 ps
     - 20 samples each: tt 1.9 to 17.9 ps (1 over, 1 not settled), ss 3.0 to 23.9 ps (1 over, 8
       not settled within 32 free cycles, each 2.2 to 2.8 ps from its fitted lock point), ff 2.7
       to 17.5 ps (1 over). Tap 8's sigma 7.9, 10.8 and 6.3 ps. The pump took 0.602 mW against
       0.454 mW in the pump bench at tt, which would have put the power row near its 6 mW.
   * - 3. Larger pump units at the old power. Source and sink units of four times the area at the
       same W/L, a replica of 12 units (1/5.7), a 12 uA reference, 16 kohm in series with the
       servo capacitor, the dump buffer back at 37.5 uA with a larger input pair, 34-unit switches
       with drivers twice as wide.
     - +2.3, +2.8, +0.1 ps; sigma 8.6, 11.4, 6.6 ps
     - Clean-clone CI run: 49 of 60 samples settled, all within the limit (4.1 to 14.6 ps at tt,
       2.1 to 14.8 ps at ss, 2.6 to 10.8 ps at ff). 11 did not come within 2 ps of their fitted
       lock point in 40 free cycles (5 at tt, 1 at ss, 5 at ff), because the slower servo (83 ns)
       lets the loop creep at 0.03 to 0.045 a cycle; their fitted lock points reach 22.5 ps at tt.
       The loop drew 6.006 mW at tt in the same run, over the 6 mW power row: the wider switches
       and drivers toggle every cycle and took the pump from 0.63 to 0.79 mW in the loop, which
       the pump bench's long pulses did not show.
   * - 3, final. The switches back at 17 units with the first drivers, the replica's switches at 3
       units.
     - +3.8, +3.9, +1.2 ps; sigma 8.8, 12.8, 6.5 ps
     - The loop at tt locks with 5.92 mW on the power row (pump 0.71 mW) and 5.3 ps of static
       phase error (``signoff sim signoff/coupe.toml loop --corner tt``). ``signoff sim
       signoff/coupe.toml taps --corner tt,ss,ff --samples 20`` on a clean clone: tt 3.7 to 18.0 ps
       (1 over), ss 3.3 to 20.4 ps (3 over, 1 with no figure), ff 2.6 to 14.7 ps (5 with no
       figure); tap 8's sigma 7.9, 10.2 and 6.5 ps. This design has had no full CI run.
   * - 4. The line's kicks paired: the dummy's NMOS capacitor at tap 0's size, so as much gate rises
       as falls on ``vctrl`` at each reference edge.
     - Not run with mismatch; without it, with the line's kicks on ``vctrl``, +3.65, +9.14 and
       +2.00 ps at the model's lock levels
     - Clean-clone CI run of 25 December 2026: tt 1.9 to 11.3 ps (none over), ss 2.9 to 17.0 ps (1
       over, 1 with no figure), ff 2.1 to 5.8 ps (6 with no figure); tap 8's sigma 6.7, 9.4 and
       5.0 ps over the samples with a figure. The static phase error fell to 3.2, 1.9 and 10.4 ps,
       and the power row kept 30 uW of margin. The release of the hold still moves tap 8 by about
       -22 ps. Kept.

The systematic part is gone: tap 8 sits within 4 ps of tap 0 at every corner before mismatch. The
spread is not. Four times the area in the sources and sinks cut the sigma at tt from 8.0 to 6.9 ps
only while the replica and the dump buffer kept their doubled currents, and with them back at the old
power it returned to about 8.5 ps. A sixfold change of the replica's area left it within 1 ps, so the
replica ratio no longer sets it. Attempt 3 with 17-unit switches is the pump of the design, and
attempt 4 its line. The groups that set the spread were found later with mismatch on one group at
a time (datasheet, "Lock-point spread by group"): the main steering switches and the replica's
sources.
The ``taps`` bench now releases the loop twice: the hold opens with a jump of about -12 ps at tt, because tap 0's
NMOS capacitor adds its kick to ``vctrl`` at the compare edge, and the loop creeps to its lock point
at 0.03 to 0.05 a cycle. It was given up to 40 free cycles after the second release, and still
leaves about one sample in six without a figure, so the bench is slower than before (the README's CI
record) instead of faster. Pairing the kicks (attempt 4) did not remove the jump: without mismatch
it is -20 to -25 ps at ff, ``ff_hot`` and ``tt_lv_hot``, so the 1 ohm hold itself, which keeps the
pump's pulses and the dip at ``ck0``'s falling edge off ``vctrl``, is the next suspect; that was not
run.

Two ff runs refused in the CI run of the final tree
---------------------------------------------------

The first clean-clone CI run of the final tree (17-unit pump switches) ended ``SIGNOFF FAIL``
with no figure from two runs at ff; every other row was as in the runs above (power 5.92 mW at tt,
the lanes' INL 6.3 and 20.5 ps at tt and ss, ``taps`` unchanged, 6 of 60 samples with no figure).

- ``loop`` at ff settled with the lock bit high, but its log held an error line: the plain Newton
  solve of the initial point overflowed in a high-resistance poly resistor of the duty comparator
  (``8.99638e+178, 2 out of range for ^``) before ngspice went on to gmin stepping, which
  converged. The bench refuses any run that prints an error line. The plain solve fails at tt and
  ss as well, silently, and the initial point at every corner comes from gmin stepping, so the
  loop deck now starts there (``noopiter``). The initial point is the same at tt, ss and ff, node
  for node, and the error line is gone.
- ``lanes`` at ff started stepping when its own reading of the last 20 cycles gave 1.77 mV of
  ``vctrl`` motion, under the 2 mV lock limit, while the report read the same cycles from the
  record as 2.08 mV and refused the run. The report samples at ck0 + T/2, where ck0's fall moves
  ``vctrl`` by up to 0.5 mV at ff, and the loop was still creeping at about 0.08 mV a cycle. At tt
  the deck had started at 1.95 mV. The deck now waits for half the report's limits (1 mV and 5
  ps) before it steps; the report's limits are unchanged.

Transistor search and trial away from the model's band
------------------------------------------------------

The first transistor runs of the controller's whole search from reset disagreed with the model at
two references (``doc/crossings.rst``). At tt and 600 MHz the search closed band 1, where against
the model it closes band 0; both bands hold 600 MHz, and the loop locked with 2.9 ps of static phase
error. At ss and 620 MHz the range check closed band 0 and it locked, where the model reads band 0
0.4% long at its fast end and ends the trial in ``range_high``. Both references sit within the 1%
to which the model's band ends match ``tuning``, so the model decides them by less than its own
accuracy. At 648.6 MHz, 5% above band 0's reach, the transistor trial ends in ``range_high`` as
the model does. No fix has been made; both runs stay on ``signoff/pending``.

At tt and 600 MHz the model's margin is 1.6 ps of flop setup (0.1% of T): its search chooses band 1
up to 599.0 MHz and band 0 from 599.5 MHz with the committed tt parameter set.

Lanes' INL from the taps' falling edges
---------------------------------------

The lanes' INL at ss and ff (20.4 and 26.2 ps) is four to eight times one interpolator's on ideal
taps, because the taps' falls drift along the line: from 26.5 ps late at tap 1 to 0.4 ps at tap 8 at
ss, and from 18.2 to 67.3 ps at ff (mean tap duty of the CI run's ``taps`` samples). Tap 8's
rise-less-fall split grows with the band, with opposite signs at ss and ff. The bank units are equal
on both nodes of a stage while the second inverter is 1.84 times as wide, so one trial on the
schematic line made the tap node's bank 1.84 times larger. At ff it cut tap 8's split in band 7 from
-73 to -13 ps, but at ss it stayed near 2% of the delay (+84 to +105 ps), and the ss band overlap
fell to 7.8%, under its 10% row. It was not kept; the cause at ss is not known, and the line is
unchanged (``lanes_inl_fall_gradient`` on ``signoff/pending``, ``doc/crossings.rst``).

Balance bench with the loop's line on ``vctrl``
-----------------------------------------------

The first form of the balance bench with the loop's own line on ``vctrl`` held it through 10k and
read the pump's charge at the pump's own pin after 10 cycles of settling. At ss its search failed
("slope of -0.147 fC/ps from the first point"): the start's transient was still decaying through
the hold's 25 ns, so the charge at the same ``fb`` delay moved from +0.62 to -0.25 fC over the
points, and the meter at the pin missed what stayed on the pump's own 0.8 pF loop capacitor as
``vctrl`` drifted. At tt and ff the same deck gave -0.17 and -6.98 ps, 3.8 and 9.0 ps from the
settled figures. The hold is now 5k, the pump settles for 40 cycles, and the search adds the loop
capacitor's share of each cycle's change of ``vctrl`` back to the charge, after which every corner
closed in three to five points, and ss settled for 100 cycles moved by 0.4 ps. The plain solve of
the initial point also overflowed at ss, as in the loop deck, so the bench starts from gmin
stepping.

Pump trials against the lock-point spread
-----------------------------------------

With mismatch on one group at a time (datasheet, "Lock-point spread by group") the main steering
switches (4.47 ps) and the replica's sources (4.46 ps) set most of the balance sigma at tt. Three
schematic trials of the pump were run with the ``balance`` deck of that table (20 samples, tt at
0.803 V in band 2, ``bench/crossings.toml``), and none was kept.

.. list-table::
   :header-rows: 1

   * - Trial
     - Balance sigma at tt, nominal point
     - Why it was not kept
   * - 1. Replica source units at twice the length (w=8 l=4 and w=4 l=8, 12 each)
     - no figure
     - The replica's ratio to the main path moved far out: the pump gave +49 fC a cycle at zero
       lag, and no sample found a balance point in 20 points.
   * - 2. Each replica source unit as two parallel strings of two units of the main sources' size
       (four times the area at the same W/L and current)
     - 8.07 ps (from 8.58 ps), +4.27 ps (from +3.61 ps); at ss 10.1 ps and +15.5 ps (from +1.5
       ps), at ff 6.26 ps and -13.5 ps (from -1.1 ps)
     - The replica's sources alone fell from 4.46 to 2.04 ps, but the series strings differ in output
       resistance from the main path's single units, so the nominal point moved by +14 and
       -12.4 ps at ss and ff and the pump bench's up and down currents differed by 10.1% (4.9%
       before).
   * - 3. Trial 2 with the main switches at w=0.84 l=0.3 and wider drivers
     - 6.51 ps, +10.35 ps
     - The pump and detector drew 90 and 23 uW more over a cycle of the balance deck, against
       about 30 uW left in the power row; the drivers' final pfets were left at their old size in
       this trial, so its sigma is not that of a finished design.

Jump of the taps bench's release
--------------------------------

The ``taps`` bench opened its 1 ohm hold 1.0625 ns after a ``ck0`` rise. Its records from the CI
run of 25 December show why the tap 8 error jumped by about -22 ps there: the free ``vctrl`` dips by
about 27 mV for some 100 ps at the fall of ``ck0``, and that moment lay inside the dip, 23 to 25 mV
below the cycle's mean. Opening the hold keeps the charge on ``vctrl``, so the free mean came out
that much above the held level. The hold now opens 1.55 ns after the rise, midway between two of the
line's kicks, where the free ripple lay within 2.5 mV of its mean in eleven of those records at tt,
ss and ff. With that alone, in ``signoff sim`` runs of 20 samples at tt, ss and ff, the release moved
the error by -2.2 to +1.2 ps and every one of the 60 samples settled: 49 ended on the least 8 free
cycles after their last release and the slowest took 38, 19 were released twice (15 of them at tt,
where the free lock point lies 3 to 5 ps above the held level's error), and the bench simulated 86
to 99 ns a sample on average at the three corners against 137 to 159 ns.

The slowest sample, ss sample 19 (38 free cycles), was run again with ngspice and signoff's
start-up file, with the pump's inner nodes saved, and gave the same figures. Over its free cycles
the servo held still (``vbp`` within 0.2 mV, the replica node 13.5 to 14.1 mV above ``vctrl``),
while the dump node moved from 3.9 to 6.3 mV below ``vctrl`` as ``vctrl`` fell by 5.5 mV, at about
0.03 a cycle, the rate at which the tap 8 error crept toward its lock point (0.028 a cycle, against
the model's loop gain of 0.067 at ss). The creep is therefore the loop's own motion near lock, at a
gain well under the model's, and the dump node's offset follows ``vctrl`` on the way; whether that
offset lowers the gain was not separated. At cycle 10 its fit gave a creep of 0.0185 a cycle, under
the 0.02 from which the bench holds again, so it ran free to the end.

Shorter reset overlap against the spread
----------------------------------------

A current mismatch gives an offset of that mismatch times the overlap of ``up`` and ``dn``, so the
detector's reset was made to start from ``both`` directly through a three-input nand, held by its
copy through the two inverters, with a nand of three logic nfets for ``both`` (schematic). Taking
the copy out alone made the reset too short to disarm the flops' master latches, and each flop set
twice a cycle (the detector drew 1.07 mW against 0.82 mW at tt). With the hold, the ``detector``
bench read a reset pulse of 174, 228 and 135 ps at tt, ss and ff (261, 343 and 205 ps before), one
pulse a cycle, and the start latch's checks passed. The ``taps`` bench at ss (20 samples) then gave a
lock-point sigma of 9.86 ps against 9.10 ps and a mean of +8.2 ps against +1.4 ps, with tap spacing
from 2.8 to 24.7 ps and 5 samples over 15 ps, so the change was not kept: at ss the spread is
not mainly set by current mismatch over the overlap. The two sets of samples are compared as sets,
not one by one.

Fine lock window off centre
---------------------------

The first fine lock window delayed ``fbi`` and ``refi`` through equal pairs of slow inverters and
sampled each against the other's undelayed edge. The ``finewin`` bench at tt read ``q8_early`` high
below -167 ps and ``q8_late`` low above +76 ps, a window 243 ps wide centred at -45 ps. Both flops
see the same setup time, which shifts both edges early by that time instead of cancelling, and the
pairs' 121 ps each was more than twice the half-width wanted. ``q8_early`` now samples
``fbi`` directly on ``refi``, so its edge sits one setup time before ck0, and ``q8_late`` samples
``fbi`` on ``refi`` delayed by a small and a slow inverter, about twice the setup time. The bench
then reads -46 to +48 ps at tt, -71 to +49 ps at ss and -32 to +39 ps at ff. A dummy flop input on
``refi`` and a dummy inverter on ``fbi`` keep the two inputs equally loaded.

Tap spacing moved by a new mismatch draw
----------------------------------------

The clean-clone CI run with the fine lock window (commit e97bb0e) gave a tap spacing of 3.21 to
17.84, 2.48 to 19.36 and 2.27 to 12.80 ps at tt, ss and ff, 9 samples over 15 ps against 1 in the
run before, and a lock-point sigma of 10.0, 11.9 and 7.3 ps against 6.5, 9.1 and 5.2 ps. The
window adds its devices to the detector, which comes before the pump in the netlist, and the
mismatch is drawn in netlist order from each sample's seed, so every later device got another draw.
Two ``taps`` runs at tt separated the causes. The detector as it was before the window repeated the
run before to the printed digit. The window moved into its own instance after every other device
moved the 20 lock points by -1.4 to +2.0 ps (sigma 0.8 ps), with the spacing error 2.05 to 11.00
ps. The window therefore costs about 1 ps, and the rest is the draw. The earlier set of 20 samples
lay at the low end of the spread that the ``balance`` bench measures (8.8, 12.8 and 6.5 ps), so
the row's best figure was partly the draw's. Nothing was changed to recover it: the netlist order
was not chosen for its draws, and the window stays in the detector.

Tap spacing by the sigma, fifth attempt
---------------------------------------

The row needs a lock-point sigma of about 4.5 ps and a mean within 3 ps at every corner, so that 20
samples a corner stay within 15 ps by the spread and not by the draw. The spread was measured by
group at tt on the present decks (the ``balance`` deck with the schematic line, 0.803 V in band 2,
20 samples, ``bench/groups.toml``, 25 December 2026), with the main steering switches split into the
source pair and the sink pair. Every lever below was judged on the same draws: devices were resized
in place and none was added, so each keeps its mismatch sample.

.. list-table::
   :header-rows: 1

   * - Lever
     - Spread of its group at tt, before and after
     - Cost on the power row
     - Kept
   * - Bodies of the up switches and the replica's switch on their own sources, in n-wells with an
       estimated 10 fF on ``sp``
     - ``switch_up_pair``: the first 9 samples moved by +2.5 to +2.8 ps each and kept their spread
       (1.52 against 1.60 ps over the same samples)
     - none
     - no, the hand-over at each steering change, not the steady drop, sets the charge
   * - Switch drivers that make before they break (strong turn-on, weak turn-off), with the sink
       switches below
     - a 19 mV threshold step of the main sink switch moved the balance by -3.18 ps against -4.52 ps,
       and an 8 mV step of the main source switch by +4.37 ps against +3.87 ps (single runs without
       mismatch)
     - about none (equal driver input)
     - no, the source pair got worse and the slow turn-off adds the drivers' own spread
   * - Source arrays and their mirror at ``pfet_01v8`` instead of ``pfet_01v8_lvt``, whose kit
       mismatch coefficient is 1.86 times smaller
     - ``servo_replica_sources``: 4.30 ps over 12 samples against 3.96 ps, on a new draw (the model
       change moved every later device's sample); pump bench mismatch 3.3, 12.9 and 0.7% against
       4.9, 13.7 and 1.8%
     - none (0.497 mW in the pump bench at tt either way)
     - no, no gain shown, and the samples can no longer be compared one by one
   * - Sink switches as four 1.8 um fingers instead of 17 of 0.42 um (same width), and the
       replica's sink switch to match
     - ``switch_down_pair``: 5.02 to 1.23 ps
     - none
     - yes
   * - Source and sink arrays drawn in pairs that share each drain (half a drain junction a unit),
       ``sp`` from 136 to 89 fF
     - ``switch_up_pair``: 3.09 to 2.18 ps
     - none, and less charge a cycle
     - yes
   * - Detector grown behind its first inverters (second buffer inverters, gated edges, flops, reset
       driver, output pairs)
     - detector groups together: 5.27 to 2.97 ps
     - none (the detector's 0.90 to 1.99 mW at tt lies outside the row)
     - yes

With the three kept levers together, every device on gives a sigma of 7.28 ps at tt and a mean of
+1.26 ps, against 10.16 and +6.87 ps before (same deck and seeds). With the extracted line, which
times the line's kicks as in the loop (``bench/crossings.toml``, 20 samples at the model's lock
levels), the sigma and mean are 4.30 and +0.72 ps at tt, 5.90 and +6.41 ps at ss (8.23 and +9.11 ps
before) and 3.40 and -0.94 ps at ff (4.24 and +2.15 ps before). The power row moved from 5.972 to
5.966 mW at tt (``loop``, 25 December 2026), and the detector, outside the row, from 0.89 to
1.99 mW.

The aim is met at tt and ff and missed at ss, where the mean is +6.4 ps and the sigma 5.9 ps. What
is left at tt is, by group, the replica's sources (3.67 ps), the input buffers (2.24 ps), the source
pair (2.18 ps), the main sources (1.88 ps before) and the flops (1.43 ps). The replica's share falls
with the square root of its units, and 24 units instead of 12 would cost 37.5 uA more, about 68 uW
against the power row's 34 uW of margin. The input buffers' first inverters sit on tap 0 and tap 8,
and growing them would need the same load on every tap, which the line's power cannot carry either.
A larger source switch pair costs its drivers' power in the same way (the 34-unit trial of the third
attempt took 0.16 mW). The ss mean was not traced to a part; without mismatch the balance point at ss
is +4.84 ps against -0.30 and -2.27 ps at tt and ff.

In the clean-clone CI run of commit 70d8bea the ``taps`` bench, on its own draws, gave a lock-point
sigma of 6.78, 8.11 and 6.03 ps at tt, ss and ff (10.0, 11.9 and 7.3 ps before) and a spacing error
of 2.87 to 12.57, 4.14 to 16.65 and 4.31 to 14.56 ps. Two ss samples are over 15 ps, and ss sample 19
did not settle within its 40 free cycles, creeping at 0.027 a cycle toward a fitted lock point of
+17.0 ps. The row stays on the pending list with the best figure of commit d26deef, and the kept
levers stay in the design, because they cut the spread at every corner without cost on the power row.

Lane duty at other codes than the trim's
----------------------------------------

The ``duty`` bench trimmed the lane at code 20 and judged it there alone. With the trim held and the
code stepped through all 64 values (``duty`` at the low tap duty, 10 samples a corner, schematic,
26 December 2026), the lane's duty lay from 44.54 to 55.34% at tt, 40.36 to 60.39% at ss and 45.89
to 53.38% at ff, and every sample at every corner left 48 to 52% somewhere. In that ss run code 0
followed a jump from code 20 and had not settled, so it is left out. The bench now steps one LSB at
a time from code 21, past 63 to 0 and on to 20.

Each pair of the mixer compares its + wave (tap k) with its - wave (tap k + 4), so the lane's duty
at a code is set by the offset between the two waves of each pair that carries weight. At ss the
waves swing 0.22 V (1.15 to 1.37 V) and the difference of a pair's two waves crosses at 0.51 mV/ps,
so an offset of 1 mV moves each crossing by 2 ps, the rising and falling ones in opposite
directions. The odd and even pairs have their own shaping arms and their own stages, so at the codes
where one pair carries the whole weight (multiples of 8) the duty sits at one pair's error or the
other's, and the trim corrects only the mix that was present at code 20.

With mismatch on one group of the interpolator at a time (samples 3 and 7 at ss, trim 16, codes 4 to
60 in steps of 4, the kit's ``mult`` raised on every other device, as ``bench/mismatch_groups.py``
does), the duty spread over the codes by these points:

.. list-table::
   :header-rows: 1

   * - Group
     - Sample 3
     - Sample 7
   * - All devices
     - 15.97
     - 6.02
   * - Shaping arms (``res_xhigh_po``, 0.35 by 7 um)
     - 9.29
     - 3.52
   * - Tri-state stages
     - 4.80
     - 3.73
   * - Tap buffers
     - 2.11
     - 3.47
   * - Pair devices
     - 1.96
     - 2.39
   * - Shaping capacitors
     - 0.55
     -
   * - Buffer, bias, unit sources, steering switches or decode, each
     - 0.53 to 0.60
     - 0.53 to 0.60
   * - None
     - 0.55
     - 0.54

The arms set each wave's centre through their ratio, and the kit spreads an ``res_xhigh_po`` body by
4.64% over the square root of W times L, 2.96% at 0.35 by 7 um. The tri-state stages and tap buffers
are minimum devices, and the kit's ``nfet_01v8`` multiplies a 0.42 by 0.15 um finger's threshold
mismatch by 4.15. The capacitors' mismatch only moves both crossings of a wave together.

Three attempts were run on the same draws, and none was kept. The spread is over codes 4 to 60 for
samples 3 and 7 at ss; INL is from ``pi`` and power from ``lane`` at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spread, samples 3 and 7
     - Why it was not kept
   * - 1. Arms 1 by 24.25 um (0.95%), each capacitor 3.85 um square to keep the time constant
     - 10.30 and 5.01 (24.1 um arms); with arms 1.41 by 34.66 um the arms alone fell from 9.29 to
       2.82
     - The row's worst figures hardly moved: over the 10 samples the duty lay from 45.33 to 54.93%
       at tt, 42.51 to 60.72% at ss and 47.17 to 52.98% at ff. The INL rose to 3.76, 4.23 and
       6.63 ps (4.7, 2.8 and 3.2 ps before) and the interpolator and buffer drew 5.9 uW more.
   * - 2. Arms 1.41 by 34.66 um, capacitors 1.75 um square, so the time constant is about half
     - 5.21 and 2.77
     - ``pi`` INL 16.4 ps at ff, beside the four lanes' 22.1 ps from the taps
   * - 3. As 2, capacitors 1 um square
     - 4.24 and 2.30
     - ``pi`` INL 28.2 ps at ff, and 9 uW more at tt

Other trials gave no better trade. Arms of twice the resistance (1 by 48.5 um) with 1.6 um
capacitors gave 8.07 and 4.32 and saved 25.5 uW, but the pairs' gates then carry most of each node's
capacitance and the lane's code steps at tt ran from 27.8 to 41.1 ps (about 12 ps of INL over its
first octant); at 1.5 times the resistance with 2.6 um capacitors, 8.86 and 4.58 (about 6.5 ps).
Moving each tri-state stage's enable devices to the rail and widening them, with 1.41 um arms, gave
10.68 and 4.27 against 11.04 and 5.71 with the same arms alone.

With the arms matched the tri-state stages, tap buffers and pairs still spread sample 3 by 8.8
points at ss. A faster shaping network cuts every one of them but costs INL, as attempts 2 and 3
show. Wider tap buffers load every tap of the line (the power row's margin and band 0 at ss), and
wider tri-state stages load the buffered taps inside the interpolator, so the row stands in
``signoff/pending``.
