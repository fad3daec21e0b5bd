AGOR model, servo with its inputs and output held
.include "case.sp"
.include "op.sp"

vdd vdd 0 {vdd}
vinp inp 0 dc {v_o1ref}
vinn inn 0 dc {v_o1} ac 0
vsink ota 0 dc {v_ota} ac 0
vibs ibs 0 dc {v_ibs}
xservo inp inn ota ota sink sinkb sinkn selh sell seln ibs vdd 0 agor_servo

* range decode as agor_input gives it
vselh selh 0 dc {vdd*(1-rng)*(1-nr)}
vsell sell 0 dc {vdd*(1-(1-rng)*(1-nr))}
vseln seln 0 dc {vdd*nr}

* lines the servo does not drive rest where the channel left them, held in lines.sp
.include "lines.sp"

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
