* slicer threshold against code: data range (range 0) and error range (range 1), clocked at 8 GHz
.include cells/cml_latch.spice
.include cells/emfol.spice
.include cells/slicer.spice

* supplies ramp from zero, the run starts with uic
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})

* bias line: 1 mA into 25 um (ten 2.5 um fingers), 40 uA/um
Iref vcc vbn pwl(0 0 1n 1m)
XMB vbn vbn 0 0 sg13_lv_nmos w=25u l=0.5u ng=10

* CK8 at L1 levels, 20 ps edges, 50 ohm a side, into an emfol
Vckp ck0p vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vckn ck0n vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rckp ck0p ck1p 50
Rckn ck0n ck1n 50
XCK ck1p ck1n ckp ckn vbn vcc 0 emfol ief=1m
* wire est
Cckp ckp 0 30f
Cckn ckn 0 30f

* slicers' own supply, for their current
Vms vcc vccs dc 0

* input common mode vcc - 0.3 V; each slicer is ramped up and down across 2 mV x code
Vcm cm vcc dc -0.3

* case 0: code 0, range 0
Vp0 p00 cm pwl(0 -0.00200 8.0n -0.00200 12.0n 0.00200 16.0n -0.00200)
Vn0 n00 cm pwl(0 0.00200 8.0n 0.00200 12.0n -0.00200 16.0n 0.00200)
Rp0 p00 ip0 50
Rn0 n00 in0 50
XS0 ip0 in0 ckp ckn qp0 qn0 0 0 0 0 0 0 0 0 0 0 vbn vccs vdd 0 slicer
* case 1: code 10, range 0
Vp1 p01 cm pwl(0 0.00600 8.0n 0.00600 12.0n 0.01400 16.0n 0.00600)
Vn1 n01 cm pwl(0 -0.00600 8.0n -0.00600 12.0n -0.01400 16.0n -0.00600)
Rp1 p01 ip1 50
Rn1 n01 in1 50
XS1 ip1 in1 ckp ckn qp1 qn1 0 vdd 0 vdd 0 0 0 0 0 0 vbn vccs vdd 0 slicer
* case 2: code 30, range 0
Vp2 p02 cm pwl(0 0.02200 8.0n 0.02200 12.0n 0.03800 16.0n 0.02200)
Vn2 n02 cm pwl(0 -0.02200 8.0n -0.02200 12.0n -0.03800 16.0n -0.02200)
Rp2 p02 ip2 50
Rn2 n02 in2 50
XS2 ip2 in2 ckp ckn qp2 qn2 0 vdd vdd vdd vdd 0 0 0 0 0 vbn vccs vdd 0 slicer
* case 3: code 60, range 0
Vp3 p03 cm pwl(0 0.04600 8.0n 0.04600 12.0n 0.07400 16.0n 0.04600)
Vn3 n03 cm pwl(0 -0.04600 8.0n -0.04600 12.0n -0.07400 16.0n -0.04600)
Rp3 p03 ip3 50
Rn3 n03 in3 50
XS3 ip3 in3 ckp ckn qp3 qn3 0 0 vdd vdd vdd vdd 0 0 0 0 vbn vccs vdd 0 slicer
* case 4: code 100, range 0
Vp4 p04 cm pwl(0 0.07800 8.0n 0.07800 12.0n 0.12200 16.0n 0.07800)
Vn4 n04 cm pwl(0 -0.07800 8.0n -0.07800 12.0n -0.12200 16.0n -0.07800)
Rp4 p04 ip4 50
Rn4 n04 in4 50
XS4 ip4 in4 ckp ckn qp4 qn4 0 0 vdd 0 0 vdd vdd 0 0 0 vbn vccs vdd 0 slicer
* case 5: code -10, range 0
Vp5 p05 cm pwl(0 -0.01400 8.0n -0.01400 12.0n -0.00600 16.0n -0.01400)
Vn5 n05 cm pwl(0 0.01400 8.0n 0.01400 12.0n 0.00600 16.0n 0.01400)
Rp5 p05 ip5 50
Rn5 n05 in5 50
XS5 ip5 in5 ckp ckn qp5 qn5 0 vdd 0 vdd 0 0 0 0 vdd 0 vbn vccs vdd 0 slicer
* case 6: code -30, range 0
Vp6 p06 cm pwl(0 -0.03800 8.0n -0.03800 12.0n -0.02200 16.0n -0.03800)
Vn6 n06 cm pwl(0 0.03800 8.0n 0.03800 12.0n 0.02200 16.0n 0.03800)
Rp6 p06 ip6 50
Rn6 n06 in6 50
XS6 ip6 in6 ckp ckn qp6 qn6 0 vdd vdd vdd vdd 0 0 0 vdd 0 vbn vccs vdd 0 slicer
* case 7: code -60, range 0
Vp7 p07 cm pwl(0 -0.07400 8.0n -0.07400 12.0n -0.04600 16.0n -0.07400)
Vn7 n07 cm pwl(0 0.07400 8.0n 0.07400 12.0n 0.04600 16.0n 0.07400)
Rp7 p07 ip7 50
Rn7 n07 in7 50
XS7 ip7 in7 ckp ckn qp7 qn7 0 0 vdd vdd vdd vdd 0 0 vdd 0 vbn vccs vdd 0 slicer
* case 8: code -100, range 0
Vp8 p08 cm pwl(0 -0.12200 8.0n -0.12200 12.0n -0.07800 16.0n -0.12200)
Vn8 n08 cm pwl(0 0.12200 8.0n 0.12200 12.0n 0.07800 16.0n 0.12200)
Rp8 p08 ip8 50
Rn8 n08 in8 50
XS8 ip8 in8 ckp ckn qp8 qn8 0 0 vdd 0 0 vdd vdd 0 vdd 0 vbn vccs vdd 0 slicer
* case 9: code 100, range 1
Vp9 p09 cm pwl(0 0.07800 8.0n 0.07800 12.0n 0.12200 16.0n 0.07800)
Vn9 n09 cm pwl(0 -0.07800 8.0n -0.07800 12.0n -0.12200 16.0n -0.07800)
Rp9 p09 ip9 50
Rn9 n09 in9 50
XS9 ip9 in9 ckp ckn qp9 qn9 0 0 vdd 0 0 vdd vdd 0 0 vdd vbn vccs vdd 0 slicer
* case 10: code 200, range 1
Vp10 p010 cm pwl(0 0.15800 8.0n 0.15800 12.0n 0.24200 16.0n 0.15800)
Vn10 n010 cm pwl(0 -0.15800 8.0n -0.15800 12.0n -0.24200 16.0n -0.15800)
Rp10 p010 ip10 50
Rn10 n010 in10 50
XS10 ip10 in10 ckp ckn qp10 qn10 0 0 0 vdd 0 0 vdd vdd 0 vdd vbn vccs vdd 0 slicer
* case 11: code -100, range 1
Vp11 p011 cm pwl(0 -0.12200 8.0n -0.12200 12.0n -0.07800 16.0n -0.12200)
Vn11 n011 cm pwl(0 0.12200 8.0n 0.12200 12.0n 0.07800 16.0n 0.12200)
Rp11 p011 ip11 50
Rn11 n011 in11 50
XS11 ip11 in11 ckp ckn qp11 qn11 0 0 vdd 0 0 vdd vdd 0 vdd vdd vbn vccs vdd 0 slicer
* case 12: code -200, range 1
Vp12 p012 cm pwl(0 -0.24200 8.0n -0.24200 12.0n -0.15800 16.0n -0.24200)
Vn12 n012 cm pwl(0 0.24200 8.0n 0.24200 12.0n 0.15800 16.0n 0.24200)
Rp12 p012 ip12 50
Rn12 n012 in12 50
XS12 ip12 in12 ckp ckn qp12 qn12 0 0 0 vdd 0 0 vdd vdd vdd vdd vbn vccs vdd 0 slicer

.control
tran 5p 16.0n uic
let i = 0
let vi = v(ip0)-v(in0)
let vq = v(qp0)-v(qn0)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_0 = (vu+vd)/2*1000
print thr_mv_0
let vi = v(ip1)-v(in1)
let vq = v(qp1)-v(qn1)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_10 = (vu+vd)/2*1000
print thr_mv_10
let vi = v(ip2)-v(in2)
let vq = v(qp2)-v(qn2)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_30 = (vu+vd)/2*1000
print thr_mv_30
let vi = v(ip3)-v(in3)
let vq = v(qp3)-v(qn3)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_60 = (vu+vd)/2*1000
print thr_mv_60
let vi = v(ip4)-v(in4)
let vq = v(qp4)-v(qn4)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_100 = (vu+vd)/2*1000
print thr_mv_100
let vi = v(ip5)-v(in5)
let vq = v(qp5)-v(qn5)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_m10 = (vu+vd)/2*1000
print thr_mv_m10
let vi = v(ip6)-v(in6)
let vq = v(qp6)-v(qn6)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_m30 = (vu+vd)/2*1000
print thr_mv_m30
let vi = v(ip7)-v(in7)
let vq = v(qp7)-v(qn7)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_m60 = (vu+vd)/2*1000
print thr_mv_m60
let vi = v(ip8)-v(in8)
let vq = v(qp8)-v(qn8)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let thr_mv_m100 = (vu+vd)/2*1000
print thr_mv_m100
let vi = v(ip9)-v(in9)
let vq = v(qp9)-v(qn9)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let err_thr_mv_100 = (vu+vd)/2*1000
print err_thr_mv_100
let vi = v(ip10)-v(in10)
let vq = v(qp10)-v(qn10)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let err_thr_mv_200 = (vu+vd)/2*1000
print err_thr_mv_200
let vi = v(ip11)-v(in11)
let vq = v(qp11)-v(qn11)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let err_thr_mv_m100 = (vu+vd)/2*1000
print err_thr_mv_m100
let vi = v(ip12)-v(in12)
let vq = v(qp12)-v(qn12)
meas tran tu when vq=0 rise=1 from=8.0n
meas tran td when vq=0 fall=1 from=12.0n
meas tran vu find vi at=tu
meas tran vd find vi at=td
let err_thr_mv_m200 = (vu+vd)/2*1000
print err_thr_mv_m200

* slope against 2 mV a code, taken from code 0
let serr = 0
let x = abs((thr_mv_10-thr_mv_0)/(20)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_30-thr_mv_0)/(60)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_60-thr_mv_0)/(120)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_100-thr_mv_0)/(200)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m10-thr_mv_0)/(-20)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m30-thr_mv_0)/(-60)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m60-thr_mv_0)/(-120)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m100-thr_mv_0)/(-200)-1)*100
if x > serr
  let serr = x
end
let slope_err_pct = serr
let offset_mv = thr_mv_0
let data_step_mv = (thr_mv_100-thr_mv_m100)/200
let err_step_mv = (err_thr_mv_200-err_thr_mv_m200)/400
let err_step_err_pct = abs(err_step_mv/2-1)*100
print offset_mv data_step_mv slope_err_pct err_step_mv err_step_err_pct
meas tran icc avg i(vms) from=6n to=8n
let vcc_ma_per_slicer = icc*1000/13
print vcc_ma_per_slicer
.endc
.end
