AGOR pulse transimpedance against pulse amplitude, both ranges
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
iamb 0 in dc 20u
* 20 ns pulses every 250 ns: 1 and 2 uA, then 9 % steps from 2.2 uA to 150 uA, where the
* gain's 1 dB point lies in both ranges, then 20 % steps to 1.5 mA
ipd 0 pd pwl(0 0
+ 0.20u 0 0.201u 1u 0.22u 1u 0.221u 0
+ 0.45u 0 0.451u 2u 0.47u 2u 0.471u 0
+ 0.70u 0 0.701u 2.2u 0.72u 2.2u 0.721u 0
+ 0.95u 0 0.951u 2.398u 0.97u 2.398u 0.971u 0
+ 1.20u 0 1.201u 2.614u 1.22u 2.614u 1.221u 0
+ 1.45u 0 1.451u 2.849u 1.47u 2.849u 1.471u 0
+ 1.70u 0 1.701u 3.105u 1.72u 3.105u 1.721u 0
+ 1.95u 0 1.951u 3.385u 1.97u 3.385u 1.971u 0
+ 2.20u 0 2.201u 3.69u 2.22u 3.69u 2.221u 0
+ 2.45u 0 2.451u 4.022u 2.47u 4.022u 2.471u 0
+ 2.70u 0 2.701u 4.384u 2.72u 4.384u 2.721u 0
+ 2.95u 0 2.951u 4.778u 2.97u 4.778u 2.971u 0
+ 3.20u 0 3.201u 5.208u 3.22u 5.208u 3.221u 0
+ 3.45u 0 3.451u 5.677u 3.47u 5.677u 3.471u 0
+ 3.70u 0 3.701u 6.188u 3.72u 6.188u 3.721u 0
+ 3.95u 0 3.951u 6.745u 3.97u 6.745u 3.971u 0
+ 4.20u 0 4.201u 7.352u 4.22u 7.352u 4.221u 0
+ 4.45u 0 4.451u 8.013u 4.47u 8.013u 4.471u 0
+ 4.70u 0 4.701u 8.735u 4.72u 8.735u 4.721u 0
+ 4.95u 0 4.951u 9.521u 4.97u 9.521u 4.971u 0
+ 5.20u 0 5.201u 10.378u 5.22u 10.378u 5.221u 0
+ 5.45u 0 5.451u 11.312u 5.47u 11.312u 5.471u 0
+ 5.70u 0 5.701u 12.33u 5.72u 12.33u 5.721u 0
+ 5.95u 0 5.951u 13.439u 5.97u 13.439u 5.971u 0
+ 6.20u 0 6.201u 14.649u 6.22u 14.649u 6.221u 0
+ 6.45u 0 6.451u 15.967u 6.47u 15.967u 6.471u 0
+ 6.70u 0 6.701u 17.404u 6.72u 17.404u 6.721u 0
+ 6.95u 0 6.951u 18.971u 6.97u 18.971u 6.971u 0
+ 7.20u 0 7.201u 20.678u 7.22u 20.678u 7.221u 0
+ 7.45u 0 7.451u 22.539u 7.47u 22.539u 7.471u 0
+ 7.70u 0 7.701u 24.568u 7.72u 24.568u 7.721u 0
+ 7.95u 0 7.951u 26.779u 7.97u 26.779u 7.971u 0
+ 8.20u 0 8.201u 29.189u 8.22u 29.189u 8.221u 0
+ 8.45u 0 8.451u 31.816u 8.47u 31.816u 8.471u 0
+ 8.70u 0 8.701u 34.679u 8.72u 34.679u 8.721u 0
+ 8.95u 0 8.951u 37.8u 8.97u 37.8u 8.971u 0
+ 9.20u 0 9.201u 41.203u 9.22u 41.203u 9.221u 0
+ 9.45u 0 9.451u 44.911u 9.47u 44.911u 9.471u 0
+ 9.70u 0 9.701u 48.953u 9.72u 48.953u 9.721u 0
+ 9.95u 0 9.951u 53.358u 9.97u 53.358u 9.971u 0
+ 10.20u 0 10.201u 58.161u 10.22u 58.161u 10.221u 0
+ 10.45u 0 10.451u 63.395u 10.47u 63.395u 10.471u 0
+ 10.70u 0 10.701u 69.101u 10.72u 69.101u 10.721u 0
+ 10.95u 0 10.951u 75.32u 10.97u 75.32u 10.971u 0
+ 11.20u 0 11.201u 82.099u 11.22u 82.099u 11.221u 0
+ 11.45u 0 11.451u 89.487u 11.47u 89.487u 11.471u 0
+ 11.70u 0 11.701u 97.541u 11.72u 97.541u 11.721u 0
+ 11.95u 0 11.951u 106.32u 11.97u 106.32u 11.971u 0
+ 12.20u 0 12.201u 115.889u 12.22u 115.889u 12.221u 0
+ 12.45u 0 12.451u 126.319u 12.47u 126.319u 12.471u 0
+ 12.70u 0 12.701u 137.688u 12.72u 137.688u 12.721u 0
+ 12.95u 0 12.951u 165.2u 12.97u 165.2u 12.971u 0
+ 13.20u 0 13.201u 198.3u 13.22u 198.3u 13.221u 0
+ 13.45u 0 13.451u 237.9u 13.47u 237.9u 13.471u 0
+ 13.70u 0 13.701u 285.5u 13.72u 285.5u 13.721u 0
+ 13.95u 0 13.951u 342.6u 13.97u 342.6u 13.971u 0
+ 14.20u 0 14.201u 411.1u 14.22u 411.1u 14.221u 0
+ 14.45u 0 14.451u 493.4u 14.47u 493.4u 14.471u 0
+ 14.70u 0 14.701u 592u 14.72u 592u 14.721u 0
+ 14.95u 0 14.951u 710.4u 14.97u 710.4u 14.971u 0
+ 15.20u 0 15.201u 852.5u 15.22u 852.5u 15.221u 0
+ 15.45u 0 15.451u 1023u 15.47u 1023u 15.471u 0
+ 15.70u 0 15.701u 1228u 15.72u 1228u 15.721u 0
+ 15.95u 0 15.951u 1473u 15.97u 1473u 15.971u 0)
vpd pd in 0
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
tran 0.05n 16.20u 0 0.1n
wrdata swing_hi.txt v(out) i(vpd)
alterparam rng=1
reset
tran 0.05n 16.20u 0 0.1n
wrdata swing_lo.txt v(out) i(vpd)
.endc
.end
