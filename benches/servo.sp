AGOR servo loop gain at sink, Tian's method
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
ipd 0 in dc 0
xdut in in inr inr out range near iref ota otai nb pb vdd 0 agor_core
cload out 0 100f

* break between the servo's amplifier and its range steering
vi ota otai dc 0 ac 0
ii 0 ota dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ranges = 3
let k = 0
while k < ranges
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
  ac dec 20 10 1e9
  set first = $curplot
  let vx1 = v(ota)
  let iv1 = i(vi)
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 10 1e9
  let vx2 = v(ota)
  let iv2 = i(vi)
  let t = -1/(1-1/(2*({$first}.iv1*vx2 - {$first}.vx1*iv2) + {$first}.vx1 + iv2))
  if k = 0
    wrdata servo_hi.txt t
  end
  if k = 1
    wrdata servo_lo.txt t
  end
  if k = 2
    wrdata servo_near.txt t
  end
  let k = k + 1
end
.endc
.end
