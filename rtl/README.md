# COUPE controller

`coupe_ctrl` is the SystemVerilog controller of the delay-locked loop. It runs on `clk_logic`, the
reference divided by eight (50 to 75 MHz), and holds the start-up sequencer, the ascending band
search, the false-lock counter, lock and loss-of-lock detection, the lane duty trim and a register
block. Every wait is counted in `clk_logic` cycles. One cycle is eight reference periods at any
reference, so a wait that follows the loop's time constant (fixed in reference periods) needs no
change with frequency. Only the preset settle follows an RC time constant in seconds, and it is sized
at 600 MHz, where its cycles are shortest.

`rst_n` asserts asynchronously and is released through a two-flop reset synchroniser. The pattern
flops `q[8:1]`, the fine window flops `q8_early` and `q8_late`, the window flags `vc_lo` and `vc_hi`
and the lane comparators `dcc_hi[3:0]` are asynchronous to `clk_logic` and each passes a two-flop
synchroniser. The bits are synchronised one by one, so a pattern that changes near a clock edge can
mix two reference periods. Every decision on the pattern is therefore a majority of three
consecutive samples, the fine window must read inside for several samples in a row, and the window
flags are filtered as described below.

| File | Contents |
|---|---|
| `coupe_ctrl.sv` | top level, parameters and wiring |
| `coupe_reset_sync.sv` | reset synchroniser |
| `coupe_sync.sv` | two-flop synchroniser |
| `coupe_hold.sv` | window flag filter |
| `coupe_seq.sv` | sequencer, band search, false-lock, lock and loss of lock |
| `coupe_trim.sv` | duty trim search |
| `coupe_regs.sv` | register block |
| `sim/line_tb.sv` | directed check against a stand-in line (not part of the design) |
| `sim/window_tb.sv` | directed check of the sequencer's fine window rules (not part of the design) |

## Ports and registers

The ports and the register map are given in the datasheet, section Controller. The fine window
inputs come from the phase detector:

| Port | Direction | Function |
|---|---|---|
| `q8_early` | input | tap 8 sampled about 40 to 60 ps before each ck0 edge |
| `q8_late` | input | tap 8 sampled about 40 to 60 ps after each ck0 edge |

Both arrive like `q[8:1]`, asynchronous to `clk_logic`, and pass the same synchroniser.

## Pattern classes

Flop `q_k` reads the reference as it was k·D/8 before the reference edge, where D is the line delay.

| Class | Rule | Used by |
|---|---|---|
| long | some `q_k` = 1 is followed by `q_(k+1)` = 0, for k = 1 to 7 | range check, search, close |
| near | long, with `q7` = 1 and `q8` = 0 as the only such pair | range check |
| short | not long (this includes `q8` = 1 and all zeros) | range check, search, close |
| correct | `q1` = `q2` = 0 and `q6` = `q7` = 1 | lock and loss of lock |
| harmonic | `q3` = 1 or `q5` = 0 | false-lock check |
| inside | `q8_early` = 0 and `q8_late` = 1 | settle and lock |

The long rule covers a band 0 line shorter than half a period, which reads all zeros, and a slow line
that aliases at 53% receiver duty (the plan review, cases R1 and S4).

A near pattern comes from a line between T − s and 8/7 (T − s), where s is the flop offset. Because
the flops sample each tap one setup time early, a line up to one flop offset short of T reads
exactly like one slightly longer than T. At ss and 600 MHz band 0 at the fast preset is 1619 ps
against a 1667 ps period, so tap 8 rises 48 ps before ck0, well inside the 88 ps setup time for
rising data (the plan review, case S2). The pattern alone cannot tell whether such a line holds T,
so the range check closes the loop to find out.

The pattern also cannot tell a settled loop from one that is still moving, because it stays correct
over a large part of the approach. The fine window can, since tap 8 reads inside only while its edge
lies within about 50 ps of ck0. A line of 2 T reads inside too, so the window never replaces the
harmonic check.

## Sequence

After reset the outputs are `pfd_en` low, band 0, `pre_hi` high and `pre_lo` low. Because `enable`
resets to 1, the sequence starts two cycles after `rst_n` rises.

1. Range check. Band 0 is held at `pre_hi` for `PRESET_SETTLE` cycles and read by majority. A line
   that reads long but not near sets `range_high` and stops with `pfd_en` low. A near line goes
   straight to step 4 in band 0 as a range trial, with `pfd_en` rising on the same edge as `pre_hi`
   falls.
2. Search. `pre_hi` and `pre_lo` are applied together, which selects the pump's search level (5.5/18
   of vdd, 0.550 V at tt), and after `PRESET_SETTLE` cycles band 0 is read. Each short band is
   followed by the next one after `BAND_SETTLE` cycles. The first band that reads long at the search
   level is chosen, so its lock lies above that level by at most one band step. When band 7 reads
   short there, `pre_hi` is released and band 7 is read at `pre_lo` after `PRESET_SETTLE` cycles. A
   long read chooses band 7, and a short one sets `range_low` and stops.
3. Close. `pre_hi` is applied to the chosen band for `PRESET_SETTLE` cycles and the line must read
   short. On the same clock edge `pfd_en` rises and `pre_hi` falls. A line that still reads long
   gets another settle wait, up to `CLOSE_TRIES` reads in all, because a slow preset may not have
   arrived yet.
4. Settle and false-lock check. The settle ends once tap 8 has read inside for `WINDOW_COUNT`
   consecutive samples, or after `LOOP_SETTLE` cycles at the latest. The count starts again at
   every entry to the settle. The pattern is then read by majority, and a harmonic pattern counts a
   failed attempt.
5. Lock. `lock` rises after `LOCK_COUNT` consecutive samples that read a correct pattern, tap 8
   inside and both filtered window flags low. A loop still moving through the window breaks the
   run and cannot lock this way. A loop can also settle outside the window, because mismatch in
   the detector and pump moves its lock point by more than the window's half width. Such a loop
   locks in its own band when `LOCK_TIMEOUT` cycles have passed, provided the pattern has read
   correct with both flags low for its last `LOCK_COUNT` samples. The window therefore only
   shortens the wait and never decides the band. Note that the pattern cannot tell a settled loop
   from a moving one, so a line that still moves at the end of the lock wait with a correct pattern
   locks there too.

The two enables change one at a time. A move between `pre_hi` alone and `pre_lo` alone passes
through one cycle with both low, so it never passes through the search level, and that cycle falls
inside the settle wait. The band register can only change in a cycle where `pfd_en` is already low,
because switching a bank unit disturbs its node by up to a volt.

### Failed attempts

An attempt fails when the line reads long at every read of step 3, when the check in step 4 finds a
harmonic pattern, or when band 7 times out in step 5 without a correct pattern for its last
`LOCK_COUNT` samples. A failed attempt increments the fail count and restarts at step 1, except that
a band above 0 which fails step 3 is left for the next faster band through step 3. That happens when
the preset is slower than designed and the search passes over the band that holds one period. The
third failure sets `lock_fail` and stops with `pfd_en` low. The count clears when lock is reached.

Outside a range trial, a band below 7 that does not lock within `LOCK_TIMEOUT` cycles, or whose
slow-end flag is held while lock is awaited, is left for the next slower band through step 3. A held
flag is not a correct sample, so a band whose `vctrl` has pinned at an end never locks on the
timeout. This is the case of band 7 when it read long at `pre_lo` only through the flops' setup time
(58 ps at tt, 90 ps at ss and 42 ps at ff in the flop bench). Its line stays short of one period at
the slow end, and `vctrl` pins there. A band below 7 that reads long at the search level only
through the setup time locks a little below the search level, still inside the window.

### Range trial

A range trial locks like any other attempt when band 0 starts short of T and can reach it. When band
0 starts long of T, the detector's start latch keeps its ref side shut until the first feedback
edge, which comes after the ref edge it belongs to, so every feedback edge pairs with the next ref
edge and the down pulses drive `vctrl` to the slow end. When the reference is above every band and
the line starts short, the loop drives `vctrl` to the fast end. Either way a flag is held before the
lock count can complete, because a correct pattern counts only while both filtered flags are low,
and the trial then sets `range_high` on either held flag and stops with `pfd_en` low. It does the
same when band 0 does not lock within `LOCK_TIMEOUT` cycles. A trial whose band 0 reaches T and
settles outside the fine window locks on the timeout like any other band. Band 1 is not tried,
because its fast end is 1.22 times that of band 0 and therefore longer than T. A harmonic pattern in
a trial ends it with `range_high` too, because a line that starts long can pass 1.5 T on its way to
the slow end before the flag is held. A trial that ends in `range_high` raises `pfd_en` once and
never sets `lock`.

### Loss of lock and drift

`vc_lo` and `vc_hi` are filtered by `coupe_hold`, which raises its output only after `WINDOW_HOLD`
consecutive high samples and drops it on the first low one. The in-cycle ripple on `vctrl` (22 mV at
tt and 37 mV at ss) is larger than the window comparator's 5 mV of hysteresis, so a flag near its
threshold chatters and must not count.

While locked, the fine window is not read, so a loop whose tap 8 leaves the window through noise
keeps `lock`. The controller applies these rules:

| Event | Action with `relock` = 1 | Action with `relock` = 0 |
|---|---|---|
| `vc_lo` held, band below 7 | `lol` set, `pfd_en` low, band + 1, lock again from step 3 | `lol` set, loop left running in LOST |
| `vc_hi` held, band above 0 | `lol` set, `pfd_en` low, band - 1, lock again from step 3 | as above |
| flag held with no neighbouring band | `lol` set, restart at step 1 | as above |
| `LOSS_COUNT` consecutive wrong patterns | `lol` set, restart at step 1 | as above |

A drifting supply or temperature therefore moves the loop one band toward the side where `vctrl` has
room, rather than searching again from band 0. The move happens only when the filtered flag is held,
that is when `vctrl` is within 2% of the end of its range. Band overlap must exceed that final 2% of
span plus the lock transient at every corner, or the loop can step back and forth between two bands.

`lol` is sticky. It is cleared by a write of 1 to STATUS bit 1, by `restart` and by a new start
after `enable` was low.

## Band override

For bring-up and test you can fix the band and skip the range check and the search. The override
lives in the BAND register.

| Address | Bits | Name | Reset | Function |
|---|---|---|---|---|
| 3 | 2:0 | `band_set` | 0 | band that a fixed start closes in |
| 3 | 3 | `band_fixed` | 0 | 1 fixes the band at `band_set` |
| 3 | 7:4 | | 0 | read as 0 |

Both fields read back as written. While `band_fixed` is 1, a start (`enable` rising, `restart`, or
the start after reset) goes straight to step 3 in `band_set`: `pre_hi` for `PRESET_SETTLE` cycles, a
majority read that must find the line short, then `pfd_en`. Steps 4 and 5 follow as usual. Every
event that would move the band or search again (a lock timeout without a correct pattern, a held
window flag while lock is awaited or while locked with `relock` set, loss of lock with `relock` set,
or a close that reads long) instead restarts step 3 in the same band. Each such restart counts a
failed attempt, so a band that cannot hold the reference ends in `lock_fail` after `FAIL_LIMIT`
attempts instead of retrying forever. Lock clears the count as usual. A fixed band 0 that reads long
at the close only between taps 7 and 8 is closed as a range trial, as the range check closes it,
because at ss and 600 MHz band 0 at the fast preset leads one period by less than the flops' setup
time.

Because the register resets to 0, the start after reset always runs the range check and search.
To close in a fixed band from reset, write BAND with `band_fixed` set and then CONTROL with
`enable` and `restart` set. A write of BAND alone changes nothing until the next start or band
move. From the release of `rst_n`, a fixed start that locks takes at most 77 cycles: synchroniser 2,
the two writes and the restart 5, close 19, settle up to 32, false-lock check 3, lock count 16. In
the stand-in check at 500 MHz in band 3 the fine window ends the settle after 14 cycles, and lock
comes 59 cycles after the release.

With `band_fixed` at 0 the sequence is exactly as described above.

## Duty trim

A write of `trim_start` runs a 5-bit successive approximation on each lane in turn, lane 0 first.
Each trial starts at the current result with the next bit set, the first one at 16. After
`TRIM_SETTLE` cycles `dcc_hi` of that lane is read by majority of three samples. A lane above 50%
clears the trial bit, because a higher trim raises duty. The search leaves the highest code at
which the lane reads below 50%, which is within one step of 50%. Trim codes change while the search
runs, so you should start it only after lock. A full trim of four lanes takes about 4100 cycles
(55 µs at 75 MHz).

A trim holds the lane's duty at the temperature and the interpolator code at which it ran. The
search leaves each lane up to one step below 50% (0.44, 0.78 and 0.26% of duty at tt, ss and ff in
the datasheet's `lane` bench), so little of the 2% that the duty row allows is left for drift, and
you should run the trim again after the junction temperature has moved. At other codes than the
trim's the lane's duty has been seen outside 48 to 52% (datasheet, "Tap spacing and lane duty"), so
run the trim with each lane at the code it will use.

## Parameters

| Parameter | Value | Reason |
|---|---|---|
| `PRESET_SETTLE` | 16 | `vctrl` carries about 1.9 pF through about 16 kohm of preset ladder, so τ is about 30 ns and 5τ is 150 ns, 11.3 cycles at 75 MHz. 16 cycles (213 ns) include the break-before-make cycle. |
| `BAND_SETTLE` | 4 | The preset holds `vctrl` during a band change. Two synchroniser cycles, one for the flops and one for the bank transient. |
| `VOTES` | 3 | majority of three consecutive samples |
| `CLOSE_TRIES` | 4 | reads of step 3 before the band is given up, enough for a preset about five times slower than designed |
| `LOOP_SETTLE` | 32 | longest settle, five loop time constants at g = 0.02, 250 reference periods or 31.25 cycles |
| `WINDOW_COUNT` | 4 | samples in a row with tap 8 inside that end the settle (32 reference periods). More than one is needed because the two window bits are synchronised one by one and a single sample can mix two periods. |
| `LOCK_COUNT` | 16 | samples in a row, correct and inside, for lock, and correct samples in a row that a lock on the timeout needs |
| `LOCK_TIMEOUT` | 64 | about ten more time constants at g = 0.02 before a loop outside the window locks or the next band is tried |
| `LOSS_COUNT` | 4 | wrong patterns in a row for loss of lock |
| `WINDOW_HOLD` | 8 | window flag samples in a row (64 reference periods) |
| `FAIL_LIMIT` | 3 | failed attempts before `lock_fail` |
| `TRIM_SETTLE` | 200 | at least 197 cycles, five duty filter time constants at ss (524 ns) at 75 MHz |

## Lock time

The specification allows 4 µs from reset at 400, 500 and 600 MHz. At 400 MHz one cycle is 20 ns, so
the budget is 200 cycles. The budget is counted with the loop settle at its `LOOP_SETTLE` limit,
because the fine window only shortens it. The longest ordinary path ends in band 7:

| Step | Cycles |
|---|---|
| Reset synchroniser | 2 |
| Range check (settle 16, majority 3) | 19 |
| Band 0 at the search level (settle 16, majority 3) | 19 |
| Bands 1 to 7 (7 × (settle 4, majority 3)) | 49 |
| Band 7 at `pre_lo` (settle 16, majority 3) | 19 |
| Close (settle 16, majority 3) | 19 |
| Loop settle and false-lock check (up to 32 + 3) | 35 |
| Lock count | 16 |
| Total | 178 (3.56 µs at 400 MHz) |

The stand-in check (`rtl/sim/line_tb.sv` at 400 MHz) measures 170 cycles (3.39 µs) for this path.
The fine window ends its settle after 22 cycles, and the input and output registers add two. A band given up for the flop setup time added 49 cycles in the stand-in check at
500 MHz. A band given up by timeout adds up to 119 (timeout 64, band change 1, close 19, settle and
check 35), so that path is outside the 4 µs budget.

A range trial that locks is the shortest path, and it can only occur near 600 MHz, where one cycle
is 13.3 ns:

| Step | Cycles |
|---|---|
| Reset synchroniser | 2 |
| Range check (settle 16, majority 3) | 19 |
| Loop settle and false-lock check (4 to 32 + 3) | 7 to 35 |
| Lock count | 16 |
| Total | 44 to 72 (0.59 to 0.96 µs at 600 MHz) |

The stand-in check measures 46 cycles (0.61 µs). Its band 0 line leads T by 48 ps, inside the fine
window from the start, so the settle lasts only its four window samples. A trial that ends in
`range_high` on a timeout takes up to 120 cycles (the stand-in check measures 94, with a settle of
4).

A loop that settles outside the fine window locks only at the end of the lock wait, 48 cycles after
a lock count of 16 would have ended. On the longest ordinary path that gives up to 226 cycles (4.52
µs at 400 MHz), outside the 4 µs budget, and a range trial that locks this way takes up to 120
cycles (1.60 µs at 600 MHz). The logic bench's case `outside_window_600_ss`, a range trial at ss
with tap 8 held 60 ps past the window's late edge, locks 1.233 µs after the release of `rst_n`
against the model (`signoff sim signoff/coupe.toml logic`, 25 December 2026).

Note that a short settle leaves less room between the fast-end flag and the lock count in a trial
that cannot reach T. At 1025 MHz the stand-in's band 0 line stays 4 to 26 ps long of T, so it reads
correct and inside while `vctrl` runs to the fast end. Its settle ends after 4 cycles, and the flag
is held when the lock count has reached 7 of 16, 38 cycles after the release of `rst_n`. With the
settle at its limit, the flag was already held as the lock wait started.

## Checks

| Check | Command |
|---|---|
| Reset test | `python3 -m logic.reset_test` |
| Stand-in line check | `python3 -m pytest -q tests/test_rtl_line.py` |
| Lint | `verilator --lint-only -Wall rtl/*.sv --top-module coupe_ctrl` |
| Synthesis | `yosys -p "read_slang rtl/*.sv --top coupe_ctrl; synth -top coupe_ctrl; stat"` |

The reset test compiles the RTL in Icarus with a plain testbench that holds `rst_n` low with every
input driven, releases it and steps `reg_addr` through all 16 addresses. It prints
`unknown_outputs = N`, the number of output bits that were x or z at any sample. It raises an
error when Icarus is missing or the RTL does not compile.

The stand-in check runs the controller against a crude line in Icarus: eight bands of 1.45:1 between
the presets, a preset RC of 30 ns, a first-order loop of gain g, window flags at 2% of the range,
flops with 90 ps of setup time, a fine window of ±50 ps around the ck0 edge and four lanes with a
524 ns duty filter. It covers lock at 400, 500 and 600 MHz, both range ends, the setup-time band,
the range trial (lock, fast-end flag and timeout), a preset ten and twenty times slower than
designed, drift in both directions, false lock, loss of lock and the duty trim. With the band fixed
it covers lock in a band that the search would not choose, a slow-end flag answered by a restart in
the same band, and a band that cannot hold the reference ending in `lock_fail`. The closed-loop
bench against the corner model is the logic bench.

The fine window check (`rtl/sim/window_tb.sv`, in the same test file) drives `coupe_seq` directly
in a fixed band with a pattern that reads correct. Tap 8 first reads outside the window, then inside
in runs one sample shorter than `WINDOW_COUNT` during the settle and than `LOCK_COUNT` during the
lock wait. Both closures must run the full `LOOP_SETTLE` and `LOCK_TIMEOUT` and then lock on the
timeout in the fixed band, and a restart follows each. In the third closure tap 8 reads outside and
one wrong pattern opens the last `LOCK_COUNT` samples of the lock wait, so the timeout finds one
correct sample too few and must count a failed attempt without `lock`. In the fourth tap 8 reads
inside throughout. It must settle in `WINDOW_COUNT` cycles and lock after `LOCK_COUNT` more, and
`lock` must stay high once tap 8 leaves the window. The check runs with `WINDOW_COUNT` at 4 and at
24.
