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
| Tap spacing, 20 mismatch samples (`taps.spacing_error_ps`) | at most 15 ps | schematic | not met, see below | not met | not met |
| Interpolator INL (`pi.inl_ps`) | at most 31.25 ps | schematic | 4.1 ps | 3.5 ps | 4.9 ps |
| Lane duty after trim, 10 mismatch samples (`duty.duty_pct`) | 48 to 52% | schematic | 49.38 to 50.26% | 49.66 to 50.75% | 49.49 to 50.68% |
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | schematic | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | schematic | 15.6 ps | 2.0 ps | 22.9 ps |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | schematic | 5.33 mW | (4.01 mW) | (7.11 mW) |
| Lock from reset at 400, 500 and 600 MHz, worst (`model.lock_us`) | at most 4 us | model | 2.63 us | 2.35 us | 3.05 us |
| Random jitter at tap 8, 1 kHz to 250 MHz, estimate (`model.rj_ps`) | at most 2 ps | model | 0.39 ps | 0.57 ps | 0.27 ps |
| Model against transistors on a 100 ps period step (`agree.step_error_pct`) | at most 20% | model and schematic | 9.2% | 13.3% | 7.5% |
| Logic bench failures (`logic.failures`) | 0 | model and RTL | 0 | | |
| Outputs unknown after reset (`logic.unknown_outputs`) | 0 | RTL | 0 | | |
| Four-lane INL (`lanes.inl_ps`) | at most 31.25 ps | | not built | | |
| Controller flow slack and violations (`flow`) | | | not built | | |

In that run the loop started in the band where the controller's search first raised `pfd_en` against
the model (1 at tt, 0 at ss, 3 at ff), locked 181, 161 and 119 ns after `en` rose, and its fitted
loop gain was 0.055, 0.077 and 0.101 a reference cycle. The bench now starts in the band in which the
controller locks against the model. That changes only ff, where it is band 4 and the loop locks with
15.3 ps of static phase error 165 ns after `en` (`signoff sim signoff/coupe.toml loop --corner ff`).
The model's loop gain at its 500 MHz lock point is 0.091, 0.088 and 0.077 (bandwidth 7.2, 7.0 and
6.1 MHz). The plan sets 5 MHz at tt, which lies between the transistor loop's fitted 4.4 MHz and the
model's 7.2 MHz. Power is judged at tt only, and the ss and ff figures
are given in parentheses.

Tap spacing is not met. Of the 60 mismatch samples, 18 settled within the bench's 0.5 ps test, with
spacing errors from 11.5 to 53.2 ps, and tap 8 settled 5 to 52 ps early. The worst interval is always
the one from tap 8 to the next tap 1, which carries 7/8 of the static phase error, so the detector and
pump mismatch sets this row. The other 42 samples did not settle in the bench's cycles and give no
figure. The attempts are in `doc/failures.rst`, and the row stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the block figures, the model's parameters by corner, the
controller's ports and registers, and the plots. The crossing corners are in `doc/crossings.rst`, and
the plan review with the test or run that covers each case is in `doc/design_review.rst`.

## CI time

CI's last run on a clean clone (`.ci/run` with an empty HOME, 8 cores, with a few crossing runs
sharing the machine) took 48 minutes (2868 s) of wall time and ended `SIGNOFF OPEN`. The CPU minutes of
`signoff run signoff/coupe.toml` by bench come from the same run. The `loop`, `agree` and `model`
commands print their own CPU minutes, and the deck benches' figures are the wall times of their
single-thread runs:

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `taps` | 60 (20 mismatch samples at 3 corners) | 136 | 30 |
| `loop` | 3 | 32 | 24 |
| `agree` | 3 | 28 | 24 |
| `duty` | 30 (10 mismatch samples at 3 corners) | 18 | 15 |
| `model` | 3 | 14 | 12 |
| `pi` | 3 | 12 | 9 |
| `tuning` | 3 | 9 | 6 |
| `logic` | 1 | 0.2 | 6 with the flow |
| faults (`pi` and `model` at 3 corners, `logic`) | 7 | 29 | 30 with the line's configuration |
| Total | | about 278 | 180 |

The run is over its 180 CPU minutes, mainly because each `taps` sample needs about 2.3 CPU minutes to
settle the closed loop at a 10 ps time step. On a 2-core machine it would take about 2.3 hours,
over CI's 120 minutes. This stands in `signoff/pending` as `ci_cpu_minutes`.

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
