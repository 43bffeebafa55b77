v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair: differential small-signal conductance at 50 uA per side, and each port's capacitance at 403.5 MHz} 0 -520 0 0 0.4 0.4 {}
C {cross_pair_vco.sym} 300 -300 0 0 {name=xvco}
C {lab_pin.sym} 220 -340 0 0 {name=l1 lab=vco_p}
C {lab_pin.sym} 220 -320 0 0 {name=l2 lab=vco_n}
C {lab_pin.sym} 220 -300 0 0 {name=l3 lab=vco_tail}
C {lab_pin.sym} 220 -280 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l5 lab=0}
C {cross_pair_small.sym} 700 -300 0 0 {name=xsmall}
C {lab_pin.sym} 620 -340 0 0 {name=l6 lab=small_p}
C {lab_pin.sym} 620 -320 0 0 {name=l7 lab=small_n}
C {lab_pin.sym} 620 -300 0 0 {name=l8 lab=small_tail}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -260 0 0 {name=l10 lab=0}
C {cross_pair_vco.sym} 1100 -300 0 0 {name=xvco_cap}
C {lab_pin.sym} 1020 -340 0 0 {name=l11 lab=cap_vco_p}
C {lab_pin.sym} 1020 -320 0 0 {name=l12 lab=cap_vco_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l13 lab=cap_vco_tail}
C {lab_pin.sym} 1020 -280 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1020 -260 0 0 {name=l15 lab=0}
C {cross_pair_small.sym} 1500 -300 0 0 {name=xsmall_cap}
C {lab_pin.sym} 1420 -340 0 0 {name=l16 lab=cap_small_p}
C {lab_pin.sym} 1420 -320 0 0 {name=l17 lab=cap_small_n}
C {lab_pin.sym} 1420 -300 0 0 {name=l18 lab=cap_small_tail}
C {lab_pin.sym} 1420 -280 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 -260 0 0 {name=l20 lab=0}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* supply from the corner, tail sinks of 100 uA (VCO size) and 40 uA (small size), a test source across each tank port
vsupply vdd 0 \{vdd\}
ivco vco_tail 0 100u
vvco vco_p vco_n dc 0 ac 1
ismall small_tail 0 40u
vsmall small_p small_n dc 0 ac 1
* second copies for the port capacitance, each port held by its own source and the tail held at AC ground
* by 1 uF, because the tail is a virtual ground for the tank's differential swing
ivco_cap cap_vco_tail 0 100u
cvco_cap cap_vco_tail 0 1u
vvco_capp cap_vco_p 0 dc 0 ac 0
vvco_capn cap_vco_n 0 dc 0 ac 0
ismall_cap cap_small_tail 0 40u
csmall_cap cap_small_tail 0 1u
vsmall_capp cap_small_p 0 dc 0 ac 0
vsmall_capn cap_small_n 0 dc 0 ac 0
.control
op
let vco_tail_v = v(vco_tail)
let small_tail_v = v(small_tail)
let vco_level = v(vco_p)
let small_level = v(small_p)
ac lin 1 1k 1k
* admittance into the port is -i(source), so the negative conductance is +i(source)
let vco_g = real(i(vvco)) * 1e6
let small_g = real(i(vsmall)) * 1e6
echo gneg_vco_us = $&vco_g
echo gneg_small_us = $&small_g
echo tail_vco_v = $&op1.vco_tail_v
echo tail_small_v = $&op1.small_tail_v
* move the copies to the DC level that the first copies settle at
alter vvco_capp dc = $&op1.vco_level
alter vvco_capn dc = $&op1.vco_level
alter vsmall_capp dc = $&op1.small_level
alter vsmall_capn dc = $&op1.small_level
* drive outp with outn held, then the other way round
* Im(Y) / omega is the port's whole capacitance to ground, the supplies, the tail and the other port,
* with wiring, junctions, gates and overlaps
alter @vvco_capp[acmag] = 1
alter @vsmall_capp[acmag] = 1
ac lin 1 403.5meg 403.5meg
let cap_outp_vco = imag(-i(vvco_capp)) / (2 * pi * 403.5e6) * 1e15
let cap_outp_small = imag(-i(vsmall_capp)) / (2 * pi * 403.5e6) * 1e15
alter @vvco_capp[acmag] = 0
alter @vsmall_capp[acmag] = 0
alter @vvco_capn[acmag] = 1
alter @vsmall_capn[acmag] = 1
ac lin 1 403.5meg 403.5meg
let cap_outn_vco = imag(-i(vvco_capn)) / (2 * pi * 403.5e6) * 1e15
let cap_outn_small = imag(-i(vsmall_capn)) / (2 * pi * 403.5e6) * 1e15
let cap_mismatch_vco = ac2.cap_outp_vco - cap_outn_vco
let cap_mismatch_small = ac2.cap_outp_small - cap_outn_small
echo cap_outp_vco_ff = $&ac2.cap_outp_vco
echo cap_outn_vco_ff = $&cap_outn_vco
echo cap_mismatch_vco_ff = $&cap_mismatch_vco
echo cap_outp_small_ff = $&ac2.cap_outp_small
echo cap_outn_small_ff = $&cap_outn_small
echo cap_mismatch_small_ff = $&cap_mismatch_small
.endc
"}
