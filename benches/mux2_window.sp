* mux2 capture window: the word inputs against the falling edge of ck2g

* The supply ramps up in 20 ps and every run starts from zero (uic), because the
* floating C2MOS nodes stop ngspice's operating point. The first ck2g cycle sets the
* latches, and the word edge is taken at the second fall.
vdd vdd 0 pwl(0 0 20p {vdd})
.param tstep = 800p
.param rising = 1

* CLOCKS
* ck2g and ck2gb at 2 GHz through 100 ohm with 15 ps edges, as the serializer bench
* gives them; ck2g falls at about 350 ps and 850 ps. The eight 2:1 muxes of both streams
* load them.
vck ck_s 0 pulse(0 {vdd} 92.5p 15p 15p 235p 500p)
rck ck_s ck {100*rscale}
vckb ckb_s 0 pulse({vdd} 0 92.5p 15p 15p 235p 500p)
rckb ckb_s ckb {100*rscale}
cwck ck 0 {8f*cscale*wirescale}
cwckb ckb 0 {8f*cscale*wirescale}

* WORD INPUT
* d0 of the mux under test switches at tstep (mid-edge, 20 ps edge) behind 200 ohm,
* up when rising = 1 and down otherwise; the other inputs stay low.
vd d_s 0 pwl(0 {(1 - rising)*vdd} {tstep - 10p} {(1 - rising)*vdd} {tstep + 10p} {rising*vdd})
rd d_s d0 {200*rscale}
cwd d0 0 {2f*cscale*wirescale}

xdut vdd 0 d0 0 ck ckb q mux2
xm1 vdd 0 0 0 ck ckb q1 mux2
xm2 vdd 0 0 0 ck ckb q2 mux2
xm3 vdd 0 0 0 ck ckb q3 mux2
xm4 vdd 0 0 0 ck ckb q4 mux2
xm5 vdd 0 0 0 ck ckb q5 mux2
xm6 vdd 0 0 0 ck ckb q6 mux2
xm7 vdd 0 0 0 ck ckb q7 mux2

* NEXT STAGE
* The first retiming flip-flop of the lane, held closed, loads q.
xload vdd 0 q 0 vdd qload dff
cwq q 0 {2f*cscale*wirescale}

.options method=gear

.control
set num_threads=1

* A reference edge 100 ps ahead of the second ck2g fall gives the fall and the latch's
* clock-to-output, and a word edge counts as taken when q shows it within 10 ps of
* that. Bisection then finds the latest edge still taken (setup) and the earliest
* edge that leaves q at its old value to the end of the run (hold), for a rising
* and a falling word bit. Each run is a new plot, so the values that carry over
* between runs are kept as variables.
alterparam rising = 1
alterparam tstep = 757p
reset
tran 0.5p 980p uic
let half = vecmax(v(vdd)) / 2
meas tran tck when v(ck)=$&half fall=2
meas tran tq when v(q)=$&half rise=1 from=$&tck
let deadline = tq + 10e-12
set half = "$&half"
set tck = "$&tck"
set deadline = "$&deadline"
let setup_ps = -1e3
let hold_ps = -1e3
set setup = "$&setup_ps"
set hold = "$&hold_ps"

foreach edge 1 0
  alterparam rising = $edge
  let bound = $tck - 110e-12
  set taken = "$&bound"
  set kept = "$&bound"
  let bound = $tck + 90e-12
  set missed = "$&bound"
  set clean = "$&bound"
  repeat 6
    let middle = ($taken + $missed) / 2
    set middle = "$&middle"
    alterparam tstep = $middle
    reset
    tran 0.5p 980p uic
    meas tran qd find v(q) at=$deadline
    let above = qd gt $half
    if above eq $edge
      set taken = "$middle"
    else
      set missed = "$middle"
    end
    let middle = ($kept + $clean) / 2
    set middle = "$&middle"
    alterparam tstep = $middle
    reset
    tran 0.5p 980p uic
    meas tran qd find v(q) at=$deadline
    meas tran qe find v(q) at=970p
    let above = qd gt $half
    let above_end = qe gt $half
    if above ne $edge and above_end ne $edge
      set clean = "$middle"
    else
      set kept = "$middle"
    end
  end
  let setup_edge = ($tck - $taken) * 1e12
  let hold_edge = ($clean - $tck) * 1e12
  if setup_edge gt $setup
    set setup = "$&setup_edge"
  end
  if hold_edge gt $hold
    set hold = "$&hold_edge"
  end
end
let setup_ps = $setup
let hold_ps = $hold
print setup_ps hold_ps
echo mux2_window_done
.endc
.end
