* branch: PRBS7 at 2 Gb/s and the 1 GHz clock through cml2cmos into cmos_tree_lane
.include cells/cml2cmos.spice
.include cells/cmos_latch.spice
.include cells/cmos_div2.spice
.include cells/levels/cmos_branch.spice
.include cells/levels/cmos_load.spice
.include cells/levels/cmos_tree_lane.spice

* clock phase: delay of the 1 GHz clock's falling crossing after the start of bit 0
.param tph=200p tstop=90n

* supplies ramp up in 2 ns from zero, which also starts the dividers from power-up;
* a full-supply operating point failed at cold (HBT self-heating limiter took NaN)
Vcc vcc 0 pwl(0 0 2n {vcc})
Vdd vdd 0 pwl(0 0 2n {vdd})
Vref vref 0 pwl(0 0 2n {vcc})
Vcc_c vcc vcc_c 0
Vdd_c vdd vdd_c 0
Vdd_b vdd vdd_b 0
Vdd_d vdd vdd_d 0
Vdd_l vdd vdd_l 0

* bias: 100 uA into a mirror diode, as the bias cell does
Iref vdd vbn pwl(0 0 2n 100u)
XMB vbn vbn 0 0 sg13_lv_nmos w=2.5u l=0.5u

* PRBS7 at L1 (vcc high, vcc - 0.3 V low), 20 ps edges, 50 ohm a side
Vdp sdp vref pwl(
+ 0p 0 490p 0 510p -0.3 990p -0.3 1010p 0 2990p 0 3010p -0.3 3490p -0.3 3510p 0 4490p 0 4510p -0.3
+ 5990p -0.3 6010p 0 6990p 0 7010p -0.3 7490p -0.3 7510p 0 7990p 0 8010p -0.3 8990p -0.3 9010p 0
+ 9490p 0 9510p -0.3 9990p -0.3 10010p 0 11490p 0 11510p -0.3 11990p -0.3 12010p 0 13490p 0
+ 13510p -0.3 14490p -0.3 14510p 0 15490p 0 15510p -0.3 16490p -0.3 16510p 0 16990p 0 17010p -0.3
+ 17490p -0.3 17510p 0 17990p 0 18010p -0.3 18490p -0.3 18510p 0 18990p 0 19010p -0.3 19490p -0.3
+ 19510p 0 22990p 0 23010p -0.3 25990p -0.3 26010p 0 26490p 0 26510p -0.3 28990p -0.3 29010p 0
+ 29990p 0 30010p -0.3 31990p -0.3 32010p 0 32490p 0 32510p -0.3 32990p -0.3 33010p 0 33490p 0
+ 33510p -0.3 34990p -0.3 35010p 0 36990p 0 37010p -0.3 37990p -0.3 38010p 0 38490p 0 38510p -0.3
+ 39990p -0.3 40010p 0 40490p 0 40510p -0.3 40990p -0.3 41010p 0 41990p 0 42010p -0.3 42990p -0.3
+ 43010p 0 44490p 0 44510p -0.3 44990p -0.3 45010p 0 45490p 0 45510p -0.3 45990p -0.3 46010p 0
+ 46490p 0 46510p -0.3 47490p -0.3 47510p 0 49990p 0 50010p -0.3 50490p -0.3 50510p 0 50990p 0
+ 51010p -0.3 52990p -0.3 53010p 0 54490p 0 54510p -0.3 55990p -0.3 56010p 0 56490p 0 56510p -0.3
+ 57490p -0.3 57510p 0 57990p 0 58010p -0.3 58990p -0.3 59010p 0 59990p 0 60010p -0.3 60490p -0.3
+ 60510p 0 61490p 0 61510p -0.3 61990p -0.3 62010p 0 62490p 0 62510p -0.3 62990p -0.3 63010p 0
+ 63500p 0 ) r=0
Vdn sdn vref pwl(
+ 0p -0.3 490p -0.3 510p 0 990p 0 1010p -0.3 2990p -0.3 3010p 0 3490p 0 3510p -0.3 4490p -0.3
+ 4510p 0 5990p 0 6010p -0.3 6990p -0.3 7010p 0 7490p 0 7510p -0.3 7990p -0.3 8010p 0 8990p 0
+ 9010p -0.3 9490p -0.3 9510p 0 9990p 0 10010p -0.3 11490p -0.3 11510p 0 11990p 0 12010p -0.3
+ 13490p -0.3 13510p 0 14490p 0 14510p -0.3 15490p -0.3 15510p 0 16490p 0 16510p -0.3 16990p -0.3
+ 17010p 0 17490p 0 17510p -0.3 17990p -0.3 18010p 0 18490p 0 18510p -0.3 18990p -0.3 19010p 0
+ 19490p 0 19510p -0.3 22990p -0.3 23010p 0 25990p 0 26010p -0.3 26490p -0.3 26510p 0 28990p 0
+ 29010p -0.3 29990p -0.3 30010p 0 31990p 0 32010p -0.3 32490p -0.3 32510p 0 32990p 0 33010p -0.3
+ 33490p -0.3 33510p 0 34990p 0 35010p -0.3 36990p -0.3 37010p 0 37990p 0 38010p -0.3 38490p -0.3
+ 38510p 0 39990p 0 40010p -0.3 40490p -0.3 40510p 0 40990p 0 41010p -0.3 41990p -0.3 42010p 0
+ 42990p 0 43010p -0.3 44490p -0.3 44510p 0 44990p 0 45010p -0.3 45490p -0.3 45510p 0 45990p 0
+ 46010p -0.3 46490p -0.3 46510p 0 47490p 0 47510p -0.3 49990p -0.3 50010p 0 50490p 0 50510p -0.3
+ 50990p -0.3 51010p 0 52990p 0 53010p -0.3 54490p -0.3 54510p 0 55990p 0 56010p -0.3 56490p -0.3
+ 56510p 0 57490p 0 57510p -0.3 57990p -0.3 58010p 0 58990p 0 59010p -0.3 59990p -0.3 60010p 0
+ 60490p 0 60510p -0.3 61490p -0.3 61510p 0 61990p 0 62010p -0.3 62490p -0.3 62510p 0 62990p 0
+ 63010p -0.3 63500p -0.3 ) r=0
Rdp sdp dp 50
Rdn sdn dn 50

* 1 GHz clock at L1, 20 ps edges, 50 ohm a side
Vcp scp vref pulse(0 -0.3 {tph-10p} 20p 20p 480p 1n)
Vcn scn vref pulse(-0.3 0 {tph-10p} 20p 20p 480p 1n)
Rcp scp cp 50
Rcn scn cn 50

* ten cml2cmos: line 0 carried, lines 1 to 7 and the error line into sibling loads, the clock
XC0 dp dn c0 vbn vcc_c vdd_c 0 cml2cmos
XC1 dp dn c1 vbn vcc_c vdd_c 0 cml2cmos
XC2 dn dp c2 vbn vcc_c vdd_c 0 cml2cmos
XC3 dp dn c3 vbn vcc_c vdd_c 0 cml2cmos
XC4 dn dp c4 vbn vcc_c vdd_c 0 cml2cmos
XC5 dp dn c5 vbn vcc_c vdd_c 0 cml2cmos
XC6 dn dp c6 vbn vcc_c vdd_c 0 cml2cmos
XC7 dp dn c7 vbn vcc_c vdd_c 0 cml2cmos
XCE dn dp ce vbn vcc_c vdd_c 0 cml2cmos
XCK cp cn ck vbn vcc_c vdd_c 0 cml2cmos

XT c0 c1 c2 c3 c4 c5 c6 c7 ce ck q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_b vdd_d vdd_l 0 cmos_tree_lane

* logic input load
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cck ck250 0 5f

.tran 10p {tstop}
.control
run
let vhalf = v(vdd)[length(time)-1]/2
let tsettle = 20n
let tend = time[length(time)-1]
let np = 16

* energy per bit of the 2 Gb/s line (branch) and of the 16 Gb/s slice (dividers, loads)
meas tran ib avg i(Vdd_b) from=$&tsettle to=$&tend
meas tran idv avg i(Vdd_d) from=$&tsettle to=$&tend
meas tran ild avg i(Vdd_l) from=$&tsettle to=$&tend
meas tran icc avg i(Vcc_c) from=$&tsettle to=$&tend
meas tran idc avg i(Vdd_c) from=$&tsettle to=$&tend
let vddv = v(vdd)[length(time)-1]
let e_branch_pj = ib*vddv/2e9*1e12
let e_div_pj = idv*vddv/16e9*1e12
let e_load_pj = ild*vddv/16e9*1e12

* words: sample q0..q7 midway between ck250 rising edges
meas tran tw when v(ck250)=$&vhalf fall=6
let nw = floor((tend - tw)/4n)
let nb = nw*8
let r = vector(nb)
let k = 0
while k lt nw
  let ts = tw + k*4n
  let n = 0
  while n lt 8
    meas tran qs find v(q$&n) at=$&ts
    let r[8*k+n] = qs gt vhalf
    let n = n + 1
  end
  let k = k + 1
end

* sent PRBS7, one period, repeated to cover every offset
compose p values 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let ns = 127*4
let s = vector(ns)
let j = 0
while j lt ns
  let s[j] = p[j % 127]
  let j = j + 1
end

* latency and word rotation: the best of the 127 offsets
let errors = nb
let lat = 0
let L = 0
while L lt 127
  let e = mean(abs(r - s[L, L+nb-1]))*nb
  if e lt errors
    let errors = e
    let lat = L
  end
  let L = L + 1
end
let bits = nb
echo errors = $&errors
echo bits = $&bits
echo offset = $&lat

* first 1:2: pairs (b earlier, a later) sampled midway between ck1 rising edges
meas tran tf1 when v(xt.ck1)=$&vhalf fall=8
let r1 = vector(2*np)
let k = 0
while k lt np
  let ts = tf1 + k*1n
  meas tran qs find v(xt.xb0.b) at=$&ts
  let r1[2*k] = qs gt vhalf
  meas tran qs find v(xt.xb0.a) at=$&ts
  let r1[2*k+1] = qs gt vhalf
  let k = k + 1
end
let e1 = 2*np
let lat1 = 0
let L = 0
while L lt 127
  let e = mean(abs(r1 - s[L, L+2*np-1]))*2*np
  if e lt e1
    let e1 = e
    let lat1 = L
  end
  let L = L + 1
end
echo first12_errors = $&e1

* set-up and hold at the first 1:2, as clock phase it can lose each way, from crossing times:
* set-up is the time from the capture latch's last output crossing to its closing clock edge;
* hold is the time from that edge to the next crossing of d plus the latch's transparent
* d-to-q delay for that direction (the next bit would reach q by then)
let dv = vector(400)
let nd = 0
let m = 1
let tprev = 0
while m lt 400
  meas tran tx when v(c0)=$&vhalf cross=$&m
  if tx le tprev
    break
  end
  let dv[nd] = tx
  let nd = nd + 1
  let tprev = tx
  let m = m + 1
end
let tdv = dv[0, nd-1]
let t0 = tdv[0] + 30p
meas tran dfirst find v(c0) at=$&t0
let d0 = dfirst gt vhalf
let setup_ps = 1
let hold_ps = 1
let tsu_ps = 0
foreach ph 0 1
  if $ph eq 0
    set ckn = xt.ck1
    set qn = xt.xb0.1mb
  else
    set ckn = xt.xb0.ck1b
    set qn = xt.xb0.1ma
  end
  let qv = vector(400)
  let nq = 0
  let m = 1
  let tprev = 0
  while m lt 400
    meas tran tx when v($qn)=$&vhalf cross=$&m
    if tx le tprev
      break
    end
    let qv[nq] = tx
    let nq = nq + 1
    let tprev = tx
    let m = m + 1
  end
  let tqv = qv[0, nq-1]
  let sr = 0
  let nr = 0
  let sf = 0
  let nf = 0
  let i = 0
  while i lt nd
    let ti = tdv[i]
    meas tran cl find v($ckn) at=$&ti
    if cl gt vhalf
      let dq = tqv - ti
      let dmin = vecmin(dq + (dq le 0)*1)
      if dmin lt 300p
        if (d0 + i) % 2 eq 1
          let sr = sr + dmin
          let nr = nr + 1
        else
          let sf = sf + dmin
          let nf = nf + 1
        end
      end
    end
    let i = i + 1
  end
  let dqr = sr/nr
  let dqf = sf/nf
  if dqr gt tsu_ps
    let tsu_ps = dqr
  end
  if dqf gt tsu_ps
    let tsu_ps = dqf
  end
  meas tran tc0 when v($ckn)=$&vhalf fall=8
  let npc = floor((tend - tc0)/1n) - 1
  let k = 0
  while k lt npc
    let tc = tc0 + k*1n
    let dq = tc - tqv
    let su = vecmin(dq + (dq le 0)*1)
    if su lt setup_ps
      let setup_ps = su
    end
    let dd = tdv - tc
    let dn = vecmin(dd + (dd le 0)*1)
    if dn lt 1
      let tn = tc + dn + 30p
      meas tran dvn find v(c0) at=$&tn
      if dvn gt vhalf
        let ho = dn + dqr
      else
        let ho = dn + dqf
      end
      if ho lt hold_ps
        let hold_ps = ho
      end
    end
    let k = k + 1
  end
end
* clock to q of the first 1:2: ck1 rising to a and b
meas tran tr0 when v(xt.ck1)=$&vhalf rise=8
let tcq_ps = 0
foreach qn xt.xb0.a xt.xb0.b
  let m = 1
  let tprev = 0
  while m lt 400
    meas tran tx when v($qn)=$&vhalf cross=$&m
    if tx le tprev
      break
    end
    let dt1 = tx - tr0
    let dcq = dt1 - floor(dt1/1n)*1n
    if tx gt tr0
      if dcq gt tcq_ps
        let tcq_ps = dcq
      end
    end
    let tprev = tx
    let m = m + 1
  end
end
let tcq_ps = tcq_ps*1e12
let tsu_ps = tsu_ps*1e12
echo tcq_ps = $&tcq_ps
echo tsu_ps = $&tsu_ps

* stress: follower VCE, the highest thin-oxide gate, the tree's outputs
let vce_max = vecmax(v(vcc_c) - v(xc0.ep))
echo vce_max = $&vce_max
meas tran vgate_max max v(xc0.gp)
meas tran vck_max max v(xt.ck1)
meas tran vq_max max v(q0)

let setup_ps = setup_ps*1e12
let hold_ps = hold_ps*1e12
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps

* energy
print e_branch_pj e_div_pj e_load_pj ib idv ild icc idc
.endc
.end
