AGOR operating point, every range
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
ipd 0 in dc 0
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
let k = 0
while k < 3
  if k = 1
    alterparam rng=1
    reset
  end
  if k = 2
    alterparam nr=1
    reset
  end
  op
  if k = 0
    set tag = hi
  end
  if k = 1
    set tag = lo
  end
  if k = 2
    set tag = near
  end
  let node_in = v(in)
  let node_o1 = v(xdut.xcore.o1)
  let node_g = v(xdut.xcore.g)
  let node_a = v(xdut.xcore.xpostamp.a)
  let node_out = v(out)
  let node_sink = v(xdut.xcore.sink)
  let node_vb11 = v(xdut.xcore.vb11)
  let node_o1ref = v(xdut.xcore.o1ref)
  let node_vshare = v(xdut.xcore.vshare)
  let node_pb = v(xdut.pb)
  let node_nb = v(xdut.nb)
  let node_o1r = v(xdut.xcore.xbias.o1r)
  let node_inr = v(xdut.inr)
  let node_ar = v(xdut.xcore.xbias.ar)
  let idd = -1000*i(vdd)
  let offset = 1000*(node_o1 - node_o1r)
  let across11 = node_o1 - node_in
  echo "in_{$tag}_v = $&node_in"
  echo "o1_{$tag}_v = $&node_o1"
  echo "g_{$tag}_v = $&node_g"
  echo "a_{$tag}_v = $&node_a"
  echo "out_{$tag}_v = $&node_out"
  echo "sink_{$tag}_v = $&node_sink"
  echo "vb11_{$tag}_v = $&node_vb11"
  echo "o1ref_{$tag}_v = $&node_o1ref"
  echo "vshare_{$tag}_v = $&node_vshare"
  echo "pb_{$tag}_v = $&node_pb"
  echo "nb_{$tag}_v = $&node_nb"
  echo "o1r_{$tag}_v = $&node_o1r"
  echo "inr_{$tag}_v = $&node_inr"
  echo "ar_{$tag}_v = $&node_ar"
  echo "idd_{$tag}_ma = $&idd"
  echo "o1_offset_{$tag}_mv = $&offset"
  echo "o1_in_{$tag}_v = $&across11"
  let k = k + 1
end
.endc
.end
