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
| Tap spacing, 20 mismatch samples (`taps.spacing_error_ps`) | at most 15 ps | extracted line | 3.5 to 62.9 ps, 12 over | 7.6 to 62.9 ps, 13 over | 3.7 to 57.4 ps, 13 over |
| Interpolator INL (`pi.inl_ps`) | at most 31.25 ps | schematic | 4.1 ps | 3.5 ps | 4.9 ps |
| Lane duty after trim, 10 mismatch samples (`duty.duty_pct`) | 48 to 52% | schematic | 49.45 to 50.23% | 49.72 to 50.93% | 49.40 to 50.71% |
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | extracted line | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | extracted line | 25.7 ps | 5.1 ps | 17.8 ps |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | extracted line | 5.59 mW | (4.19 mW) | (7.56 mW) |
| Lock from reset at 400, 500 and 600 MHz, worst (`model.lock_us`) | at most 4 us | model | 2.63 us | 2.35 us | 3.05 us |
| Random jitter at tap 8, 1 kHz to 250 MHz, estimate (`model.rj_ps`) | at most 2 ps | model | 0.36 ps | 0.52 ps | 0.26 ps |
| Model against transistors on a 100 ps period step (`agree.step_error_pct`) | at most 20% | model and extracted line | 8.5% | 9.1% | 10.6% |
| Logic bench failures (`logic.failures`) | 0 | model and RTL | 0 | | |
| Outputs unknown after reset (`logic.unknown_outputs`) | 0 | RTL | 0 | | |
| Four-lane INL (`lanes.inl_ps`) | at most 31.25 ps | | not built | | |
| Controller flow slack and violations (`flow`) | | | not built | | |

The interpolator and lane duty rows come from benches that drive the taps from sources, so they stay
on the schematic. The loop starts in the band in which the controller locks against the model at its
corner (1 at tt, 0 at ss, 4 at ff), locks 203, 181 and 161 ns after `en` rises, and its fitted loop
gain is 0.061, 0.066 and 0.059 a reference cycle. At tt band 1 reaches one period only just below the
slow preset, so the loop locks at 0.41 V, 42 mV above the `vc_lo` trip point. Power is judged at tt
only, and the ss and ff figures are given in parentheses.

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

CI's last run on a clean clone (`.ci/run` with an empty HOME, 8 cores, nothing else running) took
30.0 minutes (1802 s) of wall time and 160 CPU minutes (user and system time of the whole `.ci/run`,
with its installs and tests). `signoff run signoff/coupe.toml` ended `SIGNOFF OPEN` and `signoff run
signoff/dline.toml` ended `SIGNOFF PASS`. The CPU minutes by bench come from the same run. The
`loop`, `agree` and `model` commands print their own CPU minutes; the deck benches' figures are the
summed wall times of their single-thread ngspice runs.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `taps` | 60 (20 mismatch samples at 3 corners) | 66.5 | 30 |
| `loop` | 3 | 22.9 (with the block characterisation that `model` and `agree` share) | 24 |
| `agree` | 3 | 14.7 | 24 |
| `duty` | 30 (10 mismatch samples at 3 corners) | 11.7 | 15 |
| `pi` | 3 | 9.1 | 9 |
| `tuning` | 3 | 6.3 | 6 |
| `model` | 3 | 3.6 | 12 |
| `logic` | 1 | 0.1 | 6 with the flow |
| faults (`pi` and `model` at 3 corners, `logic`) | 7 | 21.6 | 30 with the line's configuration |
| `signoff/dline.toml`: `line` at 3 corners, DRC, LVS, extraction and its fault | 3 | 2.5 | |
| Total | | about 159 | 180 |

The extracted line made every bench that holds it slower. In a whole run on the extracted line
before the change below, with other runs sharing the machine, `taps` took about 88 CPU minutes
against 60 on the schematic. The transient decks now use ngspice's KLU solver, which gave the same
figures to the printed digit (`taps`, `tuning`, `pi` and `line` at tt) and took 53 s against 66 s for
one `taps` run at tt. The `.noise` runs of the jitter estimate keep the default solver. Earlier, three
changes had brought the run from about 278 CPU minutes to 150: `taps` closes its loop once from a
held start and stops at its fitted lock point, the taps carry the lanes' input stages as one set of
devices with `m` and `mult` of 4, and the block parameters are measured once a corner and shared,
under a lock, by `loop`, `model` and `agree`, keyed by a hash of the netlist, the scripts and the
corner (in `build/params`). On a 2-core machine the run would take about 80 minutes. The block
benches (`receiver` to `lane`) print figures that no row judges, so `signoff run` does not run them;
`signoff sim` runs them while designing.

## Running it

You need the chip machine image (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, Magic and
Netgen, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, KLayout's
among them) and the sign-off command `signoff`, a tool that this project needs
and does not write. It judges every figure against the locked limits in `signoff/coupe.limits.toml`
and, for the drawn line, `signoff/dline.limits.toml`, and it runs DRC, LVS and extraction on the
line.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every
failing item on the pending list `signoff/pending`, which CI prints.

The test command is

    make check

which synthesises the controller (`make build`), runs the tests (`pytest`), draws the line (`make
layout`, into `build/gds/dline.gds`) and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs the packages it needs and calls `make check`.

| Target | What it does |
|---|---|
| `make layout` | draws the delay line into `build/gds/dline.gds` |
| `make layout-plot` | draws the line's layout plot with KLayout |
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
| `layout/` | the delay line's layout script and its plot view |
| `spice/` | one hand-written subcircuit a block, and `coupe_dll.spice`, the loop with one full lane, the input loads of three more and the shared tap, wire and pad loads |
| `bench/` | ngspice testbenches, one a block, and the crossing configuration |
| `rtl/` | the controller in SystemVerilog and its guide |
| `model/` | the edge-by-edge model, its characterisation, the jitter estimate, the agreement run and the model, agree and loop commands |
| `logic/` | the cocotb logic bench around the model and the reset test |
| `coupe/` | measurement of the loop, taps and duty records, and the plots |
| `signoff/` | the sign-off configurations of the loop and of the drawn line, the locked limits and the pending list |
| `doc/` | datasheet, design review, crossings, design failures and plots |
| `tests/` | tests of the measurement code, the model and the controller, their cases and the planted faults |
