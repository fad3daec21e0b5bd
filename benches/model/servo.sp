AGOR model, servo with its inputs and sink held
.include "case.sp"
.include "op.sp"

vdd vdd 0 {vdd}
vinp inp 0 dc {v_o1ref}
vinn inn 0 dc {v_o1} ac 0
vsink sink 0 dc {v_sink} ac 0
vibs ibs 0 dc {v_ibs}
xservo inp inn sink ibs vdd 0 agor_servo

* port currents as voltages for .noise
hsink nsink 0 vsink 1
hinn ninn 0 vinn 1

* reference for .noise, which needs an input source
vnref nref 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print i(vsink) i(vinn) > held.txt
alter @vinn[acmag] = 1
ac dec 20 1e3 1e10
wrdata y_inn.txt i(vsink) i(vinn)
alter @vinn[acmag] = 0
alter @vsink[acmag] = 1
ac dec 20 1e3 1e10
wrdata y_sink.txt i(vsink) i(vinn)
noise v(nsink) vnref dec 20 1e5 1e10
setplot previous
wrdata n_sink.txt onoise_spectrum
noise v(ninn) vnref dec 20 1e5 1e10
setplot previous
wrdata n_inn.txt onoise_spectrum
.endc
.end
