Fine lock window of the phase detector at 500 MHz

* supplies
vdrive vddd 0 {vdd}
vdet vdd_det 0 {vdd}

* clock drivers
.subckt drvinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about the strength of a tap buffer
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet
.ends

* ref rises at 1 ns and every 2 ns after, fb at an offset of its own in each cycle
* Cycles 0 to 2 and 6 sit at zero offset and cycles 4 and 8 far outside, so each test cycle (3 and
* 5 for early, 7 and 9 for late) follows one reading inside and one outside.
.param far=300p
.param test_early_in=-60p test_early_out=-60p test_late_in=60p test_late_out=60p
.param o0=0 o1=0 o2=0 o3={test_early_in} o4={-far} o5={test_early_out}
.param o6=0 o7={test_late_in} o8={far} o9={test_late_out}
vrefa refa 0 pulse({vdd} 0 1n 60p 60p 940p 2n)
vfba fba 0 pwl(0 {vdd}
+ {1n+o0} {vdd} {1.06n+o0} 0 {2n+o0} 0 {2.06n+o0} {vdd}
+ {3n+o1} {vdd} {3.06n+o1} 0 {4n+o1} 0 {4.06n+o1} {vdd}
+ {5n+o2} {vdd} {5.06n+o2} 0 {6n+o2} 0 {6.06n+o2} {vdd}
+ {7n+o3} {vdd} {7.06n+o3} 0 {8n+o3} 0 {8.06n+o3} {vdd}
+ {9n+o4} {vdd} {9.06n+o4} 0 {10n+o4} 0 {10.06n+o4} {vdd}
+ {11n+o5} {vdd} {11.06n+o5} 0 {12n+o5} 0 {12.06n+o5} {vdd}
+ {13n+o6} {vdd} {13.06n+o6} 0 {14n+o6} 0 {14.06n+o6} {vdd}
+ {15n+o7} {vdd} {15.06n+o7} 0 {16n+o7} 0 {16.06n+o7} {vdd}
+ {17n+o8} {vdd} {17.06n+o8} 0 {18n+o8} 0 {18.06n+o8} {vdd}
+ {19n+o9} {vdd} {19.06n+o9} 0 {20n+o9} 0 {20.06n+o9} {vdd})
xdref refa ref vddd 0 drvinv
xdfb fba fb vddd 0 drvinv

* enable held high
xden 0 en vddd 0 drvinv

* detector, window outputs into synchroniser inputs and their routes
xdut ref fb en up upb dn dnb early late vdd_det 0 pfd
xsync_early_n sync_early early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsync_early_p sync_early early vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate
xsync_late_n sync_late late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsync_late_p sync_late late vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate
cwire_early early 0 10f
cwire_late late 0 10f

.options method=trap
.control
set num_threads=1
let vsup = @vdet[dc]
let half = vsup/2
let ok = 1

* bracket each search between zero offset, inside, and the far offset, outside
* A search keeps the tap-8 errors at the detector's pins of its last inside and outside trials.
let far = 300p
alterparam far = $&far
let pass_early_in = 0
let fail_early_in = -far
let pass_early_out = 0
let fail_early_out = -far
let pass_late_in = 0
let fail_late_in = far
let pass_late_out = 0
let fail_late_out = far
let error_pass = vector(4)*0
let error_fail = vector(4)*0
let seen_pass = vector(4)*0
let seen_fail = vector(4)*0
let steps = 11

let step = 0
while step < steps
  let try_early_in = (pass_early_in + fail_early_in)/2
  let try_early_out = (pass_early_out + fail_early_out)/2
  let try_late_in = (pass_late_in + fail_late_in)/2
  let try_late_out = (pass_late_out + fail_late_out)/2
  alterparam test_early_in = $&try_early_in
  alterparam test_early_out = $&try_early_out
  alterparam test_late_in = $&try_late_in
  alterparam test_late_out = $&try_late_out
  reset
  tran 1p 20.5n 0 5p

  * edges at the pins and each cycle's readings, 0.9 ns after its ref edge
  let error = vector(10)*0
  let early_read = vector(10)*0
  let late_read = vector(10)*0
  let cycle = 0
  while cycle < 10
    let count = cycle + 1
    let t_ref = -1
    let t_fb = -1
    meas tran t_ref when v(ref)=$&half rise=$&count
    meas tran t_fb when v(fb)=$&half rise=$&count
    if t_ref < 0 or t_fb < 0
      echo error: no ref or fb edge in cycle $&cycle of step $&step
      let ok = 0
    end
    let at = t_ref + 0.9n
    let v_early = -1
    let v_late = -1
    meas tran v_early find v(early) at=$&at
    meas tran v_late find v(late) at=$&at
    let error[cycle] = t_fb - t_ref
    let early_read[cycle] = v_early gt half
    let late_read[cycle] = v_late gt half
    let cycle = cycle + 1
  end

  * check the reference cycles
  if early_read[2] = 1 or late_read[2] = 0 or early_read[6] = 1 or late_read[6] = 0
    echo error: fb at zero offset reads outside the window in step $&step
    let ok = 0
  end
  if early_read[4] = 0 or late_read[8] = 1
    echo error: fb at $&far s offset reads inside the window in step $&step
    let ok = 0
  end

  * move each bracket by its test cycle's reading
  if early_read[3] = 0
    let pass_early_in = try_early_in
    let error_pass[0] = error[3]
    let seen_pass[0] = 1
  else
    let fail_early_in = try_early_in
    let error_fail[0] = error[3]
    let seen_fail[0] = 1
  end
  if early_read[5] = 0
    let pass_early_out = try_early_out
    let error_pass[1] = error[5]
    let seen_pass[1] = 1
  else
    let fail_early_out = try_early_out
    let error_fail[1] = error[5]
    let seen_fail[1] = 1
  end
  if late_read[7] = 1
    let pass_late_in = try_late_in
    let error_pass[2] = error[7]
    let seen_pass[2] = 1
  else
    let fail_late_in = try_late_in
    let error_fail[2] = error[7]
    let seen_fail[2] = 1
  end
  if late_read[9] = 1
    let pass_late_out = try_late_out
    let error_pass[3] = error[9]
    let seen_pass[3] = 1
  else
    let fail_late_out = try_late_out
    let error_fail[3] = error[9]
    let seen_fail[3] = 1
  end
  let e_in_ps = error[3]*1e12
  let e_out_ps = error[5]*1e12
  let l_in_ps = error[7]*1e12
  let l_out_ps = error[9]*1e12
  echo "step $&step: early tried at $&e_in_ps and $&e_out_ps ps, late at $&l_in_ps and $&l_out_ps ps"
  set run = $curplot
  setplot const
  destroy $run
  let step = step + 1
end

* thresholds, each from its last inside and outside trials
let threshold = vector(4)*0
let index = 0
while index < 4
  if seen_pass[index] = 0 or seen_fail[index] = 0
    echo error: search $&index never read both inside and outside
    let ok = 0
  end
  let gap = abs(error_pass[index] - error_fail[index])
  if gap > 1p
    let gap_ps = gap*1e12
    echo error: search $&index ended $&gap_ps ps wide
    let ok = 0
  end
  let threshold[index] = (error_pass[index] + error_fail[index])/2
  let index = index + 1
end

let early_after_inside_ps = threshold[0]*1e12
let early_after_outside_ps = threshold[1]*1e12
let late_after_inside_ps = threshold[2]*1e12
let late_after_outside_ps = threshold[3]*1e12
let early_ps = (early_after_inside_ps + early_after_outside_ps)/2
let late_ps = (late_after_inside_ps + late_after_outside_ps)/2
let halfwidth_ps = (late_ps - early_ps)/2
let centre_ps = (late_ps + early_ps)/2
if ok = 1
  echo "early_ps = $&early_ps"
  echo "late_ps = $&late_ps"
  echo "halfwidth_ps = $&halfwidth_ps"
  echo "centre_ps = $&centre_ps"
  echo "early_after_inside_ps = $&early_after_inside_ps"
  echo "early_after_outside_ps = $&early_after_outside_ps"
  echo "late_after_inside_ps = $&late_after_inside_ps"
  echo "late_after_outside_ps = $&late_after_outside_ps"
else
  echo error: no window thresholds
end
.endc
.end
