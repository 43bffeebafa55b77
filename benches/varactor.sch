v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS varactors: large-signal differential capacitance and small-signal Q at 403.5 MHz against tune_p - tune_n} 0 -620 0 0 0.4 0.4 {}
C {varactor_vco.sym} 300 -360 0 0 {name=xvco}
C {lab_pin.sym} 220 -420 0 0 {name=l1 lab=outp_vco}
C {lab_pin.sym} 220 -400 0 0 {name=l2 lab=outn_vco}
C {lab_pin.sym} 220 -380 0 0 {name=l3 lab=tune_p}
C {lab_pin.sym} 220 -360 0 0 {name=l4 lab=tune_n}
C {lab_pin.sym} 220 -340 0 0 {name=l5 lab=vmid_vco}
C {lab_pin.sym} 220 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l7 lab=0}
C {varactor_small.sym} 700 -360 0 0 {name=xsmall}
C {lab_pin.sym} 620 -420 0 0 {name=l8 lab=outp_small}
C {lab_pin.sym} 620 -400 0 0 {name=l9 lab=outn_small}
C {lab_pin.sym} 620 -380 0 0 {name=l10 lab=tune_p}
C {lab_pin.sym} 620 -360 0 0 {name=l11 lab=tune_n}
C {lab_pin.sym} 620 -340 0 0 {name=l12 lab=vmid_small}
C {lab_pin.sym} 620 -320 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l14 lab=0}
C {devices/code_shown.sym} 0 -220 0 0 {name=bench only_toplevel=true value="
* supply from the corner, tuning at a 0.6 V common mode, each cell driven 0.25 V peak on each side in antiphase
vsupply vdd 0 \{vdd\}
vtune_p tune_p 0 0.6
vtune_n tune_n 0 0.6
vvco_p outp_vco 0 dc 0.6 ac 0.5 sin(0.6 0.25 403.5e6)
vvco_n outn_vco 0 dc 0.6 ac 0.5 180 sin(0.6 -0.25 403.5e6)
vsmall_p outp_small 0 dc 0.6 ac 0.5 sin(0.6 0.25 403.5e6)
vsmall_n outn_small 0 dc 0.6 ac 0.5 180 sin(0.6 -0.25 403.5e6)
.control
let omega = 2 * pi * 403.5e6
let period = 1 / 403.5e6
let k = 0
foreach tag m06 m03 0 p03 p06
  setplot const
  let tp = 0.6 + (0.3 * k - 0.6) / 2
  let tn = 0.6 - (0.3 * k - 0.6) / 2
  alter vtune_p dc = $&tp
  alter vtune_n dc = $&tn
  op
  if k eq 2
    echo bias_p_v = $&v(xvco.bias_p)
    echo bias_n_v = $&v(xvco.bias_n)
    echo vmid_v = $&v(vmid_vco)
    echo bias_p_small_v = $&v(xsmall.bias_p)
    echo bias_n_small_v = $&v(xsmall.bias_n)
    echo vmid_small_v = $&v(vmid_small)
  end
* the differential drive is 1 V in the small-signal run, so the admittance is the differential current
  ac lin 1 403.5e6 403.5e6
  let y_vco = (i(vvco_n) - i(vvco_p)) / 2
  let y_small = (i(vsmall_n) - i(vsmall_p)) / 2
  let q_vco = imag(y_vco) / real(y_vco)
  let q_small = imag(y_small) / real(y_small)
  let cs_vco = imag(y_vco) / omega * 1e15
  let cs_small = imag(y_small) / omega * 1e15
  echo q_$tag = $&q_vco
  echo q_\{$tag\}_small = $&q_small
  echo cs_$tag = $&cs_vco
  echo cs_\{$tag\}_small = $&cs_small
* 12 cycles at a fixed step of 1/50 cycle; the last 6 give the quadrature part of the fundamental current
  tran 49.5663p 29.73978n 0 49.5663p
  linearize
  let window = time ge 6 * period
  let i_vco = (i(vvco_n) - i(vvco_p)) / 2
  let i_small = (i(vsmall_n) - i(vsmall_p)) / 2
  let iq_vco = integ(i_vco * cos(omega * time) * window)
  let iq_small = integ(i_small * cos(omega * time) * window)
  let c_vco = 2 * iq_vco[length(iq_vco) - 1] / (6 * period) / (omega * 0.5) * 1e15
  let c_small = 2 * iq_small[length(iq_small) - 1] / (6 * period) / (omega * 0.5) * 1e15
  echo c_$tag = $&c_vco
  echo c_\{$tag\}_small = $&c_small
  destroy all
  setplot const
  let k = k + 1
end
.endc
"}
