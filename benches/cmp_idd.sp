AGOR timing comparator supply current
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

* the core and the comparator on separate supplies, so the comparator's current is its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
iamb 0 in dc 20u
cpd in 0 200f
rpd in 0 100meg
xcore in in inr inr out range near iref ota ota nb pb vdd 0 agor_core
xcmp out stop thr0 thr1 thr2 thr3 thr4 nb pb vddc 0 agor_comparator
xthr thr0 thr1 thr2 thr3 thr4 vddc 0 bench_thr code=14
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
tran 2n 2u
meas tran idd_cmp avg i(vddc) from=1u to=2u
if idd_cmp < 0
  let idd = -1000*idd_cmp
  echo "idd_ma = $&idd"
else
  echo "comparator supply current not measured"
  quit 1
end
.endc
.end
