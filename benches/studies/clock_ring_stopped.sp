* clock ring stopped-state study
.temp 27
.param vdd=1.8 ibias=3u load=30f
.param main=10 pair=3 small_pair=0
.param start=0 offset=0.05

* bias the ring
* The bias is a diode-connected pfet and nfet fed by one ideal current source, which is enough
* for this study. The cells take theirs from the MOS-only reference.
vdd vdd 0 {vdd}
iref vbp vbn {ibias}
xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m={main}
xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m={main}

* define a starved inverter
.subckt starved in out gate_p gate_n vdd units=1 len_n=0.25 len_p=0.25
xtop top gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m={units}
xp out in top vdd sky130_fd_pr__pfet_01v8 w=0.84 l={len_p}
xn out in bottom 0 sky130_fd_pr__nfet_01v8 w=0.42 l={len_n}
xbottom bottom gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m={units}
.ends

* define a stage with its cross-coupled pair
.subckt stage inp inn outp outn vbp vbn pair_bp pair_bn vdd pair_len_n=0.25 pair_len_p=0.25
xmain_p inp outp vbp vbn vdd starved units={main}
xmain_n inn outn vbp vbn vdd starved units={main}
xpair_p outn outp pair_bp pair_bn vdd starved units={pair} len_n={pair_len_n} len_p={pair_len_p}
xpair_n outp outn pair_bp pair_bn vdd starved units={pair} len_n={pair_len_n} len_p={pair_len_p}
cp outp 0 {load}
cn outn 0 {load}
.ends

* bias the pair of stage 1
* With small_pair=1 the pair's starving devices are driven to the rails, so stage 1 has a small
* unstarved pair whose strength is set by its long devices.
epair_p pair_bp 0 vol='small_pair > 0 ? 0 : v(vbp)'
epair_n pair_bn 0 vol='small_pair > 0 ? vdd : v(vbn)'

* close four stages with one crossing
x1 n4 p4 p1 n1 vbp vbn pair_bp pair_bn vdd stage
+ pair_len_n={small_pair > 0 ? 6 : 0.25} pair_len_p={small_pair > 0 ? 1.5 : 0.25}
x2 p1 n1 p2 n2 vbp vbn vbp vbn vdd stage
x3 p2 n2 p3 n3 vbp vbn vbp vbn vdd stage
x4 p3 n3 p4 n4 vbp vbn vbp vbn vdd stage

* hold the ring through the operating point
* start=1 holds the stopped state, start=2 the same with n1 lowered by the offset, and
* start=3 a differential pattern that the ring cannot hold, which kicks it into oscillation.
* The .ic sits on hold nodes that reach the ring through 1 Ohm in the held starts and 1 TOhm
* in the DC start. A deck with .if cannot load the kit's library, so a parameter opens the hold.
.param hold={start > 0 ? 1 : 1e12}
.param low_n={start == 3 ? vdd : 0} high_n={start == 3 ? 0 : vdd}
rhold_p1 hold_p1 p1 {hold}
rhold_n1 hold_n1 n1 {hold}
rhold_p2 hold_p2 p2 {hold}
rhold_n2 hold_n2 n2 {hold}
rhold_p3 hold_p3 p3 {hold}
rhold_n3 hold_n3 n3 {hold}
rhold_p4 hold_p4 p4 {hold}
rhold_n4 hold_n4 n4 {hold}
.ic v(hold_p1)={vdd} v(hold_n1)={start == 2 ? vdd - offset : high_n}
.ic v(hold_p2)=0 v(hold_n2)={low_n} v(hold_p3)={vdd} v(hold_n3)={high_n}
.ic v(hold_p4)=0 v(hold_n4)={low_n}

.control
* take the case from -D start=, -D pair= and -D small_pair=
set changed = 0
if $?start
  alterparam start = $start
  set changed = 1
end
if $?pair
  alterparam pair = $pair
  set changed = 1
end
if $?small_pair
  alterparam small_pair = $small_pair
  set changed = 1
end
if $changed
  reset
end

* run 2 us
tran 0.5n 2u 0 1n

* report the ring at both ends of the run
let npts = length(time)
foreach node p1 n1 p2 n2 p3 n3 p4 n4
  let start_v = v($node)[0]
  let end_v = v($node)[npts - 1]
  echo "start_$node = $&start_v"
  echo "end_$node = $&end_v"
end
meas tran supply_avg avg i(vdd) from=1u to=2u
let supply_ua = -1e6 * supply_avg
echo "supply_ua = $&supply_ua"

* resample p1 - n1 for the edge count
linearize v(p1) v(n1)
let diff = v(p1) - v(n1)
meas tran diff_max max diff from=1u to=2u
meas tran diff_min min diff from=1u to=2u

* count edges past +-0.45 V in the last 1 us
let npts = length(diff)
let edges = 0
let rises = 0
let state = 0
let index = floor(npts / 2)
while index < npts
  if diff[index] > 0.45
    if state < 0
      let edges = edges + 1
      let rises = rises + 1
    end
    let state = 1
  end
  if diff[index] < -0.45
    if state > 0
      let edges = edges + 1
    end
    let state = -1
  end
  let index = index + 1
end

* time the counted rises
let freq_mhz = 0
if rises >= 2
  meas tran first_rise when diff=0.45 rise=1 from=1u
  meas tran last_rise when diff=0.45 rise=last from=1u
  let freq_mhz = 1e-6 * (rises - 1) / (last_rise - first_rise)
end

* print the figures
echo "diff_max = $&diff_max"
echo "diff_min = $&diff_min"
echo "edges = $&edges"
echo "freq_mhz = $&freq_mhz"
rusage trantime
.endc
.end
