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
