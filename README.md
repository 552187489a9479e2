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
                       │              │ up, dn
                       │            cpump ─► vctrl (0.8 pF MIM) ─► vcwin ─► vc_lo, vc_hi
                       ├─► div8 ─► clk_logic ─► coupe_ctrl (RTL)
                       └─► clk of fl_dff x8 (d = tap1..tap8) ─► q[8:1]
tap trunks 1..8 ─► pi x4 (code[5:0]) ─► dccbuf (trim[4:0]) ─► clk_lane ─► dutycmp ─► dcc_hi
```

## Results

Every figure in this table comes from the clean-clone CI run described below, of `signoff run
signoff/coupe.toml` and, for the drawn line alone, `signoff run signoff/dline.toml`. The delay line
is drawn (`layout/dline.py`), and every bench that holds it simulates its extracted layout. The source
column says *extracted line* for those figures (the line extracted with capacitance only, the other
blocks hand-written SPICE with junction areas and estimated wire loads), *schematic* for benches
without the line, and *model* for the edge-by-edge model.

| Row (figure) | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Lowest reference, band 7 at the slow preset (`tuning.fmin_mhz`) | at most 400 MHz | extracted line | 267 MHz | 188 MHz | 376 MHz |
| Highest reference, band 0 at the fast preset (`tuning.fmax_mhz`) | at least 600 MHz | extracted line | 793 MHz | 613 MHz | 1019 MHz |
| Least band overlap (`tuning.overlap_pct`) | at least 10% | extracted line | 36.7% | 29.5% | 45.9% |
| Tap spacing of the drawn line alone at its lock point (`line.spacing_error_ps`) | at most 15 ps | extracted line | 1.5 ps | 1.6 ps | 5.1 ps |
| Tap spacing, 20 mismatch samples (`taps.spacing_error_ps`) | at most 15 ps | extracted line | 3.5 to 62.8 ps, 12 over | 7.5 to 62.9 ps, 13 over | 3.7 to 57.3 ps, 13 over |
| Interpolator INL (`pi.inl_ps`) | at most 31.25 ps | schematic | 4.1 ps | 3.5 ps | 4.9 ps |
| Lane duty after trim, 10 mismatch samples (`duty.duty_pct`) | 48 to 52% | schematic | 49.45 to 50.23% | 49.72 to 50.93% | 49.40 to 50.71% |
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | extracted line | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | extracted line | 13.3 ps | 4.9 ps | 17.8 ps |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | extracted line | 5.62 mW | (4.19 mW) | (7.56 mW) |
| Lock from reset at 400, 500 and 600 MHz, worst, held 256 cycles (`model.lock_us`) | at most 4 us | model | 2.63 us | 2.35 us | 3.19 us |
| Random jitter at tap 8, 1 kHz to 250 MHz, estimate (`model.rj_ps`) | at most 2 ps | model | 0.34 ps | 0.52 ps | 0.27 ps |
| Model against transistors on a 100 ps period step (`agree.step_error_pct`) | at most 20% | model and extracted line | 7.3% | 8.8% | 10.8% |
| Logic bench failures (`logic.failures`) | 0 | model and RTL | 0 | | |
| Outputs unknown after reset (`logic.unknown_outputs`) | 0 | RTL | 0 | | |
| Four-lane INL, worst lane (`lanes.inl_ps`) | at most 31.25 ps | extracted line | 7.0 ps | 20.5 ps | 20.2 ps |
| Controller setup slack, slow and fast corners with 5% derate (`flow.setup_slack_ns`) | at least 0 | routed controller | 1.23 ns | | |
| Controller hold slack, slow and fast corners with 5% derate (`flow.hold_slack_ns`) | at least 0 | routed controller | 0.122 ns | | |
| Controller routing and DRC violations (`flow.drc_violations`) | 0 | routed controller | 0 | | |

The interpolator and lane duty rows come from benches that drive the taps from sources, so they stay
on the schematic. The transistor loop runs the controller's RTL inside ngspice through `d_cosim`
(Icarus), so the fast preset, the release of `en`, the window flags and the lock detection are the
RTL's, and `loop.locked` also requires the RTL's own lock bit. A bench wrapper fixes the band
through the controller's BAND register to the band in which the controller locks against the model
at the corner (2 at tt, 0 at ss, 4 at ff), as firmware can for bring-up. The run goes on until
`vctrl` has settled under the RTL's lock bit, within a cap sized from the model's loop gain. The
loop locks 185, 177 and 159 ns after `en` rises, its fitted loop gain is 0.057, 0.066 and 0.060 a
reference cycle, and every corner settled at its first check after the RTL's lock bit. The bench's
step limit is T/100, at which the net pump charge a cycle near balance carries up to about 1.4 fC of
integration error. That error, not the circuit, made the slow approach to lock that the crossing
loop at ff with passives high showed, so the crossing loops that judge the approach run at T/200,
where the tt loop reads 15.4 ps of static phase error against 13.3 ps (`doc/crossings.rst`). The
search reads each band at a third preset level, 5.5/18 of the supply, so at tt the loop now locks in
band 2 near mid-window, where it used to lock in band 1 42 mV above the `vc_lo` trip. The model
gives a drift margin (`model.drift_margin_pct`, the least delay change either way before a window
flag, worst of 400, 500 and 600 MHz) of 4.11% at tt, 2.49% at ss and 5.39% at ff. At ss the worst is
toward a slower line at 600 MHz, where only band 0 holds the reference and a line at ss cannot
become slower; toward a faster line ss keeps 6.87%. Power is judged at tt only, and the ss and ff
figures are given in parentheses. The model's delay of every band at both presets agrees with the
`tuning` bench's within 0.16%, 0.25% and 0.39% at tt, ss and ff (`make band-ends`, CI run).

The `lanes` bench runs `spice/coupe_lanes.spice`, the loop with four full lanes on the shared line.
It finds its band in open-loop runs, locks the transistor loop from the fast preset, and then steps
lane j through code k + 16 j in window k, so every lane passes all 64 codes. Each code holds 3 cycles
and the octant crossings 6. The INL at ss and ff (20.5 and 20.2 ps) is much larger than the `pi`
bench's 3.5 and 4.9 ps, and the four lanes agree within 1 ps at every corner, so it follows the
line's taps, which the `pi` bench drives from ideal sources. In a development run at ss the deviation
climbed about 25 ps over codes 24 to 31 (taps 4 to 5). Which of a long tap interval or a rise and
fall split of the taps causes it has not been measured.

The controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/run.py`), placed and
routed at 75 MHz, and is timed at the Liberty's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) corners with a 5% derate. The kit's Liberty stops at 100 C and has no 1.71 V view, so 100 to
125 C is not timed, while the 1.60 V slow view is below the supply's lower limit. The block is
166 by 166 um with 1,339 cells at 43.7% utilisation. Its worst setup path is the register read
multiplexer (`reg_addr` to `reg_rdata`).

The drawn line is 162.5 by 36.24 um (5889 um2) and carries 623 fF of extracted wiring. Its extraction
holds much more wire than the schematic's estimates (about 12 fF against 2.75 fF on a stage's first
node), which cost band 0 at ss 55 MHz, so the first inverter was made 1.2 times wider. DRC (the kit's
KLayout deck and Magic's full rules) and LVS are clean, and a planted layout fault (a bank unit's top
plate left off its strap) fails LVS. The extraction also moved the taps' duty apart at the corners:
at the ff lock point it reaches 54.6% with mismatch, outside the 47 to 53% that the interpolator and
duty benches cover (case L3 in `doc/design_review.rst`).

Tap spacing is not met. The `taps` bench closes the loop from a start held at zero net pump charge,
lets it run free, and moves the judged taps to the lock point fitted from the free cycles, so each
figure carries the fit's error, up to about 2.4 ps on the wrap interval. All 60 mismatch samples gave
a figure, and 38 lie over the 15 ps limit. The worst interval is the one from tap 8 to the next tap 1
in 53 of them, because it carries 7/8 of the static phase error, and the detector and pump mismatch
spread tap 8 from 64.5 ps early to 25.3 ps late. The drawn line alone, at its lock point without the
loop, meets the same limit with 1.5 to 5.1 ps. The attempts are in `doc/failures.rst`, and the row
stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the block figures, the model's parameters by corner, the
controller's ports and registers, and the plots. The crossing corners are in `doc/crossings.rst`, and
the plan review with the test or run that covers each case is in `doc/design_review.rst`.

## CI time

CI's last run on a clean clone (`.ci/run` with an empty HOME, 8 cores, nothing else on the machine)
took 72.6 minutes (4354 s) of wall time and 450 CPU minutes (27,020 s of user and system time of the
whole `.ci/run`, with its installs and tests). `signoff run signoff/coupe.toml` ended `SIGNOFF OPEN`
(only `tap_spacing` open, 3 of 3 faults caught), `signoff run signoff/dline.toml` ended `SIGNOFF
PASS`, and `make band-ends` passed at every corner. The CPU minutes by bench come from the same run.
The `loop`, `agree`, `model`, `logic` and `flow` commands print their own CPU minutes; the deck
benches' figures are the wall times of their single-thread ngspice runs (from each run folder's deck
to its log), summed. The record before this one (58.9 minutes, 343 CPU minutes) is matched neither
by this run nor by the review's clean-clone run (72 minutes, 455 CPU minutes), and the cause was not
looked into. The longest bench, `lanes` at ff, ran 50.3 minutes.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `lanes` | 3 | 139.1 | 24 |
| `loop` | 3 | 114.4 (each with its own block characterisation) | 24 |
| `taps` | 60 (20 mismatch samples at 3 corners) | 87.2 | 30 |
| `agree` | 3 | 31.4 (each with its own block characterisation) | 24 |
| faults (`pi` and `model` at 3 corners, `logic`) | 7 | 24.0 | 30 with the line's configuration |
| `duty` | 30 (10 mismatch samples at 3 corners) | 13.4 | 15 |
| `model` | 3 | 13.4 (each with its own block characterisation) | 12 |
| `pi` | 3 | 10.3 | 9 |
| `flow` | 1 | 6.6 | 6 with `logic` |
| `tuning` | 3 | 5.9 | 6 |
| `logic` | 1 | 0.3 | |
| `signoff/dline.toml`: `line` at 3 corners, DRC, LVS, extraction and its fault | 3 | about 2 | |
| Total | | 450 measured (448 by bench) | 180 |

The run is over its 180 CPU minutes, and on a 2-core machine it would take about 225 minutes, over
CI's 120. `loop` runs the controller's RTL and must run until the loop has settled under the RTL's
own lock bit, which its close step, settle, false-lock check and lock count put about 76 `clk_logic`
cycles after reset, so each corner simulates about 1.3 us instead of 0.3 us. `lanes` holds about
2,200 transistors, runs at 2.6 to 3 CPU seconds a simulated nanosecond, and spends about 10 minutes a
corner locking from the fast preset and 17 stepping the codes. `taps` is also twice its plan. Each
of `loop`, `model` and `agree` now characterises the blocks from its own simulations, 2.3 to 2.8 CPU
minutes a corner. The overrun stands in `signoff/pending` as `ci_cpu_minutes`, with three recorded
attempts in `doc/failures.rst` ("Whole run over its CPU minutes"): looser simulator settings, coarser
time steps, and stepping each lane on its own edges with 2 cycles a code. Each either moved a judged
figure (the `taps` lock point by 30 ps with `bypass=1`, the loop's phase error by 5.8 ps at T/50) or
failed a check (the lanes' settling at ff), or saved under 10%, and none was kept. The
characterisation's flop and detector runs were made cheaper, which paid for its finer line runs.

The transient decks use ngspice's KLU solver, which gave the same figures to the printed digit
(`taps`, `tuning`, `pi` and `line` at tt) and took 53 s against 66 s for one `taps` run at tt. The
`.noise` runs of the jitter estimate keep the default solver. `taps` closes its loop once from a held
start and stops at its fitted lock point, the taps carry the lanes' input stages as one set of devices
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
(`make band-ends`, at most 1% apart). CI (`.ci/run`) installs the system packages it needs and calls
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
