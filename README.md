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

Every figure in this table comes from the clean-clone CI run of `signoff run signoff/coupe.toml`
described below, on the schematic (hand-written SPICE with junction areas and estimated wire loads)
or on the model, as its source column says. No layout is drawn yet, so no figure is extracted.

| Row (figure) | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Lowest reference, band 7 at the slow preset (`tuning.fmin_mhz`) | at most 400 MHz | schematic | 255 MHz | 180 MHz | 357 MHz |
| Highest reference, band 0 at the fast preset (`tuning.fmax_mhz`) | at least 600 MHz | schematic | 810 MHz | 628 MHz | 1037 MHz |
| Least band overlap (`tuning.overlap_pct`) | at least 10% | schematic | 37.0% | 27.5% | 45.3% |
| Tap spacing, 20 mismatch samples (`taps.spacing_error_ps`) | at most 15 ps | schematic | 4.4 to 48.7 ps, 13 over | 4.1 to 49.4 ps, 12 over | 3.7 to 44.1 ps, 14 over |
| Interpolator INL (`pi.inl_ps`) | at most 31.25 ps | schematic | 4.1 ps | 3.5 ps | 4.9 ps |
| Lane duty after trim, 10 mismatch samples (`duty.duty_pct`) | 48 to 52% | schematic | 49.45 to 50.23% | 49.72 to 50.93% | 49.40 to 50.71% |
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | schematic | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | schematic | 15.6 ps | 2.0 ps | 15.3 ps |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | schematic | 5.33 mW | (4.01 mW) | (7.13 mW) |
| Lock from reset at 400, 500 and 600 MHz, worst (`model.lock_us`) | at most 4 us | model | 2.63 us | 2.35 us | 3.05 us |
| Random jitter at tap 8, 1 kHz to 250 MHz, estimate (`model.rj_ps`) | at most 2 ps | model | 0.39 ps | 0.57 ps | 0.27 ps |
| Model against transistors on a 100 ps period step (`agree.step_error_pct`) | at most 20% | model and schematic | 8.6% | 13.3% | 7.5% |
| Logic bench failures (`logic.failures`) | 0 | model and RTL | 0 | | |
| Outputs unknown after reset (`logic.unknown_outputs`) | 0 | RTL | 0 | | |
| Four-lane INL (`lanes.inl_ps`) | at most 31.25 ps | | not built | | |
| Controller flow slack and violations (`flow`) | | | not built | | |

The loop starts in the band in which the controller locks against the model at its corner (1 at
tt, 0 at ss, 4 at ff), locks 181, 161 and 165 ns after `en` rises, and its fitted loop gain is
0.055, 0.077 and 0.064 a reference cycle. The model's loop gain at its 500 MHz lock point is 0.090,
0.088 and 0.077 (bandwidth 7.2, 7.0 and 6.1 MHz). The plan sets 5 MHz at tt, which lies between the
transistor loop's fitted 4.4 MHz and the model's 7.2 MHz. Power is judged at tt only, and the ss and
ff figures are given in parentheses.

Tap spacing is not met. The `taps` bench closes the loop from a start held at zero net pump charge,
lets it run free, and moves the judged taps to the lock point fitted from the free cycles, so each
figure carries the fit's error, up to about 2 ps on the wrap interval. All 60 mismatch samples gave
a figure; 39 lie over the 15 ps limit. The worst interval is the one from tap 8 to the next tap 1 in
55 of them, because it carries 7/8 of the static phase error, and the detector and pump mismatch
spread tap 8 from 45.9 ps early to 44.5 ps late. The attempts are in `doc/failures.rst`, and the row
stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the block figures, the model's parameters by corner, the
controller's ports and registers, and the plots. The crossing corners are in `doc/crossings.rst`, and
the plan review with the test or run that covers each case is in `doc/design_review.rst`.

## CI time

CI's last run on a clean clone (`.ci/run` with an empty HOME, 8 cores, nothing else running) took
26.5 minutes (1587 s) of wall time and 148 CPU minutes (user time of the whole `.ci/run`, with its
installs and tests), and ended `SIGNOFF OPEN`. The CPU minutes of `signoff run signoff/coupe.toml` by
bench come from the same run. The `loop`, `agree` and `model` commands print their own CPU minutes;
the deck benches' figures are the summed wall times of their single-thread ngspice runs.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `taps` | 60 (20 mismatch samples at 3 corners) | 60 | 30 |
| `loop` | 3 | 24 (with the block characterisation that `model` and `agree` share) | 24 |
| `agree` | 3 | 15 | 24 |
| `duty` | 30 (10 mismatch samples at 3 corners) | 13 | 15 |
| `pi` | 3 | 11 | 9 |
| `tuning` | 3 | 4 | 6 |
| `model` | 3 | 3 | 12 |
| `logic` | 1 | 0.1 | 6 with the flow |
| faults (`pi` and `model` at 3 corners, `logic`) | 7 | 20 | 30 with the line's configuration |
| Total | | about 150 | 180 |

Three changes brought the run from about 278 CPU minutes (in the CI run before, with crossing runs
sharing the machine) to 150. `taps` closes its loop once from a held start and stops at its fitted
lock point, about 1 CPU minute a sample against 2.3. The taps carry the lanes' input stages as one
set of devices with `m` and `mult` of 4, exact without mismatch, which cut the line's part of the
characterisation at tt from about 2.3 to 1.4 CPU minutes. The block parameters are measured once a
corner and shared, under a lock, by `loop`, `model` and `agree`, keyed by a hash of the netlist, the
scripts and the corner (in `build/params`). On a 2-core machine the run would take about 75
minutes. The block benches (`receiver` to `lane`) print figures that no row judges, so `signoff run`
does not run them; `signoff sim` runs them while designing.

## Running it

You need the chip machine image (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SKY130
PDK under `$PDK_ROOT`, Python 3) and the sign-off command `signoff`, a tool that this project needs
and does not write. It judges every figure against the locked limits in `signoff/coupe.limits.toml`.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every
failing item on the pending list `signoff/pending`, which CI prints.

The test command is

    make check

which synthesises the controller (`make build`), runs the tests (`pytest`) and then `signoff run` on
each configuration in `signoff/`. CI (`.ci/run`) installs the packages it needs and calls `make check`.

| Target | What it does |
|---|---|
| `make loop` | transistor loop at tt in the band that the controller's search chose, and its lock plot |
| `make tuning` | tuning bench at tt and the tuning plot |
| `make jitter` | model bench at tt and the phase noise plot |
| `make logic` | the cocotb logic bench and the reset test |
| `make params` | the model bench at tt, ss and ff, and the logic bench's parameter sets from them |
| `make crossings` | each block's shortest bench at the crossing corners, and the loop at 400 and 600 MHz |

`CORNER=ss make loop` runs another corner. `python3 model/run_loop.py --transistor LIST` runs the loop
with the named blocks on transistors and the rest behavioural, which is how the first loop was brought
up one block at a time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `coupe_dll.spice`, the loop with one full lane, the input loads of three more and the shared tap, wire and pad loads |
| `bench/` | ngspice testbenches, one a block, and the crossing configuration |
| `rtl/` | the controller in SystemVerilog and its guide |
| `model/` | the edge-by-edge model, its characterisation, the jitter estimate, the agreement run and the model, agree and loop commands |
| `logic/` | the cocotb logic bench around the model and the reset test |
| `coupe/` | measurement of the loop, taps and duty records, and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, crossings, design failures and plots |
| `tests/` | tests of the measurement code, the model and the controller, their cases and the planted faults |
