* ctle bench: gain at 8 GHz over low frequency, pads in, summer load out
.include build/netlists/bias.spice
.include build/netlists/rxpad.spice
.include build/netlists/term.spice
.include build/netlists/ctle.spice
.include build/netlists/summer.spice

* boost code the lane uses, termination at the middle code
.param bcode=4
.param tcode=16

Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
* the ctle's own vcc source, for its current
Vvccc vccc 0 {vcc}
Iref vcc iref 100u
XB iref vbn vtt vcc vdd 0 bias

* source, 50 ohm a side, AC-coupled as at the transmitter
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp sp1 50
Rsn sn sn1 50
Csp sp1 padp 100n
Csn sn1 padn 100n

* pads and termination
XPP padp vcc 0 rxpad
XPN padn vcc 0 rxpad
XT padp padn vtt t0 t1 t2 t3 t4 vcc vdd 0 term
Vt0 t0 0 {vdd*(floor(tcode/1)-2*floor(tcode/2))}
Vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt2 t2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vt3 t3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vt4 t4 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}

* ctle
XC padp padn outp outn k0 k1 k2 vbn vccc vdd 0 ctle
Vk0 k0 0 {vdd*(floor(bcode/1)-2*floor(bcode/2))}
Vk1 k1 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
Vk2 k2 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}

* load: summers E and O, taps at zero, not muted; tap inputs parked at L2
Vdl dl 0 {vcc-1.05}
XSE outp outn sep sen dl dl dl dl dl dl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 summer
XSO outp outn sop son dl dl dl dl dl dl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 summer

* The operating point with both summers stalls at typ without this (a NaN in
* the HBT self-heating during the first Newton steps); 1 G to ground is
* far above every node's own impedance.
.option rshunt=1e9

.control
op
let out_cm_v = (v(outp)+v(outn))/2
let vtt_v = v(vtt)
let ctle_ma = -1000*i(vvccc)
let vce1 = v(outn)-v(xc.e1)
let vce2 = v(outp)-v(xc.e2)
let tail_vd = v(xc.t1)
print out_cm_v vtt_v ctle_ma vce1 vce2 tail_vd
ac dec 50 1meg 40g
let gdb = db((v(outp)-v(outn))/(v(padp)-v(padn)))
meas ac gdc find gdb at=10meg
meas ac g8 find gdb at=8g
let n = length(gdb)
let k = 0
let kbest = 0
while k < n
  if gdb[k] > gdb[kbest]
    let kbest = k
  end
  let k = k + 1
end
let dc_gain_db = gdc
let boost_db = g8 - gdc
let peak_ghz = real(frequency[kbest])/1e9
print dc_gain_db
print boost_db
print peak_ghz
.endc
.end
