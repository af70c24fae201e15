sa_latch input offset bench
* ---------------------------------------------------------------------------
* latch_offset.sp    input offset of one sa_latch by binary search
* ---------------------------------------------------------------------------
* The input is a floating 18 fF ring node, set and released before the strobe
* as in the frozen ring, so the kickback of the latch is part of the offset.
* Each step starts a fresh transient at a new input, so a decision never
* depends on the last one. The offset is the input less ref at which q flips.

.param vring_set = 0.66
.param cnode     = 18f

* ---------------------------------------------------------------------------
* Supplies and the shared reference, as in the channel
* ---------------------------------------------------------------------------
Vdd      vdd        0  {vdd}
Vring    vring_src  0  {vring_set}
Rring    vring_src  vring  2
Cdecap   vring      0  200p
Rref1    vring  ref  20k
Rref2    ref    0    20k
Cref     ref    0    1p

* ---------------------------------------------------------------------------
* Input node, released at 0.2 ns, strobe at 0.4 ns
* ---------------------------------------------------------------------------
.model release sw vt=0.6 vh=0.01 ron=100 roff=1e15
Vrelease rel        0  pwl(0 1.2 0.2n 1.2 0.22n 0)
Vstb     stb_src    0  pwl(0 0 0.4n 0 0.43n {vdd})
Xstb1    stb_mid    stb_src  vdd 0 sg13g2_inv_2
Xstb2    strobe     stb_mid  vdd 0 sg13g2_inv_4

Vset     set   0  {vring_set/2}
Sset     set   node  rel 0 release
Cnode    node  0  {cnode}
Xdut     node ref strobe q qb vdd 0 sa_latch

.include sg13g2_stdcell.spice

.control
set num_threads=1
save v(q) v(qb) v(ref) v(vring) v(vdd)

* ---------------------------------------------------------------------------
* Binary search on the input over ref +-100 mV, 10 steps (0.2 mV)
* ---------------------------------------------------------------------------
* alter moves the source without loading the circuit again, so the search
* costs one short transient a step and the sample keeps its mismatch. The
* bracket is kept in shell variables, because every tran opens a new plot
* and a vector made by let in the last one is no longer seen.
op
let edge = v(ref) - 0.1
set low  = "$&edge"
let edge = v(ref) + 0.1
set high = "$&edge"
set flips = 0
set unresolved = 0
repeat 10
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alter vset dc = $trial
  tran 10p 1.6n
  meas tran supply find v(vdd) at=1.55n
  meas tran q_end  find v(q)  at=1.55n
  meas tran qb_end find v(qb) at=1.55n
  if abs(q_end - qb_end) < supply/2
    let count = $unresolved + 1
    set unresolved = "$&count"
  end
  if q_end > qb_end
    set high = $trial
    let count = $flips + 1
    set flips = "$&count"
  else
    set low = $trial
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* A search that never or always flipped ran into an end of the range, so it
* prints no offset and its row fails as not measured.
meas tran ref_level  find v(ref)   at=0.35n
meas tran ring_level find v(vring) at=0.35n
let offset_mv = 1000*(($low + $high)/2 - ref_level)
let offset_swing_pct = 100*offset_mv/(1000*ring_level)
let steps_flipped = $flips
let steps_unresolved = $unresolved
echo "search_flips = $&steps_flipped"
echo "search_unresolved = $&steps_unresolved"
if (steps_flipped > 0) and (steps_flipped < 10)
  echo "offset_mv = $&offset_mv"
  echo "offset_swing_pct = $&offset_swing_pct"
else
  echo "latch_offset: the offset lies outside +-100 mV"
end
rusage time
.endc
.end
