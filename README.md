# COUPE

COUPE is an 8-phase delay-locked receive clock for a four-lane, 2 Gb/s quarter-rate serial receiver on
SKY130. A CMOS receiver takes the 400 to 600 MHz reference from a 50 ohm source, and one shared delay
line of eight non-inverting stages locks to exactly one reference period. Each lane takes four data and
four edge phases (250 ps apart at 500 MHz) through its own 64-code phase interpolator, a duty-trimmed
buffer and a duty comparator. A SystemVerilog controller, clocked by the reference divided by eight,
searches the line's band, closes the loop, checks for false lock, detects lock and loss of lock, and
trims the lane duty.

The line is tuned by switched biasing. Every transistor in it swings rail to rail and nothing in it is
current-starved or held at a bias, which lowers its flicker noise (Gierkink et al., "Reduction of the
1/f noise induced phase noise in a CMOS ring oscillator by increasing the amplitude of oscillation").
Delay is tuned only by NMOS capacitors whose gate is a stage node and whose source and drain are the
control voltage `vctrl`, and a 3-bit `cap_mim_m3_1` bank on every node sets eight coarse bands.

```
refin ─► refrx ─► ck0 ─┬─► [stage 1]─tap1─► ... ─►[stage 8]─tap8 ─► dummy stage
 50 ohm source         │        ▲ vctrl, band[2:0] on all 16 nodes   │
                       ├──── ref ─► pfd (en, start latch) ◄─ fb ─────┘
                       │              │ up, dn; q8_early, q8_late (fine lock window)
                       │            cpump ─► vctrl (0.8 pF MIM) ─► vcwin ─► vc_lo, vc_hi
                       ├─► div8 ─► clk_logic ─► coupe_ctrl (RTL)
                       └─► clk of fl_dff x8 (d = tap1..tap8) ─► q[8:1]
tap trunks 1..8 ─► pi x4 (code[5:0]) ─► dccbuf (trim[4:0]) ─► clk_lane ─► dutycmp ─► dcc_hi
```

## Results

Every figure in this table comes from one clean-clone CI run (`.ci/run`, 26 December 2026, commit
aa0afb7, described under CI time) of `signoff run` on `signoff/coupe.toml`, which ended with the tap
spacing row and the project's own row for the lane duty at every code open, and on
`signoff/dline.toml`, which ended `SIGNOFF PASS`. Each row's worst, least and greatest figure and
the `make taps-spread` figures are the same to the printed digit as in the run of commit 70d8bea.
The delay line is drawn (`layout/dline.py`), and every bench that holds it simulates its extracted
layout. The source column says *extracted line* for those figures (the line extracted with
capacitance only, the other blocks hand-written SPICE with junction areas and estimated wire loads),
*schematic* for benches without the line, and *model* for the edge-by-edge model.

| Row (figure) | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Lowest reference, band 7 at the slow preset (`tuning.fmin_mhz`) | at most 400 MHz | extracted line | 267 MHz | 189 MHz | 374.6 MHz |
| Highest reference, band 0 at the fast preset (`tuning.fmax_mhz`) | at least 600 MHz | extracted line | 793 MHz | 616 MHz | 1017 MHz |
| Least band overlap (`tuning.overlap_pct`) | at least 10% | extracted line | 38.5% | 31.0% | 47.4% |
| Tap spacing of the drawn line alone at its lock point (`line.spacing_error_ps`) | at most 15 ps | extracted line | 1.9 ps | 2.3 ps | 1.7 ps |
| Tap spacing, 20 mismatch samples (`taps.spacing_error_ps`) | at most 15 ps | extracted line | 2.87 to 12.57 ps | 4.14 to 16.65 ps, 2 over, 1 with no figure | 4.31 to 14.56 ps |
| Interpolator INL, taps at 45% and 55% duty (`pi.inl_ps`) | at most 31.25 ps | schematic | 4.7 ps | 2.8 ps | 3.2 ps |
| Lane duty after trim at code 20, taps at 45% and 55%, 10 mismatch samples (`duty.duty_pct`) | 48 to 52% | schematic | 49.38 to 50.33% | 49.60 to 51.24% | 49.55 to 50.80% |
| Lane duty at every code with that trim held, taps at 45% (`duty.duty_code_pct`, the project's own row) | 48 to 52% | schematic | 44.54 to 55.34%, 10 samples outside | 41.57 to 60.39%, 10 samples outside | 45.89 to 53.38%, 8 samples outside |
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | extracted line | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | extracted line | 1.0 ps | 5.7 ps | 4.8 ps |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | extracted line | 5.966 mW | (4.44 mW) | (8.05 mW) |
| Lock from reset at 400, 500 and 600 MHz, worst, held 256 cycles (`model.lock_us`) | at most 4 us | model | 2.19 us | 1.91 us | 2.75 us |
| Random jitter at tap 8, 1 kHz to 250 MHz, estimate (`model.rj_ps`) | at most 2 ps | model | 0.21 ps | 0.30 ps | 0.17 ps |
| Model against transistors on a 100 ps period step (`agree.step_error_pct`) | at most 20% | model and extracted line | 8.9% | 11.9% | 7.0% |
| Logic bench failures (`logic.failures`) | 0 | model and RTL | 0 | | |
| Outputs unknown after reset (`logic.unknown_outputs`) | 0 | RTL | 0 | | |
| Four-lane INL, worst lane (`lanes.inl_ps`) | at most 31.25 ps | extracted line | 4.4 ps | 20.8 ps | 22.1 ps |
| Controller setup slack, slow and fast corners with 5% derate (`flow.setup_slack_ns`) | at least 0 | routed controller | 1.007 ns | | |
| Controller hold slack, slow and fast corners with 5% derate (`flow.hold_slack_ns`) | at least 0 | routed controller | 0.119 ns | | |
| Controller routing and DRC violations (`flow.drc_violations`) | 0 | routed controller | 0 | | |

Power is judged at tt only, and the ss and ff figures are given in parentheses. At tt the power row
is met by 34 uW (line 4.06 mW, pump 0.71 mW). The detector with its fine window draws 1.99 mW outside
the row (0.89 mW before its logic, flops and output pairs were grown for matching), and the whole IP
with four full lanes about 10.9 mW at tt (every block of the loop, with the interpolator, buffer and
duty comparator of lane 0 counted four times). The dummy's larger capacitor, which pairs the line's
kicks on `vctrl`, cost 48 uW of the row. `make band-ends` put every band end of the model within 1%
of the `tuning` bench's (worst 0.37%), and the model gives
a drift margin (`model.drift_margin_pct`, the least delay change either way before a window flag,
worst of 400, 500 and 600 MHz) of 4.49% at tt, 2.95% at ss and 5.84% at ff. At ss the worst is toward
a slower line at 600 MHz, where only band 0 holds the reference and a line at ss cannot become
slower.

The interpolator and lane duty rows come from benches that drive the taps from sources, so they stay
on the schematic. The duty row holds at code 20, where the trim search runs, but with that trim
held the lane's duty leaves 48 to 52% at other codes in 28 of the 30 samples. Each pair of the
mixer carries its own offset from the mismatch of its shaping arms, tri-state stages, tap buffers
and pair devices, and one trim corrects one mix of the odd and even pairs only. Three attempts on
the shaping network either left the worst duty where it was or cost the interpolator's INL, so
none was kept (`doc/failures.rst`, `duty_codes` on `signoff/pending`). A trim holds at the code and
temperature at which it ran, so the controller's guide asks for a trim after lock, with each lane
at its code, and again after the junction temperature has moved. The taps' own duty lies from 49.1 to 54.2% over the three corners and the 60
`taps` samples, inside the 45 to 55% that `pi` and `duty` are fed at. The transistor
loop runs the controller's RTL inside ngspice through `d_cosim` (Icarus), so the fast preset, the
release of `en`, the window flags and the lock detection are the RTL's, and `loop.locked` also
requires the RTL's own lock bit. A bench wrapper fixes the band through the controller's BAND
register to the band in which the controller locks against the model at the corner (2 at tt, 0 at
ss, 4 at ff), as firmware can for bring-up; the loop record saves the band nodes, and the report
fails a run in another band. The run goes on until `vctrl` has settled under the RTL's lock bit,
within a cap sized from the model's loop gain. The loop locks 267, 237 and 155 ns after `en` rises,
and its fitted loop gain is 0.035, 0.042 and 0.079 a reference cycle at tt, ss and ff against the
model's 0.060, 0.064 and 0.068: the pump's servo settles in 62 to 97 ns (`pump` bench, schematic),
and its slow pole shows in the approach. The RTL's lock bit rises 496 ns after `en` at every corner
(816 ns before the fine window), because the sequencer leaves its settle wait once tap 8 has read
inside the detector's fine lock window for 4 samples and counts only samples inside it toward lock.
The bench's step limit is T/100, at which the net pump charge a cycle near balance carries up to
about 1.4 fC of integration error, so the crossing loops that judge the approach run at T/200
(`doc/crossings.rst`). The search reads each band at a third preset level, 5.5/18 of the supply, so
at tt the loop locks in band 2 near mid-window. The controller's whole search from reset has closed
on transistors at ss and 400 MHz in the model's band, and at tt and 600 MHz in band 1 where the model
closes band 0, 0.5 MHz above its own boundary between the two bands (`doc/crossings.rst`, and
`search_tt600_band` on `signoff/pending`).

The line's NMOS capacitors kick `vctrl` at every reference edge. The stage capacitors cancel in
pairs, and the dummy's capacitor on tap 8's inverter is of tap 0's size, so by the netlist's count
as much gate rises as falls at each edge. With it the step of `vctrl` across the reference edge
(`loop.vctrl_step_mv`) fell from about 14 mV at tt, and the static phase error from 5.3, 5.5 and
14.5 ps to 3.2, 1.9 and 10.4 ps. With the fine lock window's loads on the detector the step was 2.7,
2.8 and 9.5 mV and the static phase error +4.2, -3.2 and -1.3 ps at tt, ss and ff, and with the
detector grown and the pump's sink switches and shared drains of the tap spacing work it is 2.3, 2.5
and 9.1 mV and +1.0, -5.7 and -4.8 ps. Between the corners the loop gave -7.3 ps at ff with 1.71 V
and 125 C and +2.9 ps at tt with 1.71 V and 125 C before that work, which was not run again
(`doc/crossings.rst`). The ripple within a cycle (42, 50 and 66 mV) did not fall: it is set by a dip
at `ck0`'s falling edge, where a falling node's capacitor gives up its channel before its rising
partner's forms. The `balance` bench, driven from the loop's own line, gives -0.30, +4.84 and
-2.27 ps at the model's lock levels (one run each, 25 December 2026), so the loop lies within 3 ps
of it at tt and ff but 10.5 ps below it at ss (`phase_error_between_corners` on
`signoff/pending`).

The `lanes` bench runs `spice/coupe_lanes.spice`, the loop with four full lanes on the shared line.
It reads its band through the pattern flops as the controller does (2, 0 and 4 at tt, ss and ff, the
controller's), closes the loop from its own lock estimate, and steps lane j through code k + 16 j in
window k once the lock criterion holds (41, 101 and 121 ns after `en` in the run of commit e97bb0e), so every lane passes all 64
codes. The INL at ss and ff (20.8 and 22.1 ps) is much larger than the `pi` bench's 2.8 and 3.2 ps,
and the four lanes agree within 0.8 ps, so it follows the line's taps. At ss the gradient of the
taps' fall delay along the line sets it, and at ff the `taps` records show a larger gradient
(`doc/crossings.rst`); it has not been mended
(`lanes_inl_fall_gradient` on `signoff/pending`).

The controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/run.py`), placed and
routed at 75 MHz, with each control output to the loop loaded by its own gate and wire, and is timed
at the Liberty's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The
kit's Liberty stops at 100 C and has no 1.71 V view, so 100 to 125 C is not timed, while the 1.60 V
slow view is below the supply's lower limit. The block is 169 by 169 um with 1,409 cells at 43.4%
utilisation. Its worst setup path is the register read multiplexer (`reg_addr` to `reg_rdata`).

The drawn line is 176.4 by 36.24 um (6393 um2) and carries 669 fF of extracted wiring. Its extraction
holds much more wire than the schematic's estimates (about 12 fF against 2.75 fF on a stage's first
node), which cost band 0 at ss 55 MHz, so the first inverter was made 1.2 times wider. The eight
stages are one cell. The receiver's output inverter is a copy of a stage's second inverter and the
line's input node carries a tap's tuning loads, so tap 0 has a tap's edge, and a half-width cell
with those loads opens the row. DRC (the kit's KLayout deck and Magic's full rules) and LVS are
clean, and a planted layout fault (a bank unit's top plate left off its strap) fails LVS. The taps'
duty moves apart at the corners, so `pi` and `duty` feed the taps at 45% and 55%, which bracket the
duty that `taps` measures with mismatch.

Tap spacing is not met at ss. The line's input is driven and loaded like a tap, the eight stages are
one cell, both detector inputs pass identical buffers, and the detector and pump are sized for
balance and matching. With mismatch on one group of devices at a time (datasheet, "Lock-point spread
by group"), the pump's sink switch pair, its source switch pair, the replica's sources and the
detector's flops set most of the spread at tt. The sink pair set more than the source pair, because
the kit's nfet model spreads a narrow finger's threshold 2.2 times more than a wide one's, so the sink
switches are now four wide fingers. The source and sink arrays are drawn with shared drains, which
cuts the charge that a switch pair's threshold difference moves at each steering change, and the
detector's logic, flops and output pairs were grown behind its first inverters. The balance bench
with the extracted line now spreads the lock point by 4.30, 5.90 and 3.40 ps sigma at tt, ss and ff
with means of +0.72, +6.41 and -0.94 ps (20 samples, 8.23 and 4.24 ps at ss and ff before). In the
CI run, which draws its own samples, the `taps` lock point has a mean and sigma of -1.2 and 6.8 ps
at tt, -3.3 and 8.1 ps at ss and -2.9 and 6.0 ps at ff (`make taps-spread`), against 10.0, 11.9 and
7.3 ps of sigma before. No tt or ff sample is over 15 ps (worst 12.57 and 14.56 ps), 2 ss samples are
over (worst 16.65 ps), and one ss sample did not settle within its 40 free cycles, creeping at 0.027
a cycle toward a fitted lock point of +17.0 ps. The replica's sources and the input buffers' first
inverters now lead, and both would cost power that the row does not have. The attempts are in
`doc/failures.rst`, and the row stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the block figures, the model's parameters by corner, the
controller's ports and registers, and the plots. Its results and tap spacing tables come from this
run, as do its start-up, controller, loop, power, four-lane and delay line sections, and its model,
jitter and agreement sections come from the clean-clone run of 24 December 2026.
The crossing corners are in `doc/crossings.rst`, and the plan review with the test or run that
covers each case is in `doc/design_review.rst`.

## CI time

CI's last run on a clean clone (`.ci/run` with an empty HOME, 8 cores, nothing else on the
machine, 26 December 2026, commit aa0afb7) took 85.1 minutes (5108 s) of wall time, and its user
and system time was 505.5 CPU minutes (`/usr/bin/time` around `.ci/run`). `signoff run
signoff/coupe.toml` took 72.9 minutes for its benches (4372 s) and ended `SIGNOFF OPEN` with
`tap_spacing` and `duty_codes` open, its planted-fault step caught all three faults (622 s), and
`signoff run signoff/dline.toml` ended `SIGNOFF PASS`. `pytest` took 50 s. `loop`, `agree`, `model`,
`logic` and `flow` print their own CPU minutes, and the deck benches' figures are the wall times of
their single-thread ngspice runs (from each run folder's deck to its log), summed. Each row's
worst, least and greatest figure equals, to the printed digit, that of the run of commit 70d8bea,
whose benches took 290.7 CPU minutes and whose whole run took 59.2 minutes.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `lanes` | 3 | 134.6 | 35 |
| `loop` | 3 | 98.4 (each with its own block characterisation) | 35 |
| `taps` | 60 (20 mismatch samples at 3 corners) | 88.9 | 50 |
| `duty` | 30 (10 mismatch samples at 3 corners) | 74.4 | 10 |
| `agree` | 3 | 35.5 (each with its own block characterisation) | 12 |
| `model` | 3 | 15.1 (each with its own block characterisation) | 10 |
| `pi` | 3 | 12.3 | 8 |
| `tuning` | 3 | 6.7 | 6 |
| `flow` and `logic` | 1 each | 5.6 and 0.3 | 6 |
| faults (`pi`, `model` and `logic`) | 7 | 10.4 minutes of wall time, not split by CPU | 8 with the line's configuration |
| Total of the benches above | | 471.8 and the faults | 180 |

`duty` now steps every lane code after its trim search, which takes about 250 of its 320
simulated nanoseconds and 62.5 more CPU minutes than before. `signoff run` starts the benches in
the order of the specification's rows: the 60 `taps` runs first, then `lanes` from 12.0 minutes,
the 30 `duty` runs from 12.5 to 29.9 minutes, and `loop` from 28.2 to 67.9 minutes. With the
machine full for longer every run was slower than in the run of commit 70d8bea (`lanes` at ff took
60.4 minutes against 43.3, `loop` 98.4 CPU minutes against 63.1), so the longest `lanes` corner set
the end of the bench phase at 72.9 minutes. One ss sample of `taps` did not come within 2 ps of its
lock point within its free cycles, as in that run. `lanes` holds about 2,200 transistors.

The whole run is over its 60 minutes of wall time on 8 cores, and its benches take 472 CPU minutes
against 180, so on a 2-core machine they would need far more than CI's 120 minutes. The overrun
stands in `signoff/pending` as `ci_cpu_minutes`, with five recorded attempts in `doc/failures.rst`
("Whole run over its CPU minutes"): looser simulator settings, coarser time steps, stepping each
lane on its own edges with 2 cycles a code, the lanes closing from their own lock estimate, and the
loop stopping at a lock bit that means settled. The first three either moved a judged figure (the
`taps` lock point by 30 ps with `bypass=1`, the loop's phase error by 5.8 ps at T/50) or failed a
check (the lanes' settling at ff), or saved under 10%, and none was kept; the fourth was kept and
saved 48 CPU minutes, and the fifth saved 19 CPU minutes of `loop`. For the code steps of `duty`,
one cycle a code read up to 1.5 points of duty off and a 40 ps step limit up to 0.65 points, at tt
against two cycles a code at 20 ps, so neither was kept.

The transient decks use ngspice's KLU solver, which gave the same figures to the printed digit
(`taps`, `tuning`, `pi` and `line` at tt) and took 53 s against 66 s for one `taps` run at tt. The
`.noise` runs of the jitter estimate keep the default solver. `taps` starts its loop held at the level of
zero net pump charge and stops at its fitted lock point, the taps carry the lanes' input stages as one set of devices
with `m` and `mult` of 4, and `loop`, `model` and `agree` each measure the block parameters from
their own simulations, since benches share no results. The block benches (`receiver` to `lane`) print figures that no row judges, so
`signoff run` does not run them; `signoff sim` runs them while designing.

## Running it

You need the chip machine image (ngspice 45 with its `d_cosim` Icarus library, Icarus Verilog 13,
Yosys with `read_slang`, Magic and Netgen, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME`,
the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, KLayout's
among them) and the sign-off command `signoff`, a tool that this project needs
and does not write. It judges every figure against the locked limits in `signoff/coupe.limits.toml`
and, for the drawn line, `signoff/dline.limits.toml`, and it runs DRC, LVS and extraction on the
line.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every
failing item on the pending list `signoff/pending`, which CI prints.

The main command is

    make loop

and the test command is

    make check

Both install the Python packages of `requirements.txt` first (`make deps`, with pip), and every target
that simulates the line draws it first, so on a fresh clone these two commands are the whole set-up.
`make check` synthesises the controller (`make build`), runs the tests (`pytest`), draws the line
(`make layout`, into `build/gds/dline.gds`), runs `signoff run` on each configuration in `signoff/`,
and then compares the model's band ends with the `tuning` bench's at tt, ss and ff from that run
(`make band-ends`, at most 1% apart) and prints the `taps` samples' peak spacing error and lock-point
spread at each corner (`make taps-spread`). CI (`.ci/run`) installs the system packages it needs and calls
`make check`.

| Target | What it does |
|---|---|
| `make layout` | draws the delay line into `build/gds/dline.gds` |
| `make layout-plot` | draws the line's layout plot with KLayout |
| `make loop` | transistor loop at tt with the controller's RTL, in the band that the controller's search chose, and its lock plot |
| `make tuning` | tuning bench at tt and the tuning plot |
| `make jitter` | model bench at tt and the phase noise plot |
| `make logic` | the cocotb logic bench and the reset test |
| `make flow` | the controller through the stock OpenROAD flow, under `build/flow` |
| `make flow-plot` | the flow, then the routed controller's plot |
| `make params` | the model bench at tt, ss and ff, and the logic bench's parameter sets from them, each with the digests of the netlists and scripts that made it |
| `make band-ends` | the model's band ends against the `tuning` bench's, from the runs of `make check` |
| `make taps-spread` | the peak tap spacing error, the samples over the specification's 15 ps, and the lock point's mean and sigma over the `taps` samples at tt, ss and ff, from the runs of `make check` |
| `make crossings` | each block's shortest bench at the crossing corners, and the loop at 400 and 600 MHz |

`CORNER=ss make loop` runs another corner. `python3 model/run_loop.py --transistor LIST` runs the loop
with the named blocks on transistors and the rest behavioural, which is how the first loop was brought
up one block at a time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the delay line's layout script and its plot view |
| `spice/` | one hand-written subcircuit a block, `coupe_dll.spice`, the loop with one full lane, the input loads of three more and the shared tap, wire and pad loads, and `coupe_lanes.spice`, the loop with four full lanes |
| `bench/` | ngspice testbenches, one a block, the loop bench's controller wrapper, and the crossing configuration |
| `rtl/` | the controller in SystemVerilog and its guide |
| `flow/` | the controller's flow configuration, SDC and run script, and the routed plot view |
| `model/` | the edge-by-edge model, its characterisation, the jitter estimate, the agreement run and the model, agree and loop commands |
| `logic/` | the cocotb logic bench around the model and the reset test |
| `coupe/` | measurement of the loop, taps and duty records, and the plots |
| `signoff/` | the sign-off configurations of the loop and of the drawn line, the locked limits and the pending list |
| `doc/` | datasheet, design review, crossings, design failures and plots |
| `tests/` | tests of the measurement code, the model and the controller, their cases and the planted faults |
