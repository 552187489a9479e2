COUPE datasheet
===============

COUPE is an 8-phase delay-locked receive clock for a four-lane, 2 Gb/s quarter-rate serial receiver on
SKY130. A CMOS receiver takes the 400 to 600 MHz reference from a 50 ohm source, and one delay line of
eight non-inverting stages locks to one reference period, so its taps are spaced T/8 (250 ps at
500 MHz). The line is tuned by switched biasing: every device swings rail to rail and delay is set
only by NMOS capacitors on ``vctrl`` and a 3-bit MIM bank that selects one of eight bands. A
SystemVerilog controller searches the band, closes the loop, checks for false lock, detects lock and
trims the lane duty.

Each figure in this sheet names its source and the run that made it. The delay line is drawn, and
every bench that holds it simulates its extracted layout (capacitance only). Such figures are marked
*extracted line*: the line is extracted and the other blocks are hand-written SPICE with junction
areas and estimated wire loads. Figures marked *schematic* come from benches without the line. The
model is the edge-by-edge Python model in ``model/``, whose parameters come from block simulations at
the same corner, on the extracted line.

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
   * - Controller clock ``clk_logic``
     - reference divided by 8, 50 to 75 MHz
   * - Corners signed off
     - tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high),
       ff (1.89 V, -40 C, resistors and capacitors low)
   * - Crossing corners run once
     - see ``doc/crossings.rst``

Results
-------

Every figure in this table comes from one clean-clone CI run (``.ci/run``, 26 December 2026, commit
aa0afb7, whose time is given in the README): ``signoff run signoff/coupe.toml`` and, for the drawn
line alone, ``signoff run signoff/dline.toml``. Each row's worst, least and greatest figure and the
``make taps-spread`` figures are the same to the printed digit as in the clean-clone run of commit
70d8bea. Of the sections below that name "the CI run", the loop's power table and the tap spacing
section take their figures from the run of commit 70d8bea, and the start-up, controller, loop,
four-lane and delay line sections from the run of commit e97bb0e, which differs in the detector and
pump; the model, jitter and agreement sections still give the figures of the clean-clone CI run of
24 December 2026 (commit 6e6db64), before the dummy's capacitor was enlarged and the window added,
and say so where they differ from this table. The source column says whether a figure is from the
extracted line, the schematic or the model.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - Source
     - tt
     - ss
     - ff
   * - Lowest reference, band 7 at the slow preset (``tuning.fmin_mhz``)
     - at most 400 MHz
     - extracted line
     - 267 MHz
     - 189 MHz
     - 374.6 MHz
   * - Highest reference, band 0 at the fast preset (``tuning.fmax_mhz``)
     - at least 600 MHz
     - extracted line
     - 793 MHz
     - 616 MHz
     - 1017 MHz
   * - Least band overlap (``tuning.overlap_pct``)
     - at least 10%
     - extracted line
     - 38.5%
     - 31.0%
     - 47.4%
   * - Tap spacing of the drawn line alone at its lock point (``line.spacing_error_ps``)
     - at most 15 ps
     - extracted line
     - 1.9 ps
     - 2.3 ps
     - 1.7 ps
   * - Tap spacing, 20 mismatch samples (``taps.spacing_error_ps``)
     - at most 15 ps
     - extracted line
     - 2.87 to 12.57 ps
     - 4.14 to 16.65 ps, 2 over, 1 with no figure
     - 4.31 to 14.56 ps
   * - Interpolator INL, taps at 45% and 55% duty (``pi.inl_ps``)
     - at most 31.25 ps
     - schematic
     - 4.7 ps
     - 2.8 ps
     - 3.2 ps
   * - Lane duty after trim at code 20, taps at 45% and 55%, 10 mismatch samples (``duty.duty_pct``)
     - 48 to 52%
     - schematic
     - 49.38 to 50.33%
     - 49.60 to 51.24%
     - 49.55 to 50.80%
   * - Lane duty at every code with that trim held, taps at 45% (``duty.duty_code_pct``, the project's
       own row)
     - 48 to 52%
     - schematic
     - 44.54 to 55.34%, 10 samples outside
     - 41.57 to 60.39%, 10 samples outside
     - 45.89 to 53.38%, 8 samples outside
   * - Loop reaches and holds lock at 500 MHz (``loop.locked``)
     - 1
     - extracted line
     - 1
     - 1
     - 1
   * - Static phase error, line input to tap 8 (``loop.phase_error_ps``)
     - at most 50 ps
     - extracted line
     - 1.0 ps
     - 5.7 ps
     - 4.8 ps
   * - Power of receiver, line, pump, one interpolator and its buffer (``loop.power_mw``)
     - at most 6 mW at tt
     - extracted line
     - 5.966 mW
     - (4.44 mW)
     - (8.05 mW)
   * - Lock from reset at 400, 500 and 600 MHz, worst, held 256 cycles (``model.lock_us``)
     - at most 4 us
     - model
     - 2.19 us
     - 1.91 us
     - 2.75 us
   * - Random jitter at tap 8, 1 kHz to 250 MHz, estimate (``model.rj_ps``)
     - at most 2 ps
     - model
     - 0.21 ps
     - 0.30 ps
     - 0.17 ps
   * - Model against transistors on a 100 ps period step (``agree.step_error_pct``)
     - at most 20%
     - model and extracted line
     - 8.9%
     - 11.9%
     - 7.0%
   * - Logic bench failures (``logic.failures``)
     - 0
     - model and RTL
     - 0
     - 
     - 
   * - Outputs unknown after reset (``logic.unknown_outputs``)
     - 0
     - RTL
     - 0
     - 
     - 
   * - Four-lane INL, worst lane (``lanes.inl_ps``)
     - at most 31.25 ps
     - extracted line
     - 4.4 ps
     - 20.8 ps
     - 22.1 ps
   * - Controller setup slack, slow and fast corners with 5% derate (``flow.setup_slack_ns``)
     - at least 0
     - routed controller
     - 1.007 ns
     - 
     - 
   * - Controller hold slack, slow and fast corners with 5% derate (``flow.hold_slack_ns``)
     - at least 0
     - routed controller
     - 0.119 ns
     - 
     - 
   * - Controller routing and DRC violations (``flow.drc_violations``)
     - 0
     - routed controller
     - 0
     - 
     - 

Tap spacing and the lane duty at every code are not met: see Tap spacing and lane duty below. Both
rows stand in ``signoff/pending``.
The flow rows have no transistor corner, so they stand in the tt column.

Start-up
--------

After ``rst_n`` is released the controller holds the detector off with ``pfd_en`` low, selects band 0
and presets ``vctrl`` to the fast end. It then runs these steps, all counted in ``clk_logic`` cycles:

1. Range check. Band 0 at the fast preset must read short. A line that reads long only between taps 7
   and 8 may be within one flop setup time of the period, so band 0 is tried in a closed loop before
   ``range_high`` is set.
2. Band search. With ``vctrl`` at the search level (5.5/18 of vdd, selected by ``pre_hi`` and
   ``pre_lo`` together), bands are read in ascending order, and the first band that reads long is
   chosen, so the lock lies above that level by at most one band step. Band 7 reading short there is
   read again at the slow preset, where a long read chooses it and a short one sets ``range_low``.
3. Close. The chosen band is preset to the fast end, and ``pfd_en`` rises on the same edge as the
   preset is released.
4. Settle and false-lock check. The settle ends once tap 8 has read inside the fine lock window for
   4 samples in a row, or after 32 cycles at the latest. A harmonic pattern then counts a failed
   attempt, and three failed attempts set ``lock_fail``.
5. Lock. ``lock`` rises after 16 consecutive samples that read a correct pattern, tap 8 inside the
   fine window and both filtered window flags low, so a loop still moving through the window cannot
   lock.

The fine lock window is a pair of flops in the detector that sample tap 8 against ``ck0`` behind the
detector's input buffers. ``q8_early`` reads high when tap 8 rises before the window opens and
``q8_late`` reads low when it rises after the window closes, so tap 8 is inside while ``q8_early`` is
low and ``q8_late`` is high. A line of 2 T reads inside too, so the window never replaces the
harmonic check.

For bring-up and test, the BAND register can fix the band, and every start then goes straight to
step 3 in that band (see Registers). A line is read long when some ``q_k`` = 1 is followed by
``q_(k+1)`` = 0, and short otherwise. The
rules for loss of lock, drift and duty trim and the lock-time arithmetic are in the controller's
guide, ``rtl/README.md``. The worst lock from reset over 400, 500 and 600 MHz, counted once the lock
has held 256 cycles in one band, is 2.19 us at tt, 1.91 us at ss and 2.75 us at ff (model with the
RTL in cocotb, ``model`` bench of the CI run), against 2.63, 2.35 and 3.19 us before the settle wait
ended on the fine window.

The drift margin is the least change of the line delay, as a share, that the locked loop absorbs
before a window flag trips, in the band where the controller locks. The table gives it toward a
slower line (``vctrl`` rises toward ``vc_hi``) and a faster one (toward ``vc_lo``). Run: the
``model`` bench of the CI run (model). The logic bench's drift cases move the delay 2.5% both ways at
400, 500 and 600 MHz with tt parameters, slower with ff and faster with ss parameters, and fail on
any loss of lock, band change or window flag; all twelve pass.

.. list-table::
   :header-rows: 1

   * - Reference
     - tt: band, slower, faster
     - ss: band, slower, faster
     - ff: band, slower, faster
   * - 400 MHz
     - 3, 18.9%, 4.5%
     - 1, 24.7%, 7.0%
     - 7, 9.0%, 7.2%
   * - 500 MHz
     - 2, 9.9%, 14.2%
     - 0, 23.5%, 12.3%
     - 4, 15.8%, 5.8%
   * - 600 MHz
     - 0, 32.6%, 5.1%
     - 0, 2.9%, 26.9%
     - 3, 8.5%, 13.8%
   * - ``model.drift_margin_pct``
     - 4.49%
     - 2.95%
     - 5.84%

At ss and 600 MHz only band 0 holds the reference, and its lock lies 2.9% from ``vc_hi`` toward a
slower line, which a line at the slow corner cannot become. At tt and 600 MHz the controller closes
band 0 against the model, 0.5 MHz above the model's own boundary between bands 0 and 1
(``doc/crossings.rst``, whole search on transistors). The loop gain over the lock points that the
search chooses from 400 to 600 MHz in 10 MHz steps is 0.060 to 0.070 at tt, 0.032 to 0.071 at ss
and 0.063 to 0.073 at ff, inside the plan's 0.02 to 0.2 (model).

Controller
----------

``rtl/coupe_ctrl.sv`` is synthesisable SystemVerilog (1,020 cells in the generic Yosys synthesis of ``make build`` in the CI run). Every
output except ``reg_rdata`` comes straight from a flip-flop. ``q[8:1]``, ``q8_early``, ``q8_late``,
``vc_lo``, ``vc_hi`` and ``dcc_hi[3:0]`` pass two-flop synchronisers, and ``rst_n`` asserts asynchronously and is released
through a reset synchroniser.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk_logic``
     - in
     - 1
     - reference / 8
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``q``
     - in
     - 8 (``[8:1]``)
     - pattern flops, ``q[k]`` samples tap k on the tap 0 rising edge
   * - ``q8_early``, ``q8_late``
     - in
     - 1 each
     - fine lock window on tap 8, inside while ``q8_early`` is low and ``q8_late`` is high
   * - ``vc_lo``, ``vc_hi``
     - in
     - 1 each
     - ``vctrl`` near the slow end (needs a slower band) or the fast end
   * - ``dcc_hi``
     - in
     - 4
     - lane duty above 50%
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 4, 8, 1
     - register write port, sampled on the rising edge of ``clk_logic``
   * - ``band``
     - out
     - 3
     - capacitor bank band, 0 fastest, 7 slowest
   * - ``pfd_en``
     - out
     - 1
     - detector enable, low holds both detector flops reset
   * - ``pre_hi``, ``pre_lo``
     - out
     - 1 each
     - preset ``vctrl`` to the fast end or the slow end, never both high
   * - ``code0`` to ``code3``
     - out
     - 6 each
     - interpolator codes
   * - ``trim0`` to ``trim3``
     - out
     - 5 each
     - lane duty trims
   * - ``lock``, ``lol``, ``range_low``, ``range_high``, ``lock_fail``
     - out
     - 1 each
     - status
   * - ``reg_rdata``
     - out
     - 8
     - read data of the register at ``reg_addr``, combinational

Every output except ``reg_rdata`` comes straight from a flip-flop.

Registers
~~~~~~~~~

A write takes effect on the rising edge of ``clk_logic`` where ``reg_we`` is high. Reads are
combinational from ``reg_addr``. Addresses 0xC to 0xF read 0 and ignore writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Description
   * - 0x0
     - CONTROL
     - 0 ``enable``
     - RW
     - 1
     - runs the sequence, 0 holds the loop in reset state
   * - 
     - 
     - 1 ``restart``
     - W, reads 0
     - 0
     - restarts the sequence from the range check and clears the status flags
   * - 
     - 
     - 2 ``relock``
     - RW
     - 1
     - on loss of lock, move band or search again
   * - 
     - 
     - 3 ``trim_start``
     - W, reads 0
     - 0
     - starts the duty trim of lanes 0 to 3, after lock with each lane at its code, and again after
       the junction temperature has moved, because a trim holds at its own code and temperature
   * - 
     - 
     - 4 ``trim_busy``
     - R
     - 0
     - duty trim running
   * - 
     - 
     - 5 ``trim_done``
     - R
     - 0
     - duty trim finished since the last start
   * - 0x1
     - STATUS
     - 0 ``lock``
     - R
     - 0
     - locked
   * - 
     - 
     - 1 ``lol``
     - R, write 1 clears
     - 0
     - lock was lost since the last clear or start
   * - 
     - 
     - 2 ``range_low``
     - R
     - 0
     - band 7 reads short: reference below every band
   * - 
     - 
     - 3 ``range_high``
     - R
     - 0
     - reference above every band (band 0 too long at the fast preset)
   * - 
     - 
     - 4 ``lock_fail``
     - R
     - 0
     - three failed lock attempts
   * - 
     - 
     - 7:5 ``band``
     - R
     - 0
     - current band
   * - 0x2
     - SEQUENCE
     - 3:0 ``state``
     - R
     - 0
     - sequencer state (table below)
   * - 
     - 
     - 5:4 ``fails``
     - R
     - 0
     - failed lock attempts since the last lock
   * - 
     - 
     - 6 ``vc_lo_held``
     - R
     - 0
     - filtered slow-end flag
   * - 
     - 
     - 7 ``vc_hi_held``
     - R
     - 0
     - filtered fast-end flag
   * - 0x3
     - BAND
     - 2:0 ``band_set``
     - RW
     - 0
     - band in which a fixed start closes the loop
   * - 
     - 
     - 3 ``band_fixed``
     - RW
     - 0
     - 1 skips the range check and the search at every start, for bring-up and test
   * - 0x4 to 0x7
     - CODE0 to CODE3
     - 5:0
     - RW
     - 0
     - interpolator code of lane 0 to 3
   * - 0x8 to 0xB
     - TRIM0 to TRIM3
     - 4:0
     - RW
     - 16
     - duty trim of lane 0 to 3, written by the trim search while it runs

Note that ``enable`` and ``relock`` share the control register. Write 0x05 to run with relock, and
0x07 to restart with relock. A write of 0x01 clears ``relock``.

While ``band_fixed`` is 1, every start (``enable`` rising, ``restart``, or the start after reset) goes
straight to the close step in ``band_set``. Every event that would move the band or search again (a
lock timeout, a held window flag, loss of lock with ``relock`` set, or a close that reads long)
restarts the close in the same band and counts a failed attempt, so a band that cannot hold the
reference ends in ``lock_fail``. A fixed band 0 that reads long at the close only between taps 7
and 8 is closed as a range trial, as the range check closes it. The register resets to 0, so to close in a fixed band you write BAND
(for example 0x09 for band 1) and then 0x07 to CONTROL. A fixed start that locks takes about 77
``clk_logic`` cycles from the release of ``rst_n``. The transistor loop bench starts the controller
this way.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - ``pfd_en``
     - Preset
   * - IDLE
     - 0
     - 0
     - ``pre_hi``
   * - RANGE_SETTLE, RANGE_READ
     - 1, 2
     - 0
     - ``pre_hi``
   * - SEARCH_SETTLE, SEARCH_READ
     - 3, 4
     - 0
     - ``pre_lo``
   * - CLOSE_SETTLE, CLOSE_READ
     - 5, 6
     - 0
     - ``pre_hi``
   * - SETTLE, HARMONIC_READ
     - 7, 8
     - 1
     - none
   * - LOCK_WAIT, LOCKED, LOST
     - 9, 10, 11
     - 1
     - none
   * - STOPPED
     - 12
     - 0
     - ``pre_hi``
   * - OPEN (band change)
     - 13
     - 0
     - ``pre_hi``

Routed controller
~~~~~~~~~~~~~~~~~

Run: the ``flow`` bench of the CI run (routed layout). ``flow/run.py`` runs the kit's stock OpenROAD
flow for sky130hd on ``rtl/*.sv`` through Yosys's ``read_slang``, with ``flow/config.mk`` and
``flow/coupe_ctrl.sdc``, in a work folder under the run's own folder. The flow repairs at its slow
and fast corners (``CORNERS = slow fast``), and a short OpenROAD script then times the routed design
with both Liberty views, the SDC's 5% derate and the flow's extracted parasitics. ``make flow-plot``
draws the plot.

.. image:: plots/controller_layout.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clock
     - ``clk_logic`` at 75 MHz (13.33 ns), 0.25 ns setup and 0.05 ns hold uncertainty
   * - Input and output budgets
     - 30% of the period for the register port's inputs and for every output; the pattern flops,
       fine window flops, window flags, duty comparators and ``rst_n`` are false paths into their
       synchronisers
   * - Die, core
     - 168.8 x 168.8 um, 25,327 um2
   * - Cells
     - 1,409 (162 flip-flops, 132 repair buffers, 18 clock buffers and 14 clock inverters, 330 tap
       cells), 43.4% utilisation
   * - Setup slack, slow and fast (``setup_slack_ns`` is the worse)
     - 1.457 ns, 3.857 ns
   * - Hold slack, slow and fast (``hold_slack_ns`` is the worse)
     - 0.306 ns, 0.118 ns
   * - Detailed routing, antenna and KLayout DRC violations (``drc_violations``)
     - 0

The slow view is ss at 100 C and 1.60 V, and the fast view ff at -40 C and 1.95 V. The kit's Liberty
stops at 100 C and has no 1.71 V view, so 100 to 125 C is not timed, while the slow view's supply is
below the 1.71 V lower limit. The worst setup path is the register read multiplexer from
``reg_addr`` to ``reg_rdata``, and the worst hold check is the removal of the synchronised reset at
a flop of the controller (fast view). Each control output to the loop carries its own load in the SDC: the gate load of
the loop's kit-device buffer from ``bench/loads.sp`` and, for the band nets, the line's extracted
wire and bank switch gates (87, 116 and 167 fF for ``band[0]`` to ``band[2]``). Their routed slews
at the slow view are 0.674, 0.886 and 0.729 ns (``flow/timing.tcl``). The flow's own LVS is not run, because it fails as installed.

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

Model
-----

The edge-by-edge model (``model/dll.py``, described in ``model/README.md``) advances the loop one
reference period at a time. Its parameters come from short block simulations that the ``model``,
``agree`` and ``loop`` benches make at their own corner through ``python3 -m model.characterise``.
The table gives them for the 500 MHz band that the controller's search closes. Run:
the ``model`` bench of the CI run, ``python3 -m model.summary`` on its ``params.json`` at each corner
(model, measured on the extracted line and the schematic blocks).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Band 0 D at the fast and slow presets
     - 1259, 1730 ps
     - 1624, 2247 ps
     - 979, 1344 ps
   * - Band 1 D at the fast and slow presets
     - 1526, 2006 ps
     - 2010, 2653 ps
     - 1157, 1527 ps
   * - Band 2 D at the fast and slow presets
     - 1821, 2304 ps
     - 2454, 3100 ps
     - 1352, 1724 ps
   * - Band 3 D at the fast and slow presets
     - 2105, 2590 ps
     - 2881, 3531 ps
     - 1537, 1912 ps
   * - Band 4 D at the fast and slow presets
     - 2390, 2876 ps
     - 3326, 3974 ps
     - 1728, 2103 ps
   * - Band 5 D at the fast and slow presets
     - 2679, 3166 ps
     - 3763, 4412 ps
     - 1917, 2292 ps
   * - Band 6 D at the fast and slow presets
     - 2973, 3460 ps
     - 4210, 4858 ps
     - 2107, 2483 ps
   * - Band 7 D at the fast and slow presets
     - 3262, 3750 ps
     - 4648, 5297 ps
     - 2295, 2672 ps
   * - 500 MHz lock point in the band that the controller's search closes
     - band 2, vctrl 0.803 V
     - band 0, vctrl 0.625 V
     - band 4, vctrl 0.588 V
   * - Delay gain there
     - 0.636 ps/mV
     - 0.958 ps/mV
     - 0.585 ps/mV
   * - C on ``vctrl`` there
     - 2.07 pF
     - 2.39 pF
     - 2.10 pF
   * - I_up, I_dn there
     - 204.6, 204.6 uA
     - 166.8, 166.6 uA
     - 254.6, 254.3 uA
   * - Loop gain g, bandwidth there
     - 0.0628, 5.00 MHz
     - 0.0668, 5.31 MHz
     - 0.0709, 5.65 MHz
   * - Preset levels
     - 0.400, 1.300 V
     - 0.380, 1.235 V
     - 0.420, 1.365 V
   * - Preset tau (slowest band)
     - 36.9 ns
     - 49.8 ns
     - 28.8 ns
   * - ``vc_lo`` on, off
     - 0.367, 0.376 V
     - 0.348, 0.357 V
     - 0.386, 0.395 V
   * - ``vc_hi`` on, off
     - 1.332, 1.323 V
     - 1.266, 1.257 V
     - 1.398, 1.390 V
   * - Flop setup, rise and fall
     - 57.8, 51.6 ps
     - 92.2, 60.9 ps
     - 37.6, 39.7 ps
   * - Receiver delay, ck0 duty
     - 122 ps, 50.6%
     - 131 ps, 50.9%
     - 111 ps, 50.4%
   * - Detector reset, up and dn
     - 253, 256 ps
     - 331, 334 ps
     - 199, 207 ps
   * - First ``dn`` skips a reference edge below
     - 0 ps lead
     - 0 ps lead
     - 0 ps lead
   * - Duty at trim 16, step a code
     - 50.39%, 0.457%
     - 49.62%, 0.826%
     - 50.49%, 0.280%
   * - Duty filter tau
     - 498 ns
     - 628 ns
     - 384 ns

Random jitter (estimate)
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
at tap 8 is an estimate (``model/jitter.py``). One transient at 200 steps a cycle applies 46 charge
kicks of 2 fC to the receiver, ``ck0`` and one stage's two nodes and gives the impulse sensitivity of
the tap 8 edge. ``.noise`` at each kick's bias point gives the white drain-current noise, and flicker
is taken at steady bias. Line noise reaches tap 8 through the loop's high-pass 1 - H(f), the pump's
through H(f), and the receiver's directly, with a noiseless reference. The phase noise is integrated
from 1 kHz to 250 MHz. The estimate leaves out the gate noise of the tap loads, any further reduction
from switched biasing, the falling edge, and the difference of stage 1 from the other stages.

.. image:: plots/phase_noise_tt.png

.. list-table::
   :header-rows: 1

   * - Source, rms at tap 8
     - Budget
     - tt
     - ss
     - ff
   * - Line, thermal
     - 0.4 ps
     - 0.122 ps
     - 0.155 ps
     - 0.109 ps
   * - Line, flicker at steady bias
     - 0.5 ps
     - 0.060 ps
     - 0.071 ps
     - 0.052 ps
   * - Receiver
     - 0.4 ps
     - 0.038 ps
     - 0.044 ps
     - 0.038 ps
   * - Pump and bias
     - 0.2 ps
     - 0.162 ps
     - 0.247 ps
     - 0.120 ps
   * - Total (``model.rj_ps``)
     - 2 ps (row), 1.2 ps (stretch)
     - 0.21 ps
     - 0.30 ps
     - 0.17 ps

Run: the ``model`` bench of the CI run (model, from kick and ``.noise`` runs on the extracted line and
the schematic blocks). The pump
exceeds its budget at ss, mainly through the flicker of the replica's sink units, which the servo
copies into the up current. The plot is drawn by ``make jitter`` at tt.

Model agreement
~~~~~~~~~~~~~~~

``agree`` first runs the controller's RTL against its own model to find the band in which the
controller locks at 500 MHz, then starts the corner's whole transistor loop in that band, 20 ps short
of its lock point, and steps the reference period
from 2000 to 2100 ps at a clean edge. The model runs the same step from the same ``vctrl``. The figure
is the largest difference of the two tap 8 error traces over the 50 or more cycles after the step, as
a share of the 100 ps step, after the static error and the start transient of each trace are fitted
and removed. A model with twice the loop gain reads 25% in ``tests/test_agree.py`` and fails the row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band (the controller's), starting ``vctrl``
     - 2, 0.835 V
     - 0, 0.646 V
     - 4, 0.623 V
   * - Time constant after the step, transistors and model
     - 19.0, 14.9 cycles
     - 18.8, 14.4 cycles
     - 17.1, 13.7 cycles
   * - ``agree.step_error_pct`` (limit 20%)
     - 10.3%
     - 11.9%
     - 7.9%

Run: the ``agree`` bench of the CI run (transistor loop on the extracted line against the model). The
model settles faster than the transistors at every corner.

Loop at 500 MHz
---------------

Run: the ``loop`` bench of the CI run (extracted line), ``python3 -m model.bench loop`` at each corner. The
bench characterises the blocks at its corner, runs the controller's RTL around the model to choose the
band, and then runs the transistor loop with the controller's RTL inside the ngspice run. The RTL
(``rtl/*.sv``, compiled by Icarus) runs through ngspice's ``d_cosim`` on the transistor divider's
``clk_logic``. It reads the pattern flops, the window flags and lane 0's duty comparator through
bridges, and its band, ``pfd_en``, presets, code and trim outputs drive the loop through bridges and a
two-inverter buffer of kit devices each. A small bench wrapper (``bench/loop_ctrl.sv``) writes the BAND
register with the chosen band and ``band_fixed`` set and restarts the sequence, so the fast preset,
the release of ``en``, the false-lock check, the window flags and the lock detection are the RTL's.
The run goes on until the loop has settled: from the rise of ``en`` it is checked every 20 cycles,
and it stops once the RTL's ``lock`` bit was high where the last 20 cycles began and ``vctrl`` moved
less than 1 mV over them. The cap, fixed before the run because a finished ``d_cosim`` run cannot
restart, is three times the cycles that the model's loop gain at its lock point takes to bring the
offset from the fast preset within 1 mV, at least the RTL's own lock wait, plus 80 cycles.
``locked`` requires that bit to be high before the judged window and never to fall, and also
``vctrl``, sampled once a cycle at ``ck0`` + T/2, to move less than 2 mV over the last 20 cycles, a
tap 8 error spread under 10 ps, both window flags low and the correct flop pattern.

The ``d_cosim`` instance and the bridges have deliberate delays. The controller's outputs change
250 ps after ``clk_logic`` rises (a library flop's clock-to-output less its output stage), and each
output bridge ramps in 100 ps into its kit-device buffer. The input bridges switch at half the supply
1 ps after the time step in which the input crosses, which adds at most one time step (T/100, 20 ps)
of timing error to the sampled inputs. Every input that the RTL reads passes its own two-flop synchroniser, so this error changes no
decision that is not already asynchronous.

.. image:: plots/lock_tt.png

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band in which the controller locks against the model
     - 2
     - 0
     - 4
   * - ``locked``, settled at the first check after the lock bit
     - 1, 280 cycles
     - 1, 280 cycles
     - 1, 280 cycles
   * - The model's lock point
     - 0.803 V
     - 0.625 V
     - 0.588 V
   * - Static phase error (tap 8 against tap 0, mean of the last 20 cycles, late positive)
     - +4.2 ps
     - -3.2 ps
     - -1.3 ps
   * - Tap 8 error spread, ``vctrl`` drift over the last 20 cycles
     - 0.22 ps, 0.05 mV
     - 0.04 ps, 0.08 mV
     - 0.03 ps, 0.25 mV
   * - ``vctrl`` ripple within a cycle
     - 42.4 mV
     - 50.3 mV
     - 66.7 mV
   * - ``vctrl`` step across the reference edge (mean while ``ck0`` is high less mean while low)
     - 2.7 mV
     - 2.8 mV
     - 9.5 mV
   * - Lock after ``en`` rises
     - 235 ns
     - 273 ns
     - 217 ns
   * - The RTL's ``lock`` bit after ``en`` rises (816 ns before the fine window)
     - 480 ns
     - 496 ns
     - 496 ns
   * - Loop gain fitted to the settling
     - 0.044
     - 0.028
     - 0.041
   * - CPU minutes of the transistor run
     - 21.6
     - 21.0
     - 23.8

The figures are from the CI run of the README. The RTL's ``lock`` bit now rises once tap 8 has read
inside the fine lock window for 4 samples and the 3 votes and 16 lock samples have followed, 223 to
279 ns after the loop itself meets the lock criterion. Before the window it waited 51 ``clk_logic``
cycles from ``en``. The run therefore stops 280 cycles after ``en`` at every corner instead of 440. The window's
loads on the detector's buffered inputs moved the static phase error from +3.2, +1.9 and +10.4 ps
in the run before to +4.2, -3.2 and -1.3 ps; which of the window's devices moves it at ss and ff
was not run. The dummy's capacitor is of tap 0's size, so by the
netlist's count as much NMOS gate rises as falls on ``vctrl`` at each reference edge, and the step
across the reference edge fell from about 14 mV at tt in the run before the dummy was enlarged. The ripple did not fall:
it is set by a dip at ``ck0``'s falling edge, 30 mV deep at tt and 60 mV at ff, that lasts about
half a stage, because a falling node's capacitor gives up its channel early in its swing while its
rising partner's forms late. The fitted gains lie under the model's 0.060, 0.064 and 0.068, because
the pump's servo settles in 62 to 97 ns (``pump`` bench) and its slow pole shows in the approach. The ``balance`` bench,
driven from the loop's own line and held at the model's lock levels, balances at +3.31, +9.22 and
+1.29 ps with the fine window (``doc/crossings.rst``), so the loop lies 0.9 ps above it at tt, 2.6
ps below at ff and 12.4 ps below at ss. The window moved the balance by under 1 ps and the loop by
-5.1 ps at ss and -11.7 ps at ff, and the cause of the difference at ss was not separated.

The bench starts in the band in which the controller locks against the model, not the one where the
search first raised ``pfd_en``, because a band can be left after its close (with the search at the
slow preset, ff at 500 MHz first raised it in band 3 and locked in band 4). At tt the search reads
the bands at its search level and takes band 2, near mid-window. The plan sets a loop bandwidth of
5 MHz at tt, where the model gives 5.00 MHz at the lock point.

The bench's step limit is T/100, at which the net pump charge a cycle near balance carries up to
1.4 fC of integration error. At T/200 (``loop500fine`` of the crossings configuration, run once outside
CI, with the line input, detector and pump before the balance work) the tt loop settled with 15.4 ps of static phase error against 13.3 ps and a fitted gain of 0.056
against 0.057. The crossing loops that judge the approach to lock run at T/200
(``doc/crossings.rst``).

Power by block in lock, from each block's own supply over the last 20 cycles of the same runs. The
power row is judged at tt only, and it is met there by 34 uW. The figures come from the ``loop``
bench of the CI run of commit 70d8bea.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - tt
     - ss
     - ff
   * - ``refrx``, which drives tap 0 with a tap's loads
     - 0.6 mW
     - 0.35 mW
     - 0.27 mW
     - 0.46 mW
   * - ``dline`` with its trunks, interpolator inputs and flop inputs
     - 2.6 mW
     - 4.06 mW
     - 2.91 mW
     - 5.59 mW
   * - ``cpump``
     - 0.4 mW
     - 0.71 mW
     - 0.56 mW
     - 0.91 mW
   * - ``pi`` (lane 0)
     - 1.0 mW
     - 0.49 mW
     - 0.39 mW
     - 0.60 mW
   * - ``dccbuf`` (lane 0)
     - 0.5 mW
     - 0.37 mW
     - 0.29 mW
     - 0.48 mW
   * - Total of the power row
     - 6 mW (limit at tt)
     - 5.966 mW
     - 4.44 mW
     - 8.05 mW
   * - ``pfd`` with the fine window, eight ``fl_dff``, ``div8``, ``vcwin``, ``dutycmp``
     -
     - 1.99, 0.19, 0.05, 0.02, 0.04 mW
     - 1.88, 0.17, 0.05, 0.02, 0.04 mW
     - 2.13, 0.20, 0.05, 0.03, 0.05 mW
   * - Input stages of lanes 1 to 3 (one supply, one multiplied set), each
     -
     - 0.040 mW
     - 0.038 mW
     - 0.044 mW

The pump is over its budget because its current was doubled for the loop bandwidth and its
steering switches and their drivers toggle every cycle, which the pump bench's long pulses do not
show. The detector's input buffers, matched edge path and fine window hold it at 1.99 mW at tt,
outside the row, since its logic, flops and output pairs were grown for matching (0.89 mW before).
With every block of the loop and the interpolator, buffer and duty comparator of lane 0 counted
four times, the whole IP with four lanes draws about 10.9 mW at tt (7.36 mW without the lanes'
interpolators, buffers and comparators).

The line is over its budget at tt. Its stages were made 1.1 times larger to keep band 0 above
600 MHz at ss with the extracted trunks, and its first inverters 1.2 times larger again for the drawn
line's wiring. The dummy's capacitor of tap 0's size, which pairs the kicks on ``vctrl``, added
48 uW at tt. The pump is over because its current was doubled for the loop bandwidth.

Tap spacing and lane duty
-------------------------

Run: the ``taps`` bench (extracted line) and the ``duty`` bench (schematic, without the line) of the
CI run, with the kit's mismatch at fixed seeds.

``taps`` runs the line as placed, with the detector and pump closing the loop on the real ``vctrl``,
and judges the spacing of taps 1 to 8 around the circle (t9 = t1 + T) at the loop's own lock point.
The loop starts with ``vctrl`` held at the level of zero net pump charge a cycle, found by Newton
steps on the charge, and then runs free. The hold opens 1.55 ns after a ``ck0`` rise, where the
free ripple crosses its mean between two of the line's kicks, so the release moves the tap 8 error
by -2.2 to +1.2 ps (about -22 ps when it opened inside the dip at the fall of ``ck0``,
``doc/failures.rst``). Where the loop has not settled after 10 free cycles, the level is held again
where the error lands on the lock point fitted so far, and the loop is released once more. It runs
until the fitted lock point lies within 2 ps of the six judged cycles, for up to 40 free cycles.
The taps are moved to that lock point, tap k by k/8 of the residual, so a figure carries the fit's
error, up to about 2.4 ps on the wrap interval. In the CI run of commit 70d8bea, 59 of the 60 samples
gave a figure: 51 ended on the least 8 free cycles after their last release and 25 were released
twice. The spacing error is 2.87 to 12.57 ps at tt (none over 15 ps), 4.14 to 16.65 ps at ss (2
over) and 4.31 to 14.56 ps at ff (none over), so the row is not met. The ss sample 19 gave no figure:
it crept toward a fitted lock point of +17.0 ps at 0.027 a cycle and was still 2.8 ps from it after
40 free cycles. ``make taps-spread`` prints the lock point's mean and sigma beside the peak, and the
lock point, which the wrap interval carries 7/8 of, has a mean and sigma of -1.20 and 6.78 ps at tt,
-3.30 and 8.11 ps at ss and -2.95 and 6.03 ps at ff, against +4.7 and 10.0, -1.0 and 11.9, and +1.9
and 7.3 ps in the run of commit e97bb0e. Tap 8 lies from 15.9 ps early to 11.2 ps late, and the wrap
interval is the worst one in 40 of the 59. Each tap's duty lies from 49.1 to 54.2%, inside the 45 to
55% that ``pi`` and ``duty`` are fed at.

The detector and pump changed between the two runs by resizing devices in place, so each device kept
its mismatch draw, and the two sets of samples compare the same draws. The sink switches of four wide
fingers, the source and sink arrays with shared drains and the detector grown behind its first
inverters cut the lock point's sigma by a third at tt and ss (``Lock-point spread by group``). The
``balance`` bench with the extracted line gives a sigma of 4.30, 5.90 and 3.40 ps and a mean of
+0.72, +6.41 and -0.94 ps on its own draws, which meets the aim of 4.5 ps and 3 ps at tt and ff and
misses it at ss. The ``taps`` bench's netlist holds the whole loop with the lanes' loads, so its
samples draw other numbers, and its sigma lies 2.2 to 2.6 ps above the ``balance`` bench's at each
corner.

The run before the fine window (commit d26deef) gave 1.95 to 11.38, 2.56 to 16.26 (1 over) and
2.07 to 9.67 ps, with a lock-point sigma of 6.5, 9.1 and 5.2 ps, on another draw: the window's
devices were added ahead of the pump and gave every pump device another sample (``doc/failures.rst``,
tap spacing moved by a new mismatch draw).

The drawn line alone, at its lock point without the loop and without mismatch, meets the spacing
row with 1.9, 2.3 and 1.7 ps (``line`` below).

``duty`` runs ``pi`` at code 20, ``dccbuf`` and ``dutycmp`` at 500 MHz, with the taps at 45% and then
55% duty, and runs the controller's 5-bit trim search at 45%. Each decision presets the comparator's
filter from a direct duty measurement, so the 2.6 us wait of the plan review's case S3 is covered by
the logic bench instead. After trim the lane duty at code 20 is 49.38 to 50.33% at tt, 49.60 to
51.24% at ss and 49.55 to 50.80% at ff over the 10 samples of each corner (limit 48 to 52%). The
search ended at trim code 0 in one sample at tt and at ff, and at code 31 in another at ff, the
two ends of the range.

The bench then holds that trim and steps the code one LSB at a time through all 64 values, two
cycles a code, with the taps at 45%. There the lane's duty lies from 44.54 to 55.34% at tt, 41.57
to 60.39% at ss and 45.89 to 53.38% at ff (``duty.duty_code_pct``), and it leaves 48 to 52% at
some code in every sample at tt and ss and in 8 of the 10 at ff. The duty row therefore holds at
the code of the trim search only. Each pair of the mixer carries its own offset from the mismatch
of its shaping arms, tri-state stages, tap buffers and pair devices, and one trim corrects only the
mix of the odd and even pairs that was present during the search (``doc/failures.rst``). The
project's own row ``duty_codes`` is unmet and stands in ``signoff/pending``.

A trim also holds only at the temperature at which it ran. The search leaves each lane up to one
trim step below 50% (``lane`` below), so little of the row's 2% is left for drift, and the trim
should run again, with each lane at the code it will use, after the junction temperature has
moved.

Four lanes (``lanes``)
----------------------

Run: the ``lanes`` bench of the CI run (extracted line, the four lanes on the schematic).
``spice/coupe_lanes.spice`` is the loop with four full lanes (``pi``, ``dccbuf`` and ``dutycmp`` each)
on the shared taps, trunks and reference wire, with a supply pin for every block. The bench finds the
band as the controller's search does, in open-loop runs with ``vctrl`` held, read through the
pattern flops half a period after ``ck0`` (the first band that reads long at the search level, or
the band below if that one reads long at the fast preset), and prints it. It refines the lock point
in that band by the secant through its two nearest runs, holds ``vctrl`` there until ``en`` rises
(a start request retimed on ``clk_logic``), and then releases the hold, so the loop runs on its pump
from near its lock point. Locking from the fast preset is the ``loop`` bench's row. Once the lock
criterion holds (the last 20 cycles with ``vctrl`` moving under 1 mV and a tap 8 spread under 5 ps,
half the loop bench's limits), it steps lane j through code k + 16 j in window k, so every lane
passes all 64 codes and no two lanes switch the same tap pair at once. The codes reach the
interpolators through kit inverters. Each code holds 3 cycles and the windows in which the lanes
cross an octant hold 6. ``coupe.lanes`` measures each lane's last edge in a window against ``ck0``
and gives the INL against k T/64 after removing the mean, as ``pi`` does. It fails a run whose edge
still moved more than 2 ps over a window's last cycle, whose loop leaves lock while the lanes step,
or whose band is not the one the controller closes against the model with the committed parameter
set of that corner (``tests/cases``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Band, read through the flops
     -
     - 2
     - 0
     - 4
   * - Lock criterion met after ``en``
     -
     - 41 ns
     - 101 ns
     - 121 ns
   * - INL, worst lane (``inl_ps``)
     - at most 31.25 ps
     - 4.7 ps
     - 20.6 ps
     - 21.7 ps
   * - INL, the four lanes
     -
     - 4.61 to 4.65 ps
     - 19.84 to 20.58 ps
     - 21.73 to 21.75 ps
   * - DNL, worst lane
     -
     - 3.4 ps
     - 7.7 ps
     - 7.7 ps
   * - Static phase error while the lanes step
     -
     - 4.0 to 4.4 ps
     - -3.8 to -3.5 ps
     - -1.6 to -0.1 ps
   * - Wall time of the single-thread run
     -
     - 30.8 min
     - 31.5 min
     - 40.8 min

The INL at ss and ff is far larger than the ``pi`` bench's 2.8 and 3.2 ps, and the four lanes agree
within 0.8 ps at each corner, so it follows the line's taps and not the lanes. With the line's kicks
paired it fell from 6.4, 20.4 and 26.2 ps to 4.5, 19.5 and 24.8 ps, and with the fine window's loads
on the detector it is 4.7, 20.6 and 21.7 ps. At ss it is set by
the gradient of the taps' fall delay along the line (``doc/crossings.rst``, the lanes' INL): one
interpolator fed with the recorded ss taps gave 20.5 ps, and 6.0 ps with ideal falls. ``pi``
drives its taps from ideal sources and moves every tap's fall together when it sweeps duty, so it
cannot show this error. At ff the ``taps`` records of the run before show a larger gradient (the falls
18.2 ps late at tap 1 and 67.3 ps at tap 8, mean over the samples), but no interpolator was fed
with ff taps. The fall delays have not been equalised (``lanes_inl_fall_gradient`` on
``signoff/pending``).

Delay line (``tuning``)
-----------------------

Run: the ``tuning`` bench of the CI run (extracted line). The line is measured as it is placed: driven
through ``refrx`` from the 50 ohm source and its pad, with every tap's extracted trunk, four
interpolator input stages, its flop, and the detector and dummy stage on tap 8. D is the rising-edge
delay from ``ck0`` to tap 8, so the reference that a band holds is 1/D. The preset levels are the
pump's own, ratiometric to the supply.

.. image:: plots/tuning_tt.png

.. image:: plots/tuning_ss.png

.. image:: plots/tuning_ff.png

The plots at tt, ss and ff come from ``make tuning`` with ``CORNER`` set to each corner, which runs the
same ``tuning`` bench on the extracted line as CI does. They were drawn before the line input was
balanced, which moved the band ends by under 0.5%, and were not drawn again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest reference, band 7 at the slow preset (``fmin_mhz``)
     - at most 400 MHz
     - 267 MHz
     - 189 MHz
     - 374.6 MHz
   * - Highest reference, band 0 at the fast preset (``fmax_mhz``)
     - at least 600 MHz
     - 793 MHz
     - 616 MHz
     - 1017 MHz
   * - Least overlap of adjacent bands (``overlap_pct``)
     - at least 10%
     - 38.5%
     - 31.0%
     - 47.6%
   * - Tap 8 duty over the bands and levels
     - 45 to 55% (``pi`` and ``duty``)
     - 49.5 to 50.7%
     - 47.7 to 48.6%
     - 51.3 to 53.6%
   * - Stage 1 against the mean stage at the lock point
     -
     - +0.4 ps
     - -0.9 ps
     - -0.6 ps
   * - Line power at the 500 MHz lock point
     -
     - 4.08 mW
     - 2.93 mW
     - 5.60 mW

Tap 8's rise-less-fall split, its rise delay from ``ck0`` less its fall delay, sets how far the
taps' falling edges stray from their rising ones, and the lanes' INL at ss and ff follows it
(``lanes`` above). ``tuning`` prints it for each band as the mean over its four ``vctrl`` levels
(``split_b0_ps`` to ``split_b7_ps``). The table and plot are from the same CI run, which also gave
the lanes' INL of 4.7, 20.6 and 21.7 ps (``make split-plot`` draws the plot from that run's
``tuning`` logs).

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - +6.1 ps
     - +27.2 ps
     - -16.5 ps
   * - 1
     - +3.8 ps
     - +40.9 ps
     - -26.3 ps
   * - 2
     - +0.2 ps
     - +52.7 ps
     - -35.8 ps
   * - 3
     - -3.3 ps
     - +64.6 ps
     - -44.0 ps
   * - 4
     - -6.1 ps
     - +76.1 ps
     - -53.3 ps
   * - 5
     - -9.3 ps
     - +88.2 ps
     - -62.2 ps
   * - 6
     - -12.4 ps
     - +99.9 ps
     - -71.0 ps
   * - 7
     - -15.7 ps
     - +111.6 ps
     - -79.7 ps

.. image:: plots/tap8_split.png

The split grows with the band at every corner, with opposite signs at ss and ff, because each
stage carries equal bank units on its two nodes while its second inverter is 1.84 times as wide as
the first. Trials on the schematic line with the tap node's bank scaled to its inverter are in
``doc/crossings.rst``. None was taken into the line, and ``lanes_inl_fall_gradient`` stands in
``signoff/pending``.

Each stage is two minimum-length inverters and an NMOS capacitor (gate on the node, source and drain
on ``vctrl``) and a bank of 3.15 by 3.15 um MIM units (1, 2 and 4 units) on each node, switched to
ground. The first inverter is 2.99 and 7.0 um in two fingers, and the second 5.5 and 12.65 um. The
eight stages are the same cell. The line's input node (tap 0) carries a tap's NMOS capacitor and bank,
and the receiver's output inverter is a copy of a stage's second inverter, so tap 0 has a tap's edge at
every ``vctrl`` and band. The dummy on tap 8 is a stage's first inverter with its NMOS capacitor, the
load that tap 0 sees in stage 1.

Layout
~~~~~~

``layout/dline.py`` draws the line with KLayout's Python module as the kit's layers (``make layout``
writes ``build/gds/dline.gds``). A half-width cell with tap 0's capacitor and bank opens the row, one
stage cell is placed eight times, and the dummy closes the row. From the bottom, a stage
holds the vss rail and substrate taps, the NMOS row, the gate track that carries each node to the next
inverter on metal 1, the PMOS row in its n-well with the vdd rail, the ``vctrl`` and band rails, the
NMOS capacitors and bank switches under a second vss rail, and the two MIM banks. The first node's
loads lie on the left half and the tap's on the right, with a vss strap on metal 2 between them. Each
tap leaves its stage on metal 2 at the same place, 12.585 um from the stage's left edge, at the bottom
edge. Every port is labelled on metal in the top cell.

.. image:: plots/dline_layout.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Stage, line with its input cell and dummy
     - 20.0 x 36.24 um, 176.4 x 36.24 um
   * - Area (``dline.area_um2``)
     - 6393 um2
   * - Wiring capacitance, whole line with its rails (``dline.wiring_fF``)
     - 669 fF
   * - Extracted wiring on a stage's first node, tap and bank nets (stage 2)
     - 11.9 fF, 16.8 fF, 2.7 to 7.2 fF
   * - DRC (KLayout deck and Magic full rules), LVS
     - no errors, match

The ``line`` bench of ``signoff/dline.toml`` runs the extracted line alone, with the loads of its
placement (trunks, four interpolator input stages, a flop on each tap, the detector on tap 8), finds
the band that the controller's search takes and the ``vctrl`` at which the line delays exactly one
500 MHz period, and reads the spacing of taps 1 to 8 around the circle from the third reference edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Band, ``vctrl`` at the lock point
     -
     - 1, 0.404 V
     - 0, 0.621 V
     - 4, 0.579 V
   * - ``line.spacing_error_ps`` (worst interval)
     - at most 15 ps
     - 1.9 ps (tap 7 to 8)
     - 2.3 ps (tap 7 to 8)
     - 1.7 ps (tap 7 to 8)
   * - Interval from tap 8 to the next tap 1 against T/8
     -
     - -0.38 ps
     - -0.85 ps
     - -0.20 ps

Run: ``signoff run signoff/dline.toml`` in the clean-clone CI run of the README (extracted line).
The interval from tap 8 to the next tap 1 is stage 1's delay from ``ck0``. With eight equal stages
and tap 0 driven and loaded like a tap, it lies within 0.85 ps of T/8, where the narrower stage 1 of
the earlier line left it 5.1 ps short at ff. The interval from tap 7 to tap 8 is the long one at
every corner; the run does not say which of tap 8's loads lengthens it. This
bench takes the first band that reads long at the slow preset, so at tt it locks band 1 near the slow
end, not band 2 as the controller does.

Block benches
-------------

Each block has its own bench, run with ``signoff sim signoff/coupe.toml BENCH --corner C`` while the
block was designed. These benches carry no row, so ``signoff run`` does not repeat them. Every figure
in this section is from the schematic.

Charge pump (``pump``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Up and down current over the ``vctrl`` range
     - 196 to 202 uA, 201 to 206 uA
     - 148 to 154 uA, 165 to 170 uA
     - 251 to 258 uA, 251 to 258 uA
   * - Worst up and down mismatch over 0.35 V to vdd - 0.45 V
     - 4.9%
     - 13.8%
     - 1.8%
   * - Preset settling from the far level to 5 mV
     - 140 ns
     - 164 ns
     - 109 ns
   * - Servo settling after a 0.7 V ``vctrl`` step, to 1%
     - 83 ns
     - 96 ns
     - 62 ns
   * - Power, in the bench's long pulses
     - 0.50 mW
     - 0.39 mW
     - 0.66 mW

The pump has 68 source and sink units (about 206 uA at tt) of four times the area of the first
design at the same W/L, a replica at 1/5.7 of the main path, 17-unit source switches and sink
switches of four 1.8 um fingers. The source and sink arrays are drawn as fingers in pairs that share
each drain, which the netlist carries as half a drain junction a unit, so ``sp`` carries 89 fF at
the tt lock level against 136 fF with a whole junction a unit (``steering`` below). Each
half breaks before it makes, so its charge runs from the fall of its dump switch's drive to the fall
of its main switch's drive. The sink's switches therefore take two inverters from ``dn`` and ``dnb``,
and both halves time their charge from falling edges of the detector's outputs. The bench reads each
current at the end of a 150 ns one-sided pulse. At ss it reads about 11% less up than down current,
while the balance bench, whose pulses are a reset pulse long, balances within 5 ps at ss. The bias
has not recovered from the long pulse at the reading, and the servo stays in range. In a one-sided
up pulse the sink dumps its whole current into ``vdump``, which the buffer's 37.5 uA tail cannot
hold, so ``vdump`` falls to ground, the sink array drops into triode and pulls ``vbn`` from 0.743 to
about 0.69 V, the replica node rises up to 187 mV above ``vctrl``, the servo's mirror reaches the
end of its range and ``vbp`` rises by about 55 mV. At 0.81 V and ss the up current reads 142, 107,
123 and 156 uA at 30, 60, 100 and 150 ns into the pulse, while at tt it has recovered to 198 to
202 uA by 150 ns. With 20 ns pulses the currents between pulses agree within 2 uA at ss, and with
both halves steering together (``steering``) the main switches carry 166.8 and 166.6 uA at the ss
lock level, and the servo's mirror 4.6 to 5.5 uA of its 10 uA tail at every level (a copy of the
pump deck that reads through each pulse, ss and tt, and ``steering``, before the sink switches and
the shared drains, 25 December 2026). The bench's reading is therefore kept as a figure of the long
pulse, and ``pump_current_ss`` on the pending list says so. The loop capacitor is 0.8 pF of MIM, and the NMOS capacitors' channels add
about 1 pF more on ``vctrl`` (the ``model`` bench of the CI run measures 2.07 to 2.39 pF at the 500 MHz lock points of tt, ss and ff).

Phase detector (``detector``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset pulse (up and down width at equal phase)
     - 278 ps
     - 354 ps
     - 220 ps
   * - First ``dn`` after ``en`` for a tap 8 lead of 0, 200 and 500 ps
     - 480, 486, 768 ps
     - 610, 611, 842 ps
     - 384, 415, 713 ps
   * - No pulse while ``en`` is low, first pulse a ``dn``
     - yes
     - yes
     - yes
   * - Power, with the pump's switch drivers and the fine window as load
     - 1.99 mW
     - 1.88 mW
     - 2.12 mW

Both inputs pass identical two-inverter buffers, so tap 0 and tap 8 see the same load. The buffers'
first inverters, which load tap 0 and tap 8, are twice the logic size. Everything behind them is
sized for matching, since the detector's supply lies outside the power row: the buffers' second
inverters at three times the logic size, the gated edges, the flops' clock inverters, nors and reset
driver at four to twelve times, and the output pairs at twice their earlier size. This halved the detector's share
of the lock-point spread (``Lock-point spread by group``) for 1.09 mW more at tt. The output pair's
pass gate keeps the fall of ``outb`` within 15 ps of the fall of ``out`` (80 to 20%, 13.0 and
27.9 ps at tt with a 100 ps lead, from a deck outside the project, schematic, 25 December 2026). From a 200 ps lead up, the first
``dn`` lasts the lead plus the reset pulse within 10 ps, so the start latch does not skip a
reference edge. The detector figures are from ``signoff sim signoff/coupe.toml detector --corner C`` and the
pump's from the ``pump`` bench of the same command (schematic, 25 December 2026, the detector and
pump of the Results table). The window's flops and delay add about 0.08 mW to the detector.

Fine lock window (``finewin``)

``bench/finewin.sp`` moves tap 8 against tap 0 at the detector's pins from one cycle to the next
and bisects, in 11 steps of 20 cycles, the tap-8 error at which each window flop changes its read.
Each search is run once after a cycle read inside and once after a cycle read outside, and the table
gives their mean. A positive error is a late tap 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``q8_early`` reads high below (``early_ps``)
     - -46.1 ps
     - -70.9 ps
     - -31.9 ps
   * - ``q8_late`` reads low above (``late_ps``)
     - +48.1 ps
     - +49.4 ps
     - +38.7 ps
   * - Centre of the window (``centre_ps``)
     - +1.0 ps
     - -10.8 ps
     - +3.4 ps
   * - Spread between the two histories, early and late
     - 5.9, 4.2 ps
     - 9.5, 6.6 ps
     - 3.9, 2.9 ps

``q8_early`` samples ``fbi`` on ``refi``, so its edge lies a flop setup time before ck0. ``q8_late``
samples ``fbi`` on ``refi`` delayed by a small and a slow inverter, about twice the setup time, so
the window is nearly centred at tt and ff. At ss the setup time grows faster than the delay. The
loop's static phase error lies from -3.2 to +4.2 ps over the corners, and the ``taps`` bench's lock
points over its 60 mismatch samples from -19.4 to +20.3 ps (CI run of the README), so a settled
loop reads inside with at least 22 ps to spare at every corner. The window's own offset under
mismatch was not run. Run: ``signoff sim signoff/coupe.toml finewin --corner C`` (schematic, 25 December 2026).

Balance of detector and pump (``balance``)

``bench/balance.sp`` drives one detector and pump from two receivers, each loaded like tap 0, and
steps the fb lag until the pump's net charge a cycle is zero. Ref drives the loop's own line, whose
tuning capacitors sit on ``vctrl``, and fb a second line on a quiet copy of the level, each with
37 fF of wire. ``vctrl`` is held through 5k, so the line's kicks and the pump's pulses ride on it as
in the loop, at 0.85 V in band 2 unless ``vc`` and ``band`` are given. It is the bench that the
detector and pump were sized against, and ``taps`` stays the judge of the row. Run: ``signoff sim
bench/crossings.toml balance --corner C --samples 20`` (schematic blocks).

The table below was made before the bench carried the line (24 December 2026), with ``vctrl`` held
by an ideal source and the tap loads on the quiet copy. Held at the model's lock levels in the loop's
bands (0.803, 0.625 and 0.588 V in bands 2, 0 and 4), that form balanced at +3.61, +1.48 and
-1.08 ps, and the bench with the line at +3.65, +9.14 and +2.00 ps, and at +3.31, +9.22 and
+1.29 ps with the fine window (one run each, 25 December 2026, ``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Balance point (fb lag at zero net charge)
     - tt
     - ss
     - ff
   * - Without mismatch
     - +3.8 ps
     - +3.9 ps
     - +1.2 ps
   * - 20 samples: mean, sigma
     - +3.5 ps, 8.8 ps
     - +3.9 ps, 12.8 ps
     - +2.0 ps, 6.5 ps
   * - 20 samples: least, greatest
     - -13.4 ps, +16.4 ps
     - -20.3 ps, +25.0 ps
     - -10.3 ps, +12.9 ps

Without mismatch the balance point is +3.27 ps at ff with 1.71 V and 125 C (``ff_hot``) and
+2.96 ps at tt with 1.71 V and 125 C (``tt_lv_hot``) (``signoff sim bench/crossings.toml balance``,
one run each, 24 December 2026). The plan asks for 4 ps of sigma; the attempts are in ``doc/failures.rst``.

Lock-point spread by group

The kit's mismatch is a random part of each FET's threshold and of each resistor's and MIM
capacitor's value. Every such term is divided by the square root of the device's ``mult``, which the
1.8 V FET models (``nfet_01v8``, ``pfet_01v8`` and their ``_lvt`` forms), ``res_xhigh_po``,
``res_high_po`` and ``cap_mim_m3_1`` use nowhere else. For the MIM capacitor, which the kit's
combined models define with ``mult`` and no ``mf``, ``bench/mimquiet.sp`` shows it: over three
samples a 0.8 pF capacitor spreads by 0.07 fF sigma plain and with ``mf=1e12``, and not at all with
``mult=1e12`` (``signoff sim bench/groups.toml mimquiet --corner tt --samples 3``, 25 December
2026). ``python3 bench/mismatch_groups.py`` writes
copies of the receiver, detector, pump and line cells to ``build/groups/GROUP/``, in which every
device outside one group has its ``mult`` multiplied by 1e12, so its mismatch falls by 1e6 while
``m`` and its sizes stay. A small cell that serves several groups (``pfd_inv``, ``pfd_nand2``) is
written once for the instances in the group and once for the others. ``bench/groups.toml`` runs the
unchanged ``balance`` deck on the copies at tt.

The first two tables below were made with the ``balance`` deck before it carried the loop's line,
whose tap loads (``dline_input`` and ``dline_stage`` on a quiet copy of the level) formed the group
``tap_loads``. There every sample drew the same numbers as with ``bench/crossings.toml``, so the
group ``all`` gave the crossings configuration's 20 balance points exactly, and the group ``none``
gave +3.61 ps at every sample, which also showed that the deck's own enable inverter, whose mismatch
stays on, moves nothing. The script and configuration now write and use the schematic line
(``dline``) as the group ``lines`` for the present deck, which runs about five times longer a
sample, and the third table was made with it. The runs hold ``vctrl`` at the model's lock level
(0.803 V in band 2), not at the 0.85 V of the table above, so every device on gives 8.58 ps in the
first table against 8.8 ps there.

.. list-table::
   :header-rows: 1

   * - Group (``-D group=``)
     - Devices with mismatch
     - Mean
     - Sigma
   * - ``detector_inbuf``
     - input buffers (``xinr``, ``xinf``)
     - +3.38 ps
     - 2.63 ps
   * - ``detector_logic``
     - arming delays, fb and ref latches, gates, seen latch and its dummy
     - +3.51 ps
     - 1.70 ps
   * - ``detector_flops``
     - flops, ``xboth``, reset delay, ``xrst``
     - +3.05 ps
     - 2.76 ps
   * - ``detector_outpair``
     - output pairs
     - +3.60 ps
     - 2.30 ps
   * - ``pump_switches``
     - steering switches and their drivers
     - +2.91 ps
     - 4.86 ps
   * - ``pump_sources``
     - ``xpmain``, ``xnmain``
     - +3.76 ps
     - 1.49 ps
   * - ``pump_servo``
     - replica branch, ``xrzero``, ``xcrep``, servo pair, diodes, mirror and tail, ``vbp`` bias, tail
       bias
     - +4.37 ps
     - 4.61 ps
   * - ``pump_dump``
     - dump buffer with its tail bias, ``xcdump``
     - +3.12 ps
     - 0.99 ps
   * - ``pump_reference``
     - reference, loop capacitor, preset ladder, decode and switches
     - +3.62 ps
     - 0.05 ps
   * - ``receivers``
     - both receivers
     - +3.55 ps
     - 0.18 ps
   * - ``tap_loads``
     - ``dline_input`` and ``dline_stage`` on ref and fb
     - +3.62 ps
     - 0.02 ps
   * - Root sum of squares of the groups
     -
     -
     - 8.42 ps
   * - ``all``
     - every device
     - +3.22 ps
     - 8.58 ps
   * - ``none``
     - no device
     - +3.61 ps
     - 0.00 ps

The steering switches with their drivers and the replica with its servo carry 63% of the variance,
and the detector's four groups 32%. The receivers, the tap loads and the pump's reference add under
0.2 ps each. Added sample by sample, the groups' shifts from +3.61 ps lie within 2.1 ps of the point
with every device on, and 0.84 ps below it on average, so the groups interact only a little.

To repeat the runs, write the copies with ``python3 bench/mismatch_groups.py``, then run ``signoff
sim bench/groups.toml balance -D group=GROUP --corner tt --samples 20 --at vc=0.803 --at band=2 -j 3
--out build/groups-run/GROUP`` for each group, and ``signoff sim bench/crossings.toml balance
--corner tt --samples 20 --at vc=0.803 --at band=2 -j 3 --out build/groups-run/crossings``
(schematic, 25 December 2026, outside CI). A group took about 5 CPU minutes, 2 minutes at ``-j 3``,
with the deck of that form; with the present deck add ``--schematic`` to the crossings run.
``python3 bench/mismatch_groups.py table build/groups-run/crossings`` prints this table from the
runs' logs and compares the group ``all`` with the crossings run sample by sample.

The two largest groups were also split into parts (``PARTS`` in the script), which are run the same
way but lie outside the partition check. The parts' sigmas add in root sum of squares to 4.58 ps
for the switches and 4.49 ps for the servo, close to the whole groups' 4.86 ps and 4.61 ps.

.. list-table::
   :header-rows: 1

   * - Part (``-D group=``)
     - Devices with mismatch
     - Mean
     - Sigma
   * - ``switch_main``
     - ``xsup``, ``xsupd``, ``xsdn``, ``xsdnd``
     - +2.94 ps
     - 4.47 ps
   * - ``switch_drivers``
     - the twelve driver FETs
     - +3.56 ps
     - 1.03 ps
   * - ``servo_replica_switches``
     - ``xsprep``, ``xsnrep``
     - +3.51 ps
     - 0.51 ps
   * - ``servo_replica_sources``
     - ``xprep``, ``xnrep``
     - +4.44 ps
     - 4.46 ps
   * - ``servo_pair``
     - ``xpin1``, ``xpin2``, ``xnd1``, ``xnd2``, ``xnmir``
     - +3.63 ps
     - 0.09 ps
   * - ``servo_bias``
     - ``xnfix``, ``xpbias``, ``xptail``, ``xntb``, ``xptb``, ``xrzero``, ``xcrep``
     - +3.58 ps
     - 0.11 ps

The main steering switches and the replica's sources set almost all of the two groups' spread. The
drivers and the replica's always-on switches add 1.0 ps and 0.5 ps, and the servo pair and the
biases about 0.1 ps each. Taking both large parts out of the 8.58 ps in root sum of squares still
leaves about 5.8 ps, so the 4 ps aim also needs the detector's spread reduced. ``python3
bench/mismatch_groups.py table`` prints this table below the first, with the root sum of squares of
each split group (schematic, 25 December 2026, outside CI).

The groups were run again with the present deck, in which ref drives the loop's line on ``vctrl``
behind the 5k hold and fb a second line on a quiet copy, so the line's kicks and the pump's pulses
ride on ``vctrl`` (the commands above with ``-j 4``, two groups at a time, about 26 CPU minutes a
group; schematic, including the line, 25 December 2026, outside CI). Of the parts only the two
largest were run again.

.. list-table:: Lock-point spread by group with the loop's line on ``vctrl`` (tt, 0.803 V, band 2)
   :header-rows: 1

   * - Group or part (``-D group=``)
     - Mean
     - Sigma
   * - ``detector_inbuf``
     - +6.46 ps
     - 2.13 ps
   * - ``detector_logic``
     - +6.82 ps
     - 1.75 ps
   * - ``detector_flops``
     - +7.03 ps
     - 3.50 ps
   * - ``detector_outpair``
     - +6.39 ps
     - 1.89 ps
   * - ``pump_switches``
     - +8.54 ps
     - 6.37 ps
   * - ``pump_sources``
     - +7.06 ps
     - 1.29 ps
   * - ``pump_servo``
     - +8.09 ps
     - 4.12 ps
   * - ``pump_dump``
     - +6.68 ps
     - 0.75 ps
   * - ``pump_reference``
     - +6.66 ps
     - 0.06 ps
   * - ``receivers``
     - +6.71 ps
     - 0.19 ps
   * - ``lines``
     - +6.73 ps
     - 0.30 ps
   * - Root sum of squares of the groups
     -
     - 9.14 ps
   * - ``all``
     - +10.88 ps
     - 11.42 ps
   * - ``none`` (2 samples)
     - +6.67 ps
     - 0.00 ps
   * - ``switch_main`` (part)
     - +8.45 ps
     - 6.14 ps
   * - ``servo_replica_sources`` (part)
     - +8.25 ps
     - 4.11 ps

The order is the same: the main steering switches and the replica's sources lead, then the
detector's flops. Added sample by sample, the groups' shifts from +6.67 ps lie within 1.1 ps of the
point with every device on, so the groups add almost linearly, and the gap between 9.14 and
11.42 ps is the chance correlation of the groups' shifts over 20 samples (one sample lies at
+34.6 ps). With the schematic line the deck balances at +6.67 ps before mismatch. The same deck
with the extracted line (``signoff sim bench/crossings.toml balance --corner tt --samples 20 --at
vc=0.803 --at band=2 -j 8``, same day) balances at +3.62 ps with a sigma of 6.65 ps, close to the
6.5 ps of the ``taps`` bench's lock point at tt. Its netlist differs, so its samples draw other
numbers, and a variance ratio of 2.95 between two sets of 20 samples arises by chance about once
in fifty (two-sided F-test); whether the drawn line's wiring lowers the spread was not separated.

The groups were run once more on the decks of the Results table, before and after the sink
switches, the shared drains and the detector's sizes changed, with the main steering switches split
into the source pair (``switch_up_pair``: ``xsup``, ``xsupd``) and the sink pair
(``switch_down_pair``: ``xsdn``, ``xsdnd``). Nothing was added or moved in the netlists, so every
device keeps its sample and the two columns compare the same 20 draws. The detector's groups after
the change were run with the earlier pump, and the pump's groups with the earlier detector, since
each group's devices alone carry mismatch. Run: ``python3 bench/mismatch_groups.py --cells DIR --out
build/groups_NAME`` for each set of cells, then the commands above with ``-D
group=../groups_NAME/GROUP`` (schematic, including the line, tt, 0.803 V, band 2, 25 December 2026,
outside CI). ``none`` is one run without mismatch.

.. list-table:: Lock-point spread by group on the present decks (tt, 0.803 V, band 2)
   :header-rows: 1

   * - Group or part
     - Before: mean, sigma
     - After: mean, sigma
   * - ``switch_up_pair`` (part)
     - +7.17, 3.09 ps
     - +4.13, 2.18 ps
   * - ``switch_down_pair`` (part)
     - +8.73, 5.02 ps
     - +4.99, 1.23 ps
   * - ``servo_replica_sources`` (part)
     - +7.24, 3.96 ps
     - +3.99, 3.67 ps
   * - ``pump_sources``
     - +8.92, 1.88 ps
     - not run
   * - ``detector_inbuf``
     - +7.97, 2.44 ps
     - +5.00, 2.24 ps
   * - ``detector_logic``
     - +8.52, 2.22 ps
     - +5.23, 0.84 ps
   * - ``detector_flops``
     - +8.64, 3.57 ps
     - +5.44, 1.43 ps
   * - ``detector_outpair``
     - +7.95, 2.03 ps
     - +5.13, 1.04 ps
   * - ``detector_window``
     - +8.21, 0.25 ps
     - not run (its devices did not change)
   * - ``none``
     - +8.23 ps
     - +3.05 ps
   * - ``all``
     - +6.87, 10.16 ps
     - +1.26, 7.28 ps

The sink pair led before, not the source pair. The kit's ``nfet_01v8`` multiplies its threshold
mismatch by factors of the finger's width and length, 4.15 for a 0.42 by 0.15 um finger, while the
``pfet_01v8`` model does not, so the 17-finger sink pair differed by 19 mV sigma against 8 mV in the
source pair. The sink switches are now four 1.8 um fingers of the same total width, whose pair
differs by 8.6 mV. The source and sink arrays are drawn as fingers in pairs that share each drain,
which halves the junction on ``sp`` and ``sn``. The detector's groups halved with its larger logic,
flops and output pairs. The replica's sources now set the largest share, then the input buffers,
whose first inverters sit on tap 0 and tap 8 and were left as they were. The pump's dump buffer and
drivers were not run again (0.75 and 1.03 ps in the tables above).

Every device on gives a sigma of 7.28 ps and a mean of +1.26 ps at tt on this deck with the
schematic line, against 10.16 and +6.87 ps before. The crossings configuration runs the same deck
with the extracted line (``signoff sim bench/crossings.toml balance --corner C --samples 20 --at
vc=V --at band=B -j 4`` at the model's lock levels, 0.803, 0.625 and 0.588 V in bands 2, 0 and 4,
25 December 2026), where the line's wiring sets the kicks' timing as in the loop. The schematic line
at ss is faster than the drawn one, so there its kicks fall elsewhere in the detector's pulses and
the deck balances at about +26 ps without mismatch, which is why the corners are compared on the
extracted line.

.. list-table:: Lock-point spread with every device on, extracted line (``balance``, 20 samples)
   :header-rows: 1

   * - Corner
     - Before: mean, sigma
     - After: mean, sigma
     - After: least, greatest
     - After, without mismatch
   * - tt
     - not run
     - +0.72, 4.30 ps
     - -6.84, +8.43 ps
     - -0.30 ps
   * - ss
     - +9.11, 8.23 ps
     - +6.41, 5.90 ps
     - -4.64, +17.42 ps
     - +4.84 ps
   * - ff
     - +2.15, 4.24 ps
     - -0.94, 3.40 ps
     - -6.89, +5.47 ps
     - -2.27 ps

The before column runs the cells of the CI run of commit e97bb0e through a copy of the configuration
that names them. The aim of 4.5 ps of sigma and a mean within 3 ps, which 15 ps of spacing over 20
samples a corner needs, is met at tt and ff and missed at ss by both figures. The ``taps`` bench in
the CI run of the README judges the row.



Steering nodes of the pump (``steering``)

Each half of the pump steers a fixed current between ``vctrl`` and the dump node. The source array
(``xpmain``) drives ``sp``, which ``xsup`` connects to ``vctrl`` and ``xsupd`` to ``vdump``, and the
sink array (``xnmain``) drives ``sn`` through ``xsdn`` and ``xsdnd``. While a switch conducts, its
node sits one switch drop from the node it feeds. Where the main and dump switches of a pair differ
in threshold, the node moves at every steering change, and the charge of the move, the node's
capacitance times the move, reaches ``vctrl`` and shifts the lock point by that charge over the pump
current.

``bench/steering.sp`` holds ``vctrl`` at ``vc`` from a source through an ammeter and drives ``up``,
``upb``, ``dn`` and ``dnb`` through the ``pump`` bench's inverters. Both halves steer together, as
in lock, 6 ns to ``vctrl`` and 6 ns to ``vdump`` in every 12 ns, so the dump buffer carries only
their difference. The bench reads the nodes at the end of each half of the eighth cycle and the
switches' operating points from the model. It takes the capacitance of ``sp`` and ``sn`` from each
node's admittance at 100 MHz with both main switches on. It then raises the up and then the down
dump switch's threshold by one sigma of the pair's difference (from the kit's coefficients and the
switch sizes in the deck) and reads the charge delivered to ``vctrl`` in a cycle. That charge over
the current is the lock-point offset per sigma. Run: ``signoff sim signoff/coupe.toml steering
--corner C --at vc=V`` at the lock levels (schematic, 25 December 2026). The before column is the
pump of the CI run of commit e97bb0e.

.. list-table:: Steering nodes at the lock levels, before and after
   :header-rows: 1

   * - Figure
     - tt, 0.803 V
     - ss, 0.625 V
     - ff, 0.588 V
   * - ``sp`` with the main and with the dump switch on
     - 1.220, 1.219 V
     - 1.132, 1.132 V
     - 1.223, 1.223 V
   * - Up switch, abs(Vds) against Vdsat
     - 398, 387 mV (knee)
     - 492, 401 mV (saturated)
     - 611, 361 mV (saturated)
   * - Down switch, Vds against Vdsat, before
     - 108, 186 mV (triode)
     - 97, 266 mV (triode)
     - 34, 230 mV (triode)
   * - Capacitance of ``sp``, before and after
     - 136, 89 fF
     - 147, 95 fF
     - 121, 79 fF
   * - Capacitance of ``sn``, before and after
     - 103, 77 fF
     - 137, 100 fF
     - 104, 81 fF
   * - Threshold sigma of a pair, up and down, before
     - 8.0, 19.0 mV
     - 8.0, 19.0 mV
     - 8.0, 19.0 mV
   * - Threshold sigma of a pair, up and down, after
     - 8.0, 8.6 mV
     - 8.0, 8.6 mV
     - 8.0, 8.6 mV
   * - Up pair offset per sigma: estimate C dVt/I, and times the share of the step that ``sp``
       follows (0.76, 0.78, 0.86), before
     - 5.34, 4.06 ps
     - 7.07, 5.48 ps
     - 3.81, 3.26 ps
   * - Up pair offset per sigma, run, before and after
     - 3.60, 2.38 ps
     - 4.56, 2.98 ps
     - 2.82, 1.89 ps
   * - Down pair offset per sigma: estimate C dRon, before
     - 5.04 ps
     - 5.00 ps
     - 0.68 ps
   * - Down pair offset per sigma, run, before and after
     - 6.31, 1.67 ps
     - 6.91, 1.60 ps
     - 0.93, 0.24 ps

The up switch's gate is at ground and its body at ``vdd``, so ``sp`` stays near 1.1 to 1.2 V at
the lock levels and the switch is at its knee at tt and saturated at ss and ff. ``sp`` then follows
most of a threshold step (gm over gm + gds + gmbs, 0.76 to 0.86), and the estimate C dVt/I times
that share lies within 0.7 ps of the run at ff and about 1 ps above it at tt and ss, where the node
settles to about 87% of its step within a reset pulse (time constant about 0.13 ns, an estimate).
The down switch is in triode, where the estimate is C times the pair's difference of on-resistance.
The run exceeds it by about 0.4 fC at tt, because the dump switch's threshold also moves the
instant it turns off, and the two parts were not separated. Without mismatch the two levels of a
node differ by at most 3 mV, mostly through the dump node's offset, and the up and down currents
through the main switches agree within 0.2% at the lock levels. Above about 1.2 V the sink switch
saturates and the down pair's offset rises to 9.5 to 15.8 ps per sigma before the change (runs at
tt, ss and ff from 0.36 to 1.39 V, before the change), so a lock point near the top of ``vctrl``
is the place where the sink pair matters most.

Window comparator (``window``)

The reference ladder is linear ``res_high_po``, and a long-channel keeper holds each selected
reference at its outer tap, so the comparator has one operating point. The bench first solves the
operating point from the false state that an ``xhigh_po`` ladder allowed at ss with passives low,
then ramps each flag from a start in each of its states. Hysteresis is the narrowest of the four
runs. Run: ``signoff sim signoff/coupe.toml window`` at each corner (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``vc_lo`` trip and release
     - 0.3672, 0.3764 V
     - 0.3481, 0.3575 V
     - 0.3862, 0.3950 V
   * - ``vc_hi`` trip and release
     - 1.3312, 1.3237 V
     - 1.2650, 1.2572 V
     - 1.3975, 1.3902 V
   * - Hysteresis, narrowest of the four starts
     - 7.55 mV
     - 7.72 mV
     - 7.31 mV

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
   * - Divider ratio and duty
     - 8, 50.2%
     - 8, 50.4%
     - 8, 50.1%

Lane (``lane``)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lane duty at trims 0, 16 and 31
     - 43.1%, 50.6%, 57.3%
     - 36.4%, 49.9%, 62.0%
     - 45.9%, 50.6%, 54.6%
   * - Trim step
     - 0.44%
     - 0.78%
     - 0.26%
   * - Buffer power
     - 0.38 mW
     - 0.31 mW
     - 0.49 mW

The trim step at ss is larger than the 0.5% of the plan, because the step and the mismatch spread both
scale with the interpolator's edge time. The duty row is still met at ss.

Receiver (``receiver``)

The receiver's output inverter is a copy of a line stage's second inverter, and the bench loads it
as the loop does: the line's input node with its tuning loads and stage 1 (band 2, ``vctrl`` at
0.85 V), the detector's input buffer, eight flop clocks, the divider and the reference wire.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - tt
     - ss
     - ff
   * - Duty of ``ck0``
     - 50 +- 3%
     - 50.6%
     - 51.1%
     - 50.4%
   * - Delay from the pad to ``ck0``
     -
     - 120 ps
     - 148 ps
     - 98 ps
   * - 20 to 80% rise and fall of ``ck0``
     -
     - 99 ps, 71 ps
     - 122 ps, 104 ps
     - 79 ps, 53 ps
   * - Power
     - 0.6 mW
     - 0.34 mW
     - 0.32 mW
     - 0.36 mW

Run: ``signoff sim signoff/coupe.toml receiver --corner C`` (schematic receiver, extracted line). The
crossing corners are in ``doc/crossings.rst``, from the receiver before its output inverter was
made a stage copy.

Crossing corners
----------------

Each block's shortest bench was also run once at four crossings of the specification's ranges (ss at
-40 C and 1.71 V, ff at 125 C and 1.71 V, and ss and ff with the passives at the opposite corner),
and the loop at 400 and 600 MHz at tt, with the line extracted. Every block works there and the line
meets its band rows. The
window comparator needed a capacitor on each selected reference to stop its flags chattering at ss
and -40 C. The pump's currents part by 6.5% at the fast end of the ``vctrl`` range at the slow
crossings, and on the extracted line tap 8's duty reaches 54.4% with the fast transistors and slow
passives. The figures are in ``doc/crossings.rst``.
