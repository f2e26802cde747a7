catcal_ota ota_gain: open-loop dc gain of cc_ota into cload, output held near 0.9 V by a slow servo
.include ../spice/cc_ota.spice

vdd vdd 0 {vdd}

* bias diode, one tail unit of cc_bias at 10 ua, so the tail of eight units carries 80 ua
iref vdd vbn 10u
rref vdd vbn 10meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

xdut vdd 0 inp inn out vbn tl tr cc_ota
cload out 0 {cload}

* inp carries the signal at 0.9 v. the servo closes the loop at dc only, with its corner near 0.2 nhz
vin inp 0 dc 0.9 ac 1
rservo out inn 1g
cservo inn 0 1

.control
set num_threads=1
save v(out) v(inn) v(xdut.tail) v(tl) v(tr)
op
echo "operating point: out $&v(out) V, tail $&v(xdut.tail) V, tl $&v(tl) V, tr $&v(tr) V"
ac dec 10 1 1k
let gain_db = db(v(out))
let a0_db = gain_db[0]
echo "a0_db = $&a0_db"
.endc
.end
