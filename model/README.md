# Loop model

The model advances the loop one reference period at a time. Each call of `Loop.edge(band, en, pre_hi, pre_lo)` ends on a rising edge of `ck0` and works through these steps:

1. The line delay D is read from the table d(band, vctrl) and multiplied by `delay_scale`.
2. Flop k takes tap k, which is `ck0` delayed by k·D/8, at the flop's setup offset before the edge, with the reference duty seen at `ck0`.
3. The fine lock window reads tap 8 at `early_s` and `late_s` from the edge with the same duty, so `early` is 1 for an error e = D - T below `early_s` and `late` is 1 below `late_s`. Tap 8 is inside while `early` is 0 and `late` is 1.
4. The window flags compare `vctrl` with their thresholds, each with its own hysteresis.
5. The detector compares the tap 8 edge launched one period earlier with this edge. The error is e = D - T, and the pulses are t_up = e + t_reset,up for a late tap 8 and t_dn = t_reset,dn - e for an early one.
6. The pump charge I_up(vctrl)·t_up - I_dn(vctrl)·t_dn plus leakage over the period moves `vctrl` by the charge over C(vctrl, band).
7. While a preset is asserted, `vctrl` also relaxes toward its level with the time constant R·C. `pre_hi` and `pre_lo` together select the search level.

The q bits, fine window reads, flags and error returned by an edge belong to that edge. The charge of the same edge moves `vctrl` for the next one. The first comparison after `en` rises is a feedback edge (start latch), and its down pulse is taken from the detector run. When that pulse runs past a reference edge, it lasts a period more and the next comparison is swallowed.

Near lock the loop is first order with gain g = -K_D·I/C a reference cycle, where K_D = dD/dvctrl at the lock point and I is the mean of the two pump currents. `loop_gain(params, band, fref)` returns g, and `bandwidth_hz` returns g·f_ref/2π.

`DutyLoop` models one lane. Its duty is linear in the trim code, and `advance(trim, seconds)` passes the duty error through a first-order filter with the comparator's time constant and returns `dcc_hi`.

## Parameters

`python3 -m model.characterise` runs short ngspice decks at the corner and writes `params.json` into `$SIGNOFF_DIR`. It needs `$SIGNOFF_DIR`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_VDD`, so you run it through signoff, for example:

    signoff sim signoff/coupe.toml model --corner tt --out build/model/tt

A deck that fails stops the run with a non-zero exit. Each deck, its log and its data stay in `characterise/` under the run folder.

| Key | Meaning | Run |
|---|---|---|
| `vctrl_v`, `delay_s` | rising-edge delay from `ck0` to tap 8, 8 bands by 11 levels of `vctrl` (the slow end and the middle of each of 10 ramp cycles) | line as placed (`line_loads`, flops, detector) run in lock: one transient a band, each cycle at the period its level locks to, `vctrl` ramped one step a cycle, at most D/80 a time step |
| `cap_f` | capacitance on `vctrl` with the line running, on the same grid | charge over each whole ramp cycle of the same run in every band, plus the pump's and window's own capacitance from an AC run at 1 MHz |
| `pump` | I_up, I_dn, leakage against `vctrl` | DC sweeps of the pump with `vctrl` held |
| `preset` | preset and search levels and the resistance seen from `vctrl` | DC sweeps with `pre_hi`, `pre_lo` or both (search level) asserted |
| `window` | `vc_lo` and `vc_hi` thresholds, asserting and releasing | slow triangle on `vctrl`, refused unless it starts with both flags low and each selected reference on its outer tap |
| `flop` | setup offset for rising and falling data | data from a line stage stepped past `ck0` from the receiver, coarse then fine |
| `detector` | reset pulse widths, first down pulse after `en` against the lead | four detectors at leads of 0 to 500 ps, loaded by the pump's switch drivers |
| `fine` | tap-8 error `early_s` below which `q8_early` reads high and `late_s` below which `q8_late` reads high | one detector with `en` high, tap 8 moved against tap 0 a cycle at a time, 25 ps steps then 3 ps steps around each edge |
| `receiver` | `refin` to `ck0` delay and `ck0` duty | cycles at 350 to 650 MHz of the line runs |
| `duty` | lane duty at trims 16, 0 and 31, step a code, filter time constant | interpolator, buffer and comparator at 500 MHz, then a step into the comparator |

`Params.load` rejects a missing file, a file that is not JSON, and a table that is missing, ragged, out of range or not rising where it must rise.

Each bench adds a `source` record to its `params.json`: the digest of every cell netlist (comments left out), of `layout/dline.py` and of `model/characterise.py` (`model/provenance.py`).

The parameter sets in `tests/cases/params_{tt,ss,ff}.json` serve the logic bench, which has no corners. Each is a copy of a corner run's `params.json`, made for all three corners by `make params`, which runs

    python3 -m model.characterise --save-case build/params-tt/spec/model/tt/params.json

and its `generator` key names the run. The logic bench refuses a set whose `source` record no longer matches the project's files, and names the files that changed.

`python3 -m model.band_ends PARAMS TUNING_LOG` compares the model's delay of every band at the fast and slow presets with the `tuning` bench's at the same corner and levels, and fails on a difference over 1%. `make check` runs it at tt, ss and ff after the whole run.

## Benches

`python3 -m model.bench model|agree|loop` is the command of three benches in `signoff/coupe.toml`. Each characterises the corner first.

| Bench | What it runs | Figures |
|---|---|---|
| `model` | `logic.run lock` at 400, 500 and 600 MHz, then `model.jitter.estimate` in the band of the 500 MHz lock | `lock_us` (slowest held lock), `band` and `vctrl` of the 500 MHz lock, `loop_gain`, `bandwidth_mhz`, `drift_margin_pct` with each reference's and side's figure, `loop_gain_min` and `loop_gain_max` over 400 to 600 MHz, `rj_ps` |
| `agree` | `logic.run lock` at 500 MHz, then `model.agree.run` in that band | `band`, `step_error_pct` |
| `loop` | `logic.run lock` at 500 MHz, then `bench/loop.sp` with the controller's RTL in Icarus through `d_cosim`, its band fixed to the one found, and `coupe.loop_report` | `band`, `vctrl` and the loop report's figures |

The lock probe counts a lock only once `lock` has held 256 reference cycles with the band unchanged, and `lock_us` is the time at which that held lock rose. A reference that never locks is given the length of its run, a bound that the lock time exceeds, and the bench prints `lock_missed`. `drift_margin_pct` is the least delay change, as a share of the line delay, that the locked loop absorbs in either direction before a window flag trips, worst of 400, 500 and 600 MHz. `rj_ps` is an estimate from `.noise` and delay sensitivities.

`python3 -m model.summary tests/cases/params_tt.json tests/cases/params_ss.json tests/cases/params_ff.json` prints the parameters of the three corners side by side.

## Limits of the model

The delay is a monotone cubic through the eleven levels, so K_D is continuous but rests on eleven points a band. The capacitance and pump currents are interpolated linearly and held flat beyond the table. The pump currents come from DC, so switch charge injection is not in them. The line's share of the capacitance on `vctrl` spreads over the bands by up to 11% of its own value at ff, and a slower ramp reads its slow end up to 10% higher, for a reason not found; that is at most about 5% of the whole capacitance. The divider is left out of the line runs because it loads only `ck0`, from which the delay is taken.
