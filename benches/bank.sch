v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor banks: differential capacitance and Q at 403.5 MHz for each code, and terminal voltages under a 1 V peak drive at codes 0 and 7} 0 -520 0 0 0.4 0.4 {}
C {cap_bank_vco.sym} 300 -300 0 0 {name=xvco}
C {lab_pin.sym} 220 -370 0 0 {name=l1 lab=vco_p}
C {lab_pin.sym} 220 -350 0 0 {name=l2 lab=vco_n}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 220 -310 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 220 -290 0 0 {name=l5 lab=b2}
C {lab_pin.sym} 220 -270 0 0 {name=l6 lab=vmid}
C {lab_pin.sym} 220 -250 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -230 0 0 {name=l8 lab=0}
C {cap_bank_small.sym} 700 -300 0 0 {name=xsmall}
C {lab_pin.sym} 620 -370 0 0 {name=l9 lab=small_p}
C {lab_pin.sym} 620 -350 0 0 {name=l10 lab=small_n}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 620 -310 0 0 {name=l12 lab=b1}
C {lab_pin.sym} 620 -290 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 620 -250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -230 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} 0 -150 0 0 {name=bench only_toplevel=true value="
* supply from the corner, mid-supply and bits from ideal sources
vsupply vdd 0 \{vdd\}
vvmid vmid 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
* each bank driven across outp and outn about a 0.6 V common mode, 1 V differential in the AC run and 1 V peak in the transient
vcm cm 0 0.6
vvco_p vco_p cm dc 0 ac 0.5 sin(0 0.5 403.5meg)
vvco_n vco_n cm dc 0 ac 0.5 180 sin(0 -0.5 403.5meg)
vsmall_p small_p cm dc 0 ac 0.5 sin(0 0.5 403.5meg)
vsmall_n small_n cm dc 0 ac 0.5 180 sin(0 -0.5 403.5meg)
.control
op
set supply = \\"$&v(vdd)\\"
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let level0 = (c - 2 * floor(c / 2)) * $supply
  let level1 = (floor(c / 2) - 2 * floor(c / 4)) * $supply
  let level2 = floor(c / 4) * $supply
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
* admittance across each bank at the tank frequency
  ac lin 1 403.5meg 403.5meg
  let omega = 2 * pi * 403.5e6
  let y_vco = (i(vvco_n) - i(vvco_p)) / 2
  let y_small = (i(vsmall_n) - i(vsmall_p)) / 2
  let c_vco = imag(y_vco) / omega * 1e15
  let q_vco = imag(y_vco) / real(y_vco)
  let c_small = imag(y_small) / omega * 1e15
  let q_small = imag(y_small) / real(y_small)
  echo c_vco_$code = $&c_vco
  echo q_vco_$code = $&q_vco
  echo c_small_$code = $&c_small
  echo q_small_$code = $&q_small
end
* twenty cycles of full swing with every bit off and with every bit on; the excess is the furthest any transistor terminal goes beyond either rail
foreach code 0 7
  let c = $code
  let level0 = (c - 2 * floor(c / 2)) * $supply
  let level1 = (floor(c / 2) - 2 * floor(c / 4)) * $supply
  let level2 = floor(c / 4) * $supply
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  let cycles = 20
  let period = 1 / 403.5e6
  let step = period / 200
  let stop = cycles * period
  tran $&step $&stop
  let half = $supply / 2
  let worst = -1
  let e = vecmax(abs(v(xvco.dp0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.dp1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.dp2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.dn0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.dn1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.dn2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.bias0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.bias1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xvco.bias2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(vmid) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  echo excess_vco_$code = $&worst
  let worst = -1
  let e = vecmax(abs(v(xsmall.dp0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.dp1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.dp2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.dn0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.dn1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.dn2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.bias0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.bias1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(xsmall.bias2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b0) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b1) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(b2) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  let e = vecmax(abs(v(vmid) - half)) - half
  let worst = (worst + e + abs(worst - e)) / 2
  echo excess_small_$code = $&worst
end
.endc
"}
