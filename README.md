# COUPE

COUPE is an 8-phase delay-locked receive clock for a four-lane, 2 Gb/s quarter-rate serial receiver on
SKY130. A CMOS receiver takes the 400 to 600 MHz reference from a 50 ohm source, and one shared delay
line of eight non-inverting stages locks to exactly one reference period. Each lane takes four data and
four edge phases (250 ps apart at 500 MHz) through its own 64-code phase interpolator, a duty-trimmed
buffer and a duty comparator.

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
                       │            cpump ─► vctrl (0.8 pF) ─► vcwin ─► vc_lo, vc_hi
                       ├─► div8 ─► clk_logic
                       └─► clk of fl_dff x8 (d = tap1..tap8) ─► q[8:1]
tap trunks 1..8 ─► pi x4 (code[5:0]) ─► dccbuf (trim[4:0]) ─► clk_lane ─► dutycmp ─► dcc_hi
```

## Results

All figures below are from the schematic: hand-written SPICE with junction areas and estimated wire
loads, simulated by ngspice under `signoff`. No layout is drawn and no model is built yet, so no
figure is extracted or from the model. The run that made each figure is named beside it.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Loop reaches and holds lock at 500 MHz (`loop.locked`) | 1 | 1 | 1 | 1 |
| Static phase error, line input to tap 8 (`loop.phase_error_ps`) | at most 50 ps | 14.1 ps | 12.8 ps | 17.2 ps |
| Lock after `en` rises | | 255 ns | 273 ns | 225 ns |
| Power of receiver, line, pump, one interpolator and its buffer (`loop.power_mw`) | at most 6 mW at tt | 4.75 mW | 3.56 mW | 6.34 mW |
| Lowest reference the line reaches (`tuning.fmin_mhz`) | at most 400 MHz | 251 MHz | 179 MHz | 352 MHz |
| Highest reference the line reaches (`tuning.fmax_mhz`) | at least 600 MHz | 892 MHz | 694 MHz | 1143 MHz |
| Least band overlap (`tuning.overlap_pct`) | at least 10% | 35% | 27% | 45% |
| Interpolator INL, worst of 47% and 53% tap duty (`pi.inl_ps`) | at most 31.25 ps | 3.5 ps | 3.0 ps | 4.4 ps |

Every figure in this table comes from `signoff run signoff/coupe.toml` in CI, which ran the `loop`,
`tuning` and `pi` benches at each corner and judged the rows. The loop starts in the band that holds
500 MHz nearest its middle (2 at tt, 0 at ss, 4 at ff), because the controller that searches for it is
not built yet.

Block figures are in the datasheet (`doc/datasheet.rst`). The lock transient at tt is
`doc/plots/lock_tt.png` and the tuning curves at tt are `doc/plots/tuning_tt.png`.

Rows that are not met or not built yet are listed in `signoff/pending`, with the reason for
each, and CI prints that list.

## Running it

You need the chip machine image (ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy)
and the sign-off command `signoff`, which judges every figure against the locked limits in
`signoff/coupe.limits.toml`. Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item on the pending list.

From a fresh clone, run the typical-corner loop and draw its lock transient with

    make loop

and run the tests and the whole sign-off with

    make check

`make check` runs the measurement tests (`pytest`) and then `signoff run` on each configuration in
`signoff/`. CI (`.ci/run`) installs the Python packages and calls `make check`. Its last run on a clean clone took
50 minutes of wall time on 8 cores (180 CPU minutes), ending `SIGNOFF OPEN` with every failing item
on the pending list. The tuning bench (64 points of the loaded line, up to 50 minutes a corner under
that load) and the loop bench (about 18 minutes a corner) set that time, so their limits are 60 and
45 minutes.

`make tuning` draws the tuning curves, and `python3 model/run_loop.py --transistor LIST` runs the
loop with the named blocks on transistors and the rest behavioural, which is how the loop was brought
up one block at a time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and `coupe_dll.spice`, the loop with one full lane and the input loads of three more |
| `bench/` | ngspice testbenches: `tuning`, `loop` and one bench a block |
| `coupe/` | Measurement of the loop record (edges, phase error, lock decision, power) and the plots |
| `model/` | Behavioural blocks, the behavioural loop and the block-swap script |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, plan review, design failures and plots |
| `tests/` | Tests of the measurement code |
