AGOR headroom of the bias-critical devices, high range, schematic only
.include "$ROOT/cells/agor_channel.spice"
.include "$ROOT/benches/parts.spice"

vdd vdd 0 {vdd}
vbench vb 0 {vdd}
xiref iref vb 0 bench_iref
vrng rs 0 pwl(0 0 1 0)
rrng rs range 1k
vnear ns 0 pwl(0 0 1 0)
rnear ns near 1k
ipd 0 in dc 0
iamb 0 in dc 40u
cpd in 0 200f
rpd in 0 100meg
xdut in out stop thr0 thr1 thr2 thr3 thr4 range near iref vdd 0 agor_channel
xthr thr0 thr1 thr2 thr3 thr4 vdd 0 bench_thr
cstop stop 0 20f
cload out 0 100f

* device probes do not survive extraction, so this deck runs with --schematic
.control
set num_threads=1
op
let g = v(xdut.xcore.g)
let vsd11 = v(xdut.xcore.o1) - v(in)
let m12 = @m.xdut.xcore.xinput.xm12.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xinput.xm12.msky130_fd_pr__nfet_01v8[vdsat]
let m11 = abs(@m.xdut.xcore.xinput.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xm11.msky130_fd_pr__pfet_01v8[vdsat])
let m9 = abs(@m.xdut.xcore.xinput.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xm9.msky130_fd_pr__pfet_01v8[vdsat])
let m5 = @m.xdut.xcore.xpostamp.xm5a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xpostamp.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
let fold = abs(@m.xdut.xcore.xservo.xmfold2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xservo.xmfold2.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = abs(@m.xdut.xcore.xservo.xmcas2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xservo.xmcas2.msky130_fd_pr__pfet_01v8[vdsat])
echo "g_v = $&g"
echo "vsd11_v = $&vsd11"
echo "m12_margin_v = $&m12"
echo "m11_margin_v = $&m11"
echo "m9_margin_v = $&m9"
echo "m5_margin_v = $&m5"
echo "fold_margin_v = $&fold"
echo "cascode_margin_40u_v = $&cascode"
.endc
.end
