AGOR supply rejection at out, every range
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

.param rng=0 nr=0
vdd vdd 0 dc {vdd} ac 1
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
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr code=14
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out

* meas would print its own "name = value" line, so it writes to meas.log instead.  A failed
* meas keeps the old value, so each is preset out of range and must move before it is printed.
let k = 0
let failed = 0
while k < 3
  if k = 1
    alterparam rng=1
    reset
  end
  if k = 2
    alterparam nr=1
    reset
  end
  if k = 0
    set tag = hi
  end
  if k = 1
    set tag = lo
  end
  if k = 2
    set tag = near
  end
  op
  ac dec 40 1e3 1e9
  wrdata psrr_{$tag}.txt v(out)
  let psrr_lf = 1e99
  let psrr_hf = 1e99
  meas ac psrr_lf max vdb(out) from=1e3 to=1e7 >> meas.log
  meas ac psrr_hf find vdb(out) at=1e8 >> meas.log
  if psrr_lf < 1e98
    echo "psrr_lf_{$tag}_db = $&psrr_lf"
  else
    echo "psrr_lf_$tag measure failed"
    let failed = 1
  end
  if psrr_hf < 1e98
    echo "psrr_hf_{$tag}_db = $&psrr_hf"
  else
    echo "psrr_hf_$tag measure failed"
    let failed = 1
  end
  let k = k + 1
end
if failed > 0
  quit 1
end
.endc
.end
