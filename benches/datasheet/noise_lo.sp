AGOR input-referred noise, both ranges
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
ipd 0 in dc 0 ac 1
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(out) ipd dec 40 1e6 200e6 1
setplot previous
wrdata noise_hi.txt inoise_spectrum onoise_spectrum
alterparam rng=1
reset
op
noise v(out) ipd dec 40 1e6 200e6 1
setplot previous
wrdata noise_lo.txt inoise_spectrum onoise_spectrum
.endc
.end
