AGOR timing comparator thresholds, every code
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

* A DC sweep of in cannot move out against its baseline, because the servo and the baseline
* filter both cancel DC.  Each code instead gets a photocurrent ramp, fast against the servo
* and the 10 kHz baseline and slow against the comparator (30 mV/us at out): down 5 uA, up to
* 10 uA above the ambient, and back.  The threshold is q minus the baseline node at the first
* rise of stop (q is out less the fixed drop of the baseline's sink).
ipd 0 pd pwl(0 0
+ 0.3u 0 0.6u -5u 1.6u 10u 1.8u 0
+ 2.3u 0 2.6u -5u 3.6u 10u 3.8u 0
+ 4.3u 0 4.6u -5u 5.6u 10u 5.8u 0
+ 6.3u 0 6.6u -5u 7.6u 10u 7.8u 0
+ 8.3u 0 8.6u -5u 9.6u 10u 9.8u 0
+ 10.3u 0 10.6u -5u 11.6u 10u 11.8u 0
+ 12.3u 0 12.6u -5u 13.6u 10u 13.8u 0
+ 14.3u 0 14.6u -5u 15.6u 10u 15.8u 0
+ 16.3u 0 16.6u -5u 17.6u 10u 17.8u 0
+ 18.3u 0 18.6u -5u 19.6u 10u 19.8u 0
+ 20.3u 0 20.6u -5u 21.6u 10u 21.8u 0
+ 22.3u 0 22.6u -5u 23.6u 10u 23.8u 0
+ 24.3u 0 24.6u -5u 25.6u 10u 25.8u 0
+ 26.3u 0 26.6u -5u 27.6u 10u 27.8u 0
+ 28.3u 0 28.6u -5u 29.6u 10u 29.8u 0
+ 30.3u 0 30.6u -5u 31.6u 10u 31.8u 0
+ 32.3u 0 32.6u -5u 33.6u 10u 33.8u 0
+ 34.3u 0 34.6u -5u 35.6u 10u 35.8u 0
+ 36.3u 0 36.6u -5u 37.6u 10u 37.8u 0
+ 38.3u 0 38.6u -5u 39.6u 10u 39.8u 0
+ 40.3u 0 40.6u -5u 41.6u 10u 41.8u 0
+ 42.3u 0 42.6u -5u 43.6u 10u 43.8u 0
+ 44.3u 0 44.6u -5u 45.6u 10u 45.8u 0
+ 46.3u 0 46.6u -5u 47.6u 10u 47.8u 0
+ 48.3u 0 48.6u -5u 49.6u 10u 49.8u 0
+ 50.3u 0 50.6u -5u 51.6u 10u 51.8u 0
+ 52.3u 0 52.6u -5u 53.6u 10u 53.8u 0
+ 54.3u 0 54.6u -5u 55.6u 10u 55.8u 0
+ 56.3u 0 56.6u -5u 57.6u 10u 57.8u 0
+ 58.3u 0 58.6u -5u 59.6u 10u 59.8u 0
+ 60.3u 0 60.6u -5u 61.6u 10u 61.8u 0
+ 62.3u 0 62.6u -5u 63.6u 10u 63.8u 0)
vpd pd in 0
cpd in 0 200f
rpd in 0 100meg

* codes 0 to 31, 2 us each
vthr0 t0 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
vthr1 t1 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u)
vthr2 t2 0 pulse(0 {vdd} 8u 1n 1n 7.999u 16u)
vthr3 t3 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u)
vthr4 t4 0 pulse(0 {vdd} 32u 1n 1n 31.999u 64u)
rthr0 t0 thr0 1k
rthr1 t1 thr1 1k
rthr2 t2 thr2 1k
rthr3 t3 thr3 1k
rthr4 t4 thr4 1k

xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
cstop stop 0 20f
cload out 0 100f

.control
set num_threads=1
* the default reltol left 0.2 mV of numerical scatter in the thresholds
option reltol=1e-5
set wr_singlescale
set wr_vecnames
tran 1n 64u 0 2n
wrdata cmpstep.txt v(stop) v(xdut.xcmp.q) v(xdut.xcmp.base) v(thr0) v(thr1) v(thr2) v(thr3) v(thr4)
.endc
.end
