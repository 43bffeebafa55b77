v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:4 current mirrors: output current against four times the reference, output held at 0.6 V} 0 -520 0 0 0.4 0.4 {}
C {mirror_n_small.sym} 300 -300 0 0 {name=xn_small}
C {lab_pin.sym} 220 -320 0 0 {name=l1 lab=n_small_in}
C {lab_pin.sym} 220 -300 0 0 {name=l2 lab=n_small_out}
C {lab_pin.sym} 220 -280 0 0 {name=l3 lab=0}
C {mirror_n_large.sym} 600 -300 0 0 {name=xn_large}
C {lab_pin.sym} 520 -320 0 0 {name=l4 lab=n_large_in}
C {lab_pin.sym} 520 -300 0 0 {name=l5 lab=n_large_out}
C {lab_pin.sym} 520 -280 0 0 {name=l6 lab=0}
C {mirror_p_small.sym} 900 -300 0 0 {name=xp_small}
C {lab_pin.sym} 820 -320 0 0 {name=l7 lab=p_small_in}
C {lab_pin.sym} 820 -300 0 0 {name=l8 lab=p_small_out}
C {lab_pin.sym} 820 -280 0 0 {name=l9 lab=vdd}
C {mirror_p_large.sym} 1200 -300 0 0 {name=xp_large}
C {lab_pin.sym} 1120 -320 0 0 {name=l10 lab=p_large_in}
C {lab_pin.sym} 1120 -300 0 0 {name=l11 lab=p_large_out}
C {lab_pin.sym} 1120 -280 0 0 {name=l12 lab=vdd}
C {devices/code_shown.sym} 0 -200 0 0 {name=bench only_toplevel=true value="
* supply from the corner; each reference fed from an ideal source through a 0 V ammeter, each output held at 0.6 V
vsupply vdd 0 \{vdd\}
vn_small_in vdd n_small_feed 0
in_small n_small_feed n_small_in 30u
vn_small_out n_small_out 0 0.6
vn_large_in vdd n_large_feed 0
in_large n_large_feed n_large_in 50u
vn_large_out n_large_out 0 0.6
vp_small_in p_small_in p_small_feed 0
ip_small p_small_feed 0 10u
vp_small_out p_small_out 0 0.6
vp_large_in p_large_in p_large_feed 0
ip_large p_large_feed 0 16u
vp_large_out p_large_out 0 0.6
.control
op
* an NMOS output draws its current out of the holding source, a PMOS output pushes it in
let n_small_iin = i(vn_small_in) * 1e6
let n_small_iout = -i(vn_small_out) * 1e6
let n_large_iin = i(vn_large_in) * 1e6
let n_large_iout = -i(vn_large_out) * 1e6
let p_small_iin = i(vp_small_in) * 1e6
let p_small_iout = i(vp_small_out) * 1e6
let p_large_iin = i(vp_large_in) * 1e6
let p_large_iout = i(vp_large_out) * 1e6
echo n_small_iin_ua = $&n_small_iin
echo n_small_iout_ua = $&n_small_iout
echo n_large_iin_ua = $&n_large_iin
echo n_large_iout_ua = $&n_large_iout
echo p_small_iin_ua = $&p_small_iin
echo p_small_iout_ua = $&p_small_iout
echo p_large_iin_ua = $&p_large_iin
echo p_large_iout_ua = $&p_large_iout
.endc
"}
