* summer bench: output common mode against tap codes, tap step, sign, gain, bandwidth, tap settling
.include build/netlists/bias.spice
.include build/netlists/summer.spice

.param c2=0 c3=0 c4=0 mu=0

* supplies; the summer has its own vcc and vdd sources for its current
Vcc vcc 0 {vcc}
Vccs vccs 0 {vcc}
Vdds vdds 0 {vdd}

* bias line through the bias cell, as in the slice
Iref vcc iref 100u
XBIAS iref vbn vtt vcc vdds 0 bias

* main input: CTLE output common mode, 50 ohm a side; 0.6 Vppd at 1 GHz from 2.7 ns for compression
Vip sip 0 dc {vcc-0.3} ac 0.5 PWL(0 {vcc-0.3} 2.7n {vcc-0.3} 2.72n {vcc-0.15} 3.2n {vcc-0.15} 3.22n {vcc-0.45} 3.7n {vcc-0.45} 3.72n {vcc-0.15} 4.2n {vcc-0.15} 4.22n {vcc-0.45} 4.7n {vcc-0.45} 4.72n {vcc-0.3})
Vin sin 0 dc {vcc-0.3} ac 0.5 180 PWL(0 {vcc-0.3} 2.7n {vcc-0.3} 2.72n {vcc-0.45} 3.2n {vcc-0.45} 3.22n {vcc-0.15} 3.7n {vcc-0.15} 3.72n {vcc-0.45} 4.2n {vcc-0.45} 4.22n {vcc-0.15} 4.7n {vcc-0.15} 4.72n {vcc-0.3})
Rip sip inp 50
Rin sin inn 50

* tap inputs at L2: L1-level sources (100 ohm, 20 ps edges) through emitter followers
* d2 falls at 0.2 ns and rises at 0.6 ns, d3 at 1.0 and 1.4 ns, d4 at 1.8 and 2.2 ns
V2p s2p 0 PWL(0 {vcc} 200p {vcc} 220p {vcc-0.3} 600p {vcc-0.3} 620p {vcc})
V2n s2n 0 PWL(0 {vcc-0.3} 200p {vcc-0.3} 220p {vcc} 600p {vcc} 620p {vcc-0.3})
V3p s3p 0 PWL(0 {vcc} 1000p {vcc} 1020p {vcc-0.3} 1400p {vcc-0.3} 1420p {vcc})
V3n s3n 0 PWL(0 {vcc-0.3} 1000p {vcc-0.3} 1020p {vcc} 1400p {vcc} 1420p {vcc-0.3})
V4p s4p 0 PWL(0 {vcc} 1800p {vcc} 1820p {vcc-0.3} 2200p {vcc-0.3} 2220p {vcc})
V4n s4n 0 PWL(0 {vcc-0.3} 1800p {vcc-0.3} 1820p {vcc} 2200p {vcc} 2220p {vcc-0.3})
.subckt tapdrive s d vcc
R1 s b 100
XQ vcc b d 0 npn13G2 Nx=1
R2 d 0 2.4k
.ends tapdrive
Xf2p s2p d2p vcc tapdrive
Xf2n s2n d2n vcc tapdrive
Xf3p s3p d3p vcc tapdrive
Xf3n s3n d3n vcc tapdrive
Xf4p s4p d4p vcc tapdrive
Xf4n s4n d4n vcc tapdrive

* codes: magnitude bits and sign (1 = negative) from the signed parameters c2, c3, c4
V20 tap2_0 0 {vdd*(floor(abs(c2)/1)-2*floor(abs(c2)/2))}
V21 tap2_1 0 {vdd*(floor(abs(c2)/2)-2*floor(abs(c2)/4))}
V22 tap2_2 0 {vdd*(floor(abs(c2)/4)-2*floor(abs(c2)/8))}
V23 tap2_3 0 {vdd*(floor(abs(c2)/8)-2*floor(abs(c2)/16))}
V24 tap2_4 0 {vdd*(floor(abs(c2)/16)-2*floor(abs(c2)/32))}
V25 tap2_5 0 {vdd*(floor(abs(c2)/32)-2*floor(abs(c2)/64))}
V26 tap2_6 0 {c2 < 0 ? vdd : 0}
V30 tap3_0 0 {vdd*(floor(abs(c3)/1)-2*floor(abs(c3)/2))}
V31 tap3_1 0 {vdd*(floor(abs(c3)/2)-2*floor(abs(c3)/4))}
V32 tap3_2 0 {vdd*(floor(abs(c3)/4)-2*floor(abs(c3)/8))}
V33 tap3_3 0 {vdd*(floor(abs(c3)/8)-2*floor(abs(c3)/16))}
V34 tap3_4 0 {vdd*(floor(abs(c3)/16)-2*floor(abs(c3)/32))}
V35 tap3_5 0 {vdd*(floor(abs(c3)/32)-2*floor(abs(c3)/64))}
V36 tap3_6 0 {c3 < 0 ? vdd : 0}
V40 tap4_0 0 {vdd*(floor(abs(c4)/1)-2*floor(abs(c4)/2))}
V41 tap4_1 0 {vdd*(floor(abs(c4)/2)-2*floor(abs(c4)/4))}
V42 tap4_2 0 {vdd*(floor(abs(c4)/4)-2*floor(abs(c4)/8))}
V43 tap4_3 0 {vdd*(floor(abs(c4)/8)-2*floor(abs(c4)/16))}
V44 tap4_4 0 {vdd*(floor(abs(c4)/16)-2*floor(abs(c4)/32))}
V45 tap4_5 0 {vdd*(floor(abs(c4)/32)-2*floor(abs(c4)/64))}
V46 tap4_6 0 {c4 < 0 ? vdd : 0}
Vmu mute 0 {vdd*mu}

X1 inp inn outp outn d2p d2n d3p d3n d4p d4n
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6
+ mute vbn vccs vdds 0 summer

* three slicer preamp inputs, 15 fF a side each (the 10 fF wire is in the cell)
Clp outp 0 45f
Cln outn 0 45f

.control
set noaskquit

* output common mode against tap codes, d = 1 on every tap; the last case is muted
set c2list = ( 0 63 -63 0 0 0 0 63 -63 0 )
set c3list = ( 0 0 0 63 -63 0 0 63 -63 0 )
set c4list = ( 0 0 0 0 0 63 -63 63 -63 0 )
set mulist = ( 0 0 0 0 0 0 0 0 0 1 )
set lvnodes = ( x1.tm x1.tm2 x1.vs x1.vs2 x1.ec x1.xt2.ep x1.xt2.en x1.xt3.ep x1.xt3.en x1.xt4.ep x1.xt4.en x1.xt2.sum x1.xt3.sum x1.xt4.sum )
set lvop = 0
set k = 1
set cmhi = -1e9
set cmlo = 1e9
foreach case zero t2p t2n t3p t3n t4p t4n allp alln mute
  alterparam c2 = $c2list[$k]
  alterparam c3 = $c3list[$k]
  alterparam c4 = $c4list[$k]
  alterparam mu = $mulist[$k]
  reset
  op
  let cm = 500*(v(outp)+v(outn))
  let dif = 1000*(v(outp)-v(outn))
  echo "cm_mv_$case = $&cm"
  echo "diff_mv_$case = $&dif"
  if $k eq 1
    let icc = -1000*i(vccs)
    let idd = -1000*i(vdds)
    let incm = 0.5*(v(inp)+v(inn))
    let outcm = 0.5*(v(outp)+v(outn))
    let dcm = 0.5*(v(d2p)+v(d2n))
    echo "icc_ma = $&icc"
    echo "idd_ma = $&idd"
    echo "in_cm_v = $&incm"
    echo "out_cm_v = $&outcm"
    echo "d_cm_v = $&dcm"
  end
  if $k < 10
    let hi = $cmhi
    let lo = $cmlo
    if cm > hi
      set cmhi = "$&cm"
    end
    if cm < lo
      set cmlo = "$&cm"
    end
  end
  foreach n $lvnodes
    let a = v($n)
    let hi = $lvop
    if a > hi
      set lvop = "$&a"
    end
  end
  let kk = $k + 1
  set k = "$&kk"
end
let shift = $cmhi - $cmlo
echo "cm_shift_mv = $&shift"

* main path gain and bandwidth from the input pins, codes at zero
alterparam c2 = 0
alterparam c3 = 0
alterparam c4 = 0
alterparam mu = 0
reset
ac dec 100 10e6 100e9
let g = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let g0 = g[0]
let gm3 = g0 - 3
let below = g lt gm3
let fb = vecmin(below*frequency + (1-below)*1e15)
let bw = fb/1e9
let w = 2*pi*frequency
let cin = imag(-i(vip)/v(inp))/w*1e15
let cin1g = cin[200]
echo "gain_db = $&g0"
echo "bw_ghz = $&bw"
echo "cin_ff = $&cin1g"
set gsmall = "$&g0"

* muted: main pair off, balanced dummy on
alterparam mu = 1
reset
ac dec 10 10e6 100e6
let gm = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gmu = gm[0]
echo "mute_gain_db = $&gmu"
alterparam mu = 0

* taps: tap2 at +32 (step and sign), tap3 at +63 (full scale), tap4 at -32 (sign)
alterparam c2 = 32
alterparam c3 = 63
alterparam c4 = -32
reset
tran 0.5p 4800p 0 0.5p
let vd = 1000*(v(outp)-v(outn))
let dd2 = v(d2p)-v(d2n)
let dd3 = v(d3p)-v(d3n)
let dd4 = v(d4p)-v(d4n)
set dlist = ( dd2 dd2 dd3 dd3 dd4 dd4 )
set tlist = ( 200 600 1000 1400 1800 2200 )
let steps = vector(6)
let settle = 0
set k = 1
foreach nm t2f t2r t3f t3r t4f t4r
  let t0 = $tlist[$k]*1e-12
  let ta = t0 - 100e-12
  let tb = t0 - 10e-12
  let tc = t0 + 300e-12
  let te = t0 + 390e-12
  meas tran vpre avg vd from=$&ta to=$&tb
  meas tran vfin avg vd from=$&tc to=$&te
  meas tran tdx when $dlist[$k]=0 td=$&ta cross=1
  let st = vfin - vpre
  let steps[$k - 1] = st
  let tol = 0.01*abs(st)
  let bad = (abs(vd - vfin) gt tol)*(time gt t0)*(time lt tc)
  let tlast = vecmax(bad*time)
  let ts = 1e12*(tlast - tdx)
  echo "step_mv_$nm = $&st"
  echo "settle_ps_$nm = $&ts"
  if ts > settle
    let settle = ts
  end
  let kk = $k + 1
  set k = "$&kk"
end
echo "tap_settle_ps = $&settle"

* step per code from tap2 at +32; a positive code subtracts when d = 1
let lsb = steps[0]/64
let lsb3 = steps[2]/126
let lsb4 = -steps[4]/64
echo "tap_lsb_mv = $&lsb"
echo "tap3_lsb_fullscale_mv = $&lsb3"
echo "tap4_lsb_negative_mv = $&lsb4"
let range = steps[2]/2
echo "tap_range_mv = $&range"
let sgp = 0
let sgn = 0
if steps[0] > 0
  let sgp = 1
end
if steps[4] < 0
  let sgn = 1
end
echo "sign_pos_subtracts = $&sgp"
echo "sign_neg_adds = $&sgn"

* large signal: 0.6 Vppd at 1 GHz against the small-signal gain
meas tran ohi avg vd from=3.0n to=3.15n
meas tran olo avg vd from=3.5n to=3.65n
let vi = v(inp)-v(inn)
meas tran ihi avg vi from=3.0n to=3.15n
meas tran ilo avg vi from=3.5n to=3.65n
let glarge = (ohi - olo)/(1000*(ihi - ilo))
let comp = 100*(1 - glarge/10^($gsmall/20))
let outpp = ohi - olo
echo "out_mvppd_at_600 = $&outpp"
echo "compression_pct = $&comp"

* stress over the whole run: HBT VCE, forward VBC and the highest node on a thin-oxide device
set clist = ( outn outp outn outp outp outn x1.xp x1.xn x1.vq x1.vb x1.vmt x1.vmc x1.t x1.t2 x1.xp x1.xn x1.xn x1.xp x1.xp x1.xn x1.xn x1.xp x1.xp x1.xn x1.xn x1.xp )
set elist = ( x1.e1 x1.e2 x1.e3 x1.e4 x1.xp x1.xn x1.ec x1.ec x1.vb x1.vs x1.vm x1.vs2 x1.tm x1.tm2 x1.xt2.ep x1.xt2.ep x1.xt2.en x1.xt2.en x1.xt3.ep x1.xt3.ep x1.xt3.en x1.xt3.en x1.xt4.ep x1.xt4.ep x1.xt4.en x1.xt4.en )
set blist = ( inp inn x1.vq x1.vq x1.vq x1.vq x1.vm x1.vm x1.vq x1.vb x1.vmt x1.vmc x1.vmc x1.vmc d2p d2n d2p d2n d3p d3n d3p d3n d4p d4n d4p d4n )
let vcemax = 0
let vbcmax = -10
set k = 1
foreach c $clist
  let a = vecmax(v($c)-v($elist[$k]))
  let b = vecmax(v($blist[$k])-v($c))
  if a > vcemax
    let vcemax = a
  end
  if b > vbcmax
    let vbcmax = b
  end
  let kk = $k + 1
  set k = "$&kk"
end
let lvmax = vecmax(v(vdds))
if $lvop > lvmax
  let lvmax = $lvop
end
foreach n x1.tm x1.tm2 x1.vs x1.vs2 x1.ec x1.xt2.ep x1.xt2.en x1.xt3.ep x1.xt3.en x1.xt4.ep x1.xt4.en x1.xt2.sum x1.xt3.sum x1.xt4.sum
  let a = vecmax(v($n))
  if a > lvmax
    let lvmax = a
  end
end
let tailmin = vecmin(v(x1.tm))

* tail cascode and tap pairs, the devices that saturate first at slow and cold
let a = vecmin(v(x1.t)-v(x1.tm))
let b = vecmax(v(x1.vmc)-v(x1.t))
echo "tail_cascode_vce_min_v = $&a"
echo "tail_cascode_vbc_max_v = $&b"
let vcemin = 10
let vbcmax = -10
let a = vecmin(v(x1.xp)-v(x1.xt2.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt2.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt2.en))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xp)-v(x1.xt2.en))
if a < vcemin
  let vcemin = a
end
let a = vecmax(v(d2p)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d2n)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d2p)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d2n)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
let a = vecmin(v(x1.xp)-v(x1.xt3.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt3.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt3.en))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xp)-v(x1.xt3.en))
if a < vcemin
  let vcemin = a
end
let a = vecmax(v(d3p)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d3n)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d3p)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d3n)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
let a = vecmin(v(x1.xp)-v(x1.xt4.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt4.ep))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xn)-v(x1.xt4.en))
if a < vcemin
  let vcemin = a
end
let a = vecmin(v(x1.xp)-v(x1.xt4.en))
if a < vcemin
  let vcemin = a
end
let a = vecmax(v(d4p)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d4n)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d4p)-v(x1.xn))
if a > vbcmax
  let vbcmax = a
end
let a = vecmax(v(d4n)-v(x1.xp))
if a > vbcmax
  let vbcmax = a
end
echo "tap_pair_vce_min_v = $&vcemin"
echo "tap_pair_vbc_max_v = $&vbcmax"
echo "vce_max_v = $&vcemax"
echo "vbc_fwd_max_v = $&vbcmax"
echo "lv_max_v = $&lvmax"
echo "tail_drain_min_v = $&tailmin"
.endc
.end
