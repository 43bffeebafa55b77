* Tian probe in a loop of ideal elements
* an inverting transconductor from the gates to the output, loaded by 100 kohm and 2 pF
gloop out 0 sense_g 0 1m
rout out 0 100k
cout out 0 2p
* the sense resistor and the sense node's own capacitance
rsense out sense 100k
csense sense 0 0.2p
* the gates: 300 kohm and 0.5 pF
rgate sense_g 0 300k
cgate sense_g 0 0.5p
* the probe, named and driven as benches/cmfb.py puts it in the OTA
vprobe sense_g sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
* run 1: the probe's voltage source drives
ac dec 50 10 1g
let va = v(sense)
let vb = v(sense_g)
* run 2: the probe's current source drives; a top-level source goes by its own name
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 1g
let ip = i(vprobe)
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let vb_re = real(ac1.vb)
let vb_im = imag(ac1.vb)
let ip_re = real(ip)
let ip_im = imag(ip)
wrdata cmfb_ac.txt va_re va_im vb_re vb_im ip_re ip_im
.endc
.end
