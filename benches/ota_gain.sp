catcal_ota ota_gain: open-loop dc gain of cc_ota into cload, output held near 0.9 V by a slow servo
.include ../spice/cc_bias.spice
.include ../spice/cc_ota.spice
.include ../spice/cc_trimdac.spice

vdd vdd 0 {vdd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* bias and trim dac at code 32, which load tl and tr with their common-mode current as in catcal_ota
xbias vdd 0 iref_pin vbn vbd cc_bias
xdac vdd 0 vbd low low low low low code5 low tl tr cc_trimdac
vlow low 0 0
vcode5 code5 0 {vdd}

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
