AGOR servo loop gain at sink, Tian's method
.include "$ROOT/cells/agor_channel.spice"

.param rng=0
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
iref vb iref dc 10u
rref vb iref 10meg
vrng rs 0 pwl(0 {rng*vdd} 1 {rng*vdd})
rrng rs range 1k
cpd in 0 200f
rpd in 0 100meg
ipd 0 in dc 0
xdut in in inr inr out range iref sinks sinkm vdd 0 agor_core
cload out 0 100f

* break between the servo output and M1's gate
vi sinks sinkm dc 0 ac 0
ii 0 sinks dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ranges = 2
let k = 0
while k < ranges
  if k = 1
    alterparam rng=1
    reset
  end
  alter ii acmag=0
  alter vi acmag=1
  ac dec 20 10 1e9
  set first = $curplot
  let vx1 = v(sinks)
  let iv1 = i(vi)
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 10 1e9
  let vx2 = v(sinks)
  let iv2 = i(vi)
  let t = -1/(1-1/(2*({$first}.iv1*vx2 - {$first}.vx1*iv2) + {$first}.vx1 + iv2))
  if k = 0
    wrdata servo_hi.txt t
  else
    wrdata servo_lo.txt t
  end
  let k = k + 1
end
.endc
.end
