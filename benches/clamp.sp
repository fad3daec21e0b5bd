AGOR input clamp, 1 mA overload in the high range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
iamb 0 in dc 20u
ipd 0 pd pwl(0 0 1u 0 1.001u 1m 1.02u 1m 1.021u 0)
vpd pd in 0
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
tran 0.02n 1.3u 0.9u 0.05n
let across = v(in) - v(xdut.xcore.o1)
meas tran clamp_peak max across from=0.95u to=1.3u
if clamp_peak > -10
  echo "clamp_v = $&clamp_peak"
else
  echo "clamp measure failed"
  quit 1
end
.endc
.end
