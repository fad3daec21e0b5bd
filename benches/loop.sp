AGOR input-stage loop gain at fb, and the replica's, Tian's method
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 {rng*vdd} 1 {rng*vdd})
rrng rs range 1k
vnear ns 0 pwl(0 {nr*vdd} 1 {nr*vdd})
rnear ns near 1k
cpd in 0 200f
rpd in 0 100meg
xdut in fb inr fbr out range near iref ota otai nb pb vdd 0 agor_core

* the servo closes at dc and is held still above it, so these breaks see the input stage alone
lservo ota otai 1e6
cservo otai 0 1
cload out 0 100f

* breaks between M11's drain and the input, and between M11r's drain and the replica's input
vi fb in dc 0 ac 0
ii 0 fb dc 0 ac 0
vir fbr inr dc 0 ac 0
iir 0 fbr dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0

* replica, high range
alter vir acmag=1
ac dec 40 1e5 1e10
set first = $curplot
let vx1 = v(fbr)
let iv1 = i(vir)
alter vir acmag=0
alter iir acmag=1
ac dec 40 1e5 1e10
let vx2 = v(fbr)
let iv2 = i(vir)
let t = -1/(1-1/(2*({$first}.iv1*vx2 - {$first}.vx1*iv2) + {$first}.vx1 + iv2))
wrdata loop_rep.txt t
alter iir acmag=0


while k < 3
  if k = 1
    alterparam rng=1
    reset
  end
  if k = 2
    alterparam nr=1
    reset
  end
  alter ii acmag=0
  alter vi acmag=1
  ac dec 40 1e5 1e10
  set first = $curplot
  let vx1 = v(fb)
  let iv1 = i(vi)
  alter vi acmag=0
  alter ii acmag=1
  ac dec 40 1e5 1e10
  let vx2 = v(fb)
  let iv2 = i(vi)
  let t = -1/(1-1/(2*({$first}.iv1*vx2 - {$first}.vx1*iv2) + {$first}.vx1 + iv2))
  if k = 0
    wrdata loop_hi.txt t
  end
  if k = 1
    wrdata loop_lo.txt t
  end
  if k = 2
    wrdata loop_near.txt t
  end
  let k = k + 1
end
.endc
.end
