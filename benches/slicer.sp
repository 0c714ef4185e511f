* slicer_front threshold against code, DC sweep of the input
.include build/netlists/bias.spice
.include build/netlists/slicer_front.spice

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* the fronts' own supply, for their current
Vms vcc vccs dc 0

* bias line through the bias cell, as in the slice
Iref vcc iref 100u
XBIAS iref vbn vtt vcc vdd 0 bias

* input at the summer's common mode, 50 ohm per side; vid is swept
Vcm cm vcc dc -0.3
Vid ip0 cm dc 0
Ein in0 cm ip0 cm -1
Rp ip0 ip 50
Rn in0 in 50

* one front per code; each output loaded by a sampling latch's input, 15 fF per side
XF0 ip in op0 on0 0 0 0 0 0 0 0 0 0 vbn vccs vdd 0 slicer_front
Cp0 op0 0 15f
Cn0 on0 0 15f
XF1 ip in op1 on1 vdd 0 0 0 0 0 0 0 0 vbn vccs vdd 0 slicer_front
Cp1 op1 0 15f
Cn1 on1 0 15f
XFm1 ip in opm1 onm1 vdd 0 0 0 0 0 0 0 vdd vbn vccs vdd 0 slicer_front
Cpm1 opm1 0 15f
Cnm1 onm1 0 15f
XF10 ip in op10 on10 0 vdd 0 vdd 0 0 0 0 0 vbn vccs vdd 0 slicer_front
Cp10 op10 0 15f
Cn10 on10 0 15f
XFm10 ip in opm10 onm10 0 vdd 0 vdd 0 0 0 0 vdd vbn vccs vdd 0 slicer_front
Cpm10 opm10 0 15f
Cnm10 onm10 0 15f
XF30 ip in op30 on30 0 vdd vdd vdd vdd 0 0 0 0 vbn vccs vdd 0 slicer_front
Cp30 op30 0 15f
Cn30 on30 0 15f
XFm30 ip in opm30 onm30 0 vdd vdd vdd vdd 0 0 0 vdd vbn vccs vdd 0 slicer_front
Cpm30 opm30 0 15f
Cnm30 onm30 0 15f
XF60 ip in op60 on60 0 0 vdd vdd vdd vdd 0 0 0 vbn vccs vdd 0 slicer_front
Cp60 op60 0 15f
Cn60 on60 0 15f
XFm60 ip in opm60 onm60 0 0 vdd vdd vdd vdd 0 0 vdd vbn vccs vdd 0 slicer_front
Cpm60 opm60 0 15f
Cnm60 onm60 0 15f
XF100 ip in op100 on100 0 0 vdd 0 0 vdd vdd 0 0 vbn vccs vdd 0 slicer_front
Cp100 op100 0 15f
Cn100 on100 0 15f
XFm100 ip in opm100 onm100 0 0 vdd 0 0 vdd vdd 0 vdd vbn vccs vdd 0 slicer_front
Cpm100 opm100 0 15f
Cnm100 onm100 0 15f
XF127 ip in op127 on127 vdd vdd vdd vdd vdd vdd vdd 0 0 vbn vccs vdd 0 slicer_front
Cp127 op127 0 15f
Cn127 on127 0 15f
XF128 ip in op128 on128 0 0 0 0 0 0 0 vdd 0 vbn vccs vdd 0 slicer_front
Cp128 op128 0 15f
Cn128 on128 0 15f
XF200 ip in op200 on200 0 0 0 vdd 0 0 vdd vdd 0 vbn vccs vdd 0 slicer_front
Cp200 op200 0 15f
Cn200 on200 0 15f
XFm200 ip in opm200 onm200 0 0 0 vdd 0 0 vdd vdd vdd vbn vccs vdd 0 slicer_front
Cpm200 opm200 0 15f
Cnm200 onm200 0 15f
XF255 ip in op255 on255 vdd vdd vdd vdd vdd vdd vdd vdd 0 vbn vccs vdd 0 slicer_front
Cp255 op255 0 15f
Cn255 on255 0 15f
XFm255 ip in opm255 onm255 vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vccs vdd 0 slicer_front
Cpm255 opm255 0 15f
Cnm255 onm255 0 15f

.control
op
let icc = 1000*i(vms)
let vcc_ma_per_front = icc/17
print vcc_ma_per_front
* thin-oxide bit switches: s, one VBE under the selected sign base
let lv_s_max_v = 0
if v(xf0.s) > lv_s_max_v
  let lv_s_max_v = v(xf0.s)
end
if v(xf1.s) > lv_s_max_v
  let lv_s_max_v = v(xf1.s)
end
if v(xfm1.s) > lv_s_max_v
  let lv_s_max_v = v(xfm1.s)
end
if v(xf10.s) > lv_s_max_v
  let lv_s_max_v = v(xf10.s)
end
if v(xfm10.s) > lv_s_max_v
  let lv_s_max_v = v(xfm10.s)
end
if v(xf30.s) > lv_s_max_v
  let lv_s_max_v = v(xf30.s)
end
if v(xfm30.s) > lv_s_max_v
  let lv_s_max_v = v(xfm30.s)
end
if v(xf60.s) > lv_s_max_v
  let lv_s_max_v = v(xf60.s)
end
if v(xfm60.s) > lv_s_max_v
  let lv_s_max_v = v(xfm60.s)
end
if v(xf100.s) > lv_s_max_v
  let lv_s_max_v = v(xf100.s)
end
if v(xfm100.s) > lv_s_max_v
  let lv_s_max_v = v(xfm100.s)
end
if v(xf127.s) > lv_s_max_v
  let lv_s_max_v = v(xf127.s)
end
if v(xf128.s) > lv_s_max_v
  let lv_s_max_v = v(xf128.s)
end
if v(xf200.s) > lv_s_max_v
  let lv_s_max_v = v(xf200.s)
end
if v(xfm200.s) > lv_s_max_v
  let lv_s_max_v = v(xfm200.s)
end
if v(xf255.s) > lv_s_max_v
  let lv_s_max_v = v(xf255.s)
end
if v(xfm255.s) > lv_s_max_v
  let lv_s_max_v = v(xfm255.s)
end
print lv_s_max_v
* sign pair VCE, input at zero: s is lowest at full scale
let sign_vce_max_v = 0
if v(op0)-v(xf0.s) > sign_vce_max_v
  let sign_vce_max_v = v(op0)-v(xf0.s)
end
if v(on0)-v(xf0.s) > sign_vce_max_v
  let sign_vce_max_v = v(on0)-v(xf0.s)
end
if v(op255)-v(xf255.s) > sign_vce_max_v
  let sign_vce_max_v = v(op255)-v(xf255.s)
end
if v(on255)-v(xf255.s) > sign_vce_max_v
  let sign_vce_max_v = v(on255)-v(xf255.s)
end
if v(opm255)-v(xfm255.s) > sign_vce_max_v
  let sign_vce_max_v = v(opm255)-v(xfm255.s)
end
if v(onm255)-v(xfm255.s) > sign_vce_max_v
  let sign_vce_max_v = v(onm255)-v(xfm255.s)
end
print sign_vce_max_v
* +-360 mV per side: full scale reaches 600 mV at cold with high-sheet rppd
dc vid -0.36 0.36 1m
meas dc t0 when v(op0)=v(on0) cross=1
let thr_mv_0 = 2000*t0
print thr_mv_0
meas dc t1 when v(op1)=v(on1) cross=1
let thr_mv_1 = 2000*t1
print thr_mv_1
meas dc tm1 when v(opm1)=v(onm1) cross=1
let thr_mv_m1 = 2000*tm1
print thr_mv_m1
meas dc t10 when v(op10)=v(on10) cross=1
let thr_mv_10 = 2000*t10
print thr_mv_10
meas dc tm10 when v(opm10)=v(onm10) cross=1
let thr_mv_m10 = 2000*tm10
print thr_mv_m10
meas dc t30 when v(op30)=v(on30) cross=1
let thr_mv_30 = 2000*t30
print thr_mv_30
meas dc tm30 when v(opm30)=v(onm30) cross=1
let thr_mv_m30 = 2000*tm30
print thr_mv_m30
meas dc t60 when v(op60)=v(on60) cross=1
let thr_mv_60 = 2000*t60
print thr_mv_60
meas dc tm60 when v(opm60)=v(onm60) cross=1
let thr_mv_m60 = 2000*tm60
print thr_mv_m60
meas dc t100 when v(op100)=v(on100) cross=1
let thr_mv_100 = 2000*t100
print thr_mv_100
meas dc tm100 when v(opm100)=v(onm100) cross=1
let thr_mv_m100 = 2000*tm100
print thr_mv_m100
meas dc t127 when v(op127)=v(on127) cross=1
let thr_mv_127 = 2000*t127
print thr_mv_127
meas dc t128 when v(op128)=v(on128) cross=1
let thr_mv_128 = 2000*t128
print thr_mv_128
meas dc t200 when v(op200)=v(on200) cross=1
let thr_mv_200 = 2000*t200
print thr_mv_200
meas dc tm200 when v(opm200)=v(onm200) cross=1
let thr_mv_m200 = 2000*tm200
print thr_mv_m200
meas dc t255 when v(op255)=v(on255) cross=1
let thr_mv_255 = 2000*t255
print thr_mv_255
meas dc tm255 when v(opm255)=v(onm255) cross=1
let thr_mv_m255 = 2000*tm255
print thr_mv_m255

* step from the data range's ends, range at the error slicer's full scale
let offset_mv = thr_mv_0
let data_step_mv = (thr_mv_100-thr_mv_m100)/200
let err_step_mv = (thr_mv_200-thr_mv_m200)/400
let range_pos_mv = thr_mv_255
let range_neg_mv = thr_mv_m255
let lsb_pos_mv = thr_mv_1-thr_mv_0
let lsb_neg_mv = thr_mv_0-thr_mv_m1
let carry_step_mv = thr_mv_128-thr_mv_127
print offset_mv data_step_mv err_step_mv range_pos_mv range_neg_mv lsb_pos_mv lsb_neg_mv carry_step_mv
* slope against the measured step, taken from code 0
let serr = 0
let x = abs((thr_mv_1-thr_mv_0)/(1*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m1-thr_mv_0)/(-1*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_10-thr_mv_0)/(10*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m10-thr_mv_0)/(-10*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_30-thr_mv_0)/(30*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m30-thr_mv_0)/(-30*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_60-thr_mv_0)/(60*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m60-thr_mv_0)/(-60*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_100-thr_mv_0)/(100*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m100-thr_mv_0)/(-100*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_127-thr_mv_0)/(127*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_128-thr_mv_0)/(128*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_200-thr_mv_0)/(200*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m200-thr_mv_0)/(-200*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_255-thr_mv_0)/(255*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let x = abs((thr_mv_m255-thr_mv_0)/(-255*data_step_mv)-1)*100
if x > serr
  let serr = x
end
let slope_err_pct = serr
print slope_err_pct
.endc
.end
